.subckt stage vdd gnd in out
vsense in mid 0
rmid mid gnd 1k
fmirror out gnd vsense 1
.ends
