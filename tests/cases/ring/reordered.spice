* a cell whose ports are in another order than the schematic's, and one continued on a second line
.subckt ilfd gnd vdd vddr t4 t3 t2 t1 t0 injn injp vinj en ph5 ph4 ph3 ph2 ph1 ph0
+ fbn fbp
r1 vddr gnd 1k
.ends ilfd
.subckt bias vddh vdd gnd en ivco icml icp vinj vpre vddr ok
r1 vddh gnd 1k
.ends bias
