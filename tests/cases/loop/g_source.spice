.subckt stage vdd gnd in out
gm out gnd in gnd 1m
.ends
