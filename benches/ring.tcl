#!/usr/bin/env tclsh
# trim range of the drawn ring: free-running at codes 0 and 31, oscillator off and the injection
# gate at its bias, as the calibration counts it
set here [file dirname [file normalize [info script]]]
source [file join $here lib ring.tcl]

set rate_low 450e6
set rate_high 600e6

# The analog configuration's netlist holds the extracted ring alone. The bias cell and cml_div2
# come from the project's schematics, so that vinj and vddr are the bias cell's at the corner, with
# the ring's own current through the vddr follower.
if {[catch {
    spice::require {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT}
    spice::init $env(SIGNOFF_DIR)
    ring::setup $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) {bias cml_div2} {ilfd bias cml_div2}
    set started [clock milliseconds]
    set measured [ring::free_frequencies {0 31}]
    set fast [dict get $measured 0]
    set slow [dict get $measured 31]
    set margin [expr {100.0 * min(($fast - $rate_high) / $rate_high, ($rate_low - $slow) / $rate_low)}]
} message]} {
    puts stderr "ring: $message"
    exit 1
}
dict for {code counts} $ring::dropped {
    puts "# trim code $code: fbp has [lindex $counts 1] rising edges where the ring core has [lindex $counts 0]"
}
puts "tap_dropped_codes = [dict size $ring::dropped]"
puts "f_code0_mhz = [format %.2f [expr {$fast / 1e6}]]"
puts "f_code31_mhz = [format %.2f [expr {$slow / 1e6}]]"
puts "cover_margin_pct = [format %.2f $margin]"
puts "wall_min = [format %.2f [expr {([clock milliseconds] - $started) / 60000.0}]]"
spice::report_processor_time
