#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib pll.tcl]
source [file join $here harness.tcl]
set cases [file join $here cases loop]

# transistors only
check "a netlist of kit devices and passives is accepted" {
    pll::require_transistors [file join $cases transistors.spice]
    expr 1
}
foreach {stub kind} {b_source B e_source E f_source F g_source G h_source H a_device A n_device N} {
    fails "an element of kind $kind is refused" "line \\d+ holds a behavioural or XSPICE element" {
        pll::require_transistors [file join $cases $stub.spice]
    }
}
fails "a netlist with a digital model is refused" {line 3 holds an XSPICE model: \.model latch d_dlatch} {
    pll::require_transistors [file join $cases d_model.spice]
}
fails "a behavioural element in an included file is refused" {g_source.spice line 2} {
    pll::require_transistors [file join $cases nested.spice]
}
fails "a missing netlist is refused" {missing netlist} {
    pll::require_transistors [file join $cases no_such_netlist.spice]
}
check "the loop bench refuses a behavioural netlist before any simulation" {
    set folder [file join $root build tests loop]
    file delete -force $folder
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER) [file join $cases transistors.spice]
    set env(SIGNOFF_NETLIST) [file join $cases e_source.spice]
    set env(SIGNOFF_DIR) $folder
    set refused [catch {exec tclsh [file join $root benches loop.tcl] 2>@1} output]
    array unset env SIGNOFF_*
    array set env $saved
    expr {$refused && [regexp {behavioural or XSPICE element} $output] && ![file exists $folder]}
}

# pump table
set table [file join $cases pump_table.svh]
check "ratio 2 at band 20 takes code 10" {
    expr {[pll::pump_code $table 2 20] == 10}
}
check "the ratio and band are not swapped or shared" {
    expr {[pll::pump_code $table 1 20] == 7 && [pll::pump_code $table 2 19] == 9 && [pll::pump_code $table 2 21] == 11}
}
fails "a band the table lacks is refused" {no pump code for ratio 2 band 25} {pll::pump_code $table 2 25}
fails "a table without entries is refused" {no pump code entries} {pll::pump_code [file join $cases pump_table_empty.svh] 2 20}
fails "a missing table is refused" {missing pump table} {pll::pump_code [file join $cases no_such_table.svh] 2 20}

# solver retries, with ngspice stood in for by a stub
rename spice::run spice::real_run
proc spice::run {name deck} {
    lappend ::decks $deck
    if {[string match *itl4=100* $deck] && $::stall_until eq "itl4"} {
        return 1.0
    }
    if {[regexp {tran 5p 90n 0 10p} $deck] && $::stall_until eq "fallback"} {
        return 2.0
    }
    error $::stall_message
}
set stall_message "spice: x: doAnalyses: TRAN:  Timestep too small; time = 6.35e-09"
set slice_deck "slice\n.options method=trap\nSOLVER\n.control\ntran 5p 90n 0 16.7p\n.endc\n.end"
set decks {}
set stall_until itl4
check "a stalled run is tried at 10 ps, then with the next solver set" {
    expr {[pll::simulate slice $slice_deck] == 1.0 && [llength $decks] == 5
        && [string match "*tran 5p 90n 0 10p*" [lindex $decks 1]] && !$pll::stepped_down}
}
check "the first attempt takes KLU and gmin stepping at once, the next set the default solver and Newton first" {
    expr {[string match "*\n.options rshunt=1e8 gmin=1e-10 itl1=500 noopiter klu\n*" [lindex $decks 0]]
        && ![string match "*klu*" [lindex $decks 2]] && ![string match "*noopiter*" [lindex $decks 2]]}
}
set decks {}
set stall_until fallback
check "a run that goes through at 10 ps keeps that step for the next decks" {
    expr {[pll::simulate slice $slice_deck] == 2.0 && [llength $decks] == 2 && $pll::stepped_down
        && [pll::simulate slice $slice_deck] == 2.0 && [llength $decks] == 3}
}
set pll::stepped_down 0
set decks {}
set stall_until never
fails "a deck that stalls every time is refused" {stalls with every solver set} {pll::simulate slice $slice_deck}
check "after trying every set at both steps" {
    expr {[llength $decks] == 2 * [llength $pll::solvers]}
}
set stall_message "spice: x: unknown subckt"
set decks {}
fails "an error other than a stall is not tried again" {unknown subckt} {pll::simulate slice $slice_deck}
check "and stops at the first attempt" {
    expr {[llength $decks] == 1}
}
rename spice::run {}
rename spice::real_run spice::run

# code search from a start, against the search from both ends
source [file join [file dirname [file normalize [info script]]] code_tables.tcl]
proc even_table {code} {
    return [expr {1e9 + 10e6 * $code}]
}
foreach {function up targets} {
    rising_table 1 {1.2e9 0.9e9 1.05e9 0.7213e9 5e9 1e8}
    falling_table 0 {0.6e9 0.525e9 0.45e9 0.3e9 0.9e9 1e8}
    curved_table 1 {0.62e9 0.75e9 0.93e9 1.2e9 1.45e9}
    kinked_table 1 {0.9e9 0.9105e9 0.93e9 1.3e9}
    even_table 1 {1.125e9 1.005e9 1.305e9}
} {
    foreach target $targets {
        check "$function: every start gives the code of the full search at $target" {
            set expected [lindex [pll::search $function $target] 0]
            set agree 1
            for {set start 0} {$start < 32} {incr start} {
                if {[lindex [pll::search_from $function $target $start $up] 0] != $expected} {
                    set agree 0
                }
            }
            set agree
        }
    }
}
check "a tie between two codes goes to the lower one from either side" {
    expr {[lindex [pll::search_from even_table 1.125e9 20 1] 0] == 12
        && [lindex [pll::search_from even_table 1.125e9 3 1] 0] == 12}
}
check "a start at the answer takes two runs, and a start eight codes off at most five" {
    set ::runs 0
    lassign [pll::search_from {counted rising_table} [rising_table 23.2] 23 1] best measured
    set near [expr {$best == 23 && $::runs == 2 && [dict size $measured] == 2}]
    set worst 0
    foreach start {15 31} {
        set ::runs 0
        lassign [pll::search_from {counted falling_table} [falling_table 23.4] $start 0] best
        set worst [expr {max($worst, $::runs)}]
    }
    expr {$near && $best == 23 && $worst <= 5}
}
check "a target beyond the top code ends at code 31 after checking the direction" {
    set ::runs 0
    lassign [pll::search_from {counted rising_table} 5e9 31 1] best measured
    expr {$best == 31 && $::runs == 2 && [dict exists $measured 30]}
}
fails "a rising table searched as falling is refused" {not falling} {
    pll::search_from rising_table 1.2e9 31 0
}
fails "a falling table searched as rising is refused" {not rising} {
    pll::search_from falling_table 0.6e9 3 1
}
proc bumped_table {code} {
    return [expr {$code == 9 ? 0.95e9 : 0.7e9 * pow(1.03, $code)}]
}
fails "a table that is not monotonic is refused" {not rising: code 9} {
    pll::search_from bumped_table [rising_table 10.4] 8 1
}
proc broken_table {code} {
    return [expr {$code == 24 ? "nan" : 0.7e9 * pow(1.03, $code)}]
}
fails "a measurement that is not a number stops the search" {frequency of code 24} {
    pll::search_from broken_table [rising_table 23.6] 23 1
}
fails "a start outside the codes is refused" {start code '32'} {pll::search_from rising_table 1e9 32 1}
fails "a direction other than 0 or 1 is refused" {rising must be 0 or 1} {pll::search_from rising_table 1e9 3 up}
fails "a target that is not positive is refused" {target} {pll::search_from rising_table 0 3 1}
check "the trim search starts at code 7 on a falling table" {
    set ::runs 0
    lassign [pll::code_search {counted falling_table} trim [falling_table 6.6]] best measured
    expr {$best == 7 && $::runs == 2 && [lsort -integer [dict keys $measured]] eq {6 7}}
}
fails "a code kind other than band or trim is refused" {unknown code kind pump} {
    pll::code_search rising_table pump 1e9
}

finish
