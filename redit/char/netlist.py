"""The netlist under characterisation: where it comes from and what its ports are.

Production uses Magic's extracted netlist with parasitic caps (build/pex/<cell>/<cell>_pex.spice,
made by `make pex`). For development we write the schematic as an equivalent SPICE file
(CDL M cards -> X instances of the kit's model subcircuits) under build/char/.
"""
from pathlib import Path

from redit.kit import BUILD, run_dir
from redit.views import spice


class NoNetlist(FileNotFoundError):
    """The extracted netlist is not there yet; the message names the command that makes it."""


def pex_path(cell: str) -> Path:
    return BUILD / "pex" / cell / f"{cell}_pex.spice"


def production_netlist(cell: str) -> Path:
    path = pex_path(cell)
    if not path.exists():
        raise NoNetlist(f"{path} not found: run `make pex` to extract {cell} with parasitics "
                        f"(characterisation and its checks never fall back to the schematic)")
    return path


def schematic_netlist(cell: str) -> Path:
    """Development stand-in: the hand-written CDL of `cell` as a SPICE file in build/char/."""
    cells = spice.parse_cdl()
    path = run_dir("char", cell, "schematic") / f"{cell}_sch.spice"
    path.write_text(f"* {cell}: schematic from {spice.CDL.name} (no parasitics)\n" + spice.subckt_text(cells[cell]))
    return path


def subckt_ports(path: Path, cell: str) -> tuple:
    """Port order of `.subckt cell ...` in a SPICE file (the bench connects by name)."""
    for line in spice.logical_lines(Path(path).read_text()):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return tuple(w for w in words[2:] if "=" not in w)
    raise ValueError(f"{path}: no .subckt {cell}")


def swapped_copy(path: Path, cell: str, pin_a: str, pin_b: str, dest: Path) -> Path:
    """A damaged copy of the netlist: inside `cell`, nets pin_a and pin_b are exchanged.

    The .subckt line is kept, so the ports keep their names and order while the devices
    that were wired to one input now hang on the other, as if the pin labels were swapped
    in the layout. (Swapping names on the .subckt line would change nothing here: the
    bench connects by port name.)
    """
    swap = {pin_a: pin_b, pin_b: pin_a}
    out, inside = [], False
    for line in spice.logical_lines(Path(path).read_text()):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif head == ".ends":
            inside = False
        elif inside and words and not head.startswith("*"):
            line = " ".join(swap.get(w, w) for w in words)
        out.append(line)
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text("\n".join(out) + "\n")
    return dest
