charge pump static offset over vctrl at code 11, and detector and pump power
.include $SIGNOFF_HEADER
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/pfd.spice
.include ../ip/charge_pump.spice
.include ../ip/loop_filter.spice
.param period=26.667n vstart=1.2
.param s0=0 s1=0 s2=0.1n s3=0.1n s4=-0.1n s5=-0.1n
.option method=trap

** supplies, one for each block, and the reference current from vddh
vh vddh 0 {vddh}
vlp vddp 0 {vdd}
vld vddd 0 {vdd}
vl vdd 0 {vdd}
iref vddh iref 25u
vpre vpre 0 1.2

** ref and fb through kit buffers, fb later than ref by s0 to s5 in successive cycles
* Each offset is held for two cycles and the second one is measured, because the charge held
* on the pump output and C2 flows back to C1 over the next cycle.
vrs ref_src 0 pulse(0 {vdd} 1.5n 50p 50p {period/2-50p} {period})
vfs fb_src 0 pwl(0 0 {1.5n+0*period+s0} 0 {1.5n+0*period+s0+50p} {vdd} {1.5n+0*period+s0+period/2} {vdd} {1.5n+0*period+s0+period/2+50p} 0 {1.5n+1*period+s1} 0 {1.5n+1*period+s1+50p} {vdd} {1.5n+1*period+s1+period/2} {vdd} {1.5n+1*period+s1+period/2+50p} 0 {1.5n+2*period+s2} 0 {1.5n+2*period+s2+50p} {vdd} {1.5n+2*period+s2+period/2} {vdd} {1.5n+2*period+s2+period/2+50p} 0 {1.5n+3*period+s3} 0 {1.5n+3*period+s3+50p} {vdd} {1.5n+3*period+s3+period/2} {vdd} {1.5n+3*period+s3+period/2+50p} 0 {1.5n+4*period+s4} 0 {1.5n+4*period+s4+50p} {vdd} {1.5n+4*period+s4+period/2} {vdd} {1.5n+4*period+s4+period/2+50p} 0 {1.5n+5*period+s5} 0 {1.5n+5*period+s5+50p} {vdd} {1.5n+5*period+s5+period/2} {vdd} {1.5n+5*period+s5+period/2+50p} 0)
xrb ref ref_src vdd 0 sg13g2_buf_1
xfb fb fb_src vdd 0 sg13g2_buf_1

** detector held in reset until just before the first edge
ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})
xpfd vddd 0 ref fb en up upb dn dnb wide pfd
cwide wide 0 5f

** pump at code 11, loaded by the loop filter
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 0
vc3 c3 0 {vdd}
xpump vddh vddp 0 up upb dn dnb iref c0 c1 c2 c3 0 vpre out charge_pump
vout out vctrl 0
xfilter vctrl 0 loop_filter
.ic v(vctrl)={vstart} v(xfilter.r1_mid)={vstart} v(xfilter.c1_top)={vstart} v(xpump.idle)={vstart}

.control
set noaskquit
foreach level 0.7 1.7 1.2
  alterparam vstart = $level
  reset
  * a fixed 10 ps step, because adaptive steps moved the charge near zero offset by up to 5 fC
  tran 10p 148.17n 0 10p
  meas tran zero integ i(vout) from=14.83n to=41.50n
  meas tran lag integ i(vout) from=68.17n to=94.83n
  meas tran lead integ i(vout) from=121.50n to=148.17n
  let slope = (lag - lead) / 0.2n
  let offset_ps = -zero / slope * 1e12
  let gain = slope / 150u
  echo offset_ps_vctrl$level = $&offset_ps
  echo gain_vctrl$level = $&gain
end

** power near lock at vctrl 1.2 V, over the cycle at zero offset of the last run
meas tran ih avg i(vh) from=14.83n to=41.50n
meas tran ip avg i(vlp) from=14.83n to=41.50n
meas tran id avg i(vld) from=14.83n to=41.50n
let pump_mw = -(ih * v(vddh)[0] + ip * v(vddp)[0]) * 1e3
let pfd_mw = -id * v(vddd)[0] * 1e3
echo pump_mw = $&pump_mw
echo pfd_mw = $&pfd_mw
.endc
.end
