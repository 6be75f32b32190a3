"""doc/cells_vs_kit_sequential.md states today's figures: every figure is measured again here
(the sequential bench's raw figures, gathered by this test's own code, not by the writer
redit.char.kitcompare_seq), ours and the kit twin's, within the limit of its kind; each
bracket and bold mark follows its figures; the kit's Liberty column is its file at 50 ps /
10 fF; the area row is the LEFs'. A stated figure moved 1.2 limits fails, 0.8 passes.

The table is written by the same bench that measures it here, so this catches a stale or
mistyped table, not a fault of the bench; the bench itself is checked in test_57 and, on
sg13g2_dfrbpq_1, against the figures SIGNOFF.md records."""
import copy
import dataclasses
import re

import numpy as np
import pytest

from redit import kit
from redit.char import kitcompare_seq as writer
from redit.char.corners import TYPICAL
from redit.crosscheck import compare, libread, seqcompare, seqmeasure, seqmodel, seqnet

TABLE = writer.TABLE
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
# table label -> (kind, limit (relative, floor in table units))
FIGURES = {
    "delay ps": ("delay", (seqcompare.LIMITS["seq_delay"][0], seqcompare.LIMITS["seq_delay"][1] * 1e3)),
    "setup ps": ("setup", (seqcompare.LIMITS["constraint"][0], seqcompare.LIMITS["constraint"][1] * 1e3)),
    "hold ps": ("hold", (seqcompare.LIMITS["constraint"][0], seqcompare.LIMITS["constraint"][1] * 1e3)),
    "clock energy per cycle fJ": ("clock_energy", (seqcompare.LIMITS["clock_energy"][0], seqcompare.LIMITS["clock_energy"][1] * 1e3)),
    "clock pin capacitance fF": ("clock_capacitance", (compare.LIMITS["capacitance"][0], compare.LIMITS["capacitance"][1] * 1e3)),
    "leakage pW": ("leakage", seqcompare.LIMITS["seq_leakage"]),
    "area um2": ("area", None),
}
_PAIR = re.compile(r"^([-\d.]+) / ([-\d.]+) \((\*\*)?([-+]?[\d.]+)(\*\*)?\)$")
OUTSIDE, INSIDE = 1.2, 0.8


