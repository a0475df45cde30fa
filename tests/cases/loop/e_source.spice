.subckt stage vdd gnd in out
Eamp out gnd in gnd 10
.ends
