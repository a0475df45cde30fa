#!/usr/bin/env tclsh
# the pump cases as ngspice wrdata writes them: time and ref, time and the pump's output current,
# ref rising at 1.5 ns and every period after; each cycle's current is one pulse of 150 uA
set folder [file dirname [file normalize [info script]]]
set period [expr {1.0 / 37.5e6}]

# widths in seconds, one pulse a cycle starting 0.2 ns after the edge, a negative width for dn;
# only the corners of each piece are written, as the wave is linear between them
proc pulses {name widths} {
    global folder period
    set points {{0 0.0 0.0}}
    set k 0
    foreach width $widths {
        set edge [expr {1.5e-9 + $k * $period}]
        set level [expr {$width >= 0 ? 150e-6 : -150e-6}]
        set start [expr {$edge + 0.2e-9}]
        set stop [expr {$start + abs($width)}]
        lappend points [list [expr {$edge - 25e-12}] 0.0 0.0] [list [expr {$edge + 25e-12}] 1.2 0.0]
        lappend points [list [expr {$start - 0.5e-12}] 1.2 0.0] [list [expr {$start + 0.5e-12}] 1.2 $level]
        lappend points [list [expr {$stop - 0.5e-12}] 1.2 $level] [list [expr {$stop + 0.5e-12}] 1.2 0.0]
        lappend points [list [expr {$edge + $period / 2.0 - 25e-12}] 1.2 0.0] [list [expr {$edge + $period / 2.0 + 25e-12}] 0.0 0.0]
        incr k
    }
    lappend points [list [expr {1.5e-9 + $k * $period + 0.5e-9}] 0.0 0.0]
    set channel [open [file join $folder $name] w]
    foreach point $points {
        lassign $point t ref current
        puts $channel [format "%.9e %.6e %.9e %.6e" $t $ref $t $current]
    }
    close $channel
}

# sweeps: level, up and dn currents
proc sweep {name points} {
    global folder
    set channel [open [file join $folder $name] w]
    foreach {level up dn} $points {
        puts $channel [format "%.4e %.6e %.4e %.6e" $level $up $level $dn]
    }
    close $channel
}

pulses pulses_three.txt {1e-9 0.5e-9 -0.3e-9}
sweep match_two_percent_top.txt {0.6 150e-6 150e-6 1.2 150e-6 150e-6 1.8 153e-6 150e-6 2.0 165e-6 150e-6}
sweep match_two_percent_bottom.txt {0.4 165e-6 150e-6 0.6 153e-6 150e-6 1.2 150e-6 150e-6 1.8 150e-6 150e-6}
sweep match_dn_high.txt {0.6 150e-6 151.5e-6 1.2 150e-6 150e-6 1.8 150e-6 149e-6}
sweep match_short.txt {0.6 150e-6 150e-6 1.2 150e-6 150e-6}
sweep match_negative.txt {0.6 150e-6 -1e-6 1.2 150e-6 150e-6 1.8 150e-6 150e-6}
