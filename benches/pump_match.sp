charge pump up and dn currents over the vctrl window at code 11
.include $SIGNOFF_HEADER
.include ../ip/charge_pump.spice

vh vddh 0 {vddh}
vl vdd 0 {vdd}
vpr vpr 0 1.2
vc vctrl 0 1.2

** up steered to vctrl
iiu vddh irefu 25u
rpu vpr vpreu 20k
xup vddh vdd 0 vdd 0 0 vdd irefu vdd vdd 0 vdd 0 vpreu vcu charge_pump
vmu vctrl vcu 0

** dn steered to vctrl
iid vddh irefd 25u
rpd vpr vpred 20k
xdn vddh vdd 0 0 vdd vdd 0 irefd vdd vdd 0 vdd 0 vpred vcd charge_pump
vmd vctrl vcd 0

.control
dc vc 0.6 1.8 0.1
let up_ua = -i(vmu) * 1e6
let dn_ua = i(vmd) * 1e6
let mismatch_pct = 200 * (up_ua - dn_ua) / (up_ua + dn_ua)
print up_ua dn_ua mismatch_pct
let match_worst_pct = vecmax(abs(mismatch_pct))
let up_low_ratio = vecmin(up_ua) / 150
let dn_low_ratio = vecmin(dn_ua) / 150
let up_high_ratio = vecmax(up_ua) / 150
let dn_high_ratio = vecmax(dn_ua) / 150
echo match_worst_pct = $&match_worst_pct
echo up_low_ratio = $&up_low_ratio
echo up_high_ratio = $&up_high_ratio
echo dn_low_ratio = $&dn_low_ratio
echo dn_high_ratio = $&dn_high_ratio
.endc
.end
