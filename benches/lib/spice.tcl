# running ngspice from a command bench
package require Tcl 8.6
namespace eval spice {
    variable folder ""
    variable seconds 0.0
}

# start-up file beside the decks: one thread, the kit's compiled models, any extra models
proc spice::init {folder_name {extra_osdi {}}} {
    variable folder
    set folder $folder_name
    file mkdir $folder
    if {![info exists ::env(PDK_ROOT)]} {
        error "spice: PDK_ROOT is not set"
    }
    set osdi_folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        set path [file join $osdi_folder $model.osdi]
        if {![file exists $path]} {
            error "spice: missing kit model $path"
        }
        lappend lines "osdi $path"
    }
    foreach path $extra_osdi {
        if {![file exists $path]} {
            error "spice: missing compiled model $path"
        }
        lappend lines "osdi [file normalize $path]"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# ngspice on a deck already written in folder: exit status, message and seconds
proc spice::launch {folder name} {
    set start [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    return [list $status $message [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# run one deck; a failed run, a failed measure or a solver stop is an error
proc spice::run {name text} {
    variable folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    lassign [spice::launch $folder $name] status message seconds
    set spice::seconds [expr {$spice::seconds + $seconds}]
    if {![file exists $log]} {
        error "spice: $name left no log"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel

    # a deck's own stop condition pauses the run with the words of an interruption
    regsub -all -line {^\s*\d+\s*: condition met: stop .*\n(doAnalyses: .*\n)?\s*(tran )?simulation interrupted\s*$} $output "" output
    foreach pattern {
        {timestep too small}
        {transient op failed}
        {simulation interrupted}
        {\merror\M}
        {failed!}
        {no such vector}
        {is not available}
    } {
        if {[regexp -nocase -line -- "^.*$pattern.*\$" $output hit]} {
            error "spice: $name: [string trim $hit] (see $log)"
        }
    }
    if {$status} {
        error "spice: $name failed: $message (see $log)"
    }
    return $seconds
}

# a command bench's environment: every name set, files readable
proc spice::require {names} {
    foreach name $names {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
        if {[string match *_HEADER $name] || [string match *_NETLIST $name]} {
            if {![file readable $::env($name)]} {
                error "$name names no readable file: $::env($name)"
            }
        }
    }
}

# ngspice runs a bench may have going at once of its own. make test runs signoff with one bench
# for each core that is not an extra lane, so a bench runs one deck at a time unless SPICE_LANES
# allows more for a run by hand.
proc spice::lanes {} {
    if {![info exists ::env(SPICE_LANES)]} {
        return 1
    }
    set lanes $::env(SPICE_LANES)
    if {![string is integer -strict $lanes] || $lanes < 1} {
        error "spice: SPICE_LANES is '$lanes', not a count"
    }
    return $lanes
}

# Extra lanes shared by every bench of a sign-off run: SPICE_POOL names a folder whose file
# count holds how many, and a lane is taken by creating lane.K there with the taker's process id.
# make test starts signoff with that many fewer benches than cores, so a bench that takes one
# still leaves no more ngspice runs than cores. A lane whose process has died is free again.
proc spice::take_lane {} {
    if {![info exists ::env(SPICE_POOL)]} {
        return ""
    }
    set pool $::env(SPICE_POOL)
    set file [file join $pool count]
    if {![file readable $file]} {
        error "spice: the lane pool $pool has no count"
    }
    set channel [open $file]
    set count [string trim [read $channel]]
    close $channel
    if {![string is integer -strict $count] || $count < 0} {
        error "spice: the lane pool's count is '$count', not a count"
    }
    for {set k 0} {$k < $count} {incr k} {
        set lane [file join $pool lane.$k]
        for {set try 0} {$try < 2} {incr try} {
            if {![catch {open $lane {WRONLY CREAT EXCL}} channel]} {
                puts $channel [pid]
                close $channel
                return $lane
            }
            if {[catch {open $lane} channel]} break
            set holder [string trim [read $channel]]
            close $channel
            if {$holder eq "" || ([string is integer -strict $holder] && [file exists /proc/$holder])} break
            file delete $lane
        }
    }
    return ""
}

proc spice::give_lane {lane} {
    if {$lane ne ""} {
        file delete $lane
    }
}

# this process's processor time with that of every child it has waited for, in minutes
proc spice::processor_minutes {} {
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    if {![regexp {\)\s+(.*)$} $stat -> fields]} {
        error "spice: /proc/self/stat is garbled"
    }
    set ticks [lrange $fields 11 14]
    if {[llength $ticks] != 4} {
        error "spice: /proc/self/stat is short"
    }
    foreach count $ticks {
        if {![string is integer -strict $count]} {
            error "spice: /proc/self/stat holds '$count' where a tick count belongs"
        }
    }
    # utime, stime, cutime and cstime, in the 100 ticks a second of Linux's user interface
    return [expr {[tcl::mathop::+ {*}$ticks] / 6000.0}]
}

proc spice::report_processor_time {} {
    puts "processor_min = [format %.2f [spice::processor_minutes]]"
}

proc spice::path {name} {
    variable folder
    return [file join $folder $name]
}

package provide spice 1.0
