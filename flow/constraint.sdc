# ==============================================================================
# constraint.sdc    clock, ports and derate of wake_sequencer
# ==============================================================================

current_design wake_sequencer

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clock_period 30517.578
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition  0.15 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# PD is asynchronous to the clock. Its fall is retimed by the release
# synchroniser, and every other register holds its reset value on the first
# edge after release, so recovery and removal from PD are not timed.
set_false_path -from [get_ports pd]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk pd}]
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
