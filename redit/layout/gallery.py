"""Each primitive drawn alone, with the ties it needs, for the DRC of the primitives."""
import gdstk

from redit.layout.draw import Drawing, um
from redit.layout.primitives import (area_rect, diffusion_contacts, mos, poly_contact, tie_strip,
                                     via1, via2)

TOP = "redit_primitives"
TIE = 300          # tie strip height; Cont fits with Cnt.c on both sides
PITCH = 6000       # spacing of the gallery tiles, well above every spacing rule


def _substrate_tie(d, x0, x1, yc):
    return tie_strip(d, "p", x0, x1, yc, TIE // 2, 480, TIE // 2 + 20)


def _well_tie(d, x0, x1, yc):
    return tie_strip(d, "n", x0, x1, yc, TIE // 2, 480, TIE // 2 + 20)


def nmos_tile(w, fingers):
    d = Drawing(f"prim_nmos_w{w}_f{fingers}")
    m = mos(d, "n", 0, 1000, w, fingers)
    _substrate_tie(d, m.activ[0], max(m.activ[2], m.activ[0] + 960), 0)
    return d


def pmos_tile(w, fingers):
    d = Drawing(f"prim_pmos_w{w}_f{fingers}")
    r = d.rules
    m = mos(d, "p", 0, 1000, w, fingers)
    x1 = max(m.activ[2], m.activ[0] + 960)
    # the well tie sits below the device, far enough from its pSD (pSD.d1) and Activ (Act.b)
    ps = max(r["pSD.c"], r["pSD.i"])
    tie_y = m.activ[1] - ps - r["pSD.d1"] - TIE // 2 - r["Act.b"]
    _well_tie(d, m.activ[0], x1, tie_y)
    d.rect("NWell", m.activ[0] - r["NW.c"], tie_y - TIE // 2 - r["NW.e"],
           x1 + r["NW.c"], m.activ[3] + r["NW.c"])
    return d


def substrate_tie_tile():
    d = Drawing("prim_substrate_tie")
    _substrate_tie(d, 0, 1920, 0)
    return d


def well_tie_tile():
    d = Drawing("prim_well_tie")
    r = d.rules
    _well_tie(d, 0, 1920, 0)
    d.rect("NWell", -r["NW.e"], -TIE // 2 - r["NW.e"], 1920 + r["NW.e"], TIE // 2 + r["NW.e"])
    return d


def contact_tile():
    """Cont on GatPoly and a column of Cont on Activ (a substrate-tied p+ island)."""
    d = Drawing("prim_cont")
    r = d.rules
    _, pad = poly_contact(d, 0, 0)
    cap = r["M1.c1"]
    area_rect(d, "Metal1", "M1.d", -r["Cnt.a"] // 2 - cap, -r["Cnt.a"] // 2, r["Cnt.a"] // 2 + cap,
              r["Cnt.a"] // 2)
    d.rect("Activ", 1000, -400, 1300, 400)
    d.rect("pSD", 1000 - r["pSD.c1"], -400 - r["pSD.c1"], 1300 + r["pSD.c1"], 400 + r["pSD.c1"])
    diffusion_contacts(d, 1150, -400 + r["Cnt.c"], 400 - r["Cnt.c"])
    return d


def _wire_to_area(d, layer, area_rule, x, y):
    """A wire of `layer` across (x, y) long enough for the layer's minimum area."""
    half = 150
    area_rect(d, layer, area_rule, x - half, y - half, x + half, y + half)


def via1_tile():
    d = Drawing("prim_via1")
    for x, caps in ((0, True), (1000, False)):
        via1(d, x, 0, horizontal_caps=caps)
        _wire_to_area(d, "Metal1", "M1.d", x, 0)
        _wire_to_area(d, "Metal2", "M2.d", x, 0)
    return d


def via2_tile():
    d = Drawing("prim_via2")
    for x, caps in ((0, True), (1000, False)):
        via2(d, x, 0, horizontal_caps=caps)
        _wire_to_area(d, "Metal2", "M2.d", x, 0)
        _wire_to_area(d, "Metal3", "M3.d", x, 0)
    return d


def tiles():
    return [nmos_tile(740, 1), nmos_tile(740, 3), nmos_tile(300, 2), pmos_tile(1120, 1),
            pmos_tile(1120, 2), pmos_tile(500, 3), substrate_tie_tile(), well_tie_tile(),
            contact_tile(), via1_tile(), via2_tile()]


def gallery():
    """A top cell holding every tile on a grid; returns (top gdstk cell, tile names)."""
    top = gdstk.Cell(TOP)
    ts = tiles()
    for i, t in enumerate(ts):
        top.add(gdstk.Reference(t.cell, (um((i % 4) * PITCH), um((i // 4) * PITCH))))
    return top, [t.name for t in ts]
