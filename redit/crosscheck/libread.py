"""A small Liberty reader of our own (the characteriser's writer and parser are not used).

Reads groups `kind (args) { ... }`, simple attributes `name : value ;` and complex ones
`name (a, b, ...) ;`. Tables come back as numpy arrays with their indices.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

_COMMENT = re.compile(r"/\*.*?\*/", re.S)
_HEAD = re.compile(r'\s*([A-Za-z_][\w.]*)\s*(\(|:)')
_STRING_OR_PAREN = re.compile(r'"[^"]*"|[()]')


@dataclass
class Node:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)     # simple: str; complex: list of str
    children: list = field(default_factory=list)

    def all(self, kind: str, **attrs):
        return [c for c in self.children if c.kind == kind
                and all(c.attrs.get(k) == v for k, v in attrs.items())]

    def only(self, kind: str, **attrs):
        found = self.all(kind, **attrs)
        if len(found) != 1:
            raise KeyError(f"{self.kind}({','.join(self.args)}): {len(found)} {kind} groups with {attrs}")
        return found[0]

    def named(self, kind: str, name: str):
        found = [c for c in self.children if c.kind == kind and c.args[:1] == [name]]
        if len(found) != 1:
            raise KeyError(f"{self.kind}({','.join(self.args)}): {len(found)} {kind}({name}) groups")
        return found[0]

    def number(self, name: str) -> float:
        return float(self.attrs[name])

    def table(self, kind: str):
        """(index_1, index_2 or None, values 2-D) of child table `kind`."""
        node = self.only(kind)
        rows = [np.array([float(x) for x in part.split(",")]) for part in node.attrs["values"]]
        index_1 = np.array([float(x) for x in node.attrs["index_1"][0].split(",")])
        index_2 = (np.array([float(x) for x in node.attrs["index_2"][0].split(",")])
                   if "index_2" in node.attrs else None)
        return index_1, index_2, np.vstack(rows)


def _args(text: str, start: int):
    """Arguments inside the parentheses opening at text[start-1]; returns (args, end)."""
    depth, pos, parts, current = 1, start, [], []
    while depth:
        m = _STRING_OR_PAREN.search(text, pos)
        if not m:
            raise ValueError("Liberty: unbalanced parentheses")
        current.append(text[pos:m.start()])
        token = m.group()
        if token == "(":
            depth += 1
            current.append(token)
        elif token == ")":
            depth -= 1
            if depth:
                current.append(token)
        else:
            parts.append("".join(current))
            current = []
            parts.append(token)
        pos = m.end()
    parts.append("".join(current))
    out = []
    for part in parts:
        if part.startswith('"'):
            out.append(part[1:-1])
        else:
            out += [w.strip() for w in part.split(",") if w.strip()]
    return out, pos


def _body(text: str, pos: int, node: Node) -> int:
    while True:
        while pos < len(text) and text[pos] in " \t\r\n;":
            pos += 1
        if pos >= len(text) or text[pos] == "}":
            return pos + 1
        m = _HEAD.match(text, pos)
        if not m:
            raise ValueError(f"Liberty: cannot read at {text[pos:pos + 40]!r}")
        name, pos = m.group(1), m.end()
        if m.group(2) == ":":
            end = text.index(";", pos)
            node.attrs[name] = text[pos:end].strip().strip('"')
            pos = end + 1
            continue
        args, pos = _args(text, pos)
        rest = text[pos:pos + 200].lstrip()
        if rest.startswith("{"):
            child = Node(name, args)
            pos = _body(text, text.index("{", pos) + 1, child)
            node.children.append(child)
        else:
            node.attrs[name] = args


def read(path) -> Node:
    """The library group of a Liberty file."""
    text = _COMMENT.sub(" ", Path(path).read_text()).replace("\\\n", " ")
    root = Node("file", [])
    _body(text + "}", 0, root)
    return root.only("library")


def bilinear(index_1, index_2, values, x: float, y: float) -> float:
    """Table value at (x, y): linear in each index between the bracketing entries."""
    def bracket(axis, v):
        k = int(np.clip(np.searchsorted(axis, v, side="right") - 1, 0, len(axis) - 2))
        return k, (v - axis[k]) / (axis[k + 1] - axis[k])
    i, u = bracket(index_1, x)
    j, w = bracket(index_2, y)
    low = values[i, j] + w * (values[i, j + 1] - values[i, j])
    high = values[i + 1, j] + w * (values[i + 1, j + 1] - values[i + 1, j])
    return float(low + u * (high - low))


def interpolate_1d(index_1, values, x: float) -> float:
    return float(np.interp(x, index_1, values))


# ------------------------------------------------------------------ sequential cells

def templates(library: Node) -> dict:
    """Table template name -> {"variable_1": ..., "variable_2": ...} of the library."""
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for node in library.all(kind):
            found[node.args[0]] = {k: v for k, v in node.attrs.items() if k.startswith("variable_")}
    return found


def lookup(library: Node, group: Node, table: str, at: dict) -> float:
    """Value of table `table` of `group` at {template variable: value}: the template names
    which index is which (a constraint's index_1 is the constrained pin's transition in the
    kit's files, but the file says so, not we); a table without indices is a scalar."""
    node = group.only(table)
    if "index_1" not in node.attrs:
        values = [float(x) for part in node.attrs["values"] for x in part.split(",")]
        if len(values) != 1:
            raise ValueError(f"{table} of {group.kind}: no index but {len(values)} values")
        return values[0]
    variables = templates(library).get(node.args[0] if node.args else "", {})
    index_1, index_2, values = group.table(table)
    names = [variables.get("variable_1"), variables.get("variable_2")]
    if names[0] not in at or (index_2 is not None and names[1] not in at):
        raise KeyError(f"{table} ({node.args[0] if node.args else '?'}): variables {names}, "
                       f"the bench gives {sorted(at)}")
    if index_2 is None:
        return interpolate_1d(index_1, values.ravel(), at[names[0]])
    return bilinear(index_1, index_2, values, at[names[0]], at[names[1]])


def state_group(cell: Node):
    """The cell's ff or latch group, or None."""
    groups = cell.all("ff") + cell.all("latch")
    if len(groups) > 1:
        raise KeyError(f"cell {cell.args[0]}: {len(groups)} ff/latch groups")
    return groups[0] if groups else None
