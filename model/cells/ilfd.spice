.subckt ilfd vddr vdd gnd injp injn vinj t0 t1 t2 t3 t4 en ph0 ph1 ph2 ph3 ph4 ph5 fbp fbn period=1.667n
binj inj gnd v=v(injp)-v(injn)
ain [inj] [inj_d] slicer
.model slicer adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
adiv inj_d half halving
.model halving d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p)

* nodes a third of the nominal period apart
aph0 half p0 tap0
aph1 half p1 tap1
aph2 half p2 tap2
.model tap0 d_buffer(rise_delay=10p fall_delay=10p)
.model tap1 d_buffer(rise_delay={10p+period/3} fall_delay={10p+period/3})
.model tap2 d_buffer(rise_delay={10p+2*period/3} fall_delay={10p+2*period/3})
ainv0 p0 p0n flip
ainv1 p1 p1n flip
ainv2 p2 p2n flip
ainv3 half halfn flip
.model flip d_inverter(rise_delay=1p fall_delay=1p)
aout [p0 p1n p2 p0n p1 p2n half halfn] [ph0 ph1 ph2 ph3 ph4 ph5 fbp fbn] cmos
.model cmos dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends
