"""A maze router on the placement's grid: columns (slots) x levels, Metal1 first.

Vertical Metal1 runs at the columns, horizontal Metal1 on the tracks (N, A, B, P2, P). A
node belongs to at most one net, and a net may not take a node whose neighbour in the next
column at the same level belongs to another net: columns are 255 nm apart, closer than two
Metal1 wires may run side by side. One exception makes gate contacts fit beside a wire
crossing the channel, as the kit's cells do: a net's dead end on its own gate at A or B may
sit beside another net when nothing foreign lies on its far side; the drawing then moves the
contact toward that side (Grid.shift). Gates of one net two slots apart are joined by a
GatPoly bar across the channel and need one contact between them. Nets are routed one at a
time (shortest paths from the growing tree to the nearest unreached terminal), all of them
again each round, sharing of
nodes priced ever higher (negotiated congestion, PathFinder) until no two nets touch, a fixed
number of rounds. A net that cannot fit stops the build, naming the cell, the nets and the
column.

Metal2 (OBS in the LEF) runs on the tracks Mn and Mp over the straps, reached by Via1 on a
strap, and up a diffusion or gap column between them; it costs several Metal1 steps. A cell
that cannot be wired so is routed again `extended`: Metal2 also over A and P2 (Via1 from those
tracks), a slower negotiation with more memory, pin access negotiated from the first round.
Every pin keeps channel nodes a block router's Via1 can reach (reachable_nodes), with room
for the via and, extended, a way out of it on Metal2."""
import heapq
from dataclasses import dataclass, field

from redit.compiler import CompileError
from redit.compiler.grid import LEVELS, METAL2, METAL2_EXTENDED, TRACKS

ROUNDS = 80              # negotiation rounds before the nets are declared not to fit
STALL = 40                # rounds without fewer shared nodes before giving up early
# (first pressure, its growth per round, history added per round to a shared node)
SCHEDULE = (0.5, 1.3, 1.0)
SCHEDULE_EXTENDED = (1.0, 1.05, 3.0)   # slower, with more memory: for the crowded cells
ROUNDS_EXTENDED, STALL_EXTENDED = 50, 25   # an extended route that fits mostly does in 20-45 rounds
PIN_SEED = 2.0            # extended routes: Metal2 within a column of a pin's terminal costs this more
# Metal2 costs several Metal1 steps: it is used only where Metal1 runs out
COST = {"horizontal": {"A": 1.0, "B": 1.0, "N": 1.3, "P2": 1.3, "P": 1.3, "Mn": 3.0, "Mp": 3.0, "MA": 3.0, "MP2": 3.0},
        "vertical": 0.4, "via": 3.0, "metal2_vertical": 3.0,
        "foreign_gate": 2.0,   # taking a channel node over another net's gate
        "cramped": 3.0}        # a node where the net's Metal1 fell short of M1.d last time
# steps between levels in a diffusion or gap column besides the Metal1 ones
METAL2_STEPS = (("ns", "Mn", "via"), ("Mn", "Mp", "metal2_vertical"), ("ps", "Mp", "via"))
# extended: Metal2 over A and P2 too, Via1 from those tracks, Metal2 up a column track by track
METAL2_STEPS_EXTENDED = (("ns", "Mn", "via"), ("A", "MA", "via"), ("P2", "MP2", "via"), ("ps", "Mp", "via"),
                         ("Mn", "MA", "metal2_vertical"), ("MA", "MP2", "metal2_vertical"),
                         ("MP2", "Mp", "metal2_vertical"))
# every Metal2 step of an extended route, as metal2_penalty keys name them ((level, level): along a track)
METAL2_ALL_STEPS = {tuple(sorted((a, b))) for a, b, _ in METAL2_STEPS_EXTENDED} | {(m, m) for m in METAL2_EXTENDED}


@dataclass
class Routes:
    nodes: dict = field(default_factory=dict)    # net -> set of (slot, level)
    edges: dict = field(default_factory=dict)    # net -> set of ((slot, level), (slot, level))
    owner: dict = field(default_factory=dict)    # (slot, level) -> net
    gate_contacts: dict = field(default_factory=dict)   # gate slot -> (column, level A or B)
    shifted: dict = field(default_factory=dict)   # (slot, level) -> side its contact moves to (-1/+1)
    runs: list = field(default_factory=list)      # gate slots joined by GatPoly, each one contact


