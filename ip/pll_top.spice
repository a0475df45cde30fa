.subckt pll_top vddh vdd gnd ref en vco_en pfd_en pre sel rst m0 m1 b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 c0 c1 c2 c3 ph0 ph1 ph2 ph3 ph4 ph5 fb wide ok vctrl
xbias vddh vdd gnd en ivco icml icp vinj vpre vddr ok bias
xvco vddh vdd gnd vctrl b0 b1 b2 b3 b4 vco_en ivco outp outn vco
xilfd vddr vdd gnd outp outn vinj t0 t1 t2 t3 t4 en ph0 ph1 ph2 ph3 ph4 ph5 fbp fbn ilfd
xdiv2 vddh vdd gnd fbp fbn outp outn sel icml half cml_div2
xcount vdd gnd half m0 m1 rst fb tspc_div
xpfd vdd gnd ref fb pfd_en up upb dn dnb wide pfd
xpump vddh vdd gnd up upb dn dnb icp c0 c1 c2 c3 pre vpre vctrl charge_pump
xfilter vctrl gnd loop_filter

* wire load estimates between blocks
cw_outp outp gnd 25f
cw_outn outn gnd 25f
cw_fbp fbp gnd 15f
cw_fbn fbn gnd 15f
cw_half half gnd 10f
cw_fb fb gnd 15f
cw_up up gnd 8f
cw_upb upb gnd 8f
cw_dn dn gnd 8f
cw_dnb dnb gnd 8f
cw_vctrl vctrl gnd 20f
cw_ivco ivco gnd 15f
cw_icml icml gnd 15f
cw_icp icp gnd 15f
cw_vinj vinj gnd 10f
cw_vpre vpre gnd 15f
cw_vddr vddr gnd 20f
.ends
