.subckt stage vdd gnd in out
vsense in mid 0
rmid mid gnd 1k
hgain out gnd vsense 1k
.ends
