#!/usr/bin/env tclsh
# This script generated ten_still_plus.phase.csv and ten_still_minus.phase.csv from the recorded
# detector-off runs beside it (ten_dead_plus.phase.csv and ten_dead_minus.phase.csv). It takes
# the half-sum's change since the planted edge out of both signs and adds the oscillator cycles
# that the earlier fb edges need, so that the still case is a dead loop at exactly its own rate.
# The recorded files are run T's phase files (split::ten_cycles with the detector off) at tt,
# band 23, trim 7, pump 13 and a preset of 1.19202 V, with plants of 100 ps and -100 ps.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. benches lib measure.tcl]
source [file join $here .. .. .. benches lib wave.tcl]
source [file join $here .. .. .. benches lib split.tcl]

set plus [split::read_ten_curve [file join $here ten_dead_plus.phase.csv]]
set minus [split::read_ten_curve [file join $here ten_dead_minus.phase.csv]]
set sums [lmap a [dict get $plus errors] b [dict get $minus errors] {expr {0.5 * ($a + $b)}}]
foreach sign {plus minus} {
    set curve [set $sign]
    set reference [dict get $curve reference]
    set cycles [dict get $curve cycles]
    set rate [expr {[lindex $cycles end] / ([lindex $reference end] - [lindex $reference 0])}]
    set errors {}
    set counts {}
    foreach error [dict get $curve errors] count $cycles sum $sums {
        set drift [expr {$sum - [lindex $sums 0]}]
        lappend errors [expr {$error - $drift}]
        lappend counts [expr {$count + $drift * $rate}]
    }
    split::write_ten_curve [file join $here ten_still_$sign.phase.csv] \
        [dict replace $curve errors $errors cycles $counts]
}
