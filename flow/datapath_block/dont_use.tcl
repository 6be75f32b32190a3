# PRE_FLOORPLAN_TCL: ORFS's floorplan.tcl runs repair_timing (unbuffer, sizeup, swap) before
# any set_dont_use; apply the block's DONT_USE_CELLS here, as every later step does.
if { [env_var_exists_and_non_empty DONT_USE_CELLS] } {
  set_dont_use $::env(DONT_USE_CELLS)
}
