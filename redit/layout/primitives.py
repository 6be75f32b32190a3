"""Device primitives sized only from the rule table: contacts, vias, gates, ties, MOS.

Every function draws into a Drawing and returns the rectangles a caller wires to.
"""
from dataclasses import dataclass

from redit.layout.draw import Drawing


def cont_size(d: Drawing) -> int:
    return d.rules["Cnt.a"]


def cont_pitch(d: Drawing) -> int:
    return d.rules["Cnt.a"] + d.rules["Cnt.b"]


def contacts_in(d: Drawing, x: int, y0: int, y1: int):
    """As many Cont as fit, centred on x, bottom edge at y0, none above y1; returns them."""
    a, pitch = cont_size(d), cont_pitch(d)
    n = (y1 - y0 - a) // pitch + 1
    if n < 1:
        raise ValueError(f"{d.name}: no room for a Cont between y={y0} and y={y1} at x={x}")
    rects = []
    for i in range(n):
        y = y0 + i * pitch
        rects.append(d.rect("Cont", x - a // 2, y, x + a // 2, y + a))
    return rects


def diffusion_contacts(d: Drawing, x: int, y0: int, y1: int):
    """A column of Cont on Activ with its Metal1 strap (end caps M1.c1 above and below)."""
    conts = contacts_in(d, x, y0, y1)
    cap = d.rules["M1.c1"]
    a = cont_size(d)
    strap = d.rect("Metal1", x - a // 2 - d.rules["M1.c"], conts[0][1] - cap,
                   x + a // 2 + d.rules["M1.c"], conts[-1][3] + cap)
    return strap


def area_rect(d: Drawing, layer: str, area_rule: str, x0, y0, x1, y1, axis: str = "x"):
    """Draw the rectangle, grown evenly along `axis` until it meets the minimum area."""
    need = d.rules.area(area_rule)
    g = d.rules.grid_nm
    while (x1 - x0) * (y1 - y0) < need:
        if axis == "x":
            x0, x1 = x0 - g, x1 + g
        else:
            y0, y1 = y0 - g, y1 + g
    return d.rect(layer, x0, y0, x1, y1)


def gate(d: Drawing, x: int, y0: int, y1: int, length: int = None):
    """A vertical GatPoly line of length L (Gat.a by default), centred on x."""
    length = length or d.rules["Gat.a"]
    return d.rect("GatPoly", x - length // 2, y0, x + length // 2, y1)


def poly_contact(d: Drawing, cx: int, cy: int):
    """A Cont on a GatPoly pad (Cnt.d around it). Returns (cont, pad)."""
    a, enc = cont_size(d), d.rules["Cnt.d"]
    cont = d.rect("Cont", cx - a // 2, cy - a // 2, cx + a // 2, cy + a // 2)
    pad = d.rect("GatPoly", cx - a // 2 - enc, cy - a // 2 - enc, cx + a // 2 + enc, cy + a // 2 + enc)
    return cont, pad


def _via(d: Drawing, cut: str, size_rule: str, landings, cx: int, cy: int, horizontal_caps: bool):
    """A square via cut with a landing on each metal: (metal, side rule, end-cap rule)."""
    h = d.rules[size_rule] // 2
    via = d.rect(cut, cx - h, cy - h, cx + h, cy + h)
    for metal, side_rule, cap_rule in landings:
        side, cap = d.rules[side_rule], d.rules[cap_rule]
        ex, ey = (cap, side) if horizontal_caps else (side, cap)
        d.rect(metal, cx - h - ex, cy - h - ey, cx + h + ex, cy + h + ey)
    return via


def via1(d: Drawing, cx: int, cy: int, horizontal_caps: bool = True):
    """Via1 with Metal1 (V1.c, V1.c1) and Metal2 (M2.c, M2.c1) landings: enclosure on two
    sides, end caps on the other two. Minimum areas are left to the wires that land here."""
    return _via(d, "Via1", "V1.a", (("Metal1", "V1.c", "V1.c1"), ("Metal2", "M2.c", "M2.c1")),
                cx, cy, horizontal_caps)


def via2(d: Drawing, cx: int, cy: int, horizontal_caps: bool = True):
    """Via2 with Metal2 (Vn.c, V2.c1) and Metal3 (M3.c, M3.c1) landings."""
    return _via(d, "Via2", "Vn.a", (("Metal2", "Vn.c", "V2.c1"), ("Metal3", "M3.c", "M3.c1")),
                cx, cy, horizontal_caps)


def tie_strip(d: Drawing, kind: str, x0: int, x1: int, yc: int, half: int, cont_pitch_nm: int,
              metal_half: int):
    """A tie: Activ strip from x0 to x1 centred on yc, a row of Cont, a Metal1 bar over it.

    kind 'p' (substrate tie) gets pSD over the strip (pSD.c1); kind 'n' is N+ (no pSD)
    and must sit in NWell, which the caller draws.
    """
    a = cont_size(d)
    d.rect("Activ", x0, yc - half, x1, yc + half)
    if kind == "p":
        enc = d.rules["pSD.c1"]
        d.rect("pSD", x0 - enc, yc - half - enc, x1 + enc, yc + half + enc)
    first = x0 + cont_pitch_nm // 2
    x = first
    while x + a // 2 + d.rules["Cnt.c"] <= x1:
        d.rect("Cont", x - a // 2, yc - a // 2, x + a // 2, yc + a // 2)
        x += cont_pitch_nm
    if x == first:
        raise ValueError(f"{d.name}: tie strip {x0}..{x1} too short for one Cont")
    return d.rect("Metal1", x0, yc - metal_half, x1, yc + metal_half)


@dataclass
class Mos:
    """Where a drawn transistor's terminals are, for wiring."""
    sd_straps: list       # Metal1 straps over source/drain columns, left to right
    gate_contact: tuple   # Metal1 over the gate contact
    activ: tuple


def mos(d: Drawing, kind: str, x0: int, y0: int, w: int, fingers: int = 1, length: int = None):
    """A standalone sg13_lv_nmos / sg13_lv_pmos: `fingers` gates in one Activ, every
    source/drain contacted, the gates joined by a GatPoly bar above the Activ with a
    contacted pad. kind 'p' also draws pSD (pSD.c, pSD.i) and NWell (NW.c) around it;
    the well tie it needs is the caller's (see well_tie_for)."""
    r = d.rules
    length = length or r["Gat.a"]
    a, enc = cont_size(d), r["Cnt.c"]
    if w < a + 2 * enc:
        raise ValueError(f"{d.name}: W={w} nm too narrow for a Cont (needs {a + 2 * enc})")
    sd = a + 2 * r["Cnt.f"]                 # contacted source/drain width between gates
    end = enc + a + r["Cnt.f"]              # Activ from its edge to the first gate
    activ = d.rect("Activ", x0, y0, x0 + 2 * end + fingers * length + (fingers - 1) * sd, y0 + w)
    straps, gates = [], []
    x = x0 + enc + a // 2
    for i in range(fingers + 1):
        straps.append(diffusion_contacts(d, x, y0 + enc, y0 + w - enc))
        if i < fingers:
            gx = x + a // 2 + r["Cnt.f"] + length // 2
            gates.append(gx)
            x = gx + length // 2 + r["Cnt.f"] + a // 2
    # Gates run Gat.c past the Activ below; above they meet a bar whose pad holds the Cont,
    # high enough that the gate's Metal1 keeps M1.b from the source/drain straps.
    strap_top = max(s[3] for s in straps)
    bar_y = max(y0 + w + r["Cnt.e"] + a // 2, strap_top + r["M1.b"] + a // 2)
    pad_half = a // 2 + r["Cnt.d"]
    for gx in gates:
        gate(d, gx, y0 - r["Gat.c"], bar_y, length)
    d.rect("GatPoly", gates[0] - length // 2, bar_y - pad_half, gates[-1] + length // 2, bar_y + pad_half)
    cont, _ = poly_contact(d, gates[0], bar_y)
    cap = r["M1.c1"]
    gate_m1 = area_rect(d, "Metal1", "M1.d", cont[0] - cap, cont[1], cont[2] + cap, cont[3])
    # short straps (narrow devices) are lengthened downwards to the Metal1 minimum area
    for s in straps:
        area_short = r.area("M1.d") - (s[2] - s[0]) * (s[3] - s[1])
        if area_short > 0:
            grow = -(-area_short // (s[2] - s[0]) // r.grid_nm) * r.grid_nm
            d.rect("Metal1", s[0], s[1] - grow, s[2], s[1])
    if kind == "p":
        ps = max(r["pSD.c"], r["pSD.i"])
        d.rect("pSD", activ[0] - ps, activ[1] - ps, activ[2] + ps, activ[3] + ps)
    elif kind != "n":
        raise ValueError(f"mos kind must be 'n' or 'p', not {kind!r}")
    return Mos(straps, gate_m1, activ)
