* ilfd phase spacing in lock at 600 MHz and 2.5 % either side of the free-running rate, trim code 8, typical corner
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

* lane loads on their own supply, and the cml_div2 input
vlane lane 0 {vdd}
xl0 o0 ph0 lane 0 sg13g2_buf_4
xl1 o1 ph1 lane 0 sg13g2_buf_4
xl2 o2 ph2 lane 0 sg13g2_buf_4
xl3 o3 ph3 lane 0 sg13g2_buf_4
xl4 o4 ph4 lane 0 sg13g2_buf_4
xl5 o5 ph5 lane 0 sg13g2_buf_4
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
.tran 10p 160n

* free-running rate of the code, then rising mid-supply crossings of ph1..ph5 after ph0 in lock,
* averaged over the first and fourth cycle after 140 ns
.control
alter vt3 dc = 1.2
alter vsp sin = [ 2.3 0 1.2g ]
alter vsn sin = [ 2.3 0 1.2g 0 0 180 ]
run
meas tran ta when v(ph0)=0.6 rise=1 td=100n
meas tran tb when v(ph0)=0.6 rise=31 td=100n
let free = 30/(tb-ta)
echo FREE $&free
set keep = "$&free"
destroy all
foreach amp 0.2 0.3
  foreach det 0 -2.5 2.5
    let fi = 1.2e9
    if $det <> 0
      let fi = 2*$keep*(1 + $det/100)
    end
    set fiv = "$&fi"
    alter vsp sin = [ 2.3 $amp $fiv ]
    alter vsn sin = [ 2.3 $amp $fiv 0 0 180 ]
    run
    let lvl = 0.5*v(vdd)[0]
    meas tran t0 when v(ph0)=$&lvl rise=1 td=140n
    meas tran t0b when v(ph0)=$&lvl rise=5 td=140n
    let per = (t0b - t0)/4
    let worst = 0
    let prev = 0
    foreach k 1 2 3 4 5
      meas tran tk when v(ph$k)=$&lvl rise=1 td=$&t0
      meas tran tk4 when v(ph$k)=$&lvl rise=4 td=$&t0
      let ph = ((tk + tk4)/2 - t0 - 1.5*per)/per*360
      let gap = ph - prev - 60
      echo PHASE $amp $det $k $&ph $&gap
      if abs(gap) > worst
        let worst = abs(gap)
      end
      let prev = ph
    end
    let gap = 360 - prev - 60
    if abs(gap) > worst
      let worst = abs(gap)
    end
    echo SPACING $amp $det $fiv $&per $&worst
    meas tran iring avg i(vddr) from=140n to=160n
    meas tran ibuf avg i(vdd) from=140n to=160n
    meas tran ilane avg i(vlane) from=140n to=160n
    echo POWER $amp $det $&iring $&ibuf $&ilane
    destroy all
  end
end
.endc
.end
