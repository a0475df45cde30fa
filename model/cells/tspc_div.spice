.subckt tspc_div vdd gnd clk m0 m1 out
ain [clk] [clk_d] slicer
.model slicer adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
adiv clk_d count by8
.model by8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=80p fall_delay=80p)
aout [count] [out] cmos
.model cmos dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends
