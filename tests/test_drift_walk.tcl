#!/usr/bin/env tclsh
set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
source [file join $root benches drift.tcl]
source [file join $tests harness.tcl]

proc rising {code} {
    return [expr {0.7e9 * pow(1.03, $code)}]
}
proc falling {code} {
    return [expr {0.8e9 * pow(0.97, $code)}]
}
proc curved {code} {
    return [expr {0.6e9 + 0.9e9 * pow($code / 31.0, 3)}]
}
proc kinked {code} {
    return [expr {$code < 20 ? 0.9e9 + 1e6 * $code : 0.919e9 + 40e6 * ($code - 19)}]
}
proc counted {function code} {
    incr ::runs
    return [$function $code]
}

# same code as the full search from every start, on targets inside, between and beyond the codes
foreach {function up targets} {
    rising 1 {1.2e9 0.9e9 1.05e9 0.7213e9 5e9 1e8}
    falling 0 {0.6e9 0.525e9 0.45e9 0.3e9 0.9e9}
    curved 1 {0.62e9 0.75e9 0.93e9 1.2e9 1.45e9}
    kinked 1 {0.9e9 0.9105e9 0.93e9 1.3e9}
} {
    foreach target $targets {
        check "$function codes from every start agree with the full search at $target" {
            set expected [lindex [pll::search $function $target] 0]
            set agree 1
            for {set start 0} {$start < 32} {incr start} {
                if {[lindex [drift::walk $function $target $start $up] 0] != $expected} {
                    set agree 0
                }
            }
            set agree
        }
    }
}

# a tie between two codes goes to the lower one, as in the full search
proc even {code} {
    return [expr {1e9 + 10e6 * $code}]
}
check "a target halfway between two codes takes the lower code" {
    expr {[lindex [drift::walk even 1.125e9 20 1] 0] == 12
        && [lindex [drift::walk even 1.125e9 3 1] 0] == 12
        && [lindex [pll::search even 1.125e9] 0] == 12}
}

# cost and the values handed back
check "a start one code away takes two runs" {
    set ::runs 0
    lassign [drift::walk {counted rising} [rising 23] 22 1] best measured
    expr {$best == 23 && $::runs == 2 && [dict size $measured] == 2}
}
check "a start three codes off on a falling table takes four runs" {
    set ::runs 0
    lassign [drift::walk {counted falling} [expr {0.5 * ([falling 9] + [falling 10])} + 1e3] 7 0] best measured
    expr {$best == 9 && $::runs == 4}
}
check "the measured frequencies come back by code" {
    lassign [drift::walk rising 1.2e9 15 1] best measured
    expr {[dict get $measured $best] == [rising $best]}
}

# refusals
fails "a start code beyond 31" {start code} {drift::walk rising 1.2e9 32 1}
fails "a start code that is not a number" {start code} {drift::walk rising 1.2e9 x 1}
fails "a direction other than 0 or 1" {rising} {drift::walk rising 1.2e9 5 up}
fails "a garbled frequency" {not a number} {drift::walk {apply {{code} {return nan}}} 1.2e9 5 1}
fails "a negative target" {positive} {drift::walk rising -1.2e9 5 1}
fails "a failed run" {stalls} {drift::walk {apply {{code} {error "pll: band_5 stalls"}}} 1.2e9 5 1}

finish
