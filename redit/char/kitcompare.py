"""Our cell beside its kit twin, same bench, 50 ps input slew and 10 fF load.

For each compared input the bench runs every sensitising state and keeps the worst delay,
as the Liberty's unconditional arc does. The kit's own Liberty value at the same point
(its typ file is at 25 C, ours at 27 C) is shown too, as a check on the bench.
"""
import dataclasses
import re
from pathlib import Path

import numpy as np

from redit.char import bench, kitref, libparse, logic, netlist as netlists, tables
from redit.char.characterise import slug
from redit.char.corners import CORNERS
from redit.kit import LIB_DIR, kit_file

SLEW, LOAD = 0.05, 0.010        # ns, pF: the kit's reference point (SIGNOFF.md)
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LIBERTY = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
               "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
COMPARED_INPUTS = {"redit_mux2_1": ("A0", "S")}


def report_path(cell: str) -> Path:
    return LIB_DIR / "doc" / (re.sub(r"_\d+$", "", cell.removeprefix("redit_")) + "_vs_kit.md")


def kit_extracted(name: str, root: Path) -> Path:
    """The kit cell's layout through the same Magic extraction as ours (parasitic caps),
    so both sides of the comparison carry their wiring."""
    from redit.signoff import kit_cells, pex
    folder = Path(root) / name / "kit_pex"
    gds = kit_cells.write_cells([kit_cells.kit_cell(kit_cells.read_kit_library(), name)], folder / f"{name}.gds")
    return pex.extract_cell(gds, name, kit_cells.kit_cdl(), folder)


def plan(spec, netlist: Path, root: Path, corners=CORNERS):
    """(decks, collect) for the comparison; collect returns a list of figure rows."""
    kit_spec = dataclasses.replace(spec, name=kitref.twin(spec.name))
    sides = (("ours", spec, Path(netlist)), ("kit", kit_spec, kit_file(KIT_SPICE)),
             ("kit_pex", kit_spec, kit_extracted(kit_spec.name, root)))
    decks, keys = [], []
    for who, cell_spec, path in sides:
        ports = netlists.subckt_ports(path, cell_spec.name)
        for corner in corners:
            for output in spec.outputs:
                for related in COMPARED_INPUTS.get(spec.name, spec.inputs):
                    for arc in logic.sensitising_states(spec, output, related):
                        folder = Path(root) / spec.name / "vs_kit" / who / corner.label / slug(arc.label)
                        decks.append(bench.table_deck(cell_spec, ports, path, corner, arc, [SLEW], [LOAD], folder,
                                                      f"{cell_spec.name} {corner.name} {arc.label} (kit comparison)"))
                        keys.append((who, corner, arc))

    def collect(results):
        worst = {}
        for (who, corner, arc), values in zip(keys, results):
            figures = bench.table_results(values, arc, [SLEW], [LOAD], corner.vdd)
            for edge in ("rise", "fall"):
                key = (corner.name, f"{arc.related}->{arc.output}", edge, who)
                worst[key] = max(worst.get(key, -np.inf), figures[f"cell_{edge}"][0][0])
        rows = []
        for corner in corners:
            kit_name = KIT_LIBERTY.get(corner.name)
            kit_cell = (libparse.parse(kit_file(f"libs.ref/sg13g2_stdcell/lib/{kit_name}")).one("cell", kit_spec.name)
                        if kit_name else None)
            for output in spec.outputs:
                for related in COMPARED_INPUTS.get(spec.name, spec.inputs):
                    timing = tables.unconditional_timing(kit_cell, output, related) if kit_cell else None
                    for edge in ("rise", "fall"):
                        arc = f"{related}->{output}"
                        ours, kit = worst[(corner.name, arc, edge, "ours")], worst[(corner.name, arc, edge, "kit")]
                        kit_pex = worst[(corner.name, arc, edge, "kit_pex")]
                        rows.append({"corner": corner.name, "arc": arc, "edge": edge,
                                     "ours_ps": ours * 1e3, "kit_ps": kit * 1e3, "ratio": ours / kit,
                                     "kit_pex_ps": kit_pex * 1e3, "pex_ratio": ours / kit_pex,
                                     "kit_liberty_ps": tables.table_at(timing, f"cell_{edge}", SLEW, LOAD) * 1e3
                                     if timing else None})
        return rows

    return decks, collect


def write_report(spec, netlist: Path, rows: list, path: Path = None) -> Path:
    path = Path(path or report_path(spec.name))
    twin = kitref.twin(spec.name)
    lines = [f"# {spec.name} beside the kit's {twin}", "",
             f"Same ngspice bench for both (redit.char.kitcompare): input slew {SLEW * 1e3:g} ps (20-80%), "
             f"load {LOAD * 1e3:g} fF, delays at 50% VDD, worst sensitising state per arc. "
             f"Corners: " + ", ".join(f"{c.name} = {c.process} {c.vdd:g} V {c.temp:g} C" for c in CORNERS) + ".",
             f"Our netlist: `{Path(netlist).name}`. Kit: its schematic (sg13g2_stdcell.spice, no "
             "parasitics) and its layout through the same Magic extraction as ours (`kit pex`). "
             "Compare like with like: ours/kit pex.",
             "The last column is the kit's own Liberty at the same point (typ file at 25 C), from its "
             "unconditional timing group; for S that group is not the worst state, so it reads lower than the bench.", "",
             "| corner | arc | edge | ours ps | kit pex ps | ours/kit pex | kit schematic ps | kit Liberty ps |",
             "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {r['corner']} | {r['arc']} | {r['edge']} | {r['ours_ps']:.1f} | {r['kit_pex_ps']:.1f} | "
              f"{r['pex_ratio']:.3f} | {r['kit_ps']:.1f} | "
              + (f"{r['kit_liberty_ps']:.1f} |" if r['kit_liberty_ps'] is not None else "(no kit Liberty) |")
              for r in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
