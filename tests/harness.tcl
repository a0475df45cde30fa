# tiny self-checking harness: check expects true, fails expects an error
set checks_passed 0
set checks_failed 0

proc check {name script} {
    global checks_passed checks_failed
    if {[catch {uplevel 1 $script} result] || ![string is true -strict $result]} {
        incr checks_failed
        puts "FAIL $name ($result)"
    } else {
        incr checks_passed
        puts "ok   $name"
    }
}

# fails NAME PATTERN SCRIPT: the error text must match PATTERN (a regexp, any case);
# the two-argument form accepts any error and is kept for older tests
proc fails {name args} {
    global checks_passed checks_failed
    if {[llength $args] == 2} {
        lassign $args pattern script
    } elseif {[llength $args] == 1} {
        set pattern ""
        set script [lindex $args 0]
    } else {
        error "fails: use fails NAME PATTERN SCRIPT"
    }
    if {![catch {uplevel 1 $script} result]} {
        incr checks_failed
        puts "FAIL $name (no error)"
    } elseif {$pattern ne "" && ![regexp -nocase -- $pattern $result]} {
        incr checks_failed
        puts "FAIL $name (error '$result' does not match '$pattern')"
    } else {
        incr checks_passed
        puts "ok   $name"
    }
}

proc finish {} {
    global checks_passed checks_failed
    puts "$checks_passed passed, $checks_failed failed"
    exit [expr {$checks_failed > 0}]
}
