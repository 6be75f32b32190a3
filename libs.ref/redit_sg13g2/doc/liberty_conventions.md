# How our Liberty files are made and what their figures mean

One file per corner (`lib/redit_sg13g2_<corner>.lib`): typ = mos_tt 1.20 V 27 C,
slow = mos_ss 1.08 V 125 C, fast = mos_ff 1.32 V -40 C, hot = mos_ss 1.08 V 150 C.
Every figure is simulated by ngspice on the cell's Magic-extracted netlist (devices plus
every coupling and ground capacitance), written by `python -m redit.char <cell>`.

| entry | definition |
|---|---|
| grid | the kit's own slew and load indices for the twin cell (7 x 7), so STA sees both libraries over one range; `default_max_transition` is the largest slew index, every output's `max_capacitance` the largest load index |
| delay | 50% of the input to 50% of the output; input ramps are linear, the index slew is their 20-80% time (`slew_derate_from_library` 1, as the kit) |
| transition | 20-80% time of the output |
| arcs | an arc whose sense does not depend on the other inputs is one unconditional group holding the worst (largest) sensitising state; an arc whose sense does (S of the mux) gets one `when` group per state and an unconditional `non_unate` group holding the worst value of each entry over the states |
| internal power, output arcs | supply energy over the edge, less C_load * VDD^2 when the output rises (STA adds the net's switching energy itself); `when` groups per state where the arc is state-dependent, the unconditional group holds the mean over states |
| internal power, input pins | supply energy when an input toggles while every output stays put (S of the mux with A0 = A1, A0 of the mux with S = 1, ...): one `when` group per such state and an unconditional group with their mean, over the input slew |
| pin capacitance | charge drawn from the input source over an edge with a 50 ps ramp and the outputs at the smallest load index, divided by VDD; `rise_`/`fall_capacitance` are the means over the states of the other inputs, the ranges their extremes, `capacitance` the mean of both edges |
| leakage | supply current of each input state with inputs held high tied to the cell's own supply, so the gate leakage they draw is counted: the kit's convention (its figures include it); `cell_leakage_power` is the mean over all states |

The independent bench (`python -m redit.crosscheck`: its own decks, numpy measurement on
ngspice raw files and its own Liberty reader) re-measures every entry type of every cell at
every corner at one grid point and one point between grid points and holds the files to
these definitions; `tests/test_55_crosscheck.py` shows each of its limits failing just
outside and passing just inside.

`make lib` also writes `cells_vs_kit.md`: each cell beside its kit twin (both layouts
extracted by the same Magic run, the same decks), with these definitions at 50 ps / 10 fF;
`tests/test_56_reports.py` re-measures every figure it states with the independent bench.

## Flip-flops and latches

`python -m redit.char --sequential [--netlist schematic|extracted] [cell ...]` characterises the
cells of `redit/catalog.py` SEQUENTIAL (dfq_1, dfrq_1, dlhq_1, sdfq_1) at every corner into
`lib/sequential/redit_sg13g2_seq_<corner>.lib` (a library of their own, so the gates' files and
`make lib` stay as they are); `python -m redit.char --merge-sequential` copies their groups and
the templates they use into the library's files when they join CELLS (from then on plain
`python -m redit.char` characterises them with the gates). The netlist is switchable:
`schematic` (the hand-written CDL, no parasitics) until the layouts exist, `extracted` (Magic,
as for the gates) after; `redit.char.sequential.SOURCE` is the one default (environment
`REDIT_SEQ_NETLIST` overrides it) and every cell group's comment names the netlist it came from.
The Verilog models are written by `python -m redit.views.verilog --sequential`
(`verilog/redit_sg13g2_seq.v`).

The groups have the shape of the kit's sg13g2_dfrbpq_1, sg13g2_dlhq_1 and sg13g2_sdfrbpq_1, so
OpenSTA and ORFS take them alike: `ff (IQ,IQN)` / `latch (IQ,IQN)` with the catalog's
clocked_on, next_state, clear / enable, data_in; Q's function `IQ`; `clock : true` on the clock.

