# waveform arithmetic on ngspice wrdata output
package require Tcl 8.6
namespace eval wave {}

# wrdata writes a time column before every vector; keep the first time column
proc wave::read {file count} {
    if {![file exists $file]} {
        error "wave: no data file $file"
    }
    set channel [open $file]
    set time {}
    set columns [lrepeat $count {}]
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2 * $count} {
            close $channel
            error "wave: $file line $line_number has [llength $fields] fields, expected [expr {2 * $count}]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                close $channel
                error "wave: $file line $line_number holds '$field'"
            }
        }
        if {[llength $time] > 0 && [lindex $fields 0] < [lindex $time end]} {
            close $channel
            error "wave: $file line $line_number goes back in time"
        }
        lappend time [lindex $fields 0]
        for {set k 0} {$k < $count} {incr k} {
            lset columns $k end+1 [lindex $fields [expr {2 * $k + 1}]]
        }
    }
    close $channel
    if {[llength $time] < 2} {
        error "wave: $file holds no waveform"
    }
    return [list $time {*}$columns]
}

# times where v crosses level in the given direction, linearly interpolated
proc wave::crossings {time values level {direction rise}} {
    if {[llength $time] != [llength $values]} {
        error "wave: [llength $time] times against [llength $values] values"
    }
    set result {}
    set previous_t [lindex $time 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$previous_v < $level && $v >= $level}]
        } elseif {$direction eq "fall"} {
            set hit [expr {$previous_v > $level && $v <= $level}]
        } else {
            error "wave: direction must be rise or fall, not $direction"
        }
        if {$hit} {
            lappend result [expr {$previous_t + ($level - $previous_v) / ($v - $previous_v) * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# time average of v between t0 and t1 (trapezoidal)
proc wave::average {time values t0 t1} {
    if {$t1 <= $t0} {
        error "wave: empty averaging window"
    }
    if {$t0 < [lindex $time 0] || $t1 > [lindex $time end]} {
        error "wave: averaging window outside the waveform"
    }
    set sum 0.0
    set previous_t [lindex $time 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        set a [expr {max($previous_t, $t0)}]
        set b [expr {min($t, $t1)}]
        if {$b > $a && $t > $previous_t} {
            set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
            set va [expr {$previous_v + $slope * ($a - $previous_t)}]
            set vb [expr {$previous_v + $slope * ($b - $previous_t)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# cycles between t0 and t1 from a sorted list of edge times, with fractions at both ends
proc wave::cycles {edges t0 t1} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $t0 && $edge <= $t1} {
            lappend inside $edge
        }
    }
    if {[llength $inside] < 2} {
        error "wave: fewer than two edges in the counting window"
    }
    set first [lindex $inside 0]
    set last [lindex $inside end]
    set periods [expr {[llength $inside] - 1}]
    set period [expr {($last - $first) / $periods}]
    return [expr {$periods + ($first - $t0) / $period + ($t1 - $last) / $period}]
}

# for each reference edge, the nearest feedback edge minus it (positive: feedback late)
proc wave::phase_errors {reference feedback} {
    if {[llength $feedback] == 0} {
        error "wave: no feedback edges"
    }
    set result {}
    foreach edge $reference {
        set index [lsearch -real -sorted -bisect $feedback $edge]
        set nearest ""
        foreach k [list $index [expr {$index + 1}]] {
            if {$k < 0 || $k >= [llength $feedback]} continue
            set difference [expr {[lindex $feedback $k] - $edge}]
            if {$nearest eq "" || abs($difference) < abs($nearest)} {
                set nearest $difference
            }
        }
        lappend result $nearest
    }
    return $result
}

# value at time t, linearly interpolated
proc wave::at {time values t} {
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        error "wave: time $t outside the waveform"
    }
    set index [lsearch -real -sorted -bisect $time $t]
    if {$index >= [llength $time] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $time $index]
    set t1 [lindex $time $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# largest magnitude in a list
proc wave::worst {values} {
    if {[llength $values] == 0} {
        error "wave: nothing to take the worst of"
    }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

package provide wave 1.0
