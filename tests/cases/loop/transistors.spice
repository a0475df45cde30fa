* every element a kit device, a passive or a subcircuit
.subckt stage vdd gnd in out
xmn out in gnd gnd sg13_lv_nmos w=1u l=0.13u
xmp out in vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
rload out gnd 10k
cload out gnd 5f
.ends
.subckt pair vdd gnd a b
xa vdd gnd a b stage
xb vdd gnd b a stage
.ends
