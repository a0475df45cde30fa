current_design pll_ctrl

# clocks
set reference_period 26.667
set feedback_period 5.882

create_clock -name ref -period $reference_period [get_ports clk]
create_clock -name fb -period $feedback_period [get_ports fb]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# fb reaches the reference domain only as a Gray count through two flip-flops. The count's bits
# must all land within one fb period, so that a sample never sees two of them change.
set_max_delay $feedback_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# rst_n rises while fb is still: the OFF state that it forces turns every oscillator off through
# en and vco_en, and a reset lasts at least one reference cycle
set_false_path -from [get_ports rst_n] -to [get_clocks fb]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set synchronous_inputs [get_ports {rst_n reg_write reg_addr* reg_wdata*}]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock ref -max [expr {0.2 * $reference_period}] $synchronous_inputs
# the earliest change stands for the source register's clock latency and clock-to-output, so
# hold is not repaired against an ideal source clock
set_input_delay -clock ref -min 1.0 $synchronous_inputs
set_output_delay -clock ref -max [expr {0.2 * $reference_period}] [all_outputs]
set_output_delay -clock ref -min 0 [all_outputs]

# ok and wide come from the analog blocks at any time and enter two-flip-flop synchronisers
set_max_delay [expr {0.5 * $reference_period}] -ignore_clock_latency -from [get_ports {ok wide}]
set_false_path -hold -from [get_ports {ok wide}]
