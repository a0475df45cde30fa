.subckt stage vdd gnd in out
agate [in] [out] inverter
.model inverter d_inverter(rise_delay=10p fall_delay=10p)
.ends