def read(path=TABLE) -> dict:
    text = path.read_text()
    slew = float(re.search(r"input slews ([\d.]+) ps", text).group(1)) / 1e3
    load = float(re.search(r"load ([\d.]+) fF", text).group(1)) / 1e3
    lines = [l for l in text.splitlines() if l.startswith("|")]
    names = [c.strip() for c in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = dict(zip(names, (c.strip() for c in line.strip("|").split("|"))))
        kind, _ = FIGURES[cells["figure"]]
        m = _PAIR.match(cells["typ"])
        row = {"cell": cells["cell"], "twin": cells["kit twin"], "netlist": cells["netlist"], "kind": kind,
               "label": cells["figure"], "item": cells["arc / pin"], "edge": cells["edge"], "text": cells["typ"],
               "liberty": cells[names[-1]]}
        if m:
            digits = len(m.group(1).split(".")[1]) if "." in m.group(1) else 0
            row.update(ours=float(m.group(1)), kit=float(m.group(2)), bold=bool(m.group(3)),
                       bracket=float(m.group(4)), difference=m.group(4)[0] in "+-", digits=digits)
        rows.append(row)
    return {"slew": slew, "load": load, "rows": rows}


@pytest.fixture(scope="module")
def table():
    return read()


def gather(spec, figures, vdd) -> dict:
    """(kind, item, edge) -> figure in table units, from the bench's raw figures."""
    m = seqmodel.model(spec)
    v, out = figures.values, {}
    asyncs = {a.pin for a in m.asyncs}
    for key, entry in v.items():
        if key[0] == "arc" and key[1] not in asyncs:
            k = ("delay", f"{key[1]}->{m.output}", key[3])
            out[k] = max(out.get(k, -np.inf), entry["delay"] * 1e12)
        if key[0] in ("setup", "hold"):
            k = (key[0], key[1], key[4])
            out[k] = max(out.get(k, -np.inf), v[key] * 1e12)
    still = [k[1] for k in v if k[0] == "clock_energy" and all((a.pin, 1 - a.active) in k[1] for a in m.asyncs)]
    out[("clock_energy", m.clock, "cycle")] = np.mean([v[("clock_energy", s)] for s in still]) * 1e15
    out[("clock_capacitance", m.clock, "capturing edge")] = np.mean([v[("clock_charge", s)] for s in still]) / vdd * 1e15
    out[("leakage", "all states", "mean")] = np.mean([x for k, x in v.items() if k[0] == "leakage"]) * 1e12
    return out


@pytest.fixture(scope="module")
def measured(kit_root, table):
    root = kit.run_dir("test", "seqtable")
    point = seqmeasure.Point.everywhere(table["slew"], table["load"])
    found = {}
    for name, spec in sorted(writer.sequential_cells().items()):
        twin_name, ties = writer.TWINS[name]
        twin = dataclasses.replace(spec, name=twin_name)
        ours, _ = seqnet.netlist(name, root / "netlists" / name)
        theirs, _ = seqnet.netlist(twin_name, root / "netlists" / twin_name, "kit")
        for who, s, netlist, tie in (("ours", spec, ours, {}), ("kit", twin, theirs, ties)):
            tag = f"{name}_{who}"
            figures = seqmeasure.measure([(s, netlist)], TYPICAL, lambda _: point, root / tag,
                                         ("arcs", "constraints", "energy", "leakage"), ties={s.name: tie})[s.name]
            for key, value in gather(spec, figures, TYPICAL.vdd).items():
                found[(name.removeprefix("redit_"), *key, who)] = value
    return found


def kit_liberty(table) -> dict:
    library = libread.read(kit.kit_file(KIT_LIBERTY))
    slew, load = table["slew"], table["load"]
    found = {}
    for name, spec in writer.sequential_cells().items():
        cell = library.named("cell", writer.TWINS[name][0])
        m = seqmodel.model(spec)
        short = name.removeprefix("redit_")
        for t in cell.named("pin", m.output).all("timing"):
            related = t.attrs["related_pin"]
            if "when" in t.attrs or related not in (m.clock, *m.data):
                continue
            for edge in ("rise", "fall"):
                found[(short, "delay", f"{related}->{m.output}", edge)] = libread.bilinear(*t.table(f"cell_{edge}"), slew, load) * 1e3
        for pin in m.data:
            for t in cell.named("pin", pin).all("timing"):
                kind = t.attrs["timing_type"].split("_")[0]
                for edge in ("rise", "fall"):
                    found[(short, kind, pin, edge)] = libread.bilinear(*t.table(f"{edge}_constraint"), slew, slew) * 1e3
        clock = cell.named("pin", m.clock)
        group = next(g for g in clock.all("internal_power") if "when" not in g.attrs)
        found[(short, "clock_energy", m.clock, "cycle")] = sum(
            libread.interpolate_1d(group.table(t)[0], group.table(t)[2].ravel(), slew) for t in ("rise_power", "fall_power")) * 1e3
        found[(short, "clock_capacitance", m.clock, "capturing edge")] = clock.number("rise_capacitance") * 1e3
        found[(short, "leakage", "all states", "mean")] = cell.number("cell_leakage_power")
    return found


def lef_area(text, macro):
    inside = text.split(f"MACRO {macro}\n", 1)
    if len(inside) < 2:
        return None
    w, h = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", inside[1].split(f"END {macro}\n", 1)[0]).groups()
    return float(w) * float(h)


def problems(table, measured, liberty) -> list:
    found, stated = [], set()
    ours_lef = (kit.LIB_DIR / "lef" / f"{kit.LIB_NAME}.lef").read_text()
    kit_lef = kit.kit_file(KIT_LEF).read_text()
    for row in table["rows"]:
        where = f"{row['cell']} {row['kind']} {row['item']} {row['edge']}"
        if row["kind"] == "area":
            ours, theirs = lef_area(ours_lef, "redit_" + row["cell"]), lef_area(kit_lef, row["twin"])
            want = f"no layout / {theirs:.4f}" if ours is None else None
            if want is not None and row["text"] != want:
                found.append(f"{where}: {row['text']!r}, the LEFs say {want!r}")
            if ours is not None and ("ours" not in row or abs(row["ours"] - ours) > 5e-5 or abs(row["kit"] - theirs) > 5e-5):
                found.append(f"{where}: {row['text']!r}, the LEFs say {ours:.4f} / {theirs:.4f}")
            continue
        _, (relative, floor) = FIGURES[row["label"]]
        for who in ("ours", "kit"):
            key = (row["cell"], row["kind"], row["item"], row["edge"], who)
            stated.add(key)
            if key not in measured:
                found.append(f"{where} {who}: stated, nothing measures it")
                continue
            bench = measured[key]
            if abs(row[who] - bench) > max(relative * abs(bench), floor):
                found.append(f"{where} {who}: stated {row[who]}, bench {bench:.4g}")
        a, b = row["ours"], row["kit"]
        if a > 0 and b > 0:
            if row["difference"] or abs(row["bracket"] - round(a / b, 3)) > 0.0005 + 1e-9:
                found.append(f"{where}: bracket {row['bracket']} but {a} / {b} = {a / b:.4f}")
        elif not row["difference"] or abs(row["bracket"] - (a - b)) > 0.5 * 10 ** -row["digits"] + 1e-9:
            found.append(f"{where}: bracket {row['bracket']} but {a} - {b} = {a - b:+.{row['digits']}f}")
        if row["bold"] != (a > b):
            found.append(f"{where}: {'bold' if row['bold'] else 'plain'} but ours {a} vs kit {b}")
        lib_key = (row["cell"], row["kind"], row["item"], row["edge"])
        if lib_key in liberty:
            digits = len(row["liberty"].split(".")[1]) if "." in row["liberty"] else 0
            if row["liberty"] == "-" or abs(float(row["liberty"]) - liberty[lib_key]) > 0.5 * 10 ** -digits + 1e-9:
                found.append(f"{where}: kit Liberty {row['liberty']}, the kit's file gives {liberty[lib_key]:.6g}")
        elif row["liberty"] != "-":
            found.append(f"{where}: kit Liberty {row['liberty']} stated, the kit's file has no such figure")
    for key in sorted(set(measured) - stated):
        found.append(f"{' '.join(key)}: measured but not stated")
    return found


def test_table_covers_every_sequential_cell(table):
    cells = {r["cell"] for r in table["rows"]}
    assert cells == {n.removeprefix("redit_") for n in writer.sequential_cells()}
    for cell in cells:
        kinds = {r["kind"] for r in table["rows"] if r["cell"] == cell}
        assert kinds == {k for k, _ in FIGURES.values()}, (cell, kinds)
    assert (table["slew"], table["load"]) == (0.05, 0.010), "the kit's reference point (SIGNOFF.md)"


def test_table_figures_match_the_bench(table, measured):
    assert problems(table, measured, kit_liberty(table)) == []


def test_kit_twin_matches_signoff(measured):
    """sg13g2_dfrbpq_1 extracted, typ, 50 ps / 10 fF, 10% push-out (SIGNOFF.md): CLK->Q
    210.9 / 216.8 ps, setup 189 / 171 ps, hold -50 / -42 ps (D rising / falling)."""
    expected = {("delay", "CLK->Q", "rise"): 210.9, ("delay", "CLK->Q", "fall"): 216.8,
                ("setup", "D", "rise"): 189, ("setup", "D", "fall"): 171,
                ("hold", "D", "rise"): -50, ("hold", "D", "fall"): -42}
    for (kind, item, edge), value in expected.items():
        got = measured[("dfrq_1", kind, item, edge, "kit")]
        assert abs(got - value) <= max(0.02 * abs(value), 2.0), (kind, item, edge, got, value)


@pytest.mark.parametrize("factor,caught", [(OUTSIDE, True), (-OUTSIDE, True), (INSIDE, False), (-INSIDE, False)])
@pytest.mark.parametrize("who", ("ours", "kit"))
@pytest.mark.parametrize("label", sorted(k for k, (kind, _) in FIGURES.items() if kind != "area"))
def test_stated_figure_near_the_limit(table, measured, label, who, factor, caught):
    damaged = copy.deepcopy(table)
    row = next(r for r in damaged["rows"] if r["label"] == label)
    _, (relative, floor) = FIGURES[label]
    bench = measured[(row["cell"], row["kind"], row["item"], row["edge"], who)]
    row[who] = round(bench + factor * max(relative * abs(bench), floor), row["digits"])
    a, b = row["ours"], row["kit"]
    row["difference"] = not (a > 0 and b > 0)
    row["bracket"] = round(a - b, row["digits"]) if row["difference"] else round(a / b, 3)
    row["bold"] = a > b
    found = problems(damaged, measured, kit_liberty(table))
    assert bool(found) == caught, found


def test_bold_and_bracket_must_follow(table, measured):
    damaged = copy.deepcopy(table)
    row = next(r for r in damaged["rows"] if r["kind"] == "hold")
    row["bold"] = not row["bold"]
    found = problems(damaged, measured, kit_liberty(table))
    assert len(found) == 1 and ("bold" in found[0] or "plain" in found[0]), found
