# ----------------------------------------------------------------------------
# constraint.sdc  virtual clock over the static trim and enable pins
# ----------------------------------------------------------------------------

current_design loden_trim

# Virtual clock
# The block has no clock and its pins are static, so a 20 ns virtual clock
# with no source bounds every path from pin to pin.
set period 20.0
create_clock -name trim_clock -period $period

# Pin budgets
set_input_delay  [expr {0.2 * $period}] -clock trim_clock [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock trim_clock [all_outputs]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
