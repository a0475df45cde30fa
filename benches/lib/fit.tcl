# fits of block measurements and the open loop of the fitted model
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]
namespace eval fit {
    variable pi [expr {acos(-1)}]
}

proc fit::numbers {values what} {
    if {[llength $values] == 0} {
        error "fit: $what is empty"
    }
    foreach value $values {
        measure::number $value $what
    }
    return $values
}

# least-squares straight line, returns {slope intercept}
proc fit::line {xs ys} {
    fit::numbers $xs x
    fit::numbers $ys y
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "fit: [llength $xs] x values against [llength $ys] y values"
    }
    if {$count < 2} {
        error "fit: a line needs two points, not $count"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0.0} {
        error "fit: every x value is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# quadratic through three points, returns {a b c} of a + b x + c x^2
proc fit::quadratic {xs ys} {
    fit::numbers $xs x
    fit::numbers $ys y
    if {[llength $xs] != 3 || [llength $ys] != 3} {
        error "fit: a quadratic needs exactly three points"
    }
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    if {$x0 == $x1 || $x1 == $x2 || $x0 == $x2} {
        error "fit: a quadratic needs three different x values"
    }
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set c [expr {($d12 - $d01) / ($x2 - $x0)}]
    set b [expr {$d01 - $c * ($x0 + $x1)}]
    set a [expr {$y0 - $b * $x0 - $c * $x0 * $x0}]
    return [list $a $b $c]
}

proc fit::polynomial {coefficients x} {
    lassign $coefficients a b c
    return [expr {$a + $b * $x + $c * $x * $x}]
}

proc fit::slope {coefficients x} {
    lassign $coefficients a b c
    return [expr {$b + 2.0 * $c * $x}]
}

# x where the quadratic reaches target, the root nearest centre within low..high
proc fit::solve {coefficients target low high centre} {
    lassign $coefficients a b c
    set roots {}
    if {abs($c) < 1e-12 * (abs($b) + abs($a))} {
        if {$b == 0.0} {
            error "fit: a flat curve never reaches $target"
        }
        lappend roots [expr {($target - $a) / $b}]
    } else {
        set discriminant [expr {$b * $b - 4.0 * $c * ($a - $target)}]
        if {$discriminant < 0} {
            error "fit: the curve never reaches $target"
        }
        set root [expr {sqrt($discriminant)}]
        lappend roots [expr {(-$b + $root) / (2.0 * $c)}] [expr {(-$b - $root) / (2.0 * $c)}]
    }
    set best ""
    foreach x $roots {
        if {$x < $low || $x > $high} continue
        if {$best eq "" || abs($x - $centre) < abs($best - $centre)} {
            set best $x
        }
    }
    if {$best eq ""} {
        error "fit: $target is not reached between $low and $high"
    }
    return $best
}

# a frequency for every code 0..count-1 from measured codes (a dict code -> frequency); the
# period is interpolated, since a switched capacitor bank adds delay linearly with its code
proc fit::fill {measured count} {
    set codes [lsort -integer [dict keys $measured]]
    if {[llength $codes] < 2} {
        error "fit: filling needs two measured codes"
    }
    if {[lindex $codes 0] != 0 || [lindex $codes end] != $count - 1} {
        error "fit: codes 0 and [expr {$count - 1}] must be measured, not only $codes"
    }
    set result {}
    for {set code 0} {$code < $count} {incr code} {
        if {[dict exists $measured $code]} {
            lappend result [measure::number [dict get $measured $code] "code $code"]
            continue
        }
        set index [lsearch -integer -sorted -bisect $codes $code]
        set low [lindex $codes $index]
        set high [lindex $codes $index+1]
        set share [expr {double($code - $low) / ($high - $low)}]
        set below [measure::positive [dict get $measured $low] "code $low"]
        set above [measure::positive [dict get $measured $high] "code $high"]
        lappend result [expr {1.0 / (1.0 / $below + $share * (1.0 / $above - 1.0 / $below))}]
    }
    return $result
}

# code whose value lies nearest the target
proc fit::nearest {values target} {
    set best -1
    set code 0
    foreach value $values {
        if {$best < 0 || abs($value - $target) < abs([lindex $values $best] - $target)} {
            set best $code
        }
        incr code
    }
    if {$best < 0} {
        error "fit: nothing to choose from"
    }
    return $best
}

# series R1 C1 with shunt C2 from the admittance (real imaginary, A/V) at a low, a middle and
# a high frequency; each estimate uses the others, so the three are iterated together
proc fit::filter {frequencies admittances} {
    variable pi
    if {[llength $frequencies] != 3 || [llength $admittances] != 3} {
        error "fit: the filter needs three frequencies and three admittances"
    }
    fit::numbers $frequencies frequency
    foreach pair $admittances {
        if {[llength $pair] != 2} {
            error "fit: an admittance is a real and an imaginary part, not '$pair'"
        }
        fit::numbers $pair admittance
    }
    lassign $frequencies f_low f_mid f_high
    if {!($f_low < $f_mid && $f_mid < $f_high)} {
        error "fit: filter frequencies must rise"
    }
    lassign $admittances y_low y_mid y_high
    set w_low [expr {2.0 * $pi * $f_low}]
    set w_mid [expr {2.0 * $pi * $f_mid}]
    set w_high [expr {2.0 * $pi * $f_high}]
    set total [expr {[lindex $y_low 1] / $w_low}]
    if {$total <= 0} {
        error "fit: the filter shows no capacitance at $f_low Hz"
    }
    set c2 0.0
    set c1 $total
    set r1 0.0
    for {set k 0} {$k < 50} {incr k} {
        # middle: the series branch alone is R1 - j / (w C1)
        lassign [fit::branch $y_mid $w_mid $c2] r1 -
        if {$r1 <= 0} {
            error "fit: the filter shows no series resistance at $f_mid Hz"
        }
        # low: C1 + C2 with the series branch's small phase
        set c1 [expr {[fit::branch_capacitance $y_low $w_low $c2 $r1]}]
        # high: what the series branch leaves is C2
        set branch [fit::series_admittance $r1 $c1 $w_high]
        set c2 [expr {([lindex $y_high 1] - [lindex $branch 1]) / $w_high}]
    }
    if {$c1 <= 0 || $c2 < 0} {
        error "fit: the filter fit gives C1 $c1 and C2 $c2"
    }
    return [list $r1 $c1 $c2]
}

# impedance of what is left after the shunt capacitance
proc fit::branch {admittance w c2} {
    lassign $admittance g b
    set b [expr {$b - $w * $c2}]
    set magnitude [expr {$g * $g + $b * $b}]
    if {$magnitude == 0.0} {
        error "fit: the series branch vanishes"
    }
    return [list [expr {$g / $magnitude}] [expr {-$b / $magnitude}]]
}

proc fit::branch_capacitance {admittance w c2 r1} {
    lassign [fit::branch $admittance $w $c2] - x
    if {$x >= 0} {
        error "fit: the series branch is not capacitive"
    }
    return [expr {-1.0 / ($w * $x)}]
}

proc fit::series_admittance {r1 c1 w} {
    set x [expr {-1.0 / ($w * $c1)}]
    set magnitude [expr {$r1 * $r1 + $x * $x}]
    return [list [expr {$r1 / $magnitude}] [expr {-$x / $magnitude}]]
}

# open loop at one frequency: magnitude and phase in degrees, with the two integrators'
# -180 degrees counted exactly so that the phase never wraps. lag is the oscillator's
# first-order lag behind vctrl in seconds, and 0 leaves its pole out.
proc fit::open_loop {parameters f} {
    variable pi
    foreach name {icp kvco n r1 c1 c2 period pole lag} {
        if {![dict exists $parameters $name]} {
            error "fit: the open loop needs $name"
        }
    }
    foreach name {icp kvco n r1 c1 c2 period pole} {
        measure::positive [dict get $parameters $name] $name
    }
    if {[measure::number [dict get $parameters lag] lag] < 0.0} {
        error "fit: the oscillator's lag must not be negative: [dict get $parameters lag]"
    }
    dict with parameters {}
    set w [expr {2.0 * $pi * $f}]
    set total [expr {$c1 + $c2}]
    set zero [expr {1.0 / ($r1 * $c1)}]
    set high [expr {$total / ($r1 * $c1 * $c2)}]
    set ring [expr {2.0 * $pi * $pole}]
    set magnitude [expr {$icp * $kvco / $n / ($w * $w * $total)
        * hypot(1.0, $w / $zero) / hypot(1.0, $w / $high) / hypot(1.0, $w / $ring) / hypot(1.0, $w * $lag)}]
    set phase [expr {-$pi + atan($w / $zero) - atan($w / $high) - $w * $period / 2.0 - atan($w / $ring)
        - atan($w * $lag)}]
    return [list $magnitude [expr {$phase * 180.0 / $pi}]]
}

# unity-gain crossover by bisection in log frequency, and the phase margin there
proc fit::crossover {parameters {low 1e3} {high 1e9}} {
    lassign [fit::open_loop $parameters $low] magnitude_low
    lassign [fit::open_loop $parameters $high] magnitude_high
    if {$magnitude_low <= 1.0 || $magnitude_high >= 1.0} {
        error "fit: the open loop does not cross unity between $low and $high Hz"
    }
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        lassign [fit::open_loop $parameters $middle] magnitude
        if {$magnitude > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set f [expr {sqrt($low * $high)}]
    lassign [fit::open_loop $parameters $f] - phase
    return [list $f [expr {180.0 + $phase}]]
}

# charge per cycle against phase offset: a line for each sign of the offset from the static one
proc fit::pump {offsets charges current {inner 0.08e-9} {outer 1.05e-9}} {
    fit::numbers $offsets offset
    fit::numbers $charges charge
    measure::positive $current current
    if {[llength $offsets] != [llength $charges]} {
        error "fit: [llength $offsets] offsets against [llength $charges] charges"
    }
    set near_x {}
    set near_y {}
    foreach x $offsets y $charges {
        if {abs($x) <= $inner + 0.05e-9} {
            lappend near_x $x
            lappend near_y $y
        }
    }
    if {[llength [lsort -unique -real $near_x]] < 2} {
        error "fit: no offsets on both sides of zero near lock"
    }
    set static [fit::zero_charge $near_x $near_y]
    set result [dict create offset $static]
    foreach sign {1 -1} name {up dn} {
        set xs {}
        set ys {}
        foreach x $offsets y $charges {
            set relative [expr {$sign * ($x - $static)}]
            if {$relative >= $inner && $relative <= $outer} {
                lappend xs $x
                lappend ys $y
            }
        }
        if {[llength $xs] < 2} {
            error "fit: fewer than two offsets on the $name side"
        }
        lassign [fit::line $xs $ys] slope
        dict set result $name [expr {$slope / $current}]
    }
    return $result
}

# static offset, where the charge changes sign between neighbouring offsets
proc fit::zero_charge {offsets charges} {
    lassign [fit::line $offsets $charges] slope
    if {$slope <= 0} {
        error "fit: the charge falls as fb lags, a swapped edge or sign"
    }
    set points [lsort -real -index 0 [lmap x $offsets y $charges {list $x $y}]]
    set static ""
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left x0 y0
        lassign $right x1 y1
        if {$y0 <= 0 && $y1 > 0 && $x1 > $x0} {
            set static [expr {$x0 - $y0 * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    if {$static eq ""} {
        error "fit: the charge does not change sign near lock"
    }
    return $static
}

# small-signal gain: one line through the charges within window of the zero-charge point,
# where the locked loop works, over the programmed current
proc fit::pump_small {offsets charges current {window 0.1e-9}} {
    fit::numbers $offsets offset
    fit::numbers $charges charge
    measure::positive $current current
    measure::positive $window window
    if {[llength $offsets] != [llength $charges]} {
        error "fit: [llength $offsets] offsets against [llength $charges] charges"
    }
    set near_x {}
    set near_y {}
    foreach x $offsets y $charges {
        if {abs($x) <= $window + 0.05e-9} {
            lappend near_x $x
            lappend near_y $y
        }
    }
    if {[llength [lsort -unique -real $near_x]] < 2} {
        error "fit: no offsets on both sides of zero near lock"
    }
    set static [fit::zero_charge $near_x $near_y]
    set xs {}
    set ys {}
    set below 0
    set above 0
    foreach x $offsets y $charges {
        if {abs($x - $static) <= $window} {
            lappend xs $x
            lappend ys $y
            if {$x < $static} {
                incr below
            } else {
                incr above
            }
        }
    }
    if {[llength [lsort -unique -real $xs]] < 3 || $below == 0 || $above == 0} {
        error "fit: fewer than three offsets within [expr {$window * 1e12}] ps of the zero-charge point, or one side missing"
    }
    lassign [fit::line $xs $ys] slope
    if {$slope <= 0} {
        error "fit: the charge falls as fb lags near lock, a swapped edge or sign"
    }
    return [dict create offset $static gain [expr {$slope / $current}] points [llength $xs]]
}

# current against vctrl relative to its value at 1.2 V, at each of points; levels rise
proc fit::pump_curve {levels currents points} {
    fit::numbers $levels level
    fit::numbers $currents current
    fit::numbers $points point
    if {[llength $levels] != [llength $currents] || [llength $levels] < 2} {
        error "fit: [llength $levels] levels against [llength $currents] currents"
    }
    foreach left [lrange $levels 0 end-1] right [lrange $levels 1 end] {
        if {$right <= $left} {
            error "fit: the vctrl levels do not rise"
        }
    }
    set reference [fit::interpolate $levels $currents 1.2]
    if {$reference <= 0} {
        error "fit: the current at 1.2 V is $reference, not a delivered current"
    }
    return [lmap point $points {expr {[fit::interpolate $levels $currents $point] / $reference}}]
}

proc fit::interpolate {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "fit: $x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    set index [lsearch -real -sorted -bisect $xs $x]
    if {$index == [llength $xs] - 1} {
        return [lindex $ys end]
    }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# of two gains, the one further from unity
proc fit::worst_gain {gains} {
    set worst ""
    foreach gain $gains {
        measure::positive $gain gain
        if {$worst eq "" || abs($gain - 1.0) > abs($worst - 1.0)} {
            set worst $gain
        }
    }
    if {$worst eq ""} {
        error "fit: no gains"
    }
    return $worst
}

# ring phase in lock against detuning: the slope is the pole of the ring's phase tracking,
# and Adler's half-range follows from the slope and the mean detuning
proc fit::ring_lock {detunings phases} {
    fit::numbers $detunings detuning
    fit::numbers $phases phase
    if {[llength $detunings] < 2 || [llength $detunings] != [llength $phases]} {
        error "fit: the ring's lock needs two or more detunings, each with a phase"
    }
    lassign [fit::line $phases $detunings] slope
    set pole [expr {abs($slope)}]
    if {$pole == 0.0} {
        error "fit: the ring's phase does not move with detuning"
    }
    set mean 0.0
    foreach detuning $detunings {
        set mean [expr {$mean + $detuning / [llength $detunings]}]
    }
    return [list $pole [expr {hypot($pole, $mean)}]]
}

# the table's pump code, or 11 while no table exists
proc fit::pump_code {table ratio band} {
    if {$table eq ""} {
        return 11
    }
    if {![file exists $table]} {
        error "fit: no pump table $table"
    }
    set channel [open $table]
    set text [read $channel]
    close $channel
    set found ""
    foreach {- table_ratio table_band code} [regexp -all -inline {\{2'd(\d), 5'd(\d+)\}: pump_code = 4'd(\d+);} $text] {
        if {$table_ratio == $ratio && $table_band == $band} {
            set found $code
        }
    }
    if {$found eq ""} {
        error "fit: the pump table has no entry for ratio $ratio band $band"
    }
    return $found
}

package provide fit 1.0
