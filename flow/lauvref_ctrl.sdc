# Test controller constraints, for the flow and for OpenSTA after it
current_design lauvref_ctrl

set period 40.0
set half_period [expr {0.5 * $period}]

create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty -setup 0.2 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]

# Tester interface
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [get_ports sdo]
set_load 0.02 [get_ports tsel*]

# Each trim bit drives eight 5 um switch gates in the ladder, about 75 fF.
set_load 0.08 [get_ports trim*]

# The tester changes sen, sdi and commit, and releases rst_n, no earlier than a rising sclk
# edge and no later than the following falling edge, so the inputs arrive between 0 and half a
# period after the rising edge. The release of rst_n is timed by recovery and removal.
set_input_delay -max $half_period -clock sclk [all_inputs -no_clocks]
set_input_delay -min 0.0 -clock sclk [all_inputs -no_clocks]

# The tester samples sdo at the next rising edge and keeps the second half of the period for
# its own pin path and strobe setup, with no hold after its edge. trim and tsel feed the
# macro, which settles over microseconds, and are given the same budget.
set_output_delay -max $half_period -clock sclk [all_outputs]
set_output_delay -min 0.0 -clock sclk [all_outputs]

# On-chip variation, 5% early and late on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
