#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
source [file join $here harness.tcl]
set cases [file join $here cases vco]

set temporary /tmp
if {[info exists env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set scratch [file join $temporary test_vco_bands.[pid]]
file mkdir $scratch

# sine in 5 ps steps, rising through zero at delay and every period after it
proc sine {frequency delay stop} {
    set pi [expr {acos(-1)}]
    set time {}
    set values {}
    for {set k 0} {$k * 5e-12 <= $stop + 1e-15} {incr k} {
        set t [expr {$k * 5e-12}]
        lappend time $t
        lappend values [expr {0.4 * sin(2.0 * $pi * $frequency * ($t - $delay))}]
    }
    return [list $time $values]
}
lassign [sine 0.5e9 1e-9 12e-9] time values

proc write_wave {path time values} {
    set channel [open $path w]
    foreach t $time v $values {
        puts $channel " $t $v"
    }
    close $channel
}

# band figures
check "overlaps of three rising bands are 8.571 and 7.143 percent" {
    lassign [measure::band_overlaps {1.00 1.05 1.12} {1.14 1.20 1.25}] first second
    expr {abs($first - 8.5714285714) < 1e-8 && abs($second - 7.1428571429) < 1e-8}
}
check "the same bands with the codes in falling order give the same overlaps, reversed" {
    lassign [measure::band_overlaps {1.12 1.05 1.00} {1.25 1.20 1.14}] first second
    expr {abs($first - 7.1428571429) < 1e-8 && abs($second - 8.5714285714) < 1e-8}
}
check "a gap of 0.1 GHz below a band at 1.2 GHz is -8.333 percent" {
    expr {abs([lindex [measure::band_overlaps {1.00 1.20} {1.10 1.30}] 0] + 8.3333333333) < 1e-8}
}
check "the gap does not depend on the order of the bands" {
    expr {abs([lindex [measure::band_overlaps {1.20 1.00} {1.30 1.10}] 0] + 8.3333333333) < 1e-8}
}
check "the range is the lowest and the highest, wherever they sit" {
    expr {[measure::band_range {1.1 0.7 1.6 0.9}] eq {0.7 1.6}}
}
check "gains of 1.00 to 1.02 and 1.02 to 1.00 GHz have opposite signs" {
    lassign [measure::band_gains {1.00e9 1.02e9} {1.02e9 1.00e9} 0.2] rising falling
    expr {abs($rising - 0.02 / 0.2 / 1.01) < 1e-12 && abs($falling + 0.02 / 0.2 / 1.01) < 1e-12}
}
fails "overlaps need as many low ends as high ends" {low ends against} {measure::band_overlaps {1.0 1.1 1.2} {1.1 1.2}}
fails "one band has no overlap" {two bands} {measure::band_overlaps {1.0} {1.1}}
fails "a missing band frequency is refused" {not a number} {measure::band_overlaps {1.0 {}} {1.1 1.2}}
fails "a garbled band frequency is refused" {not a number} {measure::band_range {0.7 1.1x}}
fails "a zero band frequency is refused" {positive} {measure::band_range {0.7 0}}
fails "no band frequencies at all" {no band} {measure::band_range {}}

# band periods from the bank bits
set steps {0.01e-9 0.02e-9 0.04e-9 0.08e-9 0.16e-9}
check "code 31 keeps the top period and code 0 adds every bit" {
    expr {[measure::bank_period 31 1e-9 $steps] == 1e-9 && abs([measure::bank_period 0 1e-9 $steps] - 1.31e-9) < 1e-21}
}
check "code 16 adds bits 0 to 3 and code 15 adds bit 4 alone, so 16 runs faster" {
    expr {abs([measure::bank_period 16 1e-9 $steps] - 1.15e-9) < 1e-21
        && abs([measure::bank_period 15 1e-9 $steps] - 1.16e-9) < 1e-21}
}
check "bit steps given in the other order move the other codes" {
    expr {abs([measure::bank_period 16 1e-9 [lreverse $steps]] - 1.30e-9) < 1e-21}
}
check "a bit that shortens the period is taken as it is" {
    expr {abs([measure::bank_period 30 1e-9 {-0.1e-9 0 0 0 0}] - 0.9e-9) < 1e-21}
}
fails "a code past the bank is refused" {outside} {measure::bank_period 32 1e-9 $steps}
fails "a garbled bit step is refused" {not a number} {measure::bank_period 3 1e-9 {0.01e-9 x 0 0 0}}
fails "no bank bits" {no bank bits} {measure::bank_period 0 1e-9 {}}
fails "a missing top period is refused" {not a number} {measure::bank_period 3 {} $steps}

# run sizing between the window ends
check "the rise of the first and last band, and their mean halfway" {
    expr {[measure::band_rise 0 31 1.20 1.10] == 1.20 && [measure::band_rise 31 31 1.20 1.10] == 1.10
        && abs([measure::band_rise 31 62 1.20 1.10] - 1.15) < 1e-12}
}
check "a rise that grows with the code grows the same way" {
    expr {abs([measure::band_rise 10 40 1.10 1.30] - 1.15) < 1e-12}
}
check "1 GHz rising 15 percent over 0.6 to 1.8 V is 1 GHz, 1.05 GHz and 1.15 GHz at 0.6, 1.0 and 1.8 V" {
    expr {abs([measure::level_frequency 1e9 1.15 0.6 0.6 1.8] - 1e9) < 1
        && abs([measure::level_frequency 1e9 1.15 1.0 0.6 1.8] - 1.05e9) < 1
        && abs([measure::level_frequency 1e9 1.15 1.8 0.6 1.8] - 1.15e9) < 1}
}
check "a frequency falling over the window falls at the high end" {
    expr {abs([measure::level_frequency 2e9 0.5 1.8 0.6 1.8] - 1e9) < 1}
}
fails "window ends in the wrong order are refused" {high end} {measure::level_frequency 1e9 1.15 1.2 1.8 0.6}
fails "a garbled vctrl is refused" {not a number} {measure::level_frequency 1e9 1.15 1.2x 0.6 1.8}
fails "a missing rise is refused" {not a number} {measure::level_frequency 1e9 {} 1.2 0.6 1.8}
fails "a band code past the last is refused" {outside} {measure::band_rise 32 31 1.2 1.1}
fails "a garbled band code is refused" {outside} {measure::band_rise 3a 31 1.2 1.1}
fails "a zero rise is refused" {positive} {measure::band_rise 3 31 0 1.1}

# waves and windows
check "a 0.5 GHz wave written and read back measures 0.5 GHz" {
    set path [file join $scratch half.txt]
    write_wave $path $time $values
    expr {abs([measure::wave_frequency $path 0.5e-9] - 0.5e9) < 1e4}
}
check "eight whole periods after 2 ns of a 2 ns wave need a run to 20 ns" {
    expr {abs([measure::window $time $values 2e-9 8] - 20e-9) < 1e-14}
}
check "a wave twice as fast needs half the window after start" {
    lassign [sine 1e9 0.25e-9 12e-9] fast_time fast_values
    expr {abs([measure::window $fast_time $fast_values 2e-9 8] - 11e-9) < 1e-14}
}
check "too short a run still sizes the window that it needs" {
    set short_time {}
    set short_values {}
    foreach t $time v $values {
        if {$t <= 6.2e-9} {
            lappend short_time $t
            lappend short_values $v
        }
    }
    expr {abs([measure::window $short_time $short_values 2e-9 8] - 20e-9) < 1e-14}
}
fails "a window needs two crossings after start" {too few} {measure::window $time $values 10.5e-9 8}
fails "a flat wave gives no window" {too few} {measure::window $time [lrepeat [llength $time] 0.1] 0.0 8}
fails "too few periods are refused, not measured" {whole periods} {measure::wave_frequency [file join $scratch half.txt] 5.5e-9}
fails "a missing wave file is refused" {no data file} {measure::wave_frequency [file join $cases no_such_wave.txt] 0.0}
fails "a garbled wave is refused" {holds 'nan'} {measure::read_wave [file join $cases garbled.txt] 2}
fails "a wave with a short row is refused" {fields} {wave::read [file join $cases short_row.txt] 2}

# peaks for the forward base-collector voltage
check "the peak after start skips a larger value before it" {
    expr {[measure::peak {0 1 2 3 4} {0.9 0.1 0.3 0.2 0.25} 1] == 0.3}
}
check "the peak is found at the start and at the end" {
    expr {[measure::peak {0 1 2 3} {0.1 0.5 0.2 0.1} 1] == 0.5 && [measure::peak {0 1 2 3} {0.1 0.2 0.3 0.6} 1] == 0.6}
}
check "a negative peak stays negative" {
    expr {[measure::peak {0 1 2} {-0.4 -0.3 -0.5} 0] == -0.3}
}
fails "no points after start" {no points} {measure::peak {0 1 2} {0.1 0.2 0.3} 5}
fails "times and values of different lengths" {times against} {measure::peak {0 1 2} {0.1 0.2} 0}

# base-minus-collector probes from a netlist
set channel [open [file join $cases ring.spice]]
set ring [read $channel]
close $channel
check "every npn13G2 of the cell gets a probe, and no other device" {
    expr {[dict keys [measure::hbt_probes $ring ring {vdd 0 ibias op on} xr]] eq {xqa xqb xqt}}
}
check "internal nodes are named through the instance, base first" {
    expr {[dict get [measure::hbt_probes $ring ring {vdd 0 ibias op on} xr] xqa] eq "v(xr.p2)-v(xr.p1)"}
}
check "ports become the bench's nets, ground stays 0" {
    set probes [measure::hbt_probes $ring ring {vdd 0 ibias op on} xr]
    expr {[dict get $probes xqb] eq "v(xr.n1)-v(op)" && [dict get $probes xqt] eq "v(ibias)-v(xr.e1)"}
}
fails "a cell that is not in the netlist" {no .subckt} {measure::hbt_probes $ring vco {vdd 0 ibias op on} xr}
fails "a bench that wires another number of ports" {5 ports} {measure::hbt_probes $ring ring {vdd 0 ibias op} xr}
fails "a cell without npn13G2" {no npn13G2} {measure::hbt_probes $ring quiet {a b} xo}

# frequency over a fixed number of periods
proc chirp {first second switch stop} {
    set pi [expr {acos(-1)}]
    set time {}
    set values {}
    for {set k 0} {$k * 5e-12 <= $stop + 1e-15} {incr k} {
        set t [expr {$k * 5e-12}]
        if {$t < $switch} {
            set phase [expr {$t / $first}]
        } else {
            set phase [expr {$switch / $first + ($t - $switch) / $second}]
        }
        lappend time $t
        lappend values [expr {0.4 * sin(2.0 * $pi * $phase)}]
    }
    return [list $time $values]
}
check "two periods of the 0.5 GHz wave from 0.5 ns measure 0.5 GHz" {
    expr {abs([measure::band_frequency $time $values 0.5e-9 2] - 0.5e9) < 1e4}
}
check "periods of 2 ns before 8 ns and 1 ns after give 0.5 GHz over two periods and 1 GHz over two later ones" {
    lassign [chirp 2e-9 1e-9 8e-9 14e-9] chirp_time chirp_values
    expr {abs([measure::band_frequency $chirp_time $chirp_values 1e-9 2] - 0.5e9) < 1e4
        && abs([measure::band_frequency $chirp_time $chirp_values 8.5e-9 2] - 1e9) < 1e4}
}
check "the same waves the other way round give 1 GHz first and 0.5 GHz later" {
    lassign [chirp 1e-9 2e-9 4e-9 14e-9] chirp_time chirp_values
    expr {abs([measure::band_frequency $chirp_time $chirp_values 0.5e-9 2] - 1e9) < 1e4
        && abs([measure::band_frequency $chirp_time $chirp_values 4.5e-9 2] - 0.5e9) < 1e4}
}
check "a short first period before start is left out" {
    lassign [chirp 1e-9 2e-9 1e-9 12e-9] chirp_time chirp_values
    expr {abs([measure::band_frequency $chirp_time $chirp_values 1.5e-9 2] - 0.5e9) < 1e4}
}
check "the falling wave is measured from its next rising crossing at the same frequency" {
    set falling {}
    foreach v $values {
        lappend falling [expr {-$v}]
    }
    expr {abs([measure::band_frequency $time $falling 0.5e-9 2] - 0.5e9) < 1e4}
}
check "a falling crossing after start is passed over for the rising one, 1 GHz across a change from 2 to 1 ns" {
    lassign [chirp 2e-9 1e-9 8e-9 14e-9] chirp_time chirp_values
    expr {abs([measure::band_frequency $chirp_time $chirp_values 6.5e-9 2] - 1e9) < 1e4}
}
fails "too few periods after start are refused" {1 whole periods} {measure::band_frequency $time $values 8.5e-9 2}
fails "a flat wave has no periods" {0 whole periods} {measure::band_frequency $time [lrepeat [llength $time] 0.1] 0.0 2}
fails "zero periods are refused" {whole number} {measure::band_frequency $time $values 0.5e-9 0}
fails "a garbled start is refused" {not a number} {measure::band_frequency $time $values 1e-9x 2}

# nets for the .nodeset
check "every net at a transistor terminal, in order of appearance, ports as bench nets and ground left out" {
    expr {[measure::device_nets $ring ring {vdd 0 ib op on} xr] eq {xr.p1 xr.p2 xr.e1 op xr.n1 ib}}
}
check "nets in the skip list are left out" {
    expr {[measure::device_nets $ring ring {vdd 0 ib op on} xr {ib OP}] eq {xr.p1 xr.p2 xr.e1 xr.n1}}
}
check "a port wired to another cell's net takes that net's name" {
    expr {[measure::device_nets $ring other {n5 n6} xo] eq {n5 n6}}
}
fails "a cell without transistors" {no transistor} {measure::device_nets $ring quiet {a b} xo}
fails "a cell missing from the netlist" {no .subckt} {measure::device_nets $ring vco {a b} xo}
fails "a bench that wires too many ports" {2 ports} {measure::device_nets $ring other {a b c} xo}

# operating point as printed by ngspice
check "node voltages are read by lower-case name" {
    set point [measure::operating_point [file join $cases operating.txt]]
    expr {[dict get $point xvco.p1] == 2.1034 && [dict get $point b0] == 1.6317720645e-08 && [dict size $point] == 3}
}
fails "a line without an equals sign is refused" {unreadable line} {measure::operating_point [file join $cases operating_garbled.txt]}
fails "a voltage that is not a number is refused" {not a number} {measure::operating_point [file join $cases operating_nan.txt]}
fails "a missing operating point is refused" {no operating point file} {measure::operating_point [file join $cases no_such_point.txt]}
fails "an empty operating point is refused" {holds no operating point} {measure::operating_point [file join $cases garbled_empty.txt]}

file delete -force $scratch
finish
