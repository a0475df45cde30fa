.subckt stage vdd gnd in out
xmn out in gnd gnd sg13_lv_nmos w=1u l=0.13u
bout out gnd v=v(in)*2
.ends
