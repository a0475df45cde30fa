# typical-corner loop parameters from schematic figures, until the fits give them
set params [dict create f_ref 37.5e6 ring_lock_rel 0.12 pump_unit_a 12.5e-6 pump_offset_s -10e-12 \
    pump_vlow 0.3 pump_vhigh 2.1 vpre 1.2 pre_r 5e3 pfd_reset_s 200e-12 pfd_wide_s 1e-9 \
    filter_r1 20e3 filter_c1 24e-12 filter_c2 0.5e-12 div_delay_s 300e-12 ok_s 0.3e-6]
foreach key {vco_f06 vco_f12 vco_f18 ring_f} {
    dict set params $key {}
}
for {set code 0} {$code < 32} {incr code} {
    set f [expr {0.72e9 * pow(1.584e9 / 0.72e9, $code / 31.0)}]
    dict lappend params vco_f06 [expr {$f * (1.0 - 0.6 * 0.117 - 0.004)}]
    dict lappend params vco_f12 $f
    dict lappend params vco_f18 [expr {$f * (1.0 + 0.6 * 0.117 - 0.004)}]
    dict lappend params ring_f [expr {0.72e9 * pow(0.45 / 0.72, $code / 31.0)}]
}
set params
