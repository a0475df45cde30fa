.subckt loop_filter vctrl gnd r1=20k c1=24p c2=0.45p
r1 vctrl zero {r1}
c1 zero gnd {c1}
c2 vctrl gnd {c2}
.ends
