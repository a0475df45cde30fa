detector wide threshold, the smallest phase offset that sets wide
.include $SIGNOFF_HEADER
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/pfd.spice
.param period=26.667n shift=0
.option method=trap

** supply
vl vdd 0 {vdd}

** ref and fb through kit buffers, fb later than ref by shift
vrs ref_src 0 pulse(0 {vdd} 3n 50p 50p {period/2-50p} {period})
vfs fb_src 0 pulse(0 {vdd} {3n+shift} 50p 50p {period/2-50p} {period})
xrb ref ref_src vdd 0 sg13g2_buf_1
xfb fb fb_src vdd 0 sg13g2_buf_1

** detector, outputs loaded as by the pump shifters
ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})
xpfd vdd 0 ref fb en up upb dn dnb wide pfd
cup up 0 15f
cupb upb 0 15f
cdn dn 0 15f
cdnb dnb 0 15f
cwide wide 0 5f

.control
set noaskquit

** delay lines and reset pulse at zero offset
alterparam shift = 0
reset
tran 10p 24n
meas tran up_on when v(up)=0.6 rise=1
meas tran up_off when v(up)=0.6 fall=1
meas tran ref_on when v(ref)=0.6 rise=1
meas tran refd_on when v(xpfd.ref_d)=0.6 rise=1
meas tran fb_on when v(fb)=0.6 rise=1
meas tran fbd_on when v(xpfd.fb_d)=0.6 rise=1
meas tran wide_zero find v(wide) at=23n
let reset_pulse_ps = (up_off - up_on) * 1e12
let ref_delay_ns = (refd_on - ref_on) * 1e9
let fb_delay_ns = (fbd_on - fb_on) * 1e9
echo reset_pulse_ps = $&reset_pulse_ps
echo ref_delay_ns = $&ref_delay_ns
echo fb_delay_ns = $&fb_delay_ns
let wide_at_zero = wide_zero / v(vdd)[0]
echo wide_at_zero = $&wide_at_zero

** threshold by bisection, ref leading (up) and fb leading (dn)
setplot const
foreach side 1 -1
  let bound_low = 0
  let bound_high = 2n
  let count = 0
  while count < 8
    let middle = (bound_low + bound_high) / 2
    let offset = $side * middle
    alterparam shift = $&offset
    reset
    tran 20p 6.5n
    meas tran level find v(wide) at=6.5n
    if level > 0.6
      let bound_high = middle
    else
      let bound_low = middle
    end
    let count = count + 1
  end
  let threshold_ns = (bound_low + bound_high) / 2 * 1e9
  if $side > 0
    echo wide_threshold_up_ns = $&threshold_ns
  else
    echo wide_threshold_dn_ns = $&threshold_ns
  end
end
.endc
.end
