"""Sign-off checks of the characterisation, each returning the list of what is wrong.

(a) liberty_differences: a committed Liberty against a regenerated one (libcompare).
(b) resimulation_differences: one arc re-simulated off the table grid vs bilinear lookup.
(c) functional_differences: ngspice on the netlist vs the Verilog model in Icarus.
(d) specify_differences: the Verilog specify delays vs the Liberty values they came from.
An empty list means the check passed; the tests assert on it so each failure is named.
"""
import re

import numpy as np
from pathlib import Path

from redit.char import area, bench, characterise, functional, libcompare, libparse, logic, liberty as liberty_writer
from redit.char import netlist as netlists, ngspice, tables
from redit.char.corners import CORNERS, TYPICAL
from redit.char.liberty import liberty_path
from redit.kit import pdk_root, run_dir
from redit.views import verilog as verilog_view

RESIM_RELATIVE, RESIM_FLOOR = 0.05, 0.002        # 5% or 2 ps, whichever is larger
SPECIFY_FLOOR = 0.0005                           # ns: the Verilog rounds to 1 ps


def netlist_under_test(cell: str) -> Path:
    """The extracted netlist, after checking the kit is there (NoKit says `nokit`)."""
    pdk_root()
    return netlists.production_netlist(cell)


def regenerate(spec, netlist: Path, folder: Path, corners=CORNERS, area_of=None) -> dict:
    """Characterise into `folder` (not libs.ref); corner name -> path of the new Liberty."""
    areas = {spec.name: area.cell_area(spec.name, area_of)}
    by_corner, _ = characterise.characterise(spec, netlist, corners, folder / "runs")
    return {name: liberty_writer.write([result], result.corner, areas, folder / liberty_path(result.corner).name)
            for name, result in by_corner.items()}


def liberty_differences(committed: Path, regenerated: Path) -> list:
    return libcompare.compare(committed, regenerated)


def resimulation_differences(spec, netlist: Path, corner, output: str, related: str,
                             slew: float, load: float, folder: Path, liberty: Path = None) -> list:
    """Re-simulate output<-related at (slew ns, load pF) and compare with the Liberty's
    unconditional group interpolated there; the bench takes the worst sensitising state,
    as the characterisation did for that group."""
    liberty = liberty or liberty_path(corner)
    timing = tables.unconditional_timing(libparse.parse(liberty).one("cell", spec.name), output, related)
    states = logic.sensitising_states(spec, output, related)
    ports = netlists.subckt_ports(netlist, spec.name)
    decks = [bench.table_deck(spec, ports, netlist, corner, arc, [slew], [load], folder / characterise.slug(arc.label),
                              f"{spec.name} {corner.name} {arc.label} re-simulation") for arc in states]
    results = ngspice.run_all(decks)
    simulated = characterise.combine([bench.table_results(v, arc, [slew], [load], corner.vdd)
                                      for v, arc in zip(results, states)], np.max)
    found = []
    for name in characterise.DELAY_TABLES:
        table_value = tables.table_at(timing, name, slew, load)
        sim_value = simulated[name][0][0]
        if abs(sim_value - table_value) > max(RESIM_RELATIVE * abs(sim_value), RESIM_FLOOR):
            found.append(f"{spec.name} {corner.name} {related}->{output} {name} at {slew:g} ns, {load:g} pF: "
                         f"table {table_value * 1e3:.2f} ps vs re-simulated {sim_value * 1e3:.2f} ps")
    return found


def functional_differences(spec, netlist: Path, folder: Path, verilog: Path = None, corners=CORNERS) -> list:
    verilog = verilog or verilog_view.VERILOG
    found = []
    for corner in corners:
        found += functional.mismatches(spec, netlist, verilog, corner, folder / corner.label)
    return found


_SPECIFY = re.compile(r"^\s*(?:if\s*(?P<cond>\(.*\))\s*|(?P<ifnone>ifnone)\s+)?"
                      r"\(\s*(?P<related>\w+)\s*=>\s*(?P<output>\w+)\s*\)\s*=\s*"
                      r"\(\s*(?P<rise>[-0-9.eE+]+)\s*,\s*(?P<fall>[-0-9.eE+]+)\s*\)\s*;", re.M)


def specify_paths(verilog: Path) -> dict:
    """module -> [(related, output, condition as Verilog text or None, rise, fall)]"""
    paths = {}
    for module in re.finditer(r"^module\s+(\w+)(.*?)^endmodule", Path(verilog).read_text(), re.M | re.S):
        paths[module.group(1)] = [(m["related"], m["output"], m["cond"], float(m["rise"]), float(m["fall"]))
                                  for m in _SPECIFY.finditer(module.group(2))]
    return paths


def specify_differences(verilog: Path = None, liberty: Path = None) -> list:
    """Every Liberty timing group has a specify path with its values at the reference point, and back."""
    verilog, liberty = verilog or verilog_view.VERILOG, liberty or liberty_path(TYPICAL)
    library, paths = libparse.parse(liberty), specify_paths(verilog)
    found = []
    for cell in library.sub("cell"):
        name = cell.args[0]
        expected = {}
        for output in [p.args[0] for p in cell.sub("pin") if p.simple.get("direction") == "output"]:
            for related, when, rise, fall in verilog_view.path_delays(cell, output):
                condition = verilog_view.condition(when) if when else None
                expected[(related, output, condition)] = (rise, fall)
        written = {(r, o, c): (rise, fall) for r, o, c, rise, fall in paths.get(name, [])}
        for key in expected.keys() - written.keys():
            found.append(f"{name}: no specify path for {key[0]}->{key[1]} {key[2] or ''}")
        for key in written.keys() - expected.keys():
            found.append(f"{name}: specify path {key[0]}->{key[1]} {key[2] or ''} has no Liberty timing group")
        for key in expected.keys() & written.keys():
            for edge, want, got in zip(("rise", "fall"), expected[key], written[key]):
                if abs(want - got) > SPECIFY_FLOOR:
                    found.append(f"{name}: specify {key[0]}->{key[1]} {key[2] or ''} {edge} {got} ns "
                                 f"but {Path(liberty).name} gives {want} ns")
    return found


def test_folder(*parts) -> Path:
    return run_dir("char", "tests", *parts)


def damaged_liberty(source: Path, dest: Path, table: str = "cell_rise", whole_table: bool = False) -> Path:
    """A copy of a Liberty file with the first `table` halved: its first entry, or all of it."""
    text = Path(source).read_text()
    start = text.index(f"{table} (")
    values = text.index("values (", start)
    end = text.index(");", values)
    numbers = re.compile(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?")
    body = text[values + len("values ("):end]
    body = numbers.sub(lambda m: f"{float(m.group()) / 2:g}", body, count=0 if whole_table else 1)
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(text[:values + len("values (")] + body + text[end:])
    return dest
