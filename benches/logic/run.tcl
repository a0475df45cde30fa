#!/usr/bin/env tclsh
# usage: tclsh benches/logic/run.tcl [WORK_DIRECTORY]
namespace eval logic {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
    variable run_seconds 600
}

# the bench's summary: every case line, then missed, cases and failures exactly once
proc logic::bench_summary {text} {
    set passes 0
    set misses 0
    set cases ""
    set failures ""
    set finished 0
    foreach line [split $text "\n"] {
        if {[regexp {^case (\S+): (pass|miss)( \(\d+ checks\))?$} $line -> name verdict]} {
            if {$verdict eq "pass"} {
                incr passes
            } else {
                incr misses
            }
        } elseif {[regexp {^case } $line]} {
            error "unparsed case line \"$line\""
        } elseif {[regexp {^cases = (\d+)$} $line -> value]} {
            if {$cases ne ""} {
                error "cases printed twice"
            }
            set cases $value
        } elseif {[regexp {^failures = (\d+)$} $line -> value]} {
            if {$failures ne ""} {
                error "failures printed twice"
            }
            set failures $value
        } elseif {[regexp {^(cases|failures) =} $line]} {
            error "unparsed summary line \"$line\""
        } elseif {[regexp {\$finish called} $line]} {
            set finished 1
        }
    }
    if {$cases eq "" || $failures eq ""} {
        error "the bench printed no summary"
    }
    if {!$finished} {
        error "the bench did not reach its end"
    }
    if {$passes + $misses != $cases} {
        error "$cases cases counted but [expr {$passes + $misses}] case lines"
    }
    if {$cases == 0} {
        error "the bench ran no case"
    }
    if {($misses > 0) != ($failures > 0)} {
        error "$misses missed cases against $failures failures"
    }
    return [list $failures $cases]
}

proc logic::reset_summary {text} {
    set unknown ""
    set finished 0
    foreach line [split $text "\n"] {
        if {[regexp {^unknown_after_reset = (\d+)$} $line -> value]} {
            if {$unknown ne ""} {
                error "unknown_after_reset printed twice"
            }
            set unknown $value
        } elseif {[regexp {^unknown_after_reset} $line]} {
            error "unparsed line \"$line\""
        } elseif {[regexp {\$finish called} $line]} {
            set finished 1
        }
    }
    if {$unknown eq "" || !$finished} {
        error "the reset test printed no result"
    }
    return $unknown
}

proc logic::require {tools} {
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
}

# compile and run one testbench, returning its log
proc logic::simulate {work name top sources} {
    variable root
    variable run_seconds
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    file delete -force $image $log
    if {[catch {exec iverilog -g2012 -I [file join $root rtl] -I [file join $root benches logic] \
            -s $top -o $image {*}$sources 2>@1} message]} {
        error "$name does not compile: $message"
    }
    set status [catch {exec timeout $run_seconds vvp -n $image > $log 2>@1} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        error "$name did not finish: $message"
    }
    return $text
}

proc logic::main {arguments} {
    variable root
    variable here
    global env
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/logic/run.tcl \[WORK_DIRECTORY\]"
    }
    if {[llength $arguments] == 1} {
        set work [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $root build logic]
    }
    file mkdir $work
    logic::require {iverilog vvp timeout}

    set design [file join $root rtl pll_ctrl.sv]
    set start [clock milliseconds]
    lassign [logic::bench_summary [logic::simulate $work bench pll_ctrl_tb \
        [list $design [file join $here loop_model.sv] [file join $here pll_ctrl_tb.sv]]]] failures cases
    set unknown [logic::reset_summary [logic::simulate $work reset reset_tb \
        [list $design [file join $here reset_tb.sv]]]]

    puts "failures = $failures"
    puts "cases = $cases"
    puts "unknown_after_reset = $unknown"
    puts "logic bench seconds: [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib spice.tcl]
    if {[catch {logic::main $argv} message]} {
        puts stderr "logic: $message"
        spice::report_processor_time
        exit 1
    }
    spice::report_processor_time
}
