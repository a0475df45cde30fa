* lane test cells: ports as the schematic netlist declares them, no devices
.subckt bias vddh vdd gnd en ivco icml icp vinj vpre vddr ok
.ends
.subckt vco vddh vdd gnd vctrl b0 b1 b2 b3 b4 en ibias outp outn
.ends
.subckt ilfd vddr vdd gnd injp injn vinj t0 t1 t2 t3 t4 en ph0 ph1 ph2 ph3 ph4 ph5 fbp fbn
.ends
.subckt cml_div2 vddh vdd gnd fip fin vip vin sel ibias out
.ends
.subckt tspc_div vdd gnd clk m0 m1 rst out
.ends
.subckt pfd vdd gnd ref fb en up upb dn dnb wide
.ends
.subckt charge_pump vddh vdd gnd up upb dn dnb iref c0 c1 c2 c3 pre vpre vctrl
.ends
.subckt loop_filter vctrl gnd
.ends
