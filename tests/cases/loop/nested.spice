.subckt pair vdd gnd a b
xa vdd gnd a b stage
.ends
.include g_source.spice
