"""Build the library GDS and one GDS per cell (python -m redit.layout.library [cell ...]).

Every cell is compiled from its hand-written schematic in the library CDL by redit.compiler;
HINTS holds the placement hints of cells that need one (none yet)."""
import sys
import time

from redit import kit
from redit.catalog import CELLS, SEQUENTIAL
from redit.compiler.build import compile_cell
from redit.layout.draw import write_gds
from redit.views.spice import CDL, parse_cdl

HINTS = {}
GENERATORS = {name: None for name in CELLS}   # every catalogued cell is compiled


def compiled(name):
    """The compiled cell (placement, routes and drawing) of a catalogued cell (a sequential
    one too, before it joins the library)."""
    spec = CELLS.get(name) or SEQUENTIAL.get(name)
    if spec is None:
        raise SystemExit(f"unknown cell {name!r}; redit/catalog.py knows: {', '.join(sorted(CELLS) + sorted(SEQUENTIAL))}")
    subckts = parse_cdl()
    if name not in subckts:
        raise SystemExit(f"{CDL}: no .SUBCKT {name}; write its schematic there first")
    return compile_cell(subckts[name], spec.port_order, HINTS.get(name), spec.outputs)


def drawings(names=None):
    return [compiled(name).d for name in (names or sorted(GENERATORS))]


def cell_gds(name):
    return kit.BUILD / "gds" / f"{name}.gds"


def library_gds():
    return kit.LIB_DIR / "gds" / f"{kit.LIB_NAME}.gds"


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or sorted(GENERATORS)
    ds = []
    for i, name in enumerate(names, 1):
        start = time.perf_counter()
        d = compiled(name).d
        print(f"[{i}/{len(names)}] {name}: compiled in {time.perf_counter() - start:.2f} s -> {cell_gds(name)}")
        write_gds([d.cell], cell_gds(name))
        ds.append(d)
    every = ds if len(names) == len(GENERATORS) else drawings()
    write_gds([d.cell for d in every], library_gds())
    print(f"library: {library_gds()}")


if __name__ == "__main__":
    main()
