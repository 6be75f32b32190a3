"""Cell area from the layout boundary: the SIZE of the cell's MACRO in our LEF."""
import re
from pathlib import Path

from redit.kit import LIB_DIR, LIB_NAME

LEF = LIB_DIR / "lef" / f"{LIB_NAME}.lef"


class NoArea(LookupError):
    pass


def lef_size(cell: str, lef: Path = LEF):
    """(width, height) in um of MACRO cell in a LEF file, or None if absent."""
    if not Path(lef).exists():
        return None
    text = Path(lef).read_text()
    block = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not block:
        return None
    size = re.search(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)", block.group(1), re.M)
    return (float(size.group(1)), float(size.group(2))) if size else None


def cell_area(cell: str, area_of=None, lef: Path = LEF):
    """(area um2, where it came from). The LEF wins; `area_of(cell)` is the fallback."""
    size = lef_size(cell, lef)
    if size:
        return size[0] * size[1], f"LEF {Path(lef).name} SIZE {size[0]:g} BY {size[1]:g}"
    if area_of is not None:
        return float(area_of(cell)), f"{getattr(area_of, '__module__', '?')}.{getattr(area_of, '__qualname__', repr(area_of))}"
    raise NoArea(f"no area for {cell}: {lef} has no MACRO {cell} with SIZE, and no area function was given "
                 f"(python -m redit.char {cell} --area-from module:function)")
