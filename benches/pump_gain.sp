charge pump gain near lock, delivered over programmed charge for a small phase offset
.include $SIGNOFF_HEADER
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/pfd.spice
.include ../ip/charge_pump.spice
.include ../ip/loop_filter.spice
.param period=26.667n code=11 vstart=1.2
.param s0=0.1n s1=0.1n s2=-0.1n s3=-0.1n s4=1n s5=1n s6=-1n s7=-1n
.option method=trap

** supplies and reference current
vh vddh 0 {vddh}
vl vdd 0 {vdd}
iref vddh iref 25u
vpre vpre 0 1.2

** ref and fb through kit buffers, fb later than ref by s0 to s7 in successive cycles
* Each offset is held for two cycles and the second one is measured, because the charge held
* on the pump output and C2 flows back to C1 over the next cycle.
vrs ref_src 0 pulse(0 {vdd} 1.5n 50p 50p {period/2-50p} {period})
vfs fb_src 0 pwl(0 0 {1.5n+0*period+s0} 0 {1.5n+0*period+s0+50p} {vdd} {1.5n+0*period+s0+period/2} {vdd} {1.5n+0*period+s0+period/2+50p} 0 {1.5n+1*period+s1} 0 {1.5n+1*period+s1+50p} {vdd} {1.5n+1*period+s1+period/2} {vdd} {1.5n+1*period+s1+period/2+50p} 0 {1.5n+2*period+s2} 0 {1.5n+2*period+s2+50p} {vdd} {1.5n+2*period+s2+period/2} {vdd} {1.5n+2*period+s2+period/2+50p} 0 {1.5n+3*period+s3} 0 {1.5n+3*period+s3+50p} {vdd} {1.5n+3*period+s3+period/2} {vdd} {1.5n+3*period+s3+period/2+50p} 0 {1.5n+4*period+s4} 0 {1.5n+4*period+s4+50p} {vdd} {1.5n+4*period+s4+period/2} {vdd} {1.5n+4*period+s4+period/2+50p} 0 {1.5n+5*period+s5} 0 {1.5n+5*period+s5+50p} {vdd} {1.5n+5*period+s5+period/2} {vdd} {1.5n+5*period+s5+period/2+50p} 0 {1.5n+6*period+s6} 0 {1.5n+6*period+s6+50p} {vdd} {1.5n+6*period+s6+period/2} {vdd} {1.5n+6*period+s6+period/2+50p} 0 {1.5n+7*period+s7} 0 {1.5n+7*period+s7+50p} {vdd} {1.5n+7*period+s7+period/2} {vdd} {1.5n+7*period+s7+period/2+50p} 0)
xrb ref ref_src vdd 0 sg13g2_buf_1
xfb fb fb_src vdd 0 sg13g2_buf_1

** detector held in reset until just before the first edge
ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})
xpfd vdd 0 ref fb en up upb dn dnb wide pfd

** pump at the code under test, loaded by the loop filter
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*floor(code/8)}
xpump vddh vdd 0 up upb dn dnb iref c0 c1 c2 c3 0 vpre out charge_pump
vout out vctrl 0
xfilter vctrl 0 loop_filter
.ic v(vctrl)={vstart} v(xfilter.r1_mid)={vstart} v(xfilter.c1_top)={vstart} v(xpump.idle)={vstart}

.control
set noaskquit
foreach code 1 8 10 11 13 15
  alterparam code = $code
  reset
  * a fixed 10 ps step, because adaptive steps moved the charge near zero offset by up to 5 fC
  tran 10p 201.50n 0 10p
  meas tran lag_small integ i(vout) from=14.83n to=41.50n
  meas tran lead_small integ i(vout) from=68.17n to=94.83n
  meas tran lag_large integ i(vout) from=121.50n to=148.17n
  meas tran lead_large integ i(vout) from=174.84n to=201.50n
  let current = ($code + 1) * 12.5u
  let lead = (lead_large - lead_small) / (-0.9n * current)
  let center = (lag_small - lead_small) / (0.2n * current)
  let lag = (lag_large - lag_small) / (0.9n * current)
  let offset_ps = -(lag_small + lead_small) / 2 / (center * current) * 1e12
  echo gain_lead_code$code = $&lead
  echo gain_center_code$code = $&center
  echo gain_lag_code$code = $&lag
  echo offset_ps_code$code = $&offset_ps
end
.endc
.end
