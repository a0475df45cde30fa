.subckt charge_pump vddh vdd gnd up upb dn dnb iref c0 c1 c2 c3 pre vpre vctrl icp=150u
rref iref gnd 40k
bpump gnd vctrl i={icp}*((v(up)>0.6) - (v(dn)>0.6)) + (v(pre)>0.6)*(v(vpre)-v(vctrl))/2k
.ends
