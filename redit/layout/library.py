"""Build the library GDS and one GDS per cell (python -m redit.layout.library)."""
import sys

from redit import kit
from redit.layout.cells import mux2
from redit.layout.draw import write_gds

GENERATORS = {mux2.NAME: mux2.draw}


def drawings(names=None):
    names = names or sorted(GENERATORS)
    out = []
    for name in names:
        if name not in GENERATORS:
            raise SystemExit(f"unknown cell {name!r}; known: {', '.join(sorted(GENERATORS))}")
        out.append(GENERATORS[name]())
    return out


def cell_gds(name):
    return kit.BUILD / "gds" / f"{name}.gds"


def library_gds():
    return kit.LIB_DIR / "gds" / f"{kit.LIB_NAME}.gds"


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or None
    ds = drawings(names)
    for i, d in enumerate(ds, 1):
        print(f"[{i}/{len(ds)}] {d.name}: {cell_gds(d.name)}")
        write_gds([d.cell], cell_gds(d.name))
    write_gds([d.cell for d in drawings()], library_gds())
    print(f"library: {library_gds()}")


if __name__ == "__main__":
    main()
