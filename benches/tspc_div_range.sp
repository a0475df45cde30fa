tspc_div range and reset, division by 6, 7 and 8 at 1 GHz and 100 MHz, first edge after reset at 1 GHz and 225 MHz, power at 300 MHz
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fclk=1e9
.param marked=1e3
.option method=trap

* clock through two kit inverters
vsup vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} {0.25/fclk} 40p 40p {0.5/fclk-40p} {1/fclk})
xsrc1 src1 src vdd 0 sg13g2_inv_1
xsrc2 clk src1 vdd 0 sg13g2_inv_1

* reset from a kit buffer, released on a falling clock edge half a period before the 5th rising edge
vrstsrc rstsrc 0 pulse({vdd} 0 {3.75/fclk} 40p 40p 1 2)
xrst rst rstsrc vdd 0 sg13g2_buf_1

* one counter per ratio, each on its own supply
vhigh high 0 {vdd}
vsup6 vdd6 0 {vdd}
vsup7 vdd7 0 {vdd}
vsup8 vdd8 0 {vdd}
xdiv6 vdd6 0 clk 0 0 rst out6 tspc_div
xdiv7 vdd7 0 clk high 0 rst out7 tspc_div
xdiv8 vdd8 0 clk 0 high rst out8 tspc_div

* detector and logic inputs
xload6 load6 out6 vdd 0 sg13g2_buf_1
xload7 load7 out7 vdd 0 sg13g2_buf_1
xload8 load8 out8 vdd 0 sg13g2_buf_1
cload6 out6 0 20f
cload7 out7 0 20f
cload8 out8 0 20f

* time points around one output edge of the power run
* PWL corners are breakpoints, and each cuts the time step, so the edge that follows clock edge
* number marked is resolved to a few ps while the rest of the run takes steps of up to 150 ps
vmark mark 0 pwl(0 0 {marked/fclk+100p} 0 {marked/fclk+125p} 1 {marked/fclk+150p} 0 {marked/fclk+175p} 1 {marked/fclk+200p} 0 {marked/fclk+225p} 1 {marked/fclk+250p} 0 {marked/fclk+275p} 1 {marked/fclk+300p} 0 {marked/fclk+325p} 1 {marked/fclk+350p} 0 {marked/fclk+375p} 1 {marked/fclk+400p} 0 {marked/fclk+425p} 1 {marked/fclk+450p} 0 {marked/fclk+475p} 1 {marked/fclk+500p} 0 {marked/fclk+525p} 1 {marked/fclk+550p} 0 {marked/fclk+575p} 1 {marked/fclk+600p} 0 {marked/fclk+625p} 1 {marked/fclk+650p} 0 {marked/fclk+675p} 1 {marked/fclk+700p} 0 {marked/fclk+725p} 1 {marked/fclk+750p} 0 {marked/fclk+775p} 1 {marked/fclk+800p} 0 {marked/fclk+825p} 1 {marked/fclk+850p} 0 {marked/fclk+875p} 1 {marked/fclk+900p} 0)
.control
* 1 GHz
tran 20p 29.5n
let half = v(vdd)[0] / 2
let period = 1e-9
meas tran release when v(rst)=$&half fall=1
meas tran first when v(clk)=$&half rise=1 td=$&release

* ratios over the second output period after release
meas tran a6 when v(out6)=$&half rise=2 td=$&release
meas tran b6 when v(out6)=$&half rise=3 td=$&release
meas tran a7 when v(out7)=$&half rise=2 td=$&release
meas tran b7 when v(out7)=$&half rise=3 td=$&release
meas tran a8 when v(out8)=$&half rise=2 td=$&release
meas tran b8 when v(out8)=$&half rise=3 td=$&release
let ratio6_1ghz = (b6 - a6) / period
let ratio7_1ghz = (b7 - a7) / period
let ratio8_1ghz = (b8 - a8) / period
print ratio6_1ghz ratio7_1ghz ratio8_1ghz

