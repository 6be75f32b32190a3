"""Damaged copies of a built cell, each with one fault a sign-off check must catch.

The DRC faults find their place by geometry against the rule table, never by coordinates,
so they apply to any cell drawn from rectangles on the grid (a compiled cell as much as a
hand-placed one). The wiring faults (a node cut, two nets shorted) start from the compiler's
`wire:` marks and are checked on the result with a small net model of the geometry
(Connectivity): the cut net really falls apart, the short joins exactly two nets.
Rectangles and sides as in rects.py.
"""
from pathlib import Path

import gdstk

from rects import (along_within, area, beyond, covered, grown, inside, length_across,
                   length_along, merged_area_around, outward, overlap, side_moved, slab)
from redit.layout.draw import write_gds, um
from redit.tech.rules import sg13g2

GRID = sg13g2().grid_nm


def _copy(gds: Path, cell: str) -> gdstk.Cell:
    lib = gdstk.read_gds(str(gds))
    return next(c for c in lib.cells if c.name == cell).copy(cell)


def _nm(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return tuple(round(v * 1000) for v in (x0, y0, x1, y1))


def _same_rect(polygon, layer_pair, rect):
    return (polygon.layer, polygon.datatype) == layer_pair and _nm(polygon) == tuple(rect)


def without_shape(gds, cell, layer, rect, out: Path) -> Path:
    """The cell with the drawn `layer` rectangle equal to `rect` (nm) removed, every copy of
    it: a compiled cell may draw one rectangle twice (two route edges on one strap, a pin
    drawn again over its wire)."""
    return write_gds([_edited(gds, cell, layer, remove=[rect])], out)


def with_labels_swapped(gds, cell, a, b, out: Path) -> Path:
    c = _copy(gds, cell)
    for label in c.labels:
        if label.text in (a, b):
            label.text = b if label.text == a else a
    return write_gds([c], out)


def _drawn(cell, layer):
    """Every drawn rectangle of `layer` in the cell, in nm, sorted (copies kept)."""
    pair = sg13g2().layer(layer)
    return sorted(_nm(p) for p in cell.polygons
                  if (p.layer, p.datatype) == pair and len(p.points) == 4)


def _side_moved(gds, cell, layer, rect, side, by, out: Path) -> Path:
    """The cell with `layer` rectangle `rect` given one side moved outwards by `by` nm."""
    c = _copy(gds, cell)
    pair = sg13g2().layer(layer)
    hits = [p for p in c.polygons if _same_rect(p, pair, rect)]
    assert hits, f"no {layer} rectangle {rect}"
    c.remove(hits[0])
    x0, y0, x1, y1 = side_moved(rect, side, by)
    c.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=pair[0], datatype=pair[1]))
    return write_gds([c], out)


def _free_end(rect, side, same_layer):
    """Is the outermost grid step of `rect` at `side` drawn by `rect` alone? Only then does
    pulling that side in move the merged edge (`same_layer` holds rect itself once)."""
    band = slab(rect, side, -GRID, 0)
    return sum(overlap(band, o) for o in same_layer) == 1


# --- faults just past a rule --------------------------------------------------------------

def with_space(gds, cell, layer, space_rule, gap, out: Path) -> Path:
    """One `layer` rectangle stretched towards the rectangle its side faces until `gap` nm
    separate them. The place is chosen where nothing else comes within the rule even one grid
    step below it, so `gap` = rule stays clean and rule - GRID breaks `space_rule` once.
    The shortest facing side wins: a short parallel run keeps wide-metal rules out of it."""
    rule = sg13g2()[space_rule]
    assert gap >= rule - GRID, "the place is chosen for gaps down to one grid step below the rule"
    rects = _drawn(_copy(gds, cell), layer)
    candidates = []
    for p in rects:
        for q in rects:
            for side in range(4):
                apart = outward(side) * (q[(side + 2) % 4] - p[side])
                if apart <= rule or not along_within(p, q, side):
                    continue
                worst = slab(p, side, 0, apart - (rule - GRID))
                if any(overlap(grown(worst, rule), o) for o in rects if o not in (p, q)):
                    continue
                candidates.append((length_along(p, side), apart, p, side))
    assert candidates, f"{cell}: no {layer} rectangle can be stretched towards a neighbour"
    _, apart, p, side = min(candidates)
    return _side_moved(gds, cell, layer, p, side, apart - gap, out)


