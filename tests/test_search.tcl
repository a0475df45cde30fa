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
proc curved {code} {
    return [expr {0.6e9 + 0.9e9 * pow($code / 31.0, 3)}]
}
proc kinked {code} {
    return [expr {$code < 20 ? 0.9e9 + 1e6 * $code : 0.919e9 + 40e6 * ($code - 19)}]
}
foreach function {curved kinked} {
    foreach target {0.62e9 0.75e9 0.93e9 1.2e9 1.45e9} {
        check "$function codes find the nearest to $target" {
            lassign [pll::search $function $target] best measured
            expr {$best == [nearest $function $target] && [dict size $measured] <= 12}
        }
    }
}
check "a target above every band takes the top code" {
    expr {[lindex [pll::search rising 5e9] 0] == 31}
}
check "a target below every band takes code 0" {
    expr {[lindex [pll::search rising 1e8] 0] == 0}
}
proc loaded {code} {
    return [expr {1.0e9 / (1.0 + 0.06 * $code)}]
}
check "a geometric table takes at most four measurements" {
    set most 0
    for {set target 0.7e9} {$target < 1.7e9} {set target [expr {$target * 1.01}]} {
        set most [expr {max($most, [dict size [lindex [pll::search rising $target] 1]])}]
    }
    expr {$most <= 4}
}
check "a capacitor-loaded table takes at most seven" {
    set most 0
    for {set target 0.36e9} {$target < 1.0e9} {set target [expr {$target * 1.01}]} {
        lassign [pll::search loaded $target] best measured
        if {$best != [nearest loaded $target]} {
            error "wrong code $best for $target"
        }
        set most [expr {max($most, [dict size $measured])}]
    }
    expr {$most <= 7}
}
proc broken {code} {
    error "no oscillation"
}
fails "a measurement that fails stops the search" {no oscillation} {pll::search broken 1.2e9}

finish
