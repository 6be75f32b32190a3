"""redit_mux2_1: X = S ? A1 : A0, as an AOI22 of (A0, !S) and (A1, S) and an output inverter.

Device columns, left to right (g = gate, p = source/drain contact column):

    p0  g0  p1 ‖ p2  g1  p3  g2  p4  g3  p5  g4  p6 ‖ p7  g5  p8
        S            sb      A0      S       A1           y
    NMOS (one Activ): sb [S] VSS [sb] na [A0] y [S] nb [A1] VSS [y] X
    PMOS (three)    : sb [S] VDD | p [sb] VDD [A0] p [S] y [A1] p | VDD [y] X

Gate contacts sit in two rows between the NMOS and PMOS bands; nets that run from
one band to the other (sb at p0, y at p5, X at p8) cross both rows, so a gate
beside such a column has its contact moved away from it along a short poly pad.
"""
import math

from redit.catalog import cell as cell_spec
from redit.layout.draw import Drawing
from redit.layout.frame import row_frame
from redit.layout.primitives import diffusion_contacts, gate, poly_contact
from redit.template import sg13g2_template

NAME = "redit_mux2_1"
NMOS_W = 740
PMOS_W = 1120


def draw() -> Drawing:
    cell_spec(NAME)
    d = Drawing(NAME)
    r, t = d.rules, sg13g2_template()
    a, cap, enc = r["Cnt.a"], r["M1.c1"], r["Cnt.c"]
    L, m1_space, m1_w = r["Gat.a"], r["M1.b"], r["M1.a"]
    half = a // 2

    # --- columns (x) -------------------------------------------------------------
    to_gate = half + r["Cnt.f"] + L // 2            # contact column centre to gate centre
    across_break = 2 * (half + enc) + r["Act.b"]     # contact to contact over an Activ gap
    p0 = t.activ_edge + enc + half
    g0 = p0 + to_gate
    p1 = g0 + to_gate
    p2 = p1 + across_break
    g1, p3 = p2 + to_gate, p2 + 2 * to_gate
    g2, p4 = p3 + to_gate, p3 + 2 * to_gate
    g3, p5 = p4 + to_gate, p4 + 2 * to_gate
    g4, p6 = p5 + to_gate, p5 + 2 * to_gate
    p7 = p6 + across_break
    g5, p8 = p7 + to_gate, p7 + 2 * to_gate
    activ_right = p8 + half + enc
    sites = -(-(activ_right + t.activ_edge) // t.site_width)
    width = row_frame(d, t, sites)

    # --- bands (y) -----------------------------------------------------------------
    n_lo, n_hi = t.nmos_bottom, t.nmos_bottom + NMOS_W
    p_lo, p_hi = t.pmos_bottom, t.pmos_bottom + PMOS_W
    assert n_hi <= t.nmos_top_max and p_hi <= t.pmos_top_max
    row_a = n_hi + r["Cnt.e"] + half                   # gate-contact row centres
    row_b = p_lo - r["Cnt.e"] - half
    pad_ext = half + r["Cnt.d"]                         # poly pad half size
    # Metal1 pin pads: a Via1 with end caps fits (V1.a + 2 V1.c1) and M1.d area is met
    pin_half_h = (r["V1.a"] + 2 * r["V1.c1"]) // 2
    pin_half_w = math.ceil(r.area("M1.d") / (2 * pin_half_h) / 10) * 5
    pin_b_lo = row_a + half + m1_space                  # pin pads in row B start here
    runner_lo = row_b + pad_ext + m1_space              # PMOS-band Metal1 above row B
    runner_hi = runner_lo + m1_w
    top_runner_hi = t.vdd_y - t.rail_width // 2 - r["M1.e"]      # the rail is wide metal
    top_runner_lo = top_runner_hi - m1_w
    p_cont_lo = runner_lo + cap
    p_cont_hi = p_hi - enc

    # --- diffusion and gates -----------------------------------------------------
    d.rect("Activ", p0 - half - enc, n_lo, activ_right, n_hi)
    for left, right in ((p0, p1), (p2, p6), (p7, p8)):
        d.rect("Activ", left - half - enc, p_lo, right + half + enc, p_hi)
    for g in (g0, g1, g2, g3, g4, g5):
        gate(d, g, n_lo - r["Gat.c"], p_hi + r["Gat.c"], L)

    # --- NMOS band contacts ----------------------------------------------------------
    n_straps = {x: diffusion_contacts(d, x, n_lo + enc, n_hi - enc) for x in (p0, p1, p2, p4, p6, p7, p8)}
    for x in (p1, p2, p6, p7):                          # VSS down to the rail
        s = n_straps[x]
        d.rect("Metal1", s[0], t.vss_y, s[2], s[3])
    n_top = n_straps[p0][3]

    # --- PMOS band contacts ----------------------------------------------------------
    def p_column(x, lo=p_cont_lo, hi=p_cont_hi):
        return diffusion_contacts(d, x, lo, hi)

    sb_p, x_p = p_column(p0), p_column(p8)
    for x in (p1, p7):                                  # VDD up to the rail
        s = p_column(x)
        d.rect("Metal1", s[0], s[1], s[2], t.vdd_y)
    s = p_column(p3, lo=runner_hi + m1_space + cap)     # VDD above the bottom runner
    d.rect("Metal1", s[0], s[1], s[2], t.vdd_y)
    p_net = [p_column(x) for x in (p2, p4, p6)]
    y_p = p_column(p5, hi=top_runner_lo - m1_space - cap)
    # p: p2-p4 along the bottom runner (under VDD at p3), p4-p6 along the top (over y at p5)
    d.rect("Metal1", p_net[0][0], runner_lo, p_net[1][2], runner_hi)
    d.rect("Metal1", p_net[1][0], top_runner_lo, p_net[2][2], top_runner_hi)
    for s in p_net:
        d.rect("Metal1", s[0], runner_lo, s[2], top_runner_hi if s is not p_net[0] else s[3])

    # --- nets crossing between the bands -----------------------------------------------
    d.rect("Metal1", sb_p[0], n_straps[p0][1], sb_p[2], sb_p[3])              # sb at p0
    x_strap = d.rect("Metal1", x_p[0], n_straps[p8][1], x_p[2], x_p[3])       # X at p8
    y_n = n_straps[p4]
    jog_lo = y_n[3] - m1_w
    d.mark("y_jog", "Metal1", d.rect("Metal1", y_n[0], jog_lo, y_p[2], y_n[3]))  # y: p4 to p5
    y_strap = d.rect("Metal1", y_p[0], jog_lo, y_p[2], y_p[3])

    # --- gate contacts, row A: S (g0 and g3) and y (g5) ------------------------------------
    def gate_contact(x, y):
        cont, _ = poly_contact(d, x, y)
        # Metal1 flush with the Cont left/right, end caps above and below (M1.c1)
        return d.rect("Metal1", cont[0], cont[1] - cap, cont[2], cont[3] + cap)

    s_left = gate_contact(sb_p[2] + m1_space + half, row_a)
    s_right = gate_contact(y_strap[0] - m1_space - half, row_a)
    d.rect("Metal1", s_left[0], row_a - half, s_right[2], row_a + half)
    yg = gate_contact(x_strap[0] - m1_space - half, row_a)
    d.rect("Metal1", y_strap[0], row_a - half, yg[2], row_a + half)

    # --- gate contacts, row B: sb (g1), A0 (g2), A1 (g4) -----------------------------------
    sb_pad = gate_contact(g1, row_b)
    d.mark("sb_wire", "Metal1", d.rect("Metal1", sb_p[0], row_b - half, sb_pad[2] + cap, row_b + half))
    a1_x = y_strap[2] + m1_space + pin_half_w
    poly_contact(d, a1_x, row_b)
    # g2's pad sits between g1's pad and, corner to corner, g3's row-A pad (Gat.b each)
    s_right_poly_corner = (s_right[0] - r["Cnt.d"], row_a + pad_ext)
    a0_x = _clear_corner(g2 + pad_ext, row_b - pad_ext, s_right_poly_corner, r["Gat.b"]) - pad_ext
    if a0_x - pad_ext < g1 + pad_ext + r["Gat.b"] or a0_x + pad_ext < g2 + L // 2:
        raise ValueError(f"{NAME}: no room for the A0 gate contact between g1 and g3")
    a0_cont, _ = poly_contact(d, a0_x, row_b)
    d.mark("A0_cont", "Cont", a0_cont)

    # --- pins ---------------------------------------------------------------------------
    d.pin("A0", "Metal1", a0_x - pin_half_w, pin_b_lo, a0_x + pin_half_w, pin_b_lo + 2 * pin_half_h)
    d.pin("A1", "Metal1", a1_x - pin_half_w, pin_b_lo, a1_x + pin_half_w, pin_b_lo + 2 * pin_half_h)
    s_pin_x1 = min(s_left[0] + 1280, s_right[0] - m1_space)
    d.pin("S", "Metal1", s_left[0], n_top + m1_space, s_pin_x1, row_a + half)
    d.pin("X", "Metal1", x_strap[0], n_straps[p8][3], x_strap[2] + 100, runner_lo)
    assert x_strap[2] + 100 <= width - t.metal1_edge
    return d


def _clear_corner(right_x, bottom_y, corner, space):
    """Largest right edge x <= right_x for a shape whose bottom-right corner at
    (x, bottom_y) keeps `space` (Euclidean) from the top-left `corner` below-right of it."""
    cx, cy = corner
    dy = bottom_y - cy
    if dy >= space:
        return right_x
    need_dx = math.ceil(math.sqrt(space * space - dy * dy) / 5) * 5
    return min(right_x, cx - need_dx)
