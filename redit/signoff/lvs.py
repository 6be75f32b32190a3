"""The kit's KLayout LVS (run_lvs.py --run_mode=deep), judged from the .lvsdb.

run_lvs.py exits 0 on a mismatch and runs with IGNORE_TOP_PORTS_MISMATCH, and a net that
lost its label can still pair up as a Match; so the verdict here is built from the cross
reference itself plus an explicit check that every schematic pin has a labelled layout net."""
import time
from dataclasses import dataclass, field
from pathlib import Path

from redit import kit
from redit.signoff.tool_run import ToolError, fresh_dir, log_tail, run_logged

RESULT_GLOB = "*.lvsdb"


@dataclass
class LvsResult:
    topcell: str
    run_dir: Path
    lvsdb: Path = None
    circuits: list = field(default_factory=list)       # (layout, schematic, status)
    mismatches: list = field(default_factory=list)     # readable lines
    missing_pins: list = field(default_factory=list)   # schematic pins with no labelled net
    pin_partners: dict = field(default_factory=dict)   # schematic pin -> layout net it paired with
    seconds: float = 0.0

    @property
    def xref_match(self) -> bool:
        return bool(self.circuits) and all(status == "Match" for _, _, status in self.circuits)

    @property
    def match(self) -> bool:
        return self.xref_match and not self.missing_pins and not self.mismatches

    def summary(self) -> str:
        verdict = "MATCH" if self.match else "MISMATCH"
        lines = [f"LVS {self.topcell}: {verdict} in {self.seconds:.1f} s ({self.lvsdb})"]
        lines += [f"  circuit {lay} <-> {sch}: {status}" for lay, sch, status in self.circuits]
        lines += [f"  {line}" for line in self.mismatches]
        lines += [f"  pin {pin}: paired with layout net {self.pin_partners.get(pin, '(none)')}, "
                  f"not a net labelled {pin}" for pin in self.missing_pins]
        return "\n".join(lines)


def _name(obj, attr="name"):
    if obj is None:
        return "(none)"
    value = getattr(obj, attr)
    return value() if callable(value) else value


def _status(pair) -> str:
    # NetlistCrossReference.Status prints as Match, Mismatch, NoMatch, Skipped, MatchWithWarning
    return str(pair.status()).split(".")[-1]


def _pin_partners(xref, top_sch) -> dict:
    """Schematic top pin -> name of the layout net the compare paired it with.

    The compare pairs nets by topology: a swap of two inputs is a relabelling and still
    gives a Match, and an unlabelled net pairs up too. Only the names tell."""
    partners = {}
    for pin in top_sch.each_pin() if top_sch else ():
        sch_net = top_sch.net_for_pin(pin)
        lay_net = xref.other_net_for(sch_net) if sch_net else None
        partners[pin.name()] = lay_net.name if lay_net is not None else None
    return partners


def _schematic_top(lvs, topcell: str):
    """The schematic circuit LVS compared with the layout's top cell; a CDL may hold many."""
    for circuit in lvs.reference.each_circuit():
        if circuit.name.upper() == topcell.upper():
            return circuit
    return None


def read_lvsdb(lvsdb: Path, result: LvsResult) -> LvsResult:
    import klayout.db as db  # imported late: only the checks need KLayout

    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    for cpair in xref.each_circuit_pair():
        lay, sch = cpair.first(), cpair.second()
        status = _status(cpair)
        result.circuits.append((_name(lay), _name(sch), status))
        if status == "Match":
            continue
        for net in xref.each_net_pair(cpair):
            if _status(net) != "Match":
                result.mismatches.append(
                    f"net {_name(net.first())} <-> {_name(net.second())}: {_status(net)}")
        for dev in xref.each_device_pair(cpair):
            if _status(dev) != "Match":
                result.mismatches.append(
                    f"device {_name(dev.first(), 'expanded_name')} <-> "
                    f"{_name(dev.second(), 'expanded_name')}: {_status(dev)}")
        for sub in xref.each_subcircuit_pair(cpair):
            if _status(sub) != "Match":
                result.mismatches.append(
                    f"subcircuit {_name(sub.first(), 'expanded_name')} <-> "
                    f"{_name(sub.second(), 'expanded_name')}: {_status(sub)}")
    top_sch = _schematic_top(lvs, result.topcell)
    if top_sch is None:
        result.mismatches.append(f"schematic has no circuit {result.topcell}")
    result.pin_partners = _pin_partners(xref, top_sch)
    # names are compared without case: the CDL reader upper-cases them
    result.missing_pins = [pin for pin, net in result.pin_partners.items()
                           if (net or "").upper() != pin.upper()]
    return result


def run_lvs(gds, cdl, topcell: str, run_dir) -> LvsResult:
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    for path in (gds, cdl):
        if not path.is_file():
            raise FileNotFoundError(f"LVS input {path} does not exist")
    script = kit.kit_file("libs.tech/klayout/tech/lvs/run_lvs.py")
    run_dir = fresh_dir(Path(run_dir).resolve(), RESULT_GLOB)
    cmd = [kit.klayout_python(), script, f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={topcell}", f"--run_dir={run_dir}", "--run_mode=deep"]
    start = time.monotonic()
    run_logged(cmd, run_dir, "redit_lvs.log")  # exits 0 even on mismatch: read the lvsdb
    result = LvsResult(topcell, run_dir, seconds=time.monotonic() - start)
    found = sorted(run_dir.glob(RESULT_GLOB))
    if len(found) != 1:
        raise ToolError(f"LVS of {topcell} wrote {len(found)} {RESULT_GLOB} files in {run_dir}, "
                        f"expected one:\n" + log_tail(run_dir / "redit_lvs.log"))
    result.lvsdb = found[0]
    return read_lvsdb(result.lvsdb, result)
