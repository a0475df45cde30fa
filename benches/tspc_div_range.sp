tspc_div range, division by 6, 7 and 8 at 1 GHz and 100 MHz, power at 300 MHz
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fclk=1e9
.option method=trap

* clock through two kit inverters
vsup vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} {0.25/fclk} 40p 40p {0.5/fclk-40p} {1/fclk})
xsrc1 src1 src vdd 0 sg13g2_inv_1
xsrc2 clk src1 vdd 0 sg13g2_inv_1

* one counter per ratio, each on its own supply
vhigh high 0 {vdd}
vsup6 vdd6 0 {vdd}
vsup7 vdd7 0 {vdd}
vsup8 vdd8 0 {vdd}
xdiv6 vdd6 0 clk 0 0 out6 tspc_div
xdiv7 vdd7 0 clk high 0 out7 tspc_div
xdiv8 vdd8 0 clk 0 high out8 tspc_div

* detector and logic inputs
xload6 load6 out6 vdd 0 sg13g2_buf_1
xload7 load7 out7 vdd 0 sg13g2_buf_1
xload8 load8 out8 vdd 0 sg13g2_buf_1
cload6 out6 0 20f
cload7 out7 0 20f
cload8 out8 0 20f

.control
* 1 GHz
tran 10p 120n
let half = v(vdd)[0] / 2
meas tran a6 when v(out6)=$&half rise=6
meas tran b6 when v(out6)=$&half rise=14
meas tran a7 when v(out7)=$&half rise=6
meas tran b7 when v(out7)=$&half rise=14
meas tran a8 when v(out8)=$&half rise=5
meas tran b8 when v(out8)=$&half rise=13
let ratio6_1ghz = (b6 - a6) * 1e9 / 8
let ratio7_1ghz = (b7 - a7) * 1e9 / 8
let ratio8_1ghz = (b8 - a8) * 1e9 / 8
print ratio6_1ghz ratio7_1ghz ratio8_1ghz

* 100 MHz
alterparam fclk=1e8
reset
tran 100p 1.2u
let half = v(vdd)[0] / 2
meas tran a6 when v(out6)=$&half rise=6
meas tran b6 when v(out6)=$&half rise=14
meas tran a7 when v(out7)=$&half rise=6
meas tran b7 when v(out7)=$&half rise=14
meas tran a8 when v(out8)=$&half rise=5
meas tran b8 when v(out8)=$&half rise=13
let ratio6_100mhz = (b6 - a6) * 1e8 / 8
let ratio7_100mhz = (b7 - a7) * 1e8 / 8
let ratio8_100mhz = (b8 - a8) * 1e8 / 8
print ratio6_100mhz ratio7_100mhz ratio8_100mhz

* power and delay at 300 MHz, ratio 8
alterparam fclk=3e8
reset
tran 30p 200n
let half = v(vdd)[0] / 2
meas tran c8 when v(out8)=$&half rise=2
meas tran d8 when v(out8)=$&half rise=7
meas tran supply8 avg i(vsup8) from=$&c8 to=$&d8
meas tran out_at when v(out8)=$&half rise=3
let window = out_at - 3.3e-9
meas tran clk_at when v(clk)=$&half rise=1 td=$&window
let power_uw_300mhz = -supply8 * v(vdd)[0] * 1e6
let delay_ps_300mhz = (out_at - clk_at) * 1e12
print power_uw_300mhz delay_ps_300mhz
.endc
.end
