"""The process/voltage/temperature corners we characterise, as data.

Adding a corner is one more entry here (e.g. fast = mos_ff, 1.32 V, -40 C, or a 150 C
corner for the hold analysis); every writer and check loops over this list.
"""
from dataclasses import dataclass

from redit.kit import LIB_NAME


@dataclass(frozen=True)
class Corner:
    name: str          # short label used in folder names and reports
    process: str       # section of cornerMOSlv.lib
    vdd: float         # volts
    temp: float        # degrees C

    @property
    def label(self) -> str:
        """Like the kit's file names: typ_1p20V_27C, slow_1p08V_125C, fast_1p32V_m40C."""
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.name}_{volts}V_{temp}C"

    @property
    def library(self) -> str:
        return f"{LIB_NAME}_{self.label}"


CORNERS = (
    Corner("typ", "mos_tt", 1.20, 27.0),
    Corner("slow", "mos_ss", 1.08, 125.0),
    Corner("fast", "mos_ff", 1.32, -40.0),
    # our users' hottest corner (the kit has no Liberty here): hold is checked at 150 C
    Corner("hot", "mos_ss", 1.08, 150.0),
)


def corner(name: str) -> Corner:
    for known in CORNERS:
        if known.name == name:
            return known
    raise KeyError(f"unknown corner {name!r}; redit/char/corners.py knows {[c.name for c in CORNERS]}")


TYPICAL = corner("typ")
