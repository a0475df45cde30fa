cml_div2 range, both selector paths at the ends of their bands, power
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fvco=0.8e9 fring=0.4e9 swing=0.4
.option method=trap

vsup vdd 0 {vdd}
vsuph vddh 0 {vddh}
vhigh high 0 {vdd}

* oscillator stand-in, high level near vddh, 500 Ohm source
vop op 0 sin({vddh-0.05-swing/2} {swing/2} {fvco} 0 0 0)
von on 0 sin({vddh-0.05-swing/2} {swing/2} {fvco} 0 0 180)
rop op vip 500
ron on vin 500

* divider ring stand-in, kit inverters on a 1.1 V ring supply
vring vring 0 1.1
vfp fsp 0 pulse(0 {vdd} {0.25/fring} 40p 40p {0.5/fring-40p} {1/fring})
vfn fsn 0 pulse({vdd} 0 {0.25/fring} 40p 40p {0.5/fring-40p} {1/fring})
xfp fip fsp vring 0 sg13g2_inv_1
xfn fin fsn vring 0 sg13g2_inv_1

* one divider per path, each on its own supplies and bias source
vdut1 vdd1 0 {vdd}
vduth1 vddh1 0 {vddh}
vdut0 vdd0 0 {vdd}
vduth0 vddh0 0 {vddh}
ibias1 vddh ibias1 100u
ibias0 vddh ibias0 100u
xvco vddh1 vdd1 0 fip fin vip vin high ibias1 outvco cml_div2
xring vddh0 vdd0 0 fip fin vip vin 0 ibias0 outring cml_div2

* counter clock input stand-in
cvco outvco 0 15f
cring outring 0 15f

.control
tran 5p 90n
let half = v(vdd)[0] / 2
meas tran a1 when v(outvco)=$&half rise=16
meas tran b1 when v(outvco)=$&half rise=30
meas tran a0 when v(outring)=$&half rise=12
meas tran b0 when v(outring)=$&half rise=16
meas tran ivco avg i(vduth1) from=$&a1 to=$&b1
meas tran ivcol avg i(vdut1) from=$&a1 to=$&b1
meas tran iring avg i(vduth0) from=$&a0 to=$&b0
meas tran iringl avg i(vdut0) from=$&a0 to=$&b0
let ratio_vco_0g8 = (b1 - a1) * 0.8e9 / 14
let ratio_ring_0g4 = (b0 - a0) * 0.4e9 / 4
let power_mw_vco = -(ivco * v(vddh)[0] + ivcol * v(vdd)[0]) * 1e3
let power_mw_ring = -(iring * v(vddh)[0] + iringl * v(vdd)[0]) * 1e3
print ratio_vco_0g8 ratio_ring_0g4 power_mw_vco power_mw_ring

alterparam fvco=1.8e9
alterparam fring=0.7e9
reset
tran 5p 90n
let half = v(vdd)[0] / 2
meas tran a1 when v(outvco)=$&half rise=40
meas tran b1 when v(outvco)=$&half rise=60
meas tran a0 when v(outring)=$&half rise=16
meas tran b0 when v(outring)=$&half rise=26
let ratio_vco_1g8 = (b1 - a1) * 1.8e9 / 20
let ratio_ring_0g7 = (b0 - a0) * 0.7e9 / 10
print ratio_vco_1g8 ratio_ring_0g7
.endc
.end
