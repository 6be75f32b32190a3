"""SPICE view of the library, derived from the hand-written CDL.

The kit's sg13g2_stdcell.spice calls each device as an X instance of the model library's
sg13_lv_nmos/sg13_lv_pmos subcircuits and gives explicit diffusion areas and perimeters.
We do the same, computing ad/as/pd/ps with the formula the model library itself applies
when they are left out (sg13g2_moslv_mod.lib: z1 = 0.34 um end diffusion, z2 = 0.38 um
shared diffusion between fingers), so our view and a bare schematic simulate alike.

    python -m redit.views.spice      -> libs.ref/redit_sg13g2/spice/redit_sg13g2.spice
"""
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from redit.kit import LIB_DIR, LIB_NAME

CDL = LIB_DIR / "cdl" / f"{LIB_NAME}.cdl"
SPICE = LIB_DIR / "spice" / f"{LIB_NAME}.spice"

END_DIFFUSION = 0.34e-6      # z1 in the model library
SHARED_DIFFUSION = 0.38e-6   # z2 in the model library
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def si_value(text: str) -> float:
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SI.get(match.group(2) or "", 1.0)


@dataclass
class Device:
    name: str
    nets: tuple          # drain gate source bulk
    model: str
    params: dict         # name -> text as written


@dataclass
class Subckt:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)
    comments: list = field(default_factory=list)


def logical_lines(text: str):
    """Lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_cdl(path: Path = CDL) -> dict:
    """Subcircuits of a CDL file (M cards only: our cells hold nothing else)."""
    cells, current = {}, None
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            current = Subckt(words[1], tuple(words[2:]))
            cells[current.name] = current
        elif head == ".ENDS":
            current = None
        elif current is None:
            continue
        elif head.startswith("*"):
            current.comments.append(line)
        elif head.startswith("M"):
            params = dict(word.split("=", 1) for word in words[6:])
            current.devices.append(Device(words[0], tuple(words[1:5]), words[5], params))
        else:
            raise ValueError(f"{path}: unsupported card in {current.name}: {line!r}")
    return cells


def diffusion(width: float, fingers: int) -> dict:
    """ad/as/pd/ps as the model library computes them for w, ng (metres)."""
    finger = width / fingers
    if fingers % 2:
        area = finger * (END_DIFFUSION + (fingers - 1) / 2 * SHARED_DIFFUSION)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + END_DIFFUSION + (fingers - 1) / 2 * SHARED_DIFFUSION)
        return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    return {
        "ad": finger * SHARED_DIFFUSION / 2 * fingers,
        "as": finger * (2 * END_DIFFUSION + max(0, (fingers - 2) / 2) * SHARED_DIFFUSION),
        "pd": (finger + SHARED_DIFFUSION) * fingers,
        "ps": 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * END_DIFFUSION + max(fingers - 2, 0) / 2 * SHARED_DIFFUSION),
    }


def x_card(device: Device) -> str:
    width = si_value(device.params["w"])
    fingers = int(device.params.get("ng", "1"))
    geometry = diffusion(width, fingers)
    words = ["X" + device.name[1:], *device.nets, device.model,
             f"w={device.params['w']}", f"l={device.params['l']}", f"ng={fingers}"]
    words += [f"{key}={geometry[key]:.4g}" for key in ("ad", "as", "pd", "ps")]
    words.append(f"m={device.params.get('m', '1')}")
    return " ".join(words)


def subckt_text(cell: Subckt, name: str = None, ports: tuple = None) -> str:
    """One .subckt block; name and port order may be overridden (for damaged copies)."""
    lines = [f".subckt {name or cell.name} {' '.join(ports or cell.ports)}"]
    lines += [x_card(device) for device in cell.devices]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def library_text(cells: dict) -> str:
    header = [f"* {LIB_NAME}: SPICE view written by redit.views.spice from {CDL.relative_to(LIB_DIR.parent.parent)}",
              "* Devices are X instances of the kit's sg13_lv_nmos/sg13_lv_pmos (cornerMOSlv.lib).", ""]
    return "\n".join(header) + "\n".join(subckt_text(cell) for cell in cells.values())


def write(path: Path = SPICE, cdl: Path = CDL) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(parse_cdl(cdl)))
    return path


def main(argv=None) -> int:
    path = write()
    print(f"redit.views.spice: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
