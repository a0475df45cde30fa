# charge pump figures from a staircase of phase offsets and from a current sweep
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wave.tcl]
namespace eval pump_bench {
    # offsets near lock, in the order the zero-charge point is read from
    variable near {-1e-10 0 1e-10}
    # the offset of the 1 ns figure
    variable wide 1e-9
}

proc pump_bench::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "pump: $what is not a number: '$value'"
    }
    return $value
}

# charge of every whole period that starts lead before a rising edge of ref, in a wave file of
# ref and the pump's output current
proc pump_bench::charges {file vdd period lead} {
    pump_bench::number $period period
    if {$period <= 0} {
        error "pump: period must be positive"
    }
    lassign [wave::read $file 2] time ref current
    set result {}
    foreach edge [wave::crossings $time $ref [expr {0.5 * $vdd}] rise] {
        set t0 [expr {$edge - $lead}]
        set t1 [expr {$t0 + $period}]
        if {$t0 < [lindex $time 0] || $t1 > [lindex $time end]} continue
        lappend result [expr {[wave::average $time $current $t0 $t1] * $period}]
    }
    if {[llength $result] == 0} {
        error "pump: $file holds no whole period from [format %.3g $lead] s before a reference edge"
    }
    return $result
}

# the staircase: a list of {code offset measured} for each reference cycle, where measured
# marks the cycle whose charge stands for that code and offset
proc pump_bench::staircase {codes offsets settle hold} {
    set cycles {}
    foreach code $codes {
        for {set k 0} {$k < $settle} {incr k} {
            lappend cycles [list $code 0 0]
        }
        foreach offset $offsets {
            for {set k 1} {$k <= $hold} {incr k} {
                lappend cycles [list $code $offset [expr {$k == $hold}]]
            }
        }
    }
    return $cycles
}

# dict code -> offset -> charge, from the staircase and the charge of each of its cycles
proc pump_bench::sort_charges {cycles charges} {
    if {[llength $charges] != [llength $cycles]} {
        error "pump: [llength $charges] cycles of charge against a staircase of [llength $cycles]"
    }
    set result [dict create]
    foreach cycle $cycles charge $charges {
        lassign $cycle code offset measured
        pump_bench::number $charge "the charge of a cycle"
        if {$measured} {
            dict set result $code $offset $charge
        }
    }
    return $result
}

# offset of zero charge, between the two measured offsets that bracket it; near lock the charge
# must rise as fb lags
proc pump_bench::zero {by_offset} {
    variable near
    foreach offset $near {
        if {![dict exists $by_offset $offset]} {
            error "pump: no charge at offset [format %g $offset]"
        }
    }
    set offsets [lsort -real [dict keys $by_offset]]
    set charges [lmap offset $offsets {pump_bench::number [dict get $by_offset $offset] "charge at [format %g $offset]"}]
    foreach x0 [lrange $offsets 0 end-1] x1 [lrange $offsets 1 end] q0 [lrange $charges 0 end-1] q1 [lrange $charges 1 end] {
        if {$q1 <= $q0} {
            error "pump: the charge does not rise as fb lags from [format %g $x0] to [format %g $x1] s, a swapped edge or sign"
        }
    }
    foreach x0 [lrange $offsets 0 end-1] x1 [lrange $offsets 1 end] q0 [lrange $charges 0 end-1] q1 [lrange $charges 1 end] {
        if {$q0 <= 0.0 && $q1 >= 0.0} {
            return [expr {$x0 - $q0 * ($x1 - $x0) / ($q1 - $q0)}]
        }
    }
    error "pump: the charge does not cross zero between [format %g [lindex $offsets 0]] and [format %g [lindex $offsets end]] s"
}

# Near lock, the charge per offset either side of the cycle at zero offset over the programmed
# current (lock_lead, lock_lag). At 1 ns either side, the charge over the programmed current times
# the offset from zero charge (wide_lead, wide_lag).
proc pump_bench::gains {by_offset current} {
    variable near
    variable wide
    pump_bench::number $current "programmed current"
    if {$current <= 0} {
        error "pump: programmed current must be positive"
    }
    foreach offset [list {*}$near -$wide $wide] {
        if {![dict exists $by_offset $offset]} {
            error "pump: no charge at offset [format %g $offset]"
        }
    }
    set zero [pump_bench::zero $by_offset]
    lassign $near before centre after
    set charge [lmap offset $near {dict get $by_offset $offset}]
    set result [dict create zero $zero]
    dict set result lock_lead [expr {([lindex $charge 1] - [lindex $charge 0]) / ($current * ($centre - $before))}]
    dict set result lock_lag [expr {([lindex $charge 2] - [lindex $charge 1]) / ($current * ($after - $centre))}]
    foreach {name offset} [list wide_lead -$wide wide_lag $wide] {
        dict set result $name [expr {[dict get $by_offset $offset] / ($current * ($offset - $zero))}]
    }
    return $result
}

# the value farthest from target, and its index
proc pump_bench::farthest {values target} {
    if {[llength $values] == 0} {
        error "pump: nothing to take the worst of"
    }
    set index -1
    set k 0
    foreach value $values {
        pump_bench::number $value "a figure"
        if {$index < 0 || abs($value - $target) > abs([lindex $values $index] - $target)} {
            set index $k
        }
        incr k
    }
    return [list [lindex $values $index] $index]
}

# up against dn current in percent of their mean at each point of a sweep file of the control
# level, the up current and the dn current, and the worst inside low to high
proc pump_bench::mismatch {file low high} {
    lassign [wave::read $file 2] level up dn
    set worst ""
    foreach v $level a $up b $dn {
        if {$v < $low - 1e-9 || $v > $high + 1e-9} continue
        if {$a <= 0 || $b <= 0} {
            error "pump: a current of the sweep is not positive at [format %.3f $v] V ($a, $b)"
        }
        set percent [expr {200.0 * ($a - $b) / ($a + $b)}]
        if {$worst eq "" || abs($percent) > abs($worst)} {
            set worst $percent
        }
    }
    if {$worst eq ""} {
        error "pump: the sweep in $file has no point from $low to $high V"
    }
    if {[lindex $level 0] > $low + 1e-9 || [lindex $level end] < $high - 1e-9} {
        error "pump: the sweep in $file does not reach from $low to $high V"
    }
    return $worst
}

package provide pump_bench 1.0
