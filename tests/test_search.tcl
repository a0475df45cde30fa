#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib pll.tcl]
source [file join $here harness.tcl]

proc rising {code} {
    return [expr {0.7e9 * pow(1.03, $code)}]
}
proc falling {code} {
    return [expr {0.8e9 * pow(0.97, $code)}]
}
proc nearest {function target} {
    set best 0
    for {set code 1} {$code < 32} {incr code} {
        if {abs([$function $code] - $target) < abs([$function $best] - $target)} {
            set best $code
        }
    }
    return $best
}

foreach target {1.2e9 0.9e9 1.05e9 0.7213e9} {
    check "rising codes find the nearest to $target" {
        expr {[lindex [pll::search rising $target] 0] == [nearest rising $target]}
    }
}
foreach target {0.6e9 0.525e9 0.45e9} {
    check "falling codes find the nearest to $target" {
        expr {[lindex [pll::search falling $target] 0] == [nearest falling $target]}
    }
}
check "a target above every band takes the top code" {
    expr {[lindex [pll::search rising 5e9] 0] == 31}
}
check "a target below every band takes code 0" {
    expr {[lindex [pll::search rising 1e8] 0] == 0}
}
check "the search measures at most eight codes" {
    expr {[dict size [lindex [pll::search rising 1.2e9] 1]] <= 8}
}
proc broken {code} {
    error "no oscillation"
}
fails "a measurement that fails stops the search" {no oscillation} {pll::search broken 1.2e9}

finish
