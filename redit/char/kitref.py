"""What we take from the kit's own Liberty: table indices and measurement thresholds.

Our tables use the same slew and load indices as the kit's table for a similar cell, so
STA sees both libraries over the same range, and our header repeats the kit's thresholds.
"""
from functools import lru_cache

from redit.char import libparse
from redit.kit import kit_file

KIT_TYPICAL = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
FALLBACK_TWIN = "sg13g2_buf_1"
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")


@lru_cache(maxsize=None)
def kit_library():
    return libparse.parse(kit_file(KIT_TYPICAL))


def twin(cell_name: str) -> str:
    """The kit cell most like ours: same name after the prefix, else a buffer."""
    candidate = "sg13g2_" + cell_name.removeprefix("redit_")
    return candidate if kit_library().sub("cell", candidate) else FALLBACK_TWIN


def grid(cell_name: str):
    """(slews ns, loads pF) of the twin's first delay table."""
    table = kit_library().one("cell", twin(cell_name)).sub("pin")
    for pin in table:
        for timing in pin.sub("timing"):
            rise = timing.one("cell_rise")
            return tuple(rise.numbers("index_1")[0]), tuple(rise.numbers("index_2")[0])
    raise ValueError(f"kit cell {twin(cell_name)} has no timing table")


def thresholds() -> dict:
    """The kit's threshold and slew-derate attributes, as numbers."""
    library = kit_library()
    return {name: float(library.simple[name]) for name in THRESHOLDS}