def with_gate_end_cap_cut(gds, cell, out: Path):
    """One GatPoly end that lies exactly Gat.c beyond the Activ it crosses, pulled in one grid
    step. Returns (gds, 1): one end cap is left short."""
    r, c = sg13g2(), _copy(gds, cell)
    poly, activ = _drawn(c, "GatPoly"), _drawn(c, "Activ")
    ends = [(g, side) for g in poly for a in activ for side in range(4)
            if overlap(g, a) and along_within(g, a, side) and beyond(g, a, side) == r["Gat.c"]
            and _free_end(g, side, poly)]
    assert ends, f"{cell}: no gate end cap at exactly Gat.c"
    g, side = ends[0]
    return _side_moved(gds, cell, "GatPoly", g, side, -GRID, out), 1


def with_cont_activ_enclosure_cut(gds, cell, out: Path):
    """The Activ side that encloses the fewest Cont by exactly Cnt.c, pulled in one grid step.
    Returns (gds, number of Cont left short)."""
    r, c = sg13g2(), _copy(gds, cell)
    activ, conts = _drawn(c, "Activ"), _drawn(c, "Cont")
    sides = []
    for a in activ:
        for side in range(4):
            short = [k for k in conts if inside(k, a) and beyond(a, k, side) == r["Cnt.c"]]
            if short and _free_end(a, side, activ) and length_across(a, side) - GRID >= r["Act.a"]:
                sides.append((len(short), a, side))
    assert sides, f"{cell}: no Activ side at exactly Cnt.c from a Cont"
    count, a, side = min(sides)
    return _side_moved(gds, cell, "Activ", a, side, -GRID, out), count


def with_cont_metal1_end_cap_cut(gds, cell, out: Path):
    """A Metal1 end lying exactly M1.c1 beyond a Cont, pulled in one grid step. A Cont counts
    only when its Metal1 is also short of M1.c1 on both neighbouring sides: the kit allows one
    short side, or two opposite ones, so that Cont is left with three. The shape keeps M1.a
    and M1.d. Returns (gds, number of Cont left short)."""
    r, c = sg13g2(), _copy(gds, cell)
    metal, conts = _drawn(c, "Metal1"), _drawn(c, "Cont")

    def flanks_short(k, side):
        return not any(covered(slab(k, s, 0, r["M1.c1"]), metal) for s in ((side + 1) % 4, (side + 3) % 4))

    ends = []
    for m in metal:
        for side in range(4):
            if length_across(m, side) - GRID < r["M1.a"] or not _free_end(m, side, metal):
                continue
            short = [k for k in conts if inside(k, m) and beyond(m, k, side) == r["M1.c1"]
                     and flanks_short(k, side)]
            if short and merged_area_around(m, metal) - area(slab(m, side, -GRID, 0)) >= r.area("M1.d"):
                ends.append((len(short), m, side))
    assert ends, f"{cell}: no Metal1 end cap at exactly M1.c1"
    count, m, side = min(ends)
    return _side_moved(gds, cell, "Metal1", m, side, -GRID, out), count


# --- faults in the wiring: a node cut, two nets joined ----------------------------------------

# the cuts the kit's LVS connects through, and what each joins; diffusion is Activ not under
# GatPoly (a gate separates its source from its drain)
CUTS = {"Cont": ("Metal1", "GatPoly", "diffusion"), "Via1": ("Metal1", "Metal2")}


def _polygons_of(cell, layer):
    pair = sg13g2().layer(layer)
    return [p for p in cell.polygons if (p.layer, p.datatype) == pair]


