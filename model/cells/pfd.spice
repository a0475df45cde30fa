.subckt pfd vdd gnd ref fb en up upb dn dnb
ain [ref fb en] [ref_d fb_d en_d] slicer
.model slicer adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
aone one high
.model high d_pullup
aup one ref_d nset clear up_d upb_d edge
adn one fb_d nset clear dn_d dnb_d edge
.model edge d_dff(clk_delay=50p set_delay=50p reset_delay=50p)
anset nset low
.model low d_pulldown
aboth [up_d dn_d] both both_and
.model both_and d_and(rise_delay=150p fall_delay=150p)
aoff en_d en_n flip
.model flip d_inverter(rise_delay=1p fall_delay=1p)
aclear [both en_n] clear clear_or
.model clear_or d_or(rise_delay=1p fall_delay=1p)
aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] cmos
.model cmos dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends
