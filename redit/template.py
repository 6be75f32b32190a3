"""The slice / row-cell template: one set of numbers every cell is drawn on.

Documented in doc/TEMPLATE.md (a test checks the document against these values).
Lengths in nm. Values that follow from a rule say which; the rest are template
choices that let our cells abut sg13g2_stdcell in its 3.78 um rows.
"""
from dataclasses import dataclass
from functools import lru_cache

from redit.tech.rules import sg13g2


@dataclass(frozen=True)
class Template:
    # Row geometry shared with sg13g2_stdcell (CoreSite 0.48 x 3.78).
    height: int
    site_width: int
    # Supply rails: Metal1, centred on the cell's bottom (VSS) and top (VDD) edges.
    rail_width: int
    # Ties under the rails: p+ substrate strip under VSS, n+ well strip under VDD.
    tap_activ_half: int      # half height of the tie Activ strips
    tap_psd_half: int        # half height of the pSD over the substrate tie
    tap_cont_pitch: int      # Cont pitch along the tie strips
    # Wells and implants.
    nwell_bottom: int
    nwell_top: int
    nwell_overhang: int      # NWell beyond the left/right cell edge
    psd_bottom: int          # pSD over the PMOS devices
    psd_top: int
    psd_overhang: int        # pSD beyond the left/right cell edge
    # Device bands.
    nmos_bottom: int
    nmos_top_max: int
    pmos_bottom: int
    pmos_top_max: int
    # Keep-outs from the left/right cell edge for shapes that are not rails or ties,
    # so any kit cell may sit next to ours (kit cells draw Activ and Metal1 up to 0).
    activ_edge: int
    poly_edge: int
    metal1_edge: int
    # Slice routing (release 1 slices; row cells leave Metal2/Metal3 free).
    metal2_pitch: int
    metal2_offset: int
    metal3_columns: tuple    # (signal, x) pairs, x from the slice's left edge

    @property
    def vss_y(self):
        return 0

    @property
    def vdd_y(self):
        return self.height

    def width(self, sites: int) -> int:
        return sites * self.site_width


@lru_cache(maxsize=None)
def sg13g2_template() -> Template:
    r = sg13g2()
    height = 3780
    tap_activ_half = 150
    tap_psd_half = tap_activ_half + r["pSD.c1"]
    nwell_bottom = 1750
    psd_bottom = nwell_bottom + 10
    n_tie_bottom = height - tap_activ_half
    return Template(
        height=height,
        site_width=480,
        rail_width=440,
        tap_activ_half=tap_activ_half,
        tap_psd_half=tap_psd_half,
        tap_cont_pitch=480,
        nwell_bottom=nwell_bottom,
        nwell_top=height + tap_activ_half + r["NW.e"],
        nwell_overhang=r["NW.e"],
        psd_bottom=psd_bottom,
        psd_top=n_tie_bottom - r["pSD.d1"],
        psd_overhang=70,
        # NFET gate must keep pSD.j from the substrate-tie pSD.
        nmos_bottom=tap_psd_half + r["pSD.j"],
        # N+ Activ keeps NW.d from NWell, NFET gates pSD.j from the PMOS pSD.
        nmos_top_max=min(nwell_bottom - r["NW.d"], psd_bottom - r["pSD.j"]),
        # P+ Activ sits NW.c inside NWell, PFET gates pSD.i inside pSD.
        pmos_bottom=max(nwell_bottom + r["NW.c"], psd_bottom + r["pSD.i"]),
        pmos_top_max=min(n_tie_bottom - r["Act.b"], n_tie_bottom - r["pSD.d1"] - r["pSD.i"]),
        activ_edge=r["Act.b"],
        poly_edge=r["Gat.d"] + 20,
        metal1_edge=r["M1.b"],
        metal2_pitch=420,
        metal2_offset=210,
        metal3_columns=(("CLK", 240), ("Mem_CLK", 720), ("Memory", 1200),
                        ("Scan_EN", 1680), ("Error", 2160)),
    )
