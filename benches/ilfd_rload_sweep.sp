* ilfd third-stage load sweep, ring core at trim code 8, typical corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27

.param rl=6u amp=0.2 fi=1.2g

* supplies and injection gate bias
vddr vddr 0 1.1
ibias 0 vinj 40u
xbias vinj vinj 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* oscillator stand-in, 300 ohm source
vsp srcp 0 sin(2.3 {amp} {fi})
rsp srcp injp 300
xcinj gate injp cap_cmim w=8u l=8u
xrinj gate vinj 0 rppd w=0.5u l=40u

* ring core as in the block
xp1 n1 n3 vddr vddr sg13_lv_pmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u
xn1 n1 gate 0 0 sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xn2 n2 n1 0 0 sg13_lv_nmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u
xp2 n2 0 vddr vddr sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn3 n3 n2 0 0 sg13_lv_nmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u
xrload vddr n3 0 rppd w=0.75u l={rl}

* node capacitance at code 8: fixed cap, bit 3, slicer coupling and wire
xcf1 n1 0 cap_cmim w=8.3u l=8.3u
xcf2 n2 0 cap_cmim w=8.3u l=8.3u
xcf3 n3 0 cap_cmim w=8.3u l=8.3u
xcb1 n1 0 cap_cmim w=6.93u l=6.93u
xcb2 n2 0 cap_cmim w=6.93u l=6.93u
xcb3 n3 0 cap_cmim w=6.93u l=6.93u
cw1 n1 0 20f
cw2 n2 0 20f
cw3 n3 0 20f

.option method=trap
.tran 12p 300n

* per load: free-running frequency, then lock over the injected frequency
.control
foreach r 3u 4.5u 6u 9u 13u
  alterparam rl = $r
  alterparam amp = 0
  reset
  run
  meas tran avg3 avg v(n3) from=100n to=150n
  meas tran ta when v(n3)=avg3 rise=1 td=100n
  meas tran tb when v(n3)=avg3 rise=41 td=100n
  let f0 = 40/(tb-ta)
  echo FREE $r $&f0
  destroy all
  foreach f 0.70g 0.80g 0.90g 1.00g 1.10g 1.20g 1.30g 1.40g 1.50g 1.60g 1.70g
    alterparam rl = $r
    alterparam amp = 0.2
    alterparam fi = $f
    reset
    run
    meas tran avg3 avg v(n3) from=100n to=150n
    meas tran ta when v(n3)=avg3 rise=1 td=100n
    meas tran tb when v(n3)=avg3 rise=31 td=100n
    meas tran tc when v(n3)=avg3 rise=61 td=100n
    let r1 = 30/(tb-ta)/($f/2)
    let r2 = 30/(tc-tb)/($f/2)
    echo LOCK $r $f $&r1 $&r2
    destroy all
  end
end
.endc
.end
