#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
set cases [file join $here cases model]

# the model bench on empty cells with a stand-in ngspice, up to its first side-by-side stage
proc run_bench {fail {lanes 2}} {
    global env root cases
    set folder [file join $root build tests model_lanes_${fail}_$lanes]
    file delete -force $folder
    file attributes [file join $cases bin ngspice] -permissions 0755
    set path $env(PATH)
    set env(PATH) [file join $cases bin]:$path
    set env(SIGNOFF_HEADER) [file join $cases header.spice]
    set env(SIGNOFF_NETLIST) [file join $cases cells.spice]
    set env(SIGNOFF_DIR) $folder
    set env(FAKE_FAIL) $fail
    set env(SPICE_LANES) $lanes
    set status [catch {exec tclsh [file join $root benches model.tcl] 2>@1} output]
    set env(PATH) $path
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST) env(SIGNOFF_DIR) env(FAKE_FAIL) env(SPICE_LANES)
    set journal {}
    set channel [open [file join $folder journal.txt]]
    foreach line [split [string trim [read $channel]] \n] {
        lappend journal [lindex $line 0] [lindex $line 1] [lindex $line 2]
    }
    close $channel
    return [list $status $output $journal]
}

proc named {journal kind} {
    set names {}
    foreach {event name time} $journal {
        if {$event eq $kind} {
            lappend names $name
        }
    }
    return $names
}

# most decks running at once
proc most_at_once {journal} {
    set events {}
    foreach {event name time} $journal {
        lappend events [list $time [expr {$event eq "start" ? 1 : -1}]]
    }
    set count 0
    set most 0
    foreach entry [lsort -real -index 0 $events] {
        incr count [lindex $entry 1]
        set most [expr {max($most, $count)}]
    }
    return $most
}

if {![info exists env(PDK_ROOT)]} {
    check "PDK_ROOT is set for the model bench's lane test" {expr 0}
    finish
}

lassign [run_bench ring] status output journal
check "a failed ring deck fails the bench with its own message" {
    expr {$status && [regexp {model: divider ring: spice: ring_31: Error: planted failure in ring_31} $output]}
}
check "no deck starts after the failure" {
    expr {[lsort [named $journal start]] eq {bias_op ring_31 vco_coarse}}
}
check "the deck beside the failed one is waited for" {
    expr {"vco_coarse" in [named $journal end]}
}

lassign [run_bench vco] status output journal
check "a failed oscillator deck fails the bench after the ring decks beside it" {
    expr {$status && [regexp {model: oscillator bands: spice: vco_coarse: Error: planted failure in vco_coarse} $output]}
}
# the oscillator deck and the first trim code start together, in either order
check "every trim code ran, longest first, while the oscillator deck ran" {
    set names [named $journal start]
    set rings [lsearch -all -inline -glob $names ring_*]
    set events [lmap {event name time} $journal {list $event $name}]
    expr {[lindex $names 0] eq "bias_op" && "vco_coarse" in [lrange $names 1 2]
        && $rings eq {ring_31 ring_24 ring_18 ring_12 ring_06 ring_00}
        && [lsearch $events {start ring_24}] < [lsearch $events {end vco_coarse}]}
}
check "never more than two decks at once" {
    expr {[most_at_once $journal] == 2}
}
check "the bench stops before the chain" {
    expr {[lsearch -glob [named $journal start] chain_*] < 0}
}

# one lane, as signoff runs it
lassign [run_bench vco 1] status output journal
check "with one lane the oscillator deck fails the bench and runs alone" {
    expr {$status && [regexp {model: oscillator bands: spice: vco_coarse: Error: planted failure in vco_coarse} $output]
        && [most_at_once $journal] == 1 && [named $journal start] eq {bias_op vco_coarse}}
}

finish
