#!/usr/bin/env tclsh
# the spur cases as ngspice wrdata writes them: time and ref, time and vctrl, time and pump current,
# 100 ps apart, ref rising at 2 ns and every period after
set folder [file dirname [file normalize [info script]]]
set period [expr {1.0 / 37.5e6}]
set pi [expr {acos(-1)}]

proc ref_level {t} {
    global period
    set phase [expr {fmod($t - 2e-9 + $period, $period)}]
    if {$phase < 100e-12} {
        return [expr {1.2 * $phase / 100e-12}]
    } elseif {$phase < $period / 2.0} {
        return 1.2
    } elseif {$phase < $period / 2.0 + 100e-12} {
        return [expr {1.2 * (1.0 - ($phase - $period / 2.0) / 100e-12)}]
    }
    return 0.0
}

# components: harmonic and amplitude pairs on 1.18 V
proc lines {components {drift 0.0} {stop 30e-9} {current 0.0}} {
    global period pi
    set result {}
    for {set k 0} {$k <= round($stop / 100e-12)} {incr k} {
        set t [expr {$k * 100e-12}]
        set v [expr {1.18 + $drift * $t}]
        foreach {n amplitude} $components {
            set v [expr {$v + $amplitude * sin(2.0 * $pi * $n * $t / $period + 0.4 * $n)}]
        }
        lappend result [format "%.5e %.4e %.5e %.8e %.5e %.4e" $t [ref_level $t] $t $v $t $current]
    }
    return $result
}

proc write {name lines} {
    global folder
    set channel [open [file join $folder $name] w]
    puts $channel [join $lines \n]
    close $channel
}

write sine_1mv.txt [lines {1 1e-3} 0.0 30e-9 1e-6]
write sine_2mv.txt [lines {1 2e-3}]
write sine_1mv_drift.txt [lines {1 1e-3} 2e4]
write third_high.txt [lines {1 0.2e-3 3 1e-3}]
write first_high.txt [lines {1 1e-3 3 0.2e-3}]
write flat.txt [lines {}]
write short.txt [lines {1 1e-3} 0.0 20e-9]

# a sample of vctrl that is not a number, and a line without its current
set good [lines {1 1e-3}]
write garbled.txt [lreplace $good 150 150 [regsub {^(\S+ \S+ \S+) \S+} [lindex $good 150] {\1 nan}]]
write short_line.txt [lreplace $good 150 150 [regsub { \S+$} [lindex $good 150] ""]]
