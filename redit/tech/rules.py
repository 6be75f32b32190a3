"""The committed SG13G2 rule table (tech/ihp-sg13g2/rules.json), checked on load.

Geometry is drawn in integer nanometres, so every length rule is handed out in nm.
"""
import json
from functools import lru_cache
from pathlib import Path

from redit.kit import REPO

TABLE = REPO / "tech" / "ihp-sg13g2" / "rules.json"
FIX = "regenerate it with: python -m redit.tech.extract"


class RuleTableError(ValueError):
    """The rule table is missing, malformed, or lacks a rule the generator asked for."""


class Rules:
    def __init__(self, table: dict, path: Path):
        self.path = path
        self.grid_nm = self._nm("grid", table.get("grid", {}).get("value"))
        self._rules = {}
        self._areas = {}
        for name, entry in table.get("rules", {}).items():
            if not isinstance(entry, dict) or not entry.get("source"):
                raise RuleTableError(f"{path}: rule {name} has no source; {FIX}")
            value = entry.get("value")
            if entry.get("unit") == "um2":
                self._areas[name] = round(self._nm(name, value) * 1000)  # nm2
            else:
                self._rules[name] = self._nm(name, value)
        self._layers = {}
        for name, purposes in table.get("layers", {}).items():
            for purpose, entry in purposes.items():
                gds = entry.get("gds") if isinstance(entry, dict) else None
                if (not isinstance(gds, list) or len(gds) != 2
                        or not all(isinstance(v, int) and v >= 0 for v in gds)):
                    raise RuleTableError(f"{path}: layer {name}.{purpose} has a bad gds pair {gds!r}; {FIX}")
                self._layers[(name, purpose)] = tuple(gds)

    def _nm(self, name, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise RuleTableError(f"{self.path}: rule {name} has value {value!r}, not a length in um; {FIX}")
        return round(value * 1000)

    def __getitem__(self, name: str) -> int:
        """The rule's value in nm."""
        try:
            nm = self._rules[name]
        except KeyError:
            raise RuleTableError(f"{self.path}: no rule {name}; {FIX}") from None
        if nm % self.grid_nm:
            raise RuleTableError(f"{self.path}: rule {name} = {nm} nm is off the {self.grid_nm} nm grid")
        return nm

    def area(self, name: str) -> int:
        """An area rule's value in nm2."""
        try:
            return self._areas[name]
        except KeyError:
            raise RuleTableError(f"{self.path}: no area rule {name}; {FIX}") from None

    def layer(self, name: str, purpose: str = "drw"):
        try:
            return self._layers[(name, purpose)]
        except KeyError:
            raise RuleTableError(f"{self.path}: no layer {name}.{purpose}; {FIX}") from None

    def names(self):
        return sorted(self._rules)


def load(path: Path = TABLE) -> Rules:
    try:
        table = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RuleTableError(f"{path}: missing; {FIX}") from None
    except json.JSONDecodeError as err:
        raise RuleTableError(f"{path}: not JSON ({err}); {FIX}") from None
    return Rules(table, Path(path))


@lru_cache(maxsize=None)
def sg13g2() -> Rules:
    return load(TABLE)
