# mux_block: routed block around redit_mux2_1

A registered 4-bit 4:1 mux: 24 flops, four explicit `redit_mux2_1` (the a/b stage), kit logic
for the c/d stage, output xor and parity; 83 cells without fill. DIE 160x160, CORE 20..140
(the power ring needs it), PLACE_DENSITY 0.35, fill cells only (kit decaps break M1.b),
OR_SEED 42, NUM_CORES from the CPU affinity (`nproc`).

    python -m redit.flowrun mux_block              # our library (libs.ref/redit_sg13g2)
    python -m redit.flowrun mux_block --kit-only   # same block, the kit's sg13g2_mux2_1
    pytest tests/test_60_flow.py

Our cell comes in through ADDITIONAL_LEFS, ADDITIONAL_GDS, ADDITIONAL_TYP_LIBS and
ADDITIONAL_SLOW_LIBS (ADDITIONAL_LIBS is not read on this platform), CDL_FILE = the kit's
sg13g2_stdcell.cdl + our CDL (write_cdl needs our .SUBCKT), DONT_USE_CELLS += redit_* (ABC
does not map other logic onto it; the instantiated ones stay).

`ra` also feeds the c/d side on purpose: without that, swapping A0/A1 inside every
redit_mux2_1 equals swapping the ports a and b, and the kit's LVS xref (run with
IGNORE_TOP_PORTS_MISMATCH) reported every circuit Match; only the pin-name check caught it.

## Wall time (measured 2026-12-16, other sessions loading the machine, load average 3-6)

| step | 8 cores | 2 cores (taskset -c 0,1) |
|---|---|---|
| ORFS synth..final GDS + write_cdl | 58-80 s (one run 119 s under load: GPL spin) | 103 s |
| of which detailed + global route | 19-28 s | 58 s |
| run_drc.py --no_density --mp=N | 59-69 s | 101 s |
| run_lvs.py --run_mode=deep | 10-12 s | 12 s |
| OpenSTA typ + slow with SPEF | 0.3 s | 0.3 s |
| fresh total (driver) | ~2.5 min | 3 min 37 s |
| pytest tests/test_60_flow.py, flow reused (make up to date) | 99 s | ~2.2 min (estimate) |
| pytest tests/test_60_flow.py, fresh build/ | ~2.8 min (estimate) | ~4 min (estimate) |

Results were identical on 2 and 8 cores (cells, DRC 0, LVS match, slacks to the ps).
