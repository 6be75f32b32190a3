"""The numbers a placement is drawn and routed on: slot x positions and the y of every level.

Levels, bottom to top: N (a Metal1 track over the NMOS band), ns (NMOS diffusion straps),
A and B (channel tracks, where gate contacts sit), P2 and P (tracks over the PMOS band)
and ps (PMOS straps) between them. Every value follows from the rule table and the template;
the comments give the rule that sets it."""
from dataclasses import dataclass

from redit.compiler import CompileError

LEVELS = ("N", "ns", "A", "B", "P2", "ps", "P")          # Metal1, bottom to top
TRACKS = ("N", "A", "B", "P2", "P")                      # Metal1 levels that run horizontally
METAL2 = ("Mn", "Mp")   # Metal2 tracks over the NMOS and PMOS straps, reached by Via1 on a strap
# With more room (Router extended): Metal2 also over the A and P2 tracks, reached by Via1 from them
METAL2_EXTENDED = ("Mn", "MA", "MP2", "Mp")


@dataclass(frozen=True)
class Grid:
    x0: int            # first slot
    pitch: int         # slot to slot
    y: dict            # level -> centre y of its track (ns/ps: None)
    n_top: int         # NMOS Activ top edge (all NMOS aligned to it)
    p_bottom: int      # PMOS Activ bottom edge
    half: int          # half Metal1 width
    space: int         # Metal1 space
    cap: int           # Metal1 end cap over a Cont
    n_strap_top: int
    n_strap_low: int   # lowest NMOS strap bottom when another net uses N beside it
    p_strap_bottom: int
    p_strap_high: int  # highest PMOS strap bottom when another net uses P2 beside it
    p_strap_top_low: int  # PMOS strap top when another net uses P beside it
    shift: int         # a gate contact moved this far keeps M1.b from a wire in the next column

    def x(self, slot: int) -> int:
        return self.x0 + slot * self.pitch


def grid_for(rules, template, n_width: int, p_width: int, cell: str) -> Grid:
    cont, half = rules["Cnt.a"], rules["M1.a"] // 2
    space, cap = rules["M1.b"], rules["M1.c1"]
    pitch = cont // 2 + rules["Cnt.f"] + rules["Gat.a"] // 2        # contact column to gate
    x0 = template.activ_edge + rules["Cnt.c"] + cont // 2
    n_top = template.nmos_bottom + n_width
    p_bottom = template.pmos_bottom
    if n_top > template.nmos_top_max or p_bottom + p_width > template.pmos_top_max:
        raise CompileError(f"{cell}: devices {n_width}/{p_width} nm do not fit the bands")
    rail = template.rail_width // 2 + rules["M1.e"] + half              # wide rail keeps M1.e
    # gate contacts keep Cnt.e from the Activ; pads are Metal1 160 tall (caps left/right).
    # Around the channel tracks the straps and P2 keep M1.b from a Via1 landing (V1.a with
    # V1.c either side), not just from the wire: a block router's via must fit on any pin node
    y_a = n_top + rules["Cnt.e"] + cont // 2
    y_b = p_bottom - rules["Cnt.e"] - cont // 2
    landing = rules["V1.a"] // 2 + rules["V1.c"]
    if y_b - y_a < 2 * landing + space:
        raise CompileError(f"{cell}: NMOS {n_width} nm leaves no room for two channel tracks")
    y_p2 = y_b + landing + space + half
    y = {"N": rail, "ns": None, "A": y_a, "B": y_b, "P2": y_p2, "ps": None,
         "P": template.height - rail}
    n_low, n_high = rail + half + space, y_a - landing - space
    p_low, p_high = y_p2 + half + space, y["P"] - half - space
    # Metal2 tracks sit where a Via1 fits on any strap, however the straps are shortened
    y["Mn"] = (n_low + n_high) // 2 // 5 * 5
    y["Mp"] = (p_low + p_high) // 2 // 5 * 5
    y["MA"], y["MP2"] = y["A"], y["P2"]
    # the four Metal2 tracks keep Mn.b between their via pads (M2.c1 along a track, M2.c across)
    pad = rules["V1.a"] // 2 + rules["M2.c"]
    for a, b in zip(METAL2_EXTENDED, METAL2_EXTENDED[1:]):
        if y[b] - y[a] - 2 * pad < rules["Mn.b"]:
            raise CompileError(f"{cell}: Metal2 tracks {a} and {b} are closer than Mn.b")
    # The moved contact's pad is one Cont wide (M1.c 0 at its sides, end caps up and down);
    # its GatPoly pad must keep Gat.b from the next gate on the side it moves to.
    shift = cont // 2 + rules["M1.c"] + space + half - pitch
    poly_room = 2 * pitch - rules["Gat.a"] // 2 - rules["Gat.b"] - cont // 2 - rules["Cnt.d"]
    if shift > poly_room:
        raise CompileError(f"{cell}: a gate contact must move {shift} nm to clear the next column's "
                           f"Metal1, but its GatPoly pad may move only {poly_room} nm")
    return Grid(x0=x0, pitch=pitch, shift=shift, y=y, n_top=n_top, p_bottom=p_bottom, half=half, space=space, cap=cap,
                n_strap_top=y_a - landing - space, n_strap_low=rail + half + space,
                p_strap_bottom=y_b + landing + space, p_strap_high=y_p2 + half + space,
                p_strap_top_low=y["P"] - half - space)
