.subckt tspc_div vdd gnd clk m0 m1 rst out
ain [clk rst] [clk_d rst_d] slicer
.model slicer adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
ahold rst_d run flip
.model flip d_inverter(rise_delay=1p fall_delay=1p)
agate [clk_d run] clk_run gate
.model gate d_and(rise_delay=1p fall_delay=1p)

* fixed at 8, and rst holds the count rather than clearing it
adiv clk_run count by8
.model by8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=80p fall_delay=80p)
aout [count] [out] cmos
.model cmos dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends
