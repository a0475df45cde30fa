#!/usr/bin/env tclsh
set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
source [file join $root benches drift.tcl]
source [file join $tests harness.tcl]

source [file join $tests code_tables.tcl]

# same code as the full search from every start, on targets inside, between and beyond the codes
foreach {function up targets} {
    rising_table 1 {1.2e9 0.9e9 1.05e9 0.7213e9 5e9 1e8}
    falling_table 0 {0.6e9 0.525e9 0.45e9 0.3e9 0.9e9}
    curved_table 1 {0.62e9 0.75e9 0.93e9 1.2e9 1.45e9}
    kinked_table 1 {0.9e9 0.9105e9 0.93e9 1.3e9}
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
    lassign [drift::walk {counted rising_table} [rising_table 23] 22 1] best measured
    expr {$best == 23 && $::runs == 2 && [dict size $measured] == 2}
}
check "a start three codes off on a falling table takes four runs" {
    set ::runs 0
    lassign [drift::walk {counted falling_table} [expr {0.5 * ([falling_table 9] + [falling_table 10])} + 1e3] 7 0] best measured
    expr {$best == 9 && $::runs == 4}
}
check "the measured frequencies come back by code" {
    lassign [drift::walk rising_table 1.2e9 15 1] best measured
    expr {[dict get $measured $best] == [rising_table $best]}
}

# refusals
fails "a start code beyond 31" {start code} {drift::walk rising_table 1.2e9 32 1}
fails "a start code that is not a number" {start code} {drift::walk rising_table 1.2e9 x 1}
fails "a direction other than 0 or 1" {rising} {drift::walk rising_table 1.2e9 5 up}
fails "a garbled frequency" {not a number} {drift::walk {apply {{code} {return nan}}} 1.2e9 5 1}
fails "a negative target" {positive} {drift::walk rising_table -1.2e9 5 1}
fails "a failed run" {stalls} {drift::walk {apply {{code} {error "pll: band_5 stalls"}}} 1.2e9 5 1}

finish
