"""Functional agreement: ngspice on a netlist and Icarus on the Verilog model, same vectors.

The vectors walk an Euler circuit of the complete directed graph on all input states, so
every input combination appears and every ordered pair of states (every single- and
multi-input transition) is taken once. Each vector is held for PERIOD; outputs are
sampled just before the next one.
"""
import subprocess
from pathlib import Path

from redit.char import bench, logic, ngspice, netlist as netlists
from redit.char.ngspice import Deck

PERIOD = 2e-9          # s; several times the slowest delay at 10 fF
SAMPLE_BEFORE = 0.1e-9
SLEW = 0.05            # ns
LOAD = 0.010           # pF


def vector_walk(pins) -> list:
    """States (dicts) visiting every ordered pair of distinct states once (Hierholzer)."""
    nodes = [tuple(sorted(s.items(), key=lambda kv: pins.index(kv[0]))) for s in logic.states(pins)]
    unused = {n: [m for m in reversed(nodes) if m != n] for n in nodes}
    stack, walk = [nodes[0]], []
    while stack:
        node = stack[-1]
        if unused[node]:
            stack.append(unused[node].pop())
        else:
            walk.append(stack.pop())
    return [dict(n) for n in reversed(walk)]


def spice_outputs(spec, netlist: Path, corner, vectors, folder: Path) -> list:
    """Output values (0, 1 or 'x' if between the slew thresholds) after each vector."""
    vdd, ramp = corner.vdd, bench.ramp_time(SLEW)
    ports = netlists.subckt_ports(netlist, spec.name)
    lines = bench.header(f"{spec.name} {corner.label} functional", netlist, corner)
    nodes = {"VDD": "vdd", "VSS": "0", **{p: f"in_{p}" for p in spec.inputs}, **{p: f"out_{p}" for p in spec.outputs}}
    lines += [f"vdd vdd 0 {vdd:g}", bench.instance("dut", spec.name, ports, nodes)]
    for pin in spec.inputs:
        points = [(0.0, vectors[0][pin] * vdd)]
        for n in range(1, len(vectors)):
            if vectors[n][pin] != vectors[n - 1][pin]:
                t = n * PERIOD
                points += [(t, vectors[n - 1][pin] * vdd), (t + ramp, vectors[n][pin] * vdd)]
        lines.append(f"v_{pin} in_{pin} 0 pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")")
    for pin in spec.outputs:
        lines.append(f"c_{pin} out_{pin} 0 {LOAD * 1e-12:g}")
    stop = len(vectors) * PERIOD
    lines.append(f".tran 10p {stop:.6g} 0 {bench.MAX_STEP:.3g}")
    for n in range(len(vectors)):
        for k, pin in enumerate(spec.outputs):
            lines.append(f".meas tran v{k}_{n} find v(out_{pin}) at={(n + 1) * PERIOD - SAMPLE_BEFORE:.6g}")
    values = ngspice.run(Deck(folder, "\n".join(lines + [".end", ""]), f"{spec.name} {corner.name} functional"))
    points = bench.points()

    def level(v):
        return 1 if v >= points.high * vdd else 0 if v <= points.low * vdd else "x"

    return [{pin: level(values[f"v{k}_{n}"]) for k, pin in enumerate(spec.outputs)} for n in range(len(vectors))]


def icarus(lines, verilog: Path, folder: Path) -> str:
    """Icarus Verilog on the bench `lines` (folder/bench.v) with the library's `verilog`
    (specify blocks on): what the bench printed (also in folder/vvp.out)."""
    (folder / "bench.v").write_text("\n".join(lines))
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "bench.vvp", "bench.v", str(Path(verilog).resolve())],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode:
        raise RuntimeError(f"iverilog failed on {verilog}:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.out").write_text(ran.stdout + ran.stderr)
    return ran.stdout


def verilog_outputs(spec, verilog: Path, vectors, folder: Path) -> list:
    """The same vectors through the Verilog model in Icarus (with its specify delays)."""
    folder.mkdir(parents=True, exist_ok=True)
    period_ns, sample_ns = PERIOD * 1e9, (PERIOD - SAMPLE_BEFORE) * 1e9
    lines = ["`timescale 1ns/1ps", "module bench;",
             f"  reg {', '.join(spec.inputs)};", f"  wire {', '.join(spec.outputs)};",
             f"  {spec.name} dut ({', '.join(f'.{p}({p})' for p in spec.inputs + spec.outputs)});",
             "  initial begin"]
    for n, vector in enumerate(vectors):
        lines.append("    " + " ".join(f"{p} = 1'b{v};" for p, v in vector.items()))
        lines.append(f"    #{sample_ns:g} $display(\"{n} %b\", {{{', '.join(spec.outputs)}}});")
        lines.append(f"    #{period_ns - sample_ns:g};")
    lines += ["    $finish;", "  end", "endmodule", ""]
    rows = [line.split() for line in icarus(lines, verilog, folder).splitlines() if line[:1].isdigit()]
    outputs = []
    for _, bits in rows:
        outputs.append({pin: (int(b) if b in "01" else "x") for pin, b in zip(spec.outputs, bits)})
    if len(outputs) != len(vectors):
        raise RuntimeError(f"vvp printed {len(outputs)} samples for {len(vectors)} vectors; see {folder}/vvp.out")
    return outputs


def mismatches(spec, netlist: Path, verilog: Path, corner, folder: Path) -> list:
    """Vectors where ngspice and Icarus disagree (or either is undetermined), as text."""
    vectors = vector_walk(list(spec.inputs))
    analog = spice_outputs(spec, netlist, corner, vectors, folder / "spice")
    digital = verilog_outputs(spec, verilog, vectors, folder / "verilog")
    found = []
    for n, (vector, a, d) in enumerate(zip(vectors, analog, digital)):
        if a != d or "x" in a.values():
            state = " ".join(f"{p}={v}" for p, v in vector.items())
            found.append(f"{spec.name} {corner.name} vector {n} ({state}): ngspice {a} vs Verilog {d}")
    return found
