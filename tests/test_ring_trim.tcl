#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases ring]
source [file join $root benches lib ring.tcl]
source [file join $here harness.tcl]

set folder [file join $root build tests ring_trim]
file mkdir $folder

proc table {file} {
    set channel [open $file]
    set result [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\d+) (\S+)$} $line -> code f]} {
            dict set result $code $f
        }
    }
    close $channel
    return $result
}

# a measurement stand-in that reads the table and keeps the codes asked for
set asked {}
set calls 0
proc from_table {table codes measured} {
    incr ::calls
    lappend ::asked {*}$codes
    set result [dict create]
    foreach code $codes {
        dict set result $code [dict get $table $code]
    }
    return $result
}

set geometric [table [file join $cases table_geometric.txt]]
check "the harness picks the code at 600 MHz from a 4% table" {
    set result [ring::harness_run $geometric 2 [file join $folder geometric.txt]]
    expr {[dict get $result code] == 12 && [dict get $result off_target] == 0}
}
check "the harness picks the nearer code to 450 MHz, 455.9 over 438.3" {
    expr {[dict get [ring::harness_run $geometric 0 [file join $folder geometric.txt]] code] == 19}
}
check "an empty table asks for the search's first code" {
    set result [ring::harness_run {} 1 [file join $folder empty.txt]]
    expr {[dict get $result need] == 16 && [dict get $result visited] == 16}
}
check "the search driver measures every code visited, each once, and finds the same codes" {
    set ::asked {}
    lassign [ring::trim_search {0 1 2} [list from_table $geometric] $folder] results measured
    set visited {}
    dict for {ratio result} $results {
        lappend visited {*}[dict get $result visited]
    }
    set missing [lmap code $visited {expr {$code in $::asked ? [continue] : $code}}]
    expr {[dict get $results 2 code] == 12 && [dict get $results 0 code] == 19 && [llength $missing] == 0
        && [llength $::asked] == [llength [lsort -unique $::asked]] && [dict size $measured] < 16}
}
set ring::cores 2
check "with two cores and one ratio the idle core measures the next code ahead, in fewer rounds than codes" {
    set ::calls 0
    lassign [ring::trim_search 2 [list from_table $geometric] $folder] results measured
    expr {[dict get $results 2 code] == 12 && $::calls < [llength [lsort -unique [dict get $results 2 visited]]]}
}
set ring::cores 1
check "with one core the search measures exactly the codes it visits, one round each" {
    set ::calls 0
    set ::asked {}
    lassign [ring::trim_search 2 [list from_table $geometric] $folder] results measured
    set visited [lsort -unique [dict get $results 2 visited]]
    expr {[dict get $results 2 code] == 12 && $::calls == [llength $visited] && [lsort -unique $::asked] eq $visited}
}
check "an estimate takes the period linear in the code, or 3% a code from one point" {
    set table [dict create 8 [expr {1.0 / 1.6e-9}] 16 [expr {1.0 / 2.4e-9}]]
    expr {abs([ring::estimate $table 12] * 2.0e-9 - 1.0) < 1e-9 && abs([ring::estimate $table 20] * 2.8e-9 - 1.0) < 1e-9
        && abs([ring::estimate [dict create 16 5e8] 18] - 5e8 / 1.06) < 1 && [ring::estimate {} 4] eq ""}
}
check "a table above the target ends at code 31, off target" {
    lassign [ring::trim_search 2 [list from_table [table [file join $cases table_fast.txt]]] $folder] results
    expr {[dict get $results 2 code] == 31 && [dict get $results 2 off_target] == 1}
}
proc broken {codes measured} {
    error "no oscillation"
}
fails "a measurement that fails stops the search" {no oscillation} {ring::trim_search 2 broken $folder}
proc forgetful {codes measured} {
    return [dict create 3 5e8]
}
fails "a code asked for and not measured is refused" {asked for and not measured} {ring::trim_search 2 forgetful $folder}
fails "a garbled frequency is refused" {frequency of trim code 16} {
    ring::trim_search 2 {apply {{codes measured} {dict create 16 fast}}} $folder
}
foreach {file pattern} {table_garbled.txt {line 2 is not a code} table_twice.txt {code 0 twice} table_code.txt {has code '32'}} {
    fails "the harness refuses $file" $pattern {exec $ring::harness [file join $cases $file] 2}
}
fails "the harness refuses ratio code 3" {ratio code '3'} {exec $ring::harness [file join $cases table_geometric.txt] 3}

# the harness's words
check "a finished search reads back" {
    set result [ring::harness_result "visited = 16 8 12\ncode = 12\noff_target = 0\ncycles = 505"]
    expr {[dict get $result code] == 12 && [dict get $result visited] eq "16 8 12"}
}
fails "an unparsed line is refused" {unparsed harness line} {ring::harness_result "visited = 16\ncode: 12\noff_target = 0"}
fails "a result without off_target is refused" {without off_target} {ring::harness_result "visited = 16\ncode = 12"}
fails "both a need and a code are refused" {neither} {ring::harness_result "visited = 16\nneed = 8\ncode = 12\noff_target = 0"}
fails "no visited code is refused" {visited no code} {ring::harness_result "visited =\nneed = 8"}
fails "a missing harness is refused" {no trim search harness} {
    set saved $ring::harness
    set ring::harness [file join $folder no_such_harness]
    catch {ring::harness_run {} 2 [file join $folder empty.txt]} message
    set ring::harness $saved
    error $message
}

finish
