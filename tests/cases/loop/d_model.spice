.subckt stage vdd gnd in out
xmn out in gnd gnd sg13_lv_nmos w=1u l=0.13u
.model latch d_dlatch(data_delay=10p)
.ends
