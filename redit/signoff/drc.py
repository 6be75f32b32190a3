"""The kit's KLayout DRC (run_drc.py --no_density), judged by counting the markers it writes.

The kit's switch that disables its extra rules is never passed: it silently drops Gat.c, NW.*, pSD.*,
Cnt.f and the end caps."""
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from redit import kit
from redit.signoff.tool_run import ToolError, fresh_dir, log_tail, run_logged

RESULT_GLOB = "*.lyrdb"


@dataclass
class DrcResult:
    topcell: str
    run_dir: Path
    by_category: Counter = field(default_factory=Counter)
    reports: list = field(default_factory=list)
    seconds: float = 0.0

    @property
    def total(self) -> int:
        return sum(self.by_category.values())

    @property
    def clean(self) -> bool:
        return self.total == 0

    def summary(self) -> str:
        head = (f"DRC {self.topcell}: {self.total} violation(s) "
                f"in {self.seconds:.1f} s ({self.run_dir})")
        rows = [f"  {name}: {count}" for name, count in sorted(self.by_category.items())]
        return "\n".join([head, *rows])


def _category_name(text: str) -> str:
    # lyrdb writes item categories quoted ('M1.b'), nested ones as 'parent'.'child'
    return ".".join(part.strip("'") for part in text.strip().split("'.'"))


def count_markers(lyrdb: Path) -> Counter:
    """Markers per rule in one KLayout report database."""
    counts = Counter()
    root = ET.parse(lyrdb).getroot()
    for item in root.iterfind("./items/item"):
        category = item.findtext("category") or "(no category)"
        counts[_category_name(category)] += 1
    return counts


def run_drc(gds, topcell: str, run_dir, threads: int = None, mp: int = None) -> DrcResult:
    """DRC of topcell in gds, results in run_dir. threads=None keeps the kit's default (one
    KLayout thread per core); runs of small cells in a pool go as fast with threads=1.
    mp splits a large layout over that many processes (run_drc.py --mp)."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"DRC input {gds} does not exist")
    deck = kit.kit_file("libs.tech/klayout/tech/drc/run_drc.py")
    run_dir = fresh_dir(Path(run_dir).resolve(), RESULT_GLOB)
    cmd = [kit.klayout_python(), deck, f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--no_density"]
    if threads:
        # despite its name, run_drc.py hands --density_thr to every KLayout run it starts
        cmd.append(f"--density_thr={threads}")
    if mp:
        cmd.append(f"--mp={mp}")
    start = time.monotonic()
    run_logged(cmd, run_dir, "redit_drc.log")  # exit 1 just means markers: read the lyrdb
    result = DrcResult(topcell, run_dir, seconds=time.monotonic() - start)
    result.reports = sorted(run_dir.glob(RESULT_GLOB))
    if not result.reports:
        raise ToolError(f"DRC of {topcell} wrote no {RESULT_GLOB} in {run_dir}:\n"
                        + log_tail(run_dir / "redit_drc.log"))
    for report in result.reports:
        result.by_category.update(count_markers(report))
    return result