* first edge after release, less the clock-to-output delay of the second edge
meas tran e6 when v(out6)=$&half rise=1 td=$&release
meas tran e7 when v(out7)=$&half rise=1 td=$&release
meas tran e8 when v(out8)=$&half rise=1 td=$&release
let back6 = a6 - period
let back7 = a7 - period
let back8 = a8 - period
meas tran k6 when v(clk)=$&half rise=1 td=$&back6
meas tran k7 when v(clk)=$&half rise=1 td=$&back7
meas tran k8 when v(clk)=$&half rise=1 td=$&back8
let reset6_1ghz = (e6 - first - (a6 - k6)) / period
let reset7_1ghz = (e7 - first - (a7 - k7)) / period
let reset8_1ghz = (e8 - first - (a8 - k8)) / period
print reset6_1ghz reset7_1ghz reset8_1ghz

* 225 MHz, the rate at closing
alterparam fclk=225e6
reset
tran 1n 92n
let half = v(vdd)[0] / 2
let period = 1 / 225e6
meas tran release when v(rst)=$&half fall=1
meas tran first when v(clk)=$&half rise=1 td=$&release
meas tran a6 when v(out6)=$&half rise=2 td=$&release
meas tran a7 when v(out7)=$&half rise=2 td=$&release
meas tran a8 when v(out8)=$&half rise=2 td=$&release
meas tran e6 when v(out6)=$&half rise=1 td=$&release
meas tran e7 when v(out7)=$&half rise=1 td=$&release
meas tran e8 when v(out8)=$&half rise=1 td=$&release
let back6 = a6 - period
let back7 = a7 - period
let back8 = a8 - period
meas tran k6 when v(clk)=$&half rise=1 td=$&back6
meas tran k7 when v(clk)=$&half rise=1 td=$&back7
meas tran k8 when v(clk)=$&half rise=1 td=$&back8
let reset6_225mhz = (e6 - first - (a6 - k6)) / period
let reset7_225mhz = (e7 - first - (a7 - k7)) / period
let reset8_225mhz = (e8 - first - (a8 - k8)) / period
print reset6_225mhz reset7_225mhz reset8_225mhz

* 100 MHz, ratios over the second output period after release
alterparam fclk=1e8
reset
tran 1n 285n
let half = v(vdd)[0] / 2
let period = 1e-8
meas tran release when v(rst)=$&half fall=1
meas tran a6 when v(out6)=$&half rise=2 td=$&release
meas tran b6 when v(out6)=$&half rise=3 td=$&release
meas tran a7 when v(out7)=$&half rise=2 td=$&release
meas tran b7 when v(out7)=$&half rise=3 td=$&release
meas tran a8 when v(out8)=$&half rise=2 td=$&release
meas tran b8 when v(out8)=$&half rise=3 td=$&release
let ratio6_100mhz = (b6 - a6) / period
let ratio7_100mhz = (b7 - a7) / period
let ratio8_100mhz = (b8 - a8) / period
print ratio6_100mhz ratio7_100mhz ratio8_100mhz

* power and delay at 300 MHz, ratio 8
alterparam fclk=3e8
alterparam marked=28.25
reset
tran 150p 97n
let half = v(vdd)[0] / 2
meas tran release when v(rst)=$&half fall=1
meas tran c8 when v(out8)=$&half rise=2 td=$&release
meas tran d8 when v(out8)=$&half rise=3 td=$&release
* ngspice's avg loses part of the charge next to its window ends, so the output period is
* taken 0.8 ns after the output edges, where the counter is quiet
let quiet_from = c8 + 0.8e-9
let quiet_to = d8 + 0.8e-9
meas tran supply8 avg i(vsup8) from=$&quiet_from to=$&quiet_to
let window = d8 - 3.3e-9
meas tran clk_at when v(clk)=$&half rise=1 td=$&window
let power_uw_300mhz = -supply8 * v(vdd)[0] * 1e6
let delay_ps_300mhz = (d8 - clk_at) * 1e12
print power_uw_300mhz delay_ps_300mhz
.endc
.end
