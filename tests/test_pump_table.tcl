#!/usr/bin/env tclsh
set root [file join [file dirname [file normalize [info script]]] ..]
source [file join $root tools pump_table.tcl]
source [file join $root tests harness.tcl]

# Hand-made tables: band centres 0.60, 0.72 and 0.84 GHz + 0.03 GHz a code at slow, tt and fast,
# so 0.9, 1.05 and 1.2 GHz fall exactly on bands 10, 15, 20 (slow), 6, 11, 16 (tt) and 2, 7, 12
# (fast). kvco is 0.088, 0.110 and 0.132 at bands 15, 11 and 7 and rises 0.001 a code.
proc case_path {name} {
    return [file join $::root tests cases pump_table $name.txt]
}
proc case_tables {slow tt fast} {
    set tables [dict create]
    foreach corner {slow tt fast} name [list $slow $tt $fast] {
        dict set tables $corner [lindex [pump::load [case_path $name]] 1]
    }
    return $tables
}
set result [pump::build [case_tables slow tt fast]]
proc code {ratio band} {
    return [dict get $::result code $ratio $band]
}

check "each corner picks the band whose centre is the target" {
    expr {[dict get $result pick 0 slow] eq {10 0.0830} && [dict get $result pick 1 tt] eq {11 0.1100}
        && [dict get $result pick 2 fast] eq {12 0.1370}}
}
check "the first line of a table names its run" {
    string match "hand-made band table, tt-like*" [lindex [pump::load [case_path tt]] 0]
}

# round(1.32 / kvco) - 1 worked by hand
check "ratio 0 at the picks: 1.32 / 0.127, 0.105, 0.083 gives 9, 12, 15" {
    expr {[code 0 2] == 9 && [code 0 6] == 12 && [code 0 10] == 15}
}
check "ratio 0 between picks: bands 3, 4, 5, 7, 8, 9 give 10, 10, 11, 12, 13, 14" {
    expr {[code 0 3] == 10 && [code 0 4] == 10 && [code 0 5] == 11 && [code 0 7] == 12
        && [code 0 8] == 13 && [code 0 9] == 14}
}
check "ratio 0 is clamped outside the picks" {
    expr {[code 0 0] == 9 && [code 0 1] == 9 && [code 0 11] == 15 && [code 0 31] == 15}
}
check "ratio 1: bands 7, 9, 11, 13, 15 give 9, 10, 11, 12, 14" {
    expr {[code 1 7] == 9 && [code 1 9] == 10 && [code 1 11] == 11 && [code 1 13] == 12 && [code 1 15] == 14}
}
check "ratio 2: bands 12, 14, 16, 18, 20 give 9, 9, 10, 12, 13, clamped at 0 and 31" {
    expr {[code 2 12] == 9 && [code 2 14] == 9 && [code 2 16] == 10 && [code 2 18] == 12
        && [code 2 20] == 13 && [code 2 0] == 9 && [code 2 31] == 13}
}
check "codes are clamped to 0 and 15" {
    expr {[pump::code_for 0.01] == 15 && [pump::code_for 2.0] == 0 && [pump::code_for 0.11] == 11}
}
check "nominal gain at code 11 leaves no residual, 0.137 at code 9 leaves +3.8 % and 0.083 at 15 +0.6 %" {
    expr {abs([pump::residual 11 0.11]) < 1e-12 && abs([pump::residual 9 0.137] - 0.0378788) < 1e-6
        && abs([pump::residual 15 0.083] - 0.0060606) < 1e-6}
}
check "the interpolation takes the picks in either order" {
    expr {[pump::gain_at {{20 0.093} {12 0.137} {16 0.115}} 14] == [pump::gain_at {{12 0.137} {16 0.115} {20 0.093}} 14]
        && abs([pump::gain_at {{20 0.093} {12 0.137} {16 0.115}} 14] - 0.126) < 1e-12}
}
check "every line matches the form the benches read" {
    set lines [pump::lines $result]
    set matched 0
    foreach line $lines {
        if {[regexp {\{2'd(\d), 5'd(\d+)\}: pump_code = 4'd(\d+);} $line -> ratio band value]
                && $value == [code $ratio $band]} {
            incr matched
        }
    }
    expr {[llength $lines] == 96 && $matched == 96}
}

# the code follows kvco alone: twice the gain at every band needs about half the current
proc scaled_tables {factor} {
    set tables [case_tables slow tt fast]
    foreach corner {slow tt fast} {
        dict set tables $corner [lmap row [dict get $tables $corner] {
            lassign $row f11 f13 kvco
            list $f11 $f13 [expr {$kvco * $factor}]
        }]
    }
    return $tables
}
set doubled [pump::build [scaled_tables 2.0]]
check "twice the gain at the tt pick gives round(6.0) - 1 = 5, half of it 23 clamped to 15" {
    set halved [pump::build [scaled_tables 0.5]]
    expr {[dict get $doubled code 1 11] == 5 && [dict get $halved code 1 11] == 15}
}
check "no corner carries a share of its own: slow and fast picks keep 15 and 9" {
    expr {[code 0 10] == 15 && [code 2 12] == 9 && ![info exists pump::delivered]}
}

fails "fast and slow swapped is refused" {pump::build [case_tables fast tt slow]}
fails "tt and slow swapped is refused" {pump::build [case_tables tt slow fast]}
fails "a missing table is refused" {pump::load [case_path no_such_table]}
fails "a garbled frequency is refused" {pump::load [case_path garbled]}
fails "a table with a band missing is refused" {pump::load [case_path short]}
fails "a table without its column header is refused" {pump::load [case_path no_header]}
fails "a wrong argument count is refused" {pump::main [list [case_path tt] [case_path slow]]}

# the whole tool on the hand-made tables
set output [file join [file dirname [file normalize [info script]]] .. build test_pump_table.svh]
file mkdir [file dirname $output]
check "the tool writes a generated first line and 96 entries" {
    set log [exec tclsh [file join $root tools pump_table.tcl] [case_path tt] [case_path slow] [case_path fast] $output]
    set channel [open $output]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    expr {[string match "// generated by tools/pump_table.tcl from tt.txt (hand-made*, do not edit" [lindex $lines 0]]
        && [llength $lines] == 97 && [string match "*ratio 2 fast: band 12, kvco 0.1370 /V, pump code 9, residual +3.8 %*" $log]}
}
fails "the tool exits non-zero on a garbled table" {
    exec tclsh [file join $root tools pump_table.tcl] [case_path garbled] [case_path slow] [case_path fast] $output
}

finish
