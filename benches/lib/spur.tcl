# reference spur from the vctrl ripple in lock and the oscillator's gain
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] fit.tcl]
namespace eval spur {
    variable pi [expr {acos(-1)}]
    variable points 4096
    variable least_samples 200
}

# the two measured cycles whose charges bracket zero, and the fraction of the way from the first
# to the second where it lies; the charge must rise with the offset
proc spur::bracket {offsets charges} {
    if {[llength $offsets] < 3 || [llength $offsets] != [llength $charges]} {
        error "spur: three offsets with a charge each needed, not [llength $offsets] against [llength $charges]"
    }
    fit::numbers $offsets offset
    fit::numbers $charges charge
    set order [lsort -real -indices $offsets]
    foreach left [lrange $order 0 end-1] right [lrange $order 1 end] {
        if {[lindex $charges $right] <= [lindex $charges $left]} {
            error "spur: the charge does not rise as fb lags, a swapped edge or sign"
        }
    }
    foreach left [lrange $order 0 end-1] right [lrange $order 1 end] {
        set low [lindex $charges $left]
        set high [lindex $charges $right]
        if {$low <= 0.0 && $high >= 0.0} {
            return [list $left $right [expr {-$low / ($high - $low)}]]
        }
    }
    error "spur: the charge does not cross zero inside the measured offsets"
}

# offset of zero charge, between the two cycles that bracket it
proc spur::zero_offset {offsets charges} {
    lassign [spur::bracket $offsets $charges] left right fraction
    set x0 [lindex $offsets $left]
    return [expr {$x0 + $fraction * ([lindex $offsets $right] - $x0)}]
}

# phasors {real imaginary} of harmonics 1 to count over one period from t0, scaled to peak
# amplitude. The drift over the period is taken off as a straight line between its ends, and the
# wave is resampled evenly, since ngspice's steps bunch at the pump's edges.
proc spur::phasors {time values t0 period count} {
    variable pi
    variable points
    variable least_samples
    measure::positive $period period
    if {![string is integer -strict $count] || $count < 1} {
        error "spur: harmonic count must be a positive integer, not '$count'"
    }
    set t1 [expr {$t0 + $period}]
    if {$t0 < [lindex $time 0] || $t1 > [lindex $time end]} {
        error "spur: the period from [format %.4g $t0] s lies outside the wave"
    }
    set inside 0
    foreach t $time {
        if {$t >= $t0 && $t <= $t1} {
            incr inside
        }
    }
    if {$inside < $least_samples} {
        error "spur: $inside samples in the period, $least_samples needed"
    }

    set start [wave::at $time $values $t0]
    set drift [expr {[wave::at $time $values $t1] - $start}]
    set samples {}
    for {set k 0} {$k < $points} {incr k} {
        set fraction [expr {double($k) / $points}]
        lappend samples [expr {[wave::at $time $values [expr {$t0 + $fraction * $period}]] - $start - $drift * $fraction}]
    }

    set result {}
    for {set n 1} {$n <= $count} {incr n} {
        set real 0.0
        set imaginary 0.0
        set k 0
        foreach sample $samples {
            set angle [expr {2.0 * $pi * $n * $k / $points}]
            set real [expr {$real + $sample * cos($angle)}]
            set imaginary [expr {$imaginary + $sample * sin($angle)}]
            incr k
        }
        lappend result [list [expr {2.0 * $real / $points}] [expr {2.0 * $imaginary / $points}]]
    }
    return $result
}

proc spur::magnitudes {phasors} {
    return [lmap phasor $phasors {expr {hypot([lindex $phasor 0], [lindex $phasor 1])}}]
}

# ripple phasors at zero charge, between the two cycles that bracket it
proc spur::at_zero {offsets charges phasor_lists} {
    if {[llength $phasor_lists] != [llength $charges]} {
        error "spur: [llength $charges] charges against [llength $phasor_lists] cycles of phasors"
    }
    lassign [spur::bracket $offsets $charges] left right fraction
    set first [lindex $phasor_lists $left]
    set second [lindex $phasor_lists $right]
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "spur: cycles with unequal harmonic counts"
    }
    return [lmap a $first b $second {
        lmap x $a y $b {expr {$x + $fraction * ($y - $x)}}
    }]
}

# narrow-band FM sidebands: beta_n = kvco A_n / (n f_ref), each sideband at beta_n / 2
proc spur::levels {kvco amplitudes f_ref} {
    measure::positive $kvco "oscillator gain"
    measure::positive $f_ref "reference frequency"
    if {[llength $amplitudes] == 0} {
        error "spur: no ripple components"
    }
    set result {}
    set n 0
    foreach amplitude $amplitudes {
        incr n
        measure::positive $amplitude "ripple at harmonic $n"
        set beta [expr {$kvco * $amplitude / ($n * $f_ref)}]
        lappend result [expr {20.0 * log10($beta / 2.0)}]
    }
    return $result
}

# highest sideband and its harmonic number
proc spur::worst {levels} {
    if {[llength $levels] == 0} {
        error "spur: no sideband levels"
    }
    set worst ""
    set n 0
    foreach level $levels {
        incr n
        measure::number $level "sideband $n"
        if {$worst eq "" || $level > $worst} {
            set worst $level
            set harmonic $n
        }
    }
    return [list $worst $harmonic]
}

# every whole period of a wave file of ref, vctrl and the pump's output current that starts lead
# before a reference edge: its edge, the charge over it, its ripple phasors and peak to peak
proc spur::cycles {file vdd period count lead} {
    lassign [wave::read $file 3] time ref vctrl current
    set result {}
    foreach edge [wave::crossings $time $ref [expr {0.5 * $vdd}] rise] {
        set t0 [expr {$edge - $lead}]
        set t1 [expr {$t0 + $period}]
        if {$t0 < [lindex $time 0] || $t1 > [lindex $time end]} continue
        set low inf
        set high -inf
        foreach t $time v $vctrl {
            if {$t >= $t0 && $t <= $t1} {
                set low [expr {min($low, $v)}]
                set high [expr {max($high, $v)}]
            }
        }
        lappend result [dict create edge $edge \
            charge [expr {[wave::average $time $current $t0 $t1] * $period}] \
            phasors [spur::phasors $time $vctrl $t0 $period $count] \
            peak_to_peak [expr {$high - $low}]]
    }
    if {[llength $result] == 0} {
        error "spur: $file holds no whole period from [format %.3g $lead] s before a reference edge"
    }
    return $result
}

# the walk's measured cycles (every second one) at zero charge: offset, ripple amplitudes,
# sideband levels and the worst of them, with its harmonic
proc spur::walk {walk cycles kvco f_ref} {
    if {[llength $cycles] != [llength $walk]} {
        error "spur: the run gives [llength $cycles] whole cycles against [llength $walk]"
    }
    set measured {}
    set offsets {}
    for {set k 1} {$k < [llength $walk]} {incr k 2} {
        lappend measured [lindex $cycles $k]
        lappend offsets [lindex $walk $k]
    }
    set charges [lmap cycle $measured {dict get $cycle charge}]
    set zero [spur::zero_offset $offsets $charges]
    set phasors [spur::at_zero $offsets $charges [lmap cycle $measured {dict get $cycle phasors}]]
    set amplitudes [spur::magnitudes $phasors]
    set levels [spur::levels $kvco $amplitudes $f_ref]
    lassign [spur::worst $levels] worst harmonic
    return [dict create measured $measured zero $zero amplitudes $amplitudes levels $levels worst $worst harmonic $harmonic]
}

package provide spur 1.0
