"""Functional agreement of a flip-flop or latch: ngspice on a netlist, Icarus on the Verilog
model and the catalog's behaviour (seqmodel), on the same clocked vectors.

The vectors (fixed seed per cell) run CYCLES clock periods: the clock (the latch's enable)
rises at the start of each period and falls at its middle; data pins take random values a
quarter period after each clock edge, so both the open and the closed phase of a latch see
a change (transparency and holding); a scan flop's SCE is one of the random pins; a clear
is pulsed twice, once inside a low clock phase and once across a rising edge. Every change
is far from the clock edges (a quarter period), so the test is about function, not timing.
Q is sampled just before every clock edge and just before every data change.
"""
import random
from pathlib import Path

from redit.char import bench, ngspice
from redit.char.functional import icarus
from redit.char.seqbench import DeckText, Dut
from redit.char.seqmodel import Behaviour
from redit.char.stimulus import FAST, Stimulus

PERIOD = 4e-9        # s: CLK->Q at the slow corner is under 0.4 ns at 10 fF
CYCLES = 24
START = 1e-9         # s: first rising clock edge
SAMPLE_BEFORE = 0.2e-9
LOAD = 0.010         # pF
SEEDS = {"redit_dfq_1": 1, "redit_dfrq_1": 2, "redit_dlhq_1": 3, "redit_sdfq_1": 4}


def events(spec) -> tuple:
    """(initial inputs, [(t s, pin, value)], [sample times s]) for `spec`."""
    beh = Behaviour(spec)
    rng = random.Random(SEEDS.get(spec.name, sum(map(ord, spec.name))))
    data = [p for p in spec.inputs if p != beh.clock and p not in beh.clear_pins]
    initial = {p: 0 for p in spec.inputs}
    initial.update(beh.clear_inactive())
    found, samples = [], []
    clear = beh.clear_active() if beh.clear else {}
    for k in range(CYCLES):
        rise = START + k * PERIOD
        fall = rise + PERIOD / 2
        found += [(rise, beh.clock, 1), (fall, beh.clock, 0)]
        for when in (rise + PERIOD / 4, fall + PERIOD / 4):
            for pin in data:
                found.append((when, pin, rng.randint(0, 1)))
        samples += [rise - SAMPLE_BEFORE, rise + PERIOD / 4 - SAMPLE_BEFORE,
                    fall - SAMPLE_BEFORE, fall + PERIOD / 4 - SAMPLE_BEFORE]
        if clear and k in (4, 9):
            # asserted with a data change (a sample just before); k = 4: released inside the
            # same low phase, 0.6 period before the next rising edge; k = 9: held across it
            on = fall + PERIOD / 4
            off = fall + 0.4 * PERIOD if k == 4 else rise + 1.25 * PERIOD
            for pin, value in clear.items():
                found += [(on, pin, value), (off, pin, 1 - value)]
    samples = [t for t in samples if t > START]        # the state is unknown before the first edge
    found.sort(key=lambda e: (e[0], spec.inputs.index(e[1])))
    return initial, found, samples


def model_outputs(spec, initial, found, samples) -> list:
    """The catalog's behaviour (seqmodel.step) at each sample time; None before it is known."""
    beh = Behaviour(spec)
    state, q, out, n = dict(initial), None, [], 0
    for t in samples:
        while n < len(found) and found[n][0] <= t:
            when = found[n][0]
            after = dict(state)
            while n < len(found) and found[n][0] == when:
                after[found[n][1]] = found[n][2]
                n += 1
            q = beh.step(state, after, q)      # None (unknown) until a clock edge or the clear sets it
            state = after
        out.append(q)
    return out


def spice_outputs(spec, netlist: Path, corner, initial, found, samples, folder: Path) -> list:
    stim = Stimulus(dict(initial))
    for t, pin, value in found:
        stim.set(pin, value, t, FAST)
    text = DeckText(spec, netlist, corner, f"{spec.name} {corner.label} functional")
    k = text.add(Dut(stim, LOAD))
    for n, t in enumerate(samples):
        text.at(f"s{n}", k, t)
    values = ngspice.run(text.deck(folder, samples[-1] + PERIOD / 4, f"{spec.name} {corner.name} functional"))
    p, vdd = bench.points(), corner.vdd

    def level(v):
        return 1 if v >= p.high * vdd else 0 if v <= p.low * vdd else "x"

    return [level(values[f"s{n}"]) for n in range(len(samples))]


def verilog_outputs(spec, verilog: Path, initial, found, samples, folder: Path) -> list:
    folder.mkdir(parents=True, exist_ok=True)
    out = spec.outputs[0]
    timeline = sorted([(t, 0, pin, value) for t, pin, value in found] + [(t, 1, n, None) for n, t in enumerate(samples)])
    lines = ["`timescale 1ns/1ps", "module bench;",
             "  " + " ".join(f"reg {p} = 1'b{initial[p]};" for p in spec.inputs),
             f"  wire {out};",
             f"  {spec.name} dut ({', '.join(f'.{p}({p})' for p in spec.inputs + spec.outputs)});",
             "  initial begin"]
    now = 0.0
    for t, kind, what, value in timeline:
        t_ns = round(t * 1e9, 6)
        if t_ns > now:
            lines.append(f"    #{t_ns - now:.6g};")
            now = t_ns
        lines.append(f"    {what} = 1'b{value};" if kind == 0 else f"    $display(\"{what} %b\", {out});")
    lines += ["    $finish;", "  end", "endmodule", ""]
    rows = dict(line.split() for line in icarus(lines, verilog, folder).splitlines() if line[:1].isdigit())
    if len(rows) != len(samples):
        raise RuntimeError(f"vvp printed {len(rows)} samples for {len(samples)}; see {folder}/vvp.out")
    return [int(rows[str(n)]) if rows[str(n)] in "01" else "x" for n in range(len(samples))]


def mismatches(spec, netlist: Path, verilog: Path, corner, folder: Path) -> list:
    """Samples where ngspice, Icarus and the behaviour do not all agree, as text."""
    initial, found, samples = events(spec)
    model = model_outputs(spec, initial, found, samples)
    analog = spice_outputs(spec, netlist, corner, initial, found, samples, folder / "spice")
    digital = verilog_outputs(spec, verilog, initial, found, samples, folder / "verilog")
    wrong = []
    for n, (t, m, a, d) in enumerate(zip(samples, model, analog, digital)):
        if not (m == a == d):
            wrong.append(f"{spec.name} {corner.name} sample {n} at {t * 1e9:.2f} ns: model {m}, ngspice {a}, Verilog {d}")
    return wrong

