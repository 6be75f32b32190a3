"""Which netlist the sequential bench simulates: one switch, three sources.

- "extracted": our layout through Magic (`make pex`: build/pex/<cell>/<cell>_pex.spice),
  the netlist our Liberty is characterised from once the cell has a layout;
- "schematic": the hand-written CDL (libs.ref/redit_sg13g2/cdl), its M cards made X
  instances of the kit's model subcircuits; for cells with no layout yet (development);
- "kit": a kit cell's layout from the kit's GDS through the same Magic extraction
  (redit.signoff.pex), for comparing like with like.
The default for our cells follows the library: "extracted" once the cell is drawn by
redit.layout.library, "schematic" before. Every report names the source it used.
"""
import re
from pathlib import Path

from redit import kit

CDL = kit.LIB_DIR / "cdl" / f"{kit.LIB_NAME}.cdl"
SOURCES = ("extracted", "schematic", "kit")


def default_source(cell: str) -> str:
    from redit.layout.library import GENERATORS
    return "extracted" if cell in GENERATORS else "schematic"


def subckt_block(path: Path, cell: str) -> str:
    """The .SUBCKT cell ... .ENDS block of a SPICE/CDL file, read here."""
    lines = Path(path).read_text().splitlines()
    head = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}(\s|$)", re.I)
    for i, line in enumerate(lines):
        if head.match(line):
            for j in range(i, len(lines)):
                if re.match(r"^\s*\.ends\b", lines[j], re.I):
                    return "\n".join(lines[i:j + 1]) + "\n"
    raise KeyError(f"{path}: no .SUBCKT {cell}")


def schematic(cell: str, folder: Path, cdl: Path = CDL) -> Path:
    """The CDL's subcircuit as an ngspice netlist (M cards -> X instances of sg13_lv_*)."""
    text = subckt_block(cdl, cell)
    text = re.sub(r"^M", "XM", text, flags=re.M | re.I)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{cell}_schematic.spice"
    out.write_text(f"* {cell}: schematic from {Path(cdl).name} (no parasitics)\n" + text)
    return out


def extracted(cell: str) -> Path:
    path = kit.BUILD / "pex" / cell / f"{cell}_pex.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing: run `make pex` first")
    return path


def kit_extracted(cell: str, folder: Path) -> Path:
    """A kit cell (sg13g2_*) from the kit's GDS through our Magic extraction, in `folder`."""
    from redit.signoff import kit_cells, pex
    folder = Path(folder)
    gds = kit_cells.write_cells([kit_cells.kit_cell(kit_cells.read_kit_library(), cell)], folder / f"{cell}.gds")
    return pex.extract_cell(gds, cell, kit_cells.kit_cdl(), folder)


def netlist(cell: str, folder: Path, source: str = None) -> tuple:
    """(netlist path, source used) for `cell`; `folder` is this run's own folder."""
    source = source or ("kit" if cell.startswith("sg13g2_") else default_source(cell))
    if source == "extracted":
        return extracted(cell), source
    if source == "schematic":
        return schematic(cell, folder), source
    if source == "kit":
        return kit_extracted(cell, Path(folder) / "kit_pex"), source
    raise ValueError(f"netlist source {source!r}: one of {SOURCES}")
