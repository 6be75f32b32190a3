"""python -m redit.char [cell ...] [--netlist PATH] : characterise cells, write their Liberty files.

Without --netlist the extracted netlist build/pex/<cell>/<cell>_pex.spice is used (made by
`make pex`); --schematic uses the hand-written CDL instead, for development only.

Sequential cells (catalog SEQUENTIAL, until they join CELLS):
  python -m redit.char --sequential [--netlist schematic|extracted] [cell ...]
      writes libs.ref/redit_sg13g2/lib/sequential/redit_sg13g2_seq_<corner>.lib
  python -m redit.char --merge-sequential [cell ...]
      copies their groups (and the constraint templates) into the library's Liberty files
"""
import argparse
import importlib
import sys
import time
from pathlib import Path

from redit.catalog import cell
from redit.char import area, characterise, kitcompare, liberty, netlist as netlists
from redit.char.corners import CORNERS, corner
from redit.kit import run_dir


def load_function(text: str):
    module, _, name = text.partition(":")
    return getattr(importlib.import_module(module), name)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m redit.char", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", help="default: every catalogued cell")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--netlist", help="SPICE file holding .subckt <cell> (default: build/pex); with "
                                          "--sequential: schematic or extracted")
    source.add_argument("--schematic", action="store_true", help="characterise the CDL schematic (development)")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--sequential", action="store_true",
                      help="characterise the flip-flops and latches into lib/sequential/")
    mode.add_argument("--merge-sequential", action="store_true",
                      help="copy the sequential cells' groups from lib/sequential/ into the library's files")
    parser.add_argument("--constraint-points", type=int, help="slews per constraint table axis (default 3)")
    parser.add_argument("--steps", type=int, help="bisection steps per constraint (default 10)")
    parser.add_argument("--sides", choices=("first", "all"), help="sensitising states per constrained pin")
    parser.add_argument("--area-from", help="module:function giving the area in um2 when the LEF has no MACRO")
    parser.add_argument("--corners", default=",".join(c.name for c in CORNERS))
    parser.add_argument("--no-kit", action="store_true", help="skip the side-by-side table with the kit's twins")
    args = parser.parse_args(argv)
    if args.sequential or args.merge_sequential:
        return run_sequential(args, parser)
    if args.netlist in ("schematic", "extracted"):
        args.schematic, args.netlist = args.netlist == "schematic", None
    args.netlist = Path(args.netlist) if args.netlist else None
    from redit.catalog import CELLS
    names = args.cells or sorted(CELLS)
    if args.netlist and len(names) != 1:
        parser.error("--netlist names one cell's netlist: give exactly one cell")
    return run([cell(name) for name in names], args)


