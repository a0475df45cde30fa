###############################################################################
# Created by write_sdc
###############################################################################
current_design pll_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref -period 26.6670 [get_ports {clk}]
set_clock_uncertainty -setup 0.1000 ref
set_clock_uncertainty -hold 0.0500 ref
set_propagated_clock [get_clocks {ref}]
create_clock -name fb -period 5.8820 [get_ports {fb}]
set_clock_uncertainty -setup 0.1000 fb
set_clock_uncertainty -hold 0.0500 fb
set_propagated_clock [get_clocks {fb}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {fb}]\
 -group [get_clocks {ref}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