| entry | definition |
|---|---|
| set-up of a state | every DUT first stores its value with a clock pulse (data at that value, 50 ps edges), then moves the clock and the other inputs to the state wanted; measurement starts 2 ns later, plus 20 ns per pF of output load (the output's own settling at the hot corner) |
| delay grid | CLK->Q, GATE->Q, D->Q (latch open) and RESET_B->Q over the kit's 7 x 7 slew x load grid; slew is the clock's (RESET_B's, D's) |
| CLK->Q | `rising_edge`, `non_unate`, 50% of the clock to 50% of Q, from a data path set so the first edge stores 1 and the second 0; the scan flop has one group per data path with `when` (`!SCE` through D, `SCE` through SCD) and an unconditional one holding the worst of each entry, as the kit's sdfrbpq_1 |
| latch | GATE->Q `rising_edge` (the gate opening onto a changed D); D->Q `combinational`, `positive_unate`, with GATE high |
| clear | RESET_B->Q `clear`, `positive_unate`, `cell_fall` and `fall_transition` only, the worst of CLK low and CLK high with Q = 1 stored |
| constraint grid | 3 x 3: the kit's constraint index without 1.263 ns (0.0186, 0.51636, 2.5074 ns) on the constrained pin (index_1) and the clock (index_2); `--constraint-points 4` gives the kit's 4 x 4 |
| constraint criterion | **"CLK->Q pushed out 10% or wrong value stored"**, one definition for every setup, hold, recovery and minimum pulse width: the run passes when Q ends within 10% of VDD of the value that must be stored and its delay is at most 1.10 times the same delay with the timing relaxed (the offset far on the passing side). The delay runs from 50% of the triggering edge (the capturing clock edge; a latch's setup: the data edge; a clear pulse: its asserting edge) to Q's **last** 50% crossing towards its final value (an output that glitched on its way arrives at its last crossing). Where Q must not move at all (latch hold, removal) the criterion is **held**: from the closing / capturing clock edge on, Q never strays more than 10% of VDD from the value it holds, and ends there. The figure is the smallest offset that passes (50% to 50%; setup before the clock, hold after it) |
| Q load of constraint searches | the smallest load of the cell's own delay tables (`index_2[0]` of its `cell_rise`, 1 fF), for every setup, hold, recovery, removal and minimum pulse width; a reader of the file can see it, and a light Q makes the push-out criterion the strictest |
| setup / hold (flops) | `setup_rising` / `hold_rising` on every data pin (D; the scan flop also SCD and SCE), `rise_constraint` for the pin rising, `fall_constraint` falling, the worst over every state of the other data pins in which the pin changes the next state (D with SCE = 0, SCD with SCE = 1, SCE with D != SCD), Q holding the value the edge must change; the constraint criterion above, push-out from the clock's rising edge |
| setup / hold (latch) | `setup_falling` / `hold_falling` against GATE falling (the closing edge), GATE high before it so Q already shows the old D. Setup: push-out of D->Q (from the data edge) against D changing far before the closing edge, and Q keeps the new value. Hold: held, from the start of GATE's falling ramp: Q never moves more than 10% of VDD from the old value (a glitch downstream logic would see fails), and ends there |
| recovery / removal | `recovery_rising` / `removal_rising` on RESET_B (`rise_constraint` only): RESET_B released before the clock edge must let it store D = 1 within the push-out criterion; released after it, Q is held at 0 (never more than 10% of VDD away from the capturing edge on) |
| minimum pulse width | `min_pulse_width`: the pulse width between the 50% points of its two edges, both at the table slew, that meets the constraint criterion (push-out measured from the pulse's storing edge: CLK high from its rising edge, CLK low from the rising edge that ends it, GATE high from its rising edge, RESET_B low from its falling edge), and **never less than the edges' full 0-100% ramp time** (slew / 0.6): a narrower pulse never reaches the rail, which no driver at that slew produces and STA does not describe (the kit's tables are clamped the same way: 0.852 ns at 0.516 ns). So above the smallest slew the table is the ramp itself. CLK high (`rise_constraint`) and low (`fall_constraint`), each the worst of storing 1 and storing 0 (the low pulse: D changed during the high phase); GATE high only (a latch has no failing low pulse: closing and reopening on the same D changes nothing); RESET_B low (`fall_constraint`, Q = 1 stored, worst of CLK low and high) |
| bisection | the bracket is +-(0.3 ns + 0.3 x both ramps) (pulses: the full ramp .. 0.3 ns + the ramp, and where the full ramp passes it is the answer); its top must pass (its CLK->Q is the push-out reference), else it is doubled (at most 3 times); then 10 halvings, a fixed count (0.6 ps resolution at the smallest slews, 5 ps at the largest); a search that never saw a failure has its bottom simulated too and is widened if it passes. The Liberty gets the top of the final bracket: the smallest offset simulated to pass, never less margin than was seen |
| internal power, Q | per related pin as for the gates: supply energy over the edge less C_load*VDD^2 when Q rises; clock arcs one group per data path (`when`) and the unconditional mean; RESET_B `fall_power`. The window holds the clock edge and Q's response only: the data's own edge (D moved between captures) is at least 0.3 ns before it and is D's energy, not the arc's |
| internal power, clock pin | a `when` names the state **during** the edge the table prices (Liberty's meaning, OpenSTA's use). `rise_power`: supply energy over the clock's rising edge in that state with Q unchanged (D = Q for a flop); where the rising edge moves Q (D != Q) it is 0: the Q arc's internal_power holds that energy, as in the kit. `fall_power`: the clock's falling edge in that state; for a flop with D != Q that is the edge after D moved while CLK was high (the master takes the new D: the kit's !D&Q group is three times its !D&!Q), not the fall that follows a capture (that one is in state D = Q). A latch's GATE has groups only for D = Q: GATE cannot fall with D != Q (an open latch shows D) and its rising edge there moves Q (GATE->Q's energy). Over the delay slews (7 points, as the kit's passive_POWER_7x1; the 3 constraint slews left 4-6% interpolation error in between). **No unconditional group**, unlike the kit's flops and our gates: OpenSTA 3.1 adds every `internal_power` group of an input pin weighted by P(when), an unconditional one with weight 1, so a default group beside `when` groups counts the energy twice (report_power of one dfq_1 with D idle at 200 MHz: 6.15 uW with it, 2.74 uW without) |
| internal power, other inputs | the pin toggling while Q stays put, one `when` group per state (Q named only where the toggle can move Q: the clear with Q = 1, the latch's D with GATE high; those states get no group, their energy is the Q arc's), no unconditional group (as for the clock), over the constraint slews |
| pin capacitance | as for the gates (50 ps edge, smallest load), over every resting state with the pin low, including those where its toggle moves Q (a latch's D is mostly driven with GATE high) |
| leakage | every resting state of inputs and Q (a clear forces Q = 0, an open latch Q = D: 8, 12, 6, 32 states): a DC operating point seeded with every node's voltage at the end of a transient that set the state up. A transient alone does not settle: nodes between stacked devices drift for microseconds (5% between 1 and 4 us at typ). Inputs held high hang on the cell's supply, as for the gates |
| Verilog | an always block on delayed copies of the inputs (the timing checks' delayed nets) with the asynchronous clear and a notifier; edge paths `(posedge CLK => (Q +: D))` (the scan flop: `if (~SCE)` / `if (SCE)`), `(negedge RESET_B => (Q +: 1'b0))`, the latch's `(D => Q)`, at 50 ps / 10 fF; `$setuphold`, `$recrem`, `$width` at 50 ps on both pins; all rounded to 1 ps |

Checks (`tests/test_57_sequential.py`): OpenSTA reads every corner's file with no warning,
times setup, hold, recovery, removal and pulse widths through each cell beside the kit's
Liberty, and reads the library file with the groups merged in; the netlist (the switched
source) and the Verilog model agree with the catalog's behaviour on clocked vectors at typ
and slow (random data in both clock phases, SCE toggling, a clear inside a low phase and one
across a rising edge, latch transparency), and a netlist with two inputs swapped is caught;
constraints re-simulated at their table point 3 ps inside the limit meet the criterion, 3 ps
outside fail it, and 80 ps outside store the wrong value (the capture itself fails 10 ps past the
limit at typ, 30-50 ps at slow); the Verilog's specify values equal the Liberty's within the
view's 1 ps rounding (one moved 1 ps away is caught, 0.4 ps towards it not).
