* ilfd free-running frequency for every trim code, typical corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/ilfd.spice

* supplies, enable and trim code
vddr vddr 0 1.109
vdd vdd 0 {vdd}
ven en 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

* injection gate bias as made by the bias cell
ibias 0 vinj 40u
xbias vinj vinj 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* oscillator stand-in: differential sine at 2.5 V less half the swing, 300 ohm each side
vsp srcp 0 sin(2.3 0.2 1.2g)
vsn srcn 0 sin(2.3 0.2 1.2g 0 0 180)
rsp srcp injp 300
rsn srcn injn 300

xdut vddr vdd 0 injp injn vinj t0 t1 t2 t3 t4 en ph0 ph1 ph2 ph3 ph4 ph5 fbp fbn ilfd

* lane loads and the cml_div2 input
xl0 o0 ph0 vdd 0 sg13g2_buf_4
xl1 o1 ph1 vdd 0 sg13g2_buf_4
xl2 o2 ph2 vdd 0 sg13g2_buf_4
xl3 o3 ph3 vdd 0 sg13g2_buf_4
xl4 o4 ph4 vdd 0 sg13g2_buf_4
xl5 o5 ph5 vdd 0 sg13g2_buf_4
cl0 ph0 0 50f
cl1 ph1 0 50f
cl2 ph2 0 50f
cl3 ph3 0 50f
cl4 ph4 0 50f
cl5 ph5 0 50f
clp fbp 0 30f
cln fbn 0 30f

.option method=trap
.option rshunt=1e12
.tran 16p 160n

* injection held at its dc bias
.control
alter vsp sin = [ 2.3 0 1.2g ]
alter vsn sin = [ 2.3 0 1.2g 0 0 180 ]
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  alter vt0 dc = 1.2*(c%2 >= 1)
  alter vt1 dc = 1.2*((floor(c/2))%2 >= 1)
  alter vt2 dc = 1.2*((floor(c/4))%2 >= 1)
  alter vt3 dc = 1.2*((floor(c/8))%2 >= 1)
  alter vt4 dc = 1.2*((floor(c/16))%2 >= 1)
  run
  meas tran ta when v(ph2)=0.6 rise=1 td=60n
  meas tran tb when v(ph2)=0.6 rise=21 td=60n
  let free = 20/(tb-ta)
  meas tran iring avg i(vddr) from=60n to=160n
  meas tran ibuf avg i(vdd) from=60n to=160n
  echo TRIM $code $&free $&iring $&ibuf
  destroy all
end
.endc
.end
