bias start-up from zero in both supply orders
.option method=trap

* supplies
* each ramp 1 us long and 1 us apart
vh_vddh shh 0 pwl(0 0 1u {vddh})
vd_vddh sdh 0 pwl(0 0 1u 0 2u {vdd})
vh_vdd shd 0 pwl(0 0 1u 0 2u {vddh})
vd_vdd sdd 0 pwl(0 0 1u {vdd})
rhh shh vddh_vddh 1
rdh sdh vdd_vddh 1
rhd shd vddh_vdd 1
rdd sdd vdd_vdd 1

* cells, en tied to vdd
* net suffixes name the supply that comes up first
xvddh vddh_vddh vdd_vddh 0 vdd_vddh ivco_vddh icml_vddh icp_vddh vinj_vddh vpre_vddh vddr_vddh ok_vddh bias
xvdd vddh_vdd vdd_vdd 0 vdd_vdd ivco_vdd icml_vdd icp_vdd vinj_vdd vpre_vdd vddr_vdd ok_vdd bias

* receivers' diodes
vmv_vddh ivco_vddh lv_vddh 0
xdv_vddh lv_vddh lv_vddh 0 0 npn13G2 Nx=2
vmm_vddh icml_vddh lm_vddh 0
xdm_vddh lm_vddh lm_vddh 0 0 npn13G2 Nx=2
vmp_vddh icp_vddh lp_vddh 0
xdp_vddh lp_vddh lp_vddh 0 0 sg13_hv_nmos w=4u l=1u
vmv_vdd ivco_vdd lv_vdd 0
xdv_vdd lv_vdd lv_vdd 0 0 npn13G2 Nx=2
vmm_vdd icml_vdd lm_vdd 0
xdm_vdd lm_vdd lm_vdd 0 0 npn13G2 Nx=2
vmp_vdd icp_vdd lp_vdd 0
xdp_vdd lp_vdd lp_vdd 0 0 sg13_hv_nmos w=4u l=1u

* ring, buffer and logic stand-ins
rr_vddh vddr_vddh 0 1.1k
crr_vddh vddr_vddh 0 2p
rr_vdd vddr_vdd 0 1.1k
crr_vdd vddr_vdd 0 2p
ci_vddh vinj_vddh 0 50f
ci_vdd vinj_vdd 0 50f
cp_vddh vpre_vddh 0 100f
cp_vdd vpre_vdd 0 100f
co_vddh ok_vddh 0 10f
co_vdd ok_vdd 0 10f

.control
* the corner's own run, then the same at 125 C with vddh at 2.625 V
foreach hot 0 1
  if $hot eq 1
    alterparam vddh=2.625
    reset
    option temp=125
  end
  tran 2n 20u uic
  let last = length(time) - 1
  * times count from the later supply reaching 90%
  let tref = 1.9e-6
  let complete = time[last] gt 19.99e-6
  if complete eq 0
    echo "error: transient stopped early"
  end

  * settling of every output to 2% of its value at the end, in the corner's own run
  if $hot eq 0
    foreach order vddh vdd
      echo "$order first"
      let fail = 1 - complete
      let bad = time * 0
      foreach sig i(vmv_$order) i(vmm_$order) i(vmp_$order) v(vinj_$order) v(vpre_$order) v(vddr_$order)
        let wave = $sig
        let final = wave[last]
        meas tran early find $sig at=18u
        if abs(early/final - 1) gt 0.002
          echo "error: $sig still moving at the end"
          let fail = 1
        end
        let bad = bad + (abs(wave/final - 1) gt 0.02)
      end
      let tbad = vecmax(time * (bad gt 0))
      let supply = v(vdd_$order)
      let okhigh = v(ok_$order) gt supply[last]/2
      let tlow = vecmax(time * (1 - okhigh))
      if okhigh[last] eq 0
        echo "error: ok never rose"
        let fail = 1
      end
      if fail eq 0
        let ok_us = (tlow - tref)*1e6
        let settle_us = (tbad - tref)*1e6
        echo "ok_us = $&ok_us"
        echo "settle_us = $&settle_us"
      end
    end
  end

  * collector-emitter voltage of every npn13G2 in the cell
  * each starts as -1, so a node that the cell lacks shows instead of keeping an older value
  foreach device xq1 xq2 xq3 xqd1 xqa xqs
    let vddh_$device = time*0 - 1
    let vdd_$device = time*0 - 1
  end
  let vddh_xq1 = v(xvddh.a)
  let vdd_xq1 = v(xvdd.a)
  let vddh_xq2 = v(xvddh.c2) - v(xvddh.e2)
  let vdd_xq2 = v(xvdd.c2) - v(xvdd.e2)
  let vddh_xq3 = v(xvddh.c3)
  let vdd_xq3 = v(xvdd.c3)
  let vddh_xqd1 = v(xvddh.n1) - v(xvddh.na)
  let vdd_xqd1 = v(xvdd.n1) - v(xvdd.na)
  let vddh_xqa = v(xvddh.na)
  let vdd_xqa = v(xvdd.na)
  let vddh_xqs = v(xvddh.vg) - v(xvddh.ne)
  let vdd_xqs = v(xvdd.vg) - v(xvdd.ne)

  * worst of both orders, at the end of the run and over the whole run
  if complete eq 1
    let worst_static = 0
    let worst_transient = 0
    let missing = 0
    foreach device xq1 xq2 xq3 xqd1 xqa xqs
      let first = vddh_$device
      let second = vdd_$device
      if vecmin(first) lt -0.5 or vecmin(second) lt -0.5
        echo "error: no collector-emitter voltage for $device"
        let missing = 1
      else
        let fixed = first[last]
        if second[last] gt fixed
          let fixed = second[last]
        end
        let peak = vecmax(first)
        if vecmax(second) gt peak
          let peak = vecmax(second)
        end
        echo "vce_static_$device = $&fixed"
        echo "vce_transient_$device = $&peak"
        if fixed gt worst_static
          let worst_static = fixed
        end
        if peak gt worst_transient
          let worst_transient = peak
        end
      end
    end
    if missing eq 0
      echo "vce_static_v = $&worst_static"
      echo "vce_transient_v = $&worst_transient"
    end
  end
end
.endc
.end
