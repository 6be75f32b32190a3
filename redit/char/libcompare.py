"""Compare two Liberty files figure by figure and name every figure that differs.

A figure agrees if it lies within 1% of the reference or within an absolute floor:
0.5 ps for times (the sign-off rule), and floors far below any meaningful value for
the rest (0.01 fF, 0.01 fJ, 1 pW) so that near-zero entries do not fail on noise.
"""
import re
from pathlib import Path

from redit.char import libparse

RELATIVE = 0.01
TIME_FLOOR = 0.0005        # ns
FLOORS = {"time": TIME_FLOOR, "capacitance": 1e-5, "energy": 1e-5, "leakage": 1.0, "other": 0.0}
IGNORED = {"comment", "date", "revision"}
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def kind_of(name: str) -> str:
    if "leakage" in name or name == "value":
        return "leakage"
    if name.startswith("cell_") or name.endswith("_transition") or name.endswith("_constraint"):
        return "time"      # delays, transitions, and the flops' setup/hold/recovery/removal/pulse widths
    if name.endswith("_power"):
        return "energy"
    if "capacitance" in name:
        return "capacitance"
    return "other"


def close(a: float, b: float, kind: str) -> bool:
    return abs(a - b) <= max(RELATIVE * abs(b), FLOORS[kind])


def label(group) -> str:
    extra = [f"{k}={group.simple[k]}" for k in ("related_pin", "when", "timing_sense", "timing_type")
             if k in group.simple]
    return f"{group.kind}({', '.join(group.args + extra)})"


def child_key(group):
    # timing_type tells a flop's setup group from its hold group (same pin, no when, no sense)
    return (group.kind, tuple(group.args), group.simple.get("related_pin"), group.simple.get("when"),
            group.simple.get("timing_sense"), group.simple.get("timing_type"))


def compare_groups(ours, ref, where: str, kind: str, found: list):
    for name in sorted(set(ours.simple) | set(ref.simple)):
        if name in IGNORED:
            continue
        a, b = ours.simple.get(name), ref.simple.get(name)
        if a is None or b is None:
            found.append(f"{where}: attribute {name} only in {'regenerated' if a is None else 'committed'}")
        elif _NUMBER.match(a) and _NUMBER.match(b):
            if not close(float(a), float(b), kind_of(name) if kind == "other" else kind):
                found.append(f"{where}: {name} committed {a} vs regenerated {b}")
        elif a != b:
            found.append(f"{where}: {name} committed {a!r} vs regenerated {b!r}")
    compare_complex(ours, ref, where, kind, found)
    mine = {child_key(g): g for g in ours.groups}
    theirs = {child_key(g): g for g in ref.groups}
    for key in list(mine) + [k for k in theirs if k not in mine]:
        if key not in mine or key not in theirs:
            group = mine.get(key) or theirs[key]
            found.append(f"{where} / {label(group)}: only in {'committed' if key in mine else 'regenerated'}")
            continue
        child = mine[key]
        child_kind = kind_of(child.kind) if kind == "other" else kind
        compare_groups(child, theirs[key], f"{where} / {label(child)}", child_kind, found)


def compare_complex(ours, ref, where, kind, found):
    mine, theirs = dict(ours.complex), dict(ref.complex)
    for name in sorted(set(mine) | set(theirs)):
        if name not in mine or name not in theirs:
            found.append(f"{where}: {name} only in {'committed' if name in mine else 'regenerated'}")
            continue
        try:
            a, b = ours.numbers(name), ref.numbers(name)
        except ValueError:
            if mine[name] != theirs[name]:
                found.append(f"{where}: {name} committed {mine[name]} vs regenerated {theirs[name]}")
            continue
        figure_kind = {"index_1": "time", "index_2": "capacitance", "values": kind}.get(name) or kind_of(name)
        if [len(r) for r in a] != [len(r) for r in b]:
            found.append(f"{where}: {name} shape differs")
            continue
        index_1 = ours.numbers("index_1")[0] if "index_1" in mine else None
        index_2 = ours.numbers("index_2")[0] if "index_2" in mine else None
        for i, (row_a, row_b) in enumerate(zip(a, b)):
            for j, (x, y) in enumerate(zip(row_a, row_b)):
                if not close(x, y, figure_kind):
                    at = ""
                    if name == "values" and index_1 and index_2:
                        at = f" (index_1 {index_1[i]:g}, index_2 {index_2[j]:g})"
                    found.append(f"{where}: {name}[{i}][{j}]{at} committed {x:g} vs regenerated {y:g}")


def compare(committed: Path, regenerated: Path) -> list:
    """Differences between two Liberty files, each naming cell / pin / group / table / index."""
    ours, ref = libparse.parse(committed), libparse.parse(regenerated)
    found = []
    compare_groups(ours, ref, f"library {ours.args[0]}", "other", found)
    return found
