# ============================================================================
# constraint.sdc   gwalt_ctrl on a 10 MHz tester clock
# ============================================================================

current_design gwalt_ctrl

set clk_period 100.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# The tester changes TRIM, TRIM_LOAD and RST_N on the falling edge, within
# 10 ns either side of it.
set inputs [list [get_ports rst_n] [get_ports trim*]]
set_input_delay -clock clk -max [expr {0.6 * $clk_period}] $inputs
set_input_delay -clock clk -min [expr {0.4 * $clk_period}] $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# The code drives the ladder's decode buffers, which no clock samples, so the
# output delays only bound the time from CLK to a settled code.
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