def _edited(gds, cell, layer, add=(), remove=()) -> gdstk.Cell:
    """A copy of the cell with `layer` rectangles added and every copy of others removed."""
    c = _copy(gds, cell)
    pair = sg13g2().layer(layer)
    for rect in remove:
        hits = [p for p in c.polygons if _same_rect(p, pair, rect)]
        assert hits, f"no {layer} shape at {rect}"
        c.remove(*hits)
    for x0, y0, x1, y1 in add:
        c.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=pair[0], datatype=pair[1]))
    return c


class Connectivity:
    """The nets of a cell's geometry: merged shapes of Metal1, Metal2, GatPoly and diffusion
    joined through Cont and Via1. A net is known by the Cont it holds (a net with none
    reaches no device), so the nets of a cell and of its damaged copy can be compared."""

    def __init__(self, cell: gdstk.Cell):
        gat = _polygons_of(cell, "GatPoly")
        self.shapes = {"Metal1": gdstk.boolean(_polygons_of(cell, "Metal1"), [], "or"),
                       "Metal2": gdstk.boolean(_polygons_of(cell, "Metal2"), [], "or"),
                       "GatPoly": gdstk.boolean(gat, [], "or"),
                       "diffusion": gdstk.boolean(_polygons_of(cell, "Activ"), gat, "not")}
        self.parent = {(layer, i): (layer, i) for layer, shapes in self.shapes.items()
                       for i in range(len(shapes))}
        self.conts = sorted(_nm(p) for p in _polygons_of(cell, "Cont"))
        for cut, layers in CUTS.items():
            for rect in sorted(_nm(p) for p in _polygons_of(cell, cut)):
                joined = [node for layer in layers for node in self._holding(layer, rect)]
                for node in joined[1:]:
                    self._union(joined[0], node)

    def _holding(self, layer, rect):
        """Shapes of `layer` that overlap `rect` (a cut joins whatever covers any part of it)."""
        box = gdstk.rectangle((rect[0] / 1000, rect[1] / 1000), (rect[2] / 1000, rect[3] / 1000))
        found = []
        for i, p in enumerate(self.shapes[layer]):
            (x0, y0), (x1, y1) = p.bounding_box()
            if x0 * 1000 < rect[2] and rect[0] < x1 * 1000 and y0 * 1000 < rect[3] and rect[1] < y1 * 1000 \
                    and any(q.area() > 1e-9 for q in gdstk.boolean(box, p, "and")):
                found.append((layer, i))
        return found

    def _find(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def _union(self, a, b):
        self.parent[self._find(a)] = self._find(b)

    def _net(self, layer, rect):
        found = self._holding(layer, rect)
        return self._find(found[0]) if found else None

    def net_of(self, layer, rect) -> frozenset:
        """The net holding `rect`'s centre on `layer`, as the set of its Cont."""
        net = self._net(layer, rect)
        return frozenset(k for k in self.conts if net is not None and self._cont_net(k) == net)

    def conts_on(self, layer, rect) -> list:
        """The Cont standing on the one merged `layer` shape that holds `rect`'s centre."""
        (shape,) = self._holding(layer, rect)
        return [k for k in self.conts if shape in self._holding(layer, k)]

    def nets(self) -> set:
        """Every net that holds a Cont, each as the frozenset of its Cont."""
        by_net = {}
        for k in self.conts:
            by_net.setdefault(self._cont_net(k), set()).add(k)
        return {frozenset(v) for v in by_net.values()}

    def _cont_net(self, cont):
        """A Cont's net through whatever it lands on or is covered by (Metal1 may be gone)."""
        for layer in CUTS["Cont"]:
            found = self._holding(layer, cont)
            if found:
                return self._find(found[0])
        return None


def connectivity(gds, cell) -> Connectivity:
    return Connectivity(_copy(gds, cell))


def _wires(marks):
    """(net, n, rect) of every `wire:<net>:<n>` mark (routed Metal1 segments)."""
    found = []
    for name, (layer, rect) in marks.items():
        parts = name.split(":")
        if parts[0] == "wire" and len(parts) == 3 and layer == "Metal1":
            found.append((parts[1], int(parts[2]), tuple(rect)))
    return sorted(found)


def inner_wire_cuts(gds, cell, marks, pins, prefer=()):
    """Metal1 wires of nets with no pin whose removal splits their net into pieces that
    each still hold a Cont (each reaches a device): [(net, wire, pieces)], nets in `prefer`
    first, then by name. Pieces are sorted lists of Cont rectangles."""
    before = connectivity(gds, cell)
    found = []
    for net, n, rect in _wires(marks):
        if net in pins:
            continue
        whole = before.net_of("Metal1", rect)
        after = Connectivity(_edited(gds, cell, "Metal1", remove=[rect])).nets()
        pieces = sorted(sorted(piece) for piece in after if piece & whole)
        if len(pieces) >= 2 and {k for piece in pieces for k in piece} == whole:
            found.append((net not in prefer, net, n, rect, pieces))
    return [(net, rect, pieces) for _, net, _, rect, pieces in sorted(found)]


def with_inner_node_cut(gds, cell, marks, pins, out: Path, prefer=()):
    """The cell with one Metal1 wire of an inner net removed, chosen so that the net really
    falls apart. Returns (gds, net, wire, pieces); the written copy is checked again: the
    pieces are separate nets in it."""
    cuts = inner_wire_cuts(gds, cell, marks, pins, prefer)
    assert cuts, f"{cell}: no Metal1 wire of an inner net whose removal splits the net"
    net, rect, pieces = cuts[0]
    path = without_shape(gds, cell, "Metal1", rect, out)
    written = connectivity(path, cell).nets()
    assert all(frozenset(piece) in written for piece in pieces), f"{cell}: cutting {rect} of {net} splits nothing"
    return path, net, rect, pieces


def _horizontal(rect, width):
    return rect[3] - rect[1] == width and rect[2] - rect[0] > width


def track_shorts(gds, cell, marks):
    """Metal1 rectangles joining two horizontal wires (`wire:` marks) of different nets on
    neighbouring track levels, inside the x range both cover: one M1.a wide, from the top
    of the lower wire to the bottom of the upper one, touching nothing but those two nets
    (the joined net holds exactly the Cont of both). [(joint, (net, wire), (net, wire))],
    the longest overlap first, the joint as near its middle as it can go."""
    width = sg13g2()["M1.a"]
    wires = [(net, rect) for net, _, rect in _wires(marks) if _horizontal(rect, width)]
    levels = sorted({(r[1] + r[3]) // 2 for _, r in wires})
    above = dict(zip(levels, levels[1:]))
    before = connectivity(gds, cell)
    found = []
    for net_a, a in wires:
        for net_b, b in wires:
            if net_a == net_b or above.get((a[1] + a[3]) // 2) != (b[1] + b[3]) // 2:
                continue
            lo, hi = max(a[0], b[0]), min(a[2], b[2])
            if hi - lo < width:
                continue
            conts_a, conts_b = before.net_of("Metal1", a), before.net_of("Metal1", b)
            if not conts_a or not conts_b or conts_a == conts_b:
                continue
            middle = (lo + hi - width) // 2
            for x0 in sorted(range(lo, hi - width + 1, GRID), key=lambda x: (abs(x - middle), x)):
                joint = (x0, a[3], x0 + width, b[1])
                if conts_a | conts_b in Connectivity(_edited(gds, cell, "Metal1", add=[joint])).nets():
                    found.append((lo - hi, net_a, net_b, joint, a, b))
                    break
    return [(joint, (net_a, a), (net_b, b)) for _, net_a, net_b, joint, a, b in sorted(found)]


def with_tracks_shorted(gds, cell, marks, out: Path):
    """The router's defect: two parallel track wires of different nets joined by one Metal1
    rectangle that touches nothing else. Returns (gds, joint, (net, wire), (net, wire)); the
    written copy is checked again: the two nets are one in it."""
    shorts = track_shorts(gds, cell, marks)
    assert shorts, f"{cell}: no two track wires of different nets side by side"
    joint, a, b = shorts[0]
    path = write_gds([_edited(gds, cell, "Metal1", add=[joint])], out)
    conts = connectivity(gds, cell)
    assert conts.net_of("Metal1", a[1]) | conts.net_of("Metal1", b[1]) in connectivity(path, cell).nets()
    return path, joint, a, b
