.subckt cml_div2 vddh vdd gnd fip fin vip vin sel ibias out
rbias ibias gnd 8k
bin in gnd v=(v(sel)>0.6) ? v(vip)-v(vin) : v(fip)-v(fin)
ain [in] [in_d] slicer
.model slicer adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
adiv in_d half halving
.model halving d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=60p fall_delay=60p)
aout [half] [out] cmos
.model cmos dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends
