pump level shifter, output pulse against input pulse width
.include $SIGNOFF_HEADER
.include ../ip/charge_pump.spice
.param width=0.5n
.option method=trap

** supplies
vh vddh 0 {vddh}
vl vdd 0 {vdd}

** input pulse and its complement from two lv inverters
vin source 0 pulse(0 {vdd} 1n 40p 40p {width} 10n)
xi1n inb source 0 0 sg13_lv_nmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xi1p inb source vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xi2n in inb 0 0 sg13_lv_nmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xi2p in inb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06

** shifter loaded as in the pump, by a pass gate and two inverters
xs vddh 0 in inb outb charge_pump_shift
xl1n l1 outb 0 0 sg13_hv_nmos w=1u l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xl1p l1 outb vddh vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xl2n l2 vddh outb 0 sg13_hv_nmos w=1u l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xl2p l2 0 outb vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xl3n l3 l2 0 0 sg13_hv_nmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xl3p l3 l2 vddh vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06

.control
set noaskquit
let stretch = vector(4)
let k = 0
foreach w 0.25n 0.4n 0.6n 1n
  alterparam width = $w
  reset
  tran 2p 4n
  meas tran start_in when v(in)=v(vdd)/2 rise=1
  meas tran end_in when v(in)=v(vdd)/2 fall=1
  meas tran start_out when v(outb)=v(vddh)/2 fall=1
  meas tran end_out when v(outb)=v(vddh)/2 rise=1
  let stretch[k] = (end_out - start_out) - (end_in - start_in)
  let k = k + 1
end
let stretch_ps = stretch * 1e12
let stretch_spread_ps = vecmax(stretch_ps) - vecmin(stretch_ps)
let stretch_short_ps = stretch_ps[0]
let stretch_long_ps = stretch_ps[3]
echo stretch_short_ps = $&stretch_short_ps
echo stretch_long_ps = $&stretch_long_ps
echo stretch_spread_ps = $&stretch_spread_ps
.endc
.end
