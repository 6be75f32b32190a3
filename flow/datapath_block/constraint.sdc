# Timing environment of every routed block: SPEC.md "Timing environment" (tests/test_61_timing_env.py
# compares each number here with tests/cases/timing_environment.json). Numbers are written out, not
# computed, so the test can compare them exactly: I/O delay = 20% of 5.000 ns.
# ORFS reads this file at every step and the standalone STA (redit/flowrun.py) at every corner.
current_design datapath_block

create_clock -name core_clock -period 5.000 [get_ports clk]

set_input_delay 1.000 -clock core_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 1.000 -clock core_clock [all_outputs]

set_clock_uncertainty -setup 0.100 [get_clocks core_clock]
set_clock_uncertainty -hold 0.050 [get_clocks core_clock]

set_timing_derate -early 0.950 -cell_delay
set_timing_derate -late 1.050 -cell_delay
set_timing_derate -early 0.950 -net_delay
set_timing_derate -late 1.050 -net_delay

set_max_transition 1.000 [current_design]
