#!/usr/bin/env tclsh
# run a plain bench deck outside the sign-off tool: tclsh tools/deck.tcl DECK [CORNER]
# the deck's own kit and cell includes give way to a corner header and the project's cells
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]
set deck [lindex $argv 0]
set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tt"}]
set header [file join $root build dev $corner.header]
if {![file exists $header]} {
    error "deck: no header $header (make headers)"
}
set channel [open $deck]
set lines [split [read $channel] \n]
close $channel

# ngspice does not expand variables in paths, so the kit's place is written in here
if {![info exists env(PDK_ROOT)]} {
    error "deck: PDK_ROOT is not set"
}
set body {}
foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^\s*\.lib\s} $line]} continue
    if {[regexp -nocase {^\s*\.include\s+(\S*ip/\S+\.spice|\$SIGNOFF_HEADER)} $line]} continue
    lappend body [string map [list {${PDK_ROOT}} $env(PDK_ROOT) {$PDK_ROOT} $env(PDK_ROOT)] $line]
}
set cells {}
foreach file [lsort [glob [file join $root ip *.spice]]] {
    if {[file tail $file] ne "pll_top.spice"} {
        lappend cells ".include $file"
    }
}
set name [file rootname [file tail $deck]]
set folder [file join $root build decks $name $corner]
spice::init $folder
set text [join [list [lindex $lines 0] ".include $header" {*}$cells {*}$body] \n]
set seconds [spice::run $name $text]
set channel [open [spice::path $name.log]]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*\S+\s+=\s+\S+} $line]} {
        puts [string trim $line]
    }
}
close $channel
puts "# $name at $corner, $seconds s, log in [spice::path $name.log]"