def run(specs, args):
    """Every cell and corner (and the kit comparison) in one ngspice pool, then the files.
    Flip-flops and latches in CELLS are characterised after the gates by redit.char.sequential
    (on the extracted netlist, or the schematic with --schematic) into the same files."""
    corners = [corner(name) for name in args.corners.split(",")]
    flops = [spec for spec in specs if spec.sequential]
    specs = [spec for spec in specs if not spec.sequential]
    if args.schematic:
        paths = {spec.name: netlists.schematic_netlist(spec.name) for spec in specs}
    else:
        paths = {spec.name: args.netlist or netlists.production_netlist(spec.name) for spec in specs}
    area_of = load_function(args.area_from) if args.area_from else None
    areas = {spec.name: area.cell_area(spec.name, area_of) for spec in specs + flops}
    root = run_dir("char")
    # the table compares our extracted layout (make pex) with the kit's at every corner: a
    # schematic, another netlist or a subset of corners would not be that, so those runs leave it alone
    table = (not (args.no_kit or args.schematic or args.netlist)
             and [c.name for c in corners] == [c.name for c in CORNERS])
    if not table and not args.no_kit:
        print(f"redit.char: {kitcompare.TABLE.name} left as it is (it needs the extracted netlists and every corner)")
    compare = [kitcompare.plan(spec, paths[spec.name], root, corners) for spec in specs] if table else []

    start = time.perf_counter()
    by_cell, compared = (characterise.characterise([(spec, paths[spec.name]) for spec in specs], corners, root,
                                                   [decks for decks, _ in compare]) if specs else ({}, []))
    blocks, constraint_slews = {c.name: {} for c in corners}, None
    if flops:
        from redit.char import seqliberty, sequential
        seq = sequential.characterise(flops, corners, "schematic" if args.schematic else "extracted")
        for spec in flops:
            for c in corners:
                result = seq[spec.name][c.name]
                blocks[c.name][spec.name] = seqliberty.cell_text(result, *areas[spec.name])
                constraint_slews = result.constraint_slews
    for c in corners:
        results = [by_cell[spec.name][c.name] for spec in specs]
        print(f"redit.char: wrote {liberty.write(results, c, areas, blocks=blocks[c.name], constraint_slews=constraint_slews)}")
    if table:
        rows = {spec.name: kitcompare.rows(spec, collect(results, by_cell[spec.name]), corners)
                for spec, (_, collect), results in zip(specs, compare, compared)}
        print(f"redit.char: wrote {kitcompare.write_table(rows, corners=corners)}")
        for lines in rows.values():
            for line in lines:
                print("  " + line)
    print(f"redit.char: {', '.join(spec.name for spec in specs + flops)} done in {time.perf_counter() - start:.1f} s")
    return 0


def sequential_spec(name: str):
    from redit.catalog import CELLS, SEQUENTIAL
    spec = SEQUENTIAL.get(name) or CELLS.get(name)
    if spec is None or not spec.sequential:
        raise SystemExit(f"{name} is not a sequential cell of redit/catalog.py (SEQUENTIAL: {', '.join(sorted(SEQUENTIAL))})")
    return spec


def run_sequential(args, parser) -> int:
    from redit.catalog import SEQUENTIAL
    from redit.char import seqliberty, sequential
    corners = [corner(name) for name in args.corners.split(",")]
    names = args.cells or sorted(SEQUENTIAL)
    specs = [sequential_spec(name) for name in names]
    if args.merge_sequential:
        for c in corners:
            print(f"redit.char: merged {', '.join(names)} into {seqliberty.merge(c, names)}")
        return 0
    if args.schematic:
        args.netlist = "schematic"
    source = args.netlist or sequential.SOURCE     # None: each cell's own (extracted once drawn)
    if source is not None and source not in sequential.SOURCES:
        parser.error(f"--netlist with --sequential is one of {sequential.SOURCES}")
    area_of = load_function(args.area_from) if args.area_from else None
    areas = {spec.name: sequential_area(spec.name, area_of, source) for spec in specs}
    start = time.perf_counter()
    results = sequential.characterise(specs, corners, source, points=args.constraint_points,
                                      steps=args.steps, sides=args.sides)
    for c in corners:
        print(f"redit.char: wrote {seqliberty.write([results[s.name][c.name] for s in specs], c, areas)}")
    for spec in specs:
        for c in corners:
            figures = sequential.summary(results[spec.name][c.name])
            print(f"  {spec.name} {c.name} (50 ps, 10 fF): " + "; ".join(
                f"{k} {v * 1e3:.1f} {'fJ' if 'energy' in k else 'ps'}" for k, v in figures.items()))
    print(f"redit.char: {', '.join(names)} at {', '.join(c.name for c in corners)} done in "
          f"{time.perf_counter() - start:.1f} s")
    return 0


def sequential_area(name: str, area_of, source: str):
    """The LEF's area once the layout exists; before, on the schematic, 0 and says so."""
    try:
        return area.cell_area(name, area_of)
    except area.NoArea:
        if source == "extracted":
            raise
        return 0.0, "nowhere: no layout yet (schematic characterisation)"


if __name__ == "__main__":
    sys.exit(main())