def _vertical_pairs(kind):
    """Metal1 steps between levels in one column; over a gate only in the channel and up
    to P2 (the PMOS straps beside it then start above P2)."""
    if kind == "gate":
        return [("A", "B"), ("B", "P2")]
    return list(zip(LEVELS, LEVELS[1:]))


class Router:
    def __init__(self, placement, supplies, rigid, cell, pins=(), keep_out=None, avoid=None, extended=False):
        self.placement, self.supplies, self.cell = placement, supplies, cell
        # extended: two more Metal2 tracks (over A and P2), for cells Metal1 and two cannot wire
        self.extended = extended
        self.metal2 = METAL2_EXTENDED if extended else METAL2
        self.metal2_steps = METAL2_STEPS_EXTENDED if extended else METAL2_STEPS
        self.slots = placement.slots
        self.rigid = rigid               # {(slot, level): net} nodes a strap cannot give up
        # pins must keep a node a block router's Via1 can reach: no Metal2 step of keep_out[level]
        # within a column of it; Metal2 steps near a pin that lacks one grow dearer each round
        # pin -> nodes a block router's Via1 must be able to reach (a pin name alone: one)
        self.pins = dict(pins) if isinstance(pins, dict) else {pin: 1 for pin in pins}
        self.keep_out = keep_out or {}
        self.metal2_penalty = {}         # (column, (level, level)) -> extra cost
        self.own_metal2 = {}             # pin -> extra cost of its own Metal2 (extended routes)
        # (net, node) pairs priced up from the start: where a net's Metal1 fell short of M1.d
        self.avoid = avoid or {}
        self.runs = self._gate_runs()
        self.run_of = {k: n for n, run in enumerate(self.runs) for k in run}
        self.terminals = self._terminals()
        if extended:                     # Metal2 near a pin's terminals is dearer from the start
            for pin in self.pins:
                for group in self.terminals.get(pin, ()):
                    for k in {k for k, _ in group}:
                        for j in (k - 1, k, k + 1):
                            for step in METAL2_ALL_STEPS:
                                self.metal2_penalty[(j, step)] = self.metal2_penalty.get((j, step), 0.0) + PIN_SEED

    def _gate_runs(self) -> list:
        """Gate slots of one net two apart (one diffusion column between): one poly run."""
        runs = []
        for k, slot in enumerate(self.slots):
            if slot.kind != "gate":
                continue
            if runs and runs[-1][-1] == k - 2 and self.slots[k - 2].gate_net == slot.gate_net:
                runs[-1].append(k)
            else:
                runs.append([k])
        return runs

    def _terminals(self) -> dict:
        found = {}
        for k, slot in enumerate(self.slots):
            if slot.kind == "diff":
                for band, level in (("n", "ns"), ("p", "ps")):
                    net = slot.net[band]
                    if net is not None and slot.contacted[band]:
                        found.setdefault(net, []).append({(k, level)})
            elif slot.kind == "gate" and slot.gate_net in self.supplies:
                raise CompileError(f"{self.cell}: gate tied to supply {slot.gate_net} in slot {k}; "
                                   f"tie cells are not compiled yet")
        for run in self.runs:
            found.setdefault(self.slots[run[0]].gate_net, []).append(
                {(c, level) for k in run for c in self.contact_columns(k) for level in "AB"})
        return found

    def contact_columns(self, k):
        """Where the contact of the gate in slot k may sit: on the gate, or over the
        diffusion column beside it (a poly stub across) when no gate lies beyond that."""
        columns = [k]
        for side in (-1, 1):
            beyond = k + 2 * side
            if not 0 <= beyond < len(self.slots) or self.slots[beyond].kind == "gap":
                columns.append(k + side)
        return columns

    def _fixed(self) -> dict:
        owner = dict(self.rigid)
        for net, groups in self.terminals.items():
            for group in groups:
                if len(group) == 1:
                    owner[next(iter(group))] = net
        for k, slot in enumerate(self.slots):
            if slot.kind == "diff":
                for band, strap, track in (("n", "ns", "N"), ("p", "ps", "P")):
                    if slot.net[band] in self.supplies and slot.contacted[band]:
                        owner[(k, strap)] = owner[(k, track)] = slot.net[band]
        return owner

    def legal(self, owner, net, node) -> bool:
        """Hard rule: the node and its same-level neighbours hold no other net's fixed Metal1."""
        k, level = node
        if owner.get(node, net) != net:
            return False
        return all(owner.get((j, level), net) == net for j in (k - 1, k + 1))

    def neighbours(self, node):
        k, level = node
        if level in TRACKS or level in self.metal2:
            for j in (k - 1, k + 1):
                if 0 <= j < len(self.slots):
                    penalty = self.metal2_penalty.get((j, (level, level)), 0.0) if level in self.metal2 else 0.0
                    yield (j, level), COST["horizontal"][level] + penalty
        for low, high in _vertical_pairs(self.slots[k].kind):
            if level == low:
                yield (k, high), COST["vertical"]
            elif level == high:
                yield (k, low), COST["vertical"]
        if self.slots[k].kind != "gate":
            for a, b, kind in self.metal2_steps:
                if level in (a, b):
                    step = tuple(sorted((a, b)))
                    yield (k, b if level == a else a), COST[kind] + self.metal2_penalty.get((k, step), 0.0)

    def step_allowed(self, net, a, b) -> bool:
        """A Via1 on P2 keeps its landing M1.b from PMOS straps of other nets in its column and
        the next (they start just above P2); every other step is allowed."""
        if not self.extended or a[0] != b[0] or {a[1], b[1]} != {"P2", "MP2"}:
            return True
        for j in (a[0] - 1, a[0], a[0] + 1):
            if 0 <= j < len(self.slots) and self.slots[j].kind == "diff" and self.slots[j].contacted["p"] \
                    and self.slots[j].net["p"] != net:
                return False
        return True

    def extra(self, net, node) -> float:
        k, level = node
        slot = self.slots[k]
        cost = self.avoid.get((net, node), 0.0)
        if slot.kind == "gate" and level in ("A", "B") and slot.gate_net != net:
            cost += COST["foreign_gate"]
        return cost

    def crowd(self, usage, net, node) -> int:
        """Other nets on this node or too close beside it at the same level (soft conflicts)."""
        k, level = node
        count = len(usage.get(node, set()) - {net})
        for j in (k - 1, k + 1):
            for other in usage.get((j, level), set()) - {net}:
                if not (self.can_shift(usage, node, net, j) or self.can_shift(usage, (j, level), other, k)):
                    count += 1
        return count

    def can_shift(self, usage, node, net, away) -> bool:
        """Whether `net` at `node` is a dead end on its own gate whose contact can move away
        from column `away`: the far column holds nothing foreign at this level (nor on P2 above
        a B contact, whose pad reaches up to it) and the net uses no other level here."""
        k, level = node
        if level not in ("A", "B") or self.slots[k].kind != "gate" or self.slots[k].gate_net != net:
            return False
        far = 2 * k - away
        if not 0 <= far < len(self.slots) or usage.get((far, level), set()) - {net}:
            return False
        # a Via1 landing in the column it moves away from is wider than a wire; a contact moved
        # on B reaches down (end caps) near a landing on A in the column it moves toward
        if any(other in usage.get((away, "M" + level), ()) for other in usage.get((away, level), set()) - {net}):
            return False
        if level == "B" and any(other in usage.get((far, "MA"), ()) for other in usage.get((far, "A"), set()) - {net}):
            return False
        others = [(k, other) for other in ("A", "B", "P2") if other != level]
        if any(net in usage.get(n, ()) for n in others):
            return False
        # the moved GatPoly pad comes within Gat.b of a pad on the next gate that way: that
        # gate's run must have its contact elsewhere
        beyond = far + (far - k)
        if 0 <= beyond < len(self.slots) and self.slots[beyond].kind == "gate" and self.run_of[beyond] != self.run_of[k]:
            other_net = self.slots[beyond].gate_net
            places = [n for n in self.run_candidates(beyond) if other_net in usage.get(n, ())]
            if places and all(column == beyond for column, _ in places):
                return False
        return level == "A" or not (usage.get((k, "P2")) or usage.get((far, "P2"), set()) - {net})

    def run_candidates(self, k) -> list:
        """Nodes where the contact of gate k's run may sit, in the order they are preferred."""
        return [(column, level) for j in self.runs[self.run_of[k]] for column in self.contact_columns(j)
                for level in ("A", "B")]

    def shifts(self, usage) -> dict:
        """(slot, level) -> side its contact moves to, for every node routed beside a foreign one."""
        found = {}
        for node, nets in usage.items():
            k, level = node
            for net in nets:
                for j in (k - 1, k + 1):
                    if usage.get((j, level), set()) - {net} and self.can_shift(usage, node, net, j):
                        found[node] = k - j
        return found

    def path(self, fixed, usage, history, pressure, net, sources, targets):
        """Cheapest path from the tree to any target: hard rules obeyed, sharing priced."""
        best = {s: 0.0 for s in sources}
        heap = [(0.0, s) for s in sorted(sources)]
        came = {s: None for s in sources}
        done, furthest = set(), min(s[0] for s in sources)
        while heap:
            cost, node = heapq.heappop(heap)
            if node in done:
                continue
            done.add(node)
            furthest = max(furthest, node[0])
            if node in targets:
                route = [node]
                while came[route[-1]] is not None:
                    route.append(came[route[-1]])
                return route[::-1], furthest
            for nxt, step in self.neighbours(node):
                if nxt in done or not self.legal(fixed, net, nxt) or not self.step_allowed(net, node, nxt):
                    continue
                total = (cost + step + self.extra(net, nxt) + history.get(nxt, 0.0)
                         + pressure * self.crowd(usage, net, nxt))
                if nxt[1] in self.metal2 and net in self.own_metal2:
                    total += self.own_metal2[net]
                if total < best.get(nxt, float("inf")):
                    best[nxt], came[nxt] = total, node
                    heapq.heappush(heap, (total, nxt))
        return None, furthest

    def route_net(self, fixed, usage, history, pressure, net):
        groups = list(self.terminals[net])
        first = min(groups, key=lambda g: sorted(g))
        start = sorted((n for n in first if self.legal(fixed, net, n)),
                       key=lambda n: (self.extra(net, n) + history.get(n, 0.0) + pressure * self.crowd(usage, net, n), n))
        if not start:
            return None, f"terminal {sorted(first)} is blocked"
        tree_nodes, tree_edges = {start[0]}, set()
        remaining = [g for g in groups if g is not first]
        while remaining:
            targets = {n for g in remaining for n in g if self.legal(fixed, net, n)}
            route, furthest = (self.path(fixed, usage, history, pressure, net, tree_nodes, targets)
                               if targets else (None, None))
            if route is None:
                return None, (f"no path beyond column {furthest}" if furthest is not None else "terminals blocked")
            for a, b in zip(route, route[1:]):
                tree_edges.add((min(a, b), max(a, b)))
            tree_nodes.update(route)
            remaining = [g for g in remaining if not (g & tree_nodes)]
        return (tree_nodes, tree_edges), None

    def run(self) -> Routes:
        """Negotiated routing (PathFinder): every net is ripped up and routed again each
        round; nodes two nets want grow dearer (pressure now, history for good) until no
        node or same-level neighbour pair is shared, or the rounds run out."""
        nets = sorted((n for n in self.terminals if n not in self.supplies), key=lambda n: (-self._span(n), n))
        fixed = self.fixed = self._fixed()
        usage, history, found = {}, {}, {}
        pressure, growth, learn = SCHEDULE_EXTENDED if self.extended else SCHEDULE
        fewest, stalled = None, 0
        rounds, stall = (ROUNDS_EXTENDED, STALL_EXTENDED) if self.extended else (ROUNDS, STALL)
        for _ in range(rounds):
            self.usage = usage      # the last round's node use, kept for a report of where nets met
            for net in nets:
                for node in found.get(net, ((), ()))[0]:
                    usage[node].discard(net)
                result, why = self.route_net(fixed, usage, history, pressure, net)
                if result is None:
                    raise CompileError(f"{self.cell}: net {net} does not fit: {why}", column=self._middle(net))
                found[net] = result
                for node in result[0]:
                    usage.setdefault(node, set()).add(net)
            shared = {node for node, users in usage.items() for net in users
                      if self.crowd(usage, net, node)}
            shifted = self.shifts(usage)
            # (extended routes negotiate pin access alongside the sharing, from the first round)
            unreachable = [] if shared and not self.extended else self.pins_without_access(found, shifted, usage)
            for pin in unreachable:
                for node in set(found[pin][0]) & set(shifted):   # its moved contact leaves no via room
                    history[node] = history.get(node, 0.0) + 1.0
                for k, level in found[pin][0]:
                    for j in (k - 1, k, k + 1):
                        for step in self.keep_out.get(level, ()):
                            self.metal2_penalty[(j, step)] = self.metal2_penalty.get((j, step), 0.0) + 4.0
                if self.extended:        # a pin on straps alone reaches the channel in Metal1
                    self.own_metal2[pin] = self.own_metal2.get(pin, 0.0) + 2.0
                    for k, level in found[pin][0]:      # and the way out of its vias stays free
                        if level in ("A", "B"):
                            for j in range(k - 3, k + 4):
                                for step in METAL2_ALL_STEPS:
                                    self.metal2_penalty[(j, step)] = self.metal2_penalty.get((j, step), 0.0) + 1.0
            if not shared and not unreachable:
                routes = Routes()
                for net, (nodes, edges) in found.items():
                    routes.nodes[net], routes.edges[net] = set(nodes), set(edges) | self._bridges(nodes)
                owner = dict(fixed)
                owner.update({node: net for net, (nodes, _) in found.items() for node in nodes})
                routes.owner = owner
                routes.shifted, routes.runs = shifted, self.runs
                routes.gate_contacts = self._gate_contacts(routes)
                return routes
            for node in shared:
                history[node] = history.get(node, 0.0) + learn
            pressure *= growth
            trouble = len(shared) + len(unreachable)
            fewest, stalled = (trouble, 0) if fewest is None or trouble < fewest else (fewest, stalled + 1)
            if stalled >= stall:
                break
        if not shared:
            raise CompileError(f"{self.cell}: pins {unreachable} keep this cell's Metal2 beside every node "
                               f"a block router's via could use", column=self._middle(unreachable[0]))
        worst = max(shared, key=lambda n: (len(usage.get(n, ())), n))
        raise CompileError(f"{self.cell}: nets {sorted(usage.get(worst, ()))} still share column {worst[0]} "
                           f"level {worst[1]} after negotiating: they do not fit", column=self._crowded(shared))

    def pins_without_access(self, found, shifted, usage) -> list:
        """Pins none of whose nodes has room for a via (see reachable_nodes). A moved contact
        has none (a via's landing would reach the wire beside it), but the free node on its
        far side, which grow_access takes after routing, counts."""
        edges = [edges for _, edges in found.values()]
        missing = []
        for pin in self.pins:
            nodes = set(found.get(pin, ((), ()))[0])
            nodes = (nodes - set(shifted)) | {
                (k + side, level) for (k, level), side in shifted.items() if (k, level) in nodes
                and not usage.get((k + side, level)) and not usage.get((k + 2 * side, level), set()) - {pin}}
            if self.extended:      # a free A over its NMOS strap, which grow_access takes too
                nodes |= {(k, "A") for k, level in nodes if level == "ns" and not usage.get((k, "A"))
                          and self.legal(self.fixed, pin, (k, "A"))
                          and not any(usage.get((j, "A"), set()) - {pin} for j in (k - 1, k + 1))}
            if len(reachable_nodes(edges, nodes, self.keep_out)) < self.pins[pin]:
                missing.append(pin)
        return missing

    def _bridges(self, nodes) -> set:
        """Edges joining a net's nodes side by side on one track that its tree left apart
        (two branches meeting): the wire between them, not a notch under the spacing rule."""
        return {((k, level), (k + 1, level)) for k, level in nodes
                if (k + 1, level) in nodes and (level in TRACKS or level in self.metal2)}

    def _crowded(self, shared) -> int:
        """The slot with the most shared nodes within two slots of it (the first of equals)."""
        count = {}
        for k, _ in shared:
            count[k] = count.get(k, 0) + 1
        return max(range(len(self.slots)), key=lambda k: (sum(count.get(j, 0) for j in range(k - 2, k + 3)), -k))

    def _middle(self, net) -> int:
        """The slot in the middle of a net's terminals."""
        columns = sorted(k for g in self.terminals[net] for k, _ in g)
        return columns[len(columns) // 2]

    def _span(self, net):
        columns = [k for g in self.terminals[net] for k, _ in g]
        return max(columns) - min(columns)

    def _gate_contacts(self, routes):
        """Gate slot -> (column, level) of the one contact of its run: a dead end routed
        beside another net (it exists only to be the contact) first, else the first candidate
        the net took."""
        # no pad on the gate a moved pad moved toward (Gat.b); can_shift left another place
        crowded = {k + 2 * side for (k, _), side in routes.shifted.items()}
        found = {}
        for run in self.runs:
            nodes = routes.nodes.get(self.slots[run[0]].gate_net, set())
            candidates = [(k, (column, level)) for k in run for column in self.contact_columns(k)
                          for level in ("A", "B") if (column, level) in nodes]
            if candidates:
                k, where = min(candidates, key=lambda c: (c[1] not in routes.shifted, c[1][0] in crowded,
                                                         candidates.index(c)))
                found[k] = where
        return found


def reachable_nodes(edge_sets, nodes, keep_out) -> list:
    """The nodes (of levels keep_out names) where a block router's Via1 fits: no Metal2 step
    keep_out[level] forbids, of any net's `edge_sets`, within a column of the node. With
    keep_out["escape"] (level -> [(Metal2 levels, column offsets)], one entry a direction) the
    via's Metal2 must also leave one way: no Metal2 node of those levels at those offsets (a
    block router's stub of one pitch, north, south, east or west, keeps its space)."""
    escape = keep_out.get("escape", {})
    if escape:
        metal2 = {node for edges in edge_sets for edge in edges for node in edge if node[1] in METAL2_EXTENDED}
        free = lambda k, levels, offsets: not any((k + d, m) in metal2 for d in offsets for m in levels)
        nodes = [n for n in nodes if any(free(n[0], levels, offsets) for levels, offsets in escape.get(n[1], ()))]
    steps_at = {}
    for edges in edge_sets:
        for (ka, la), (kb, lb) in edges:
            if ka == kb:
                steps_at.setdefault(ka, set()).add(tuple(sorted((la, lb))))
            elif la == lb and la in METAL2_EXTENDED:     # Metal2 along a track: (level, level)
                for k in (ka, kb):
                    steps_at.setdefault(k, set()).add((la, la))
    return [(k, level) for k, level in sorted(nodes) if level in keep_out and level != "escape" and not any(
        steps_at.get(j, set()) & keep_out[level] for j in (k - 1, k, k + 1))]


def _free_channel_steps(router, routes, net) -> list:
    """(node of net, free channel node beside it) pairs `net` could still take."""
    return [(node, nxt) for node in sorted(routes.nodes[net]) for nxt, _ in router.neighbours(node)
            if nxt[1] in ("A", "B") and nxt not in routes.nodes[net] and router.legal(routes.owner, net, nxt)
            and not (node in routes.shifted and nxt[0] == node[0])]     # a moved contact stays a dead end


def _take(routes, net, a, b):
    routes.nodes[net].add(b)
    routes.edges[net].add((min(a, b), max(a, b)))
    routes.owner[b] = net


def grow(router, routes, net, area_of, need) -> bool:
    """Add free channel nodes next to `net`'s Metal1 until area_of(net) >= need (after all
    nets are routed, so growth blocks nobody). True when the area is met."""
    while area_of(net) < need:
        options = _free_channel_steps(router, routes, net)
        if not options:
            return False
        _take(routes, net, *min(options, key=lambda ab: (ab[1][1] == ab[0][1], ab[1])))
    return True


def grow_access(router, routes, net, accessible, want: int = 2) -> bool:
    """Add free channel nodes next to pin `net` until `want` of its nodes can take a via
    (after routing, so nobody loses a node). True when there are enough."""
    while len(accessible(routes, net)) < want:
        reachable = [(a, b) for a, b in _free_channel_steps(router, routes, net)
                     if b in accessible(routes, net, extra=b)]
        if not reachable:
            return False
        _take(routes, net, *reachable[0])
    return True
