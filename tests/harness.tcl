# tiny self-checking harness: check expects true, fails expects an error
set checks_passed 0
set checks_failed 0

proc check {name script} {
    global checks_passed checks_failed
    if {[catch {uplevel 1 $script} result] || !$result} {
        incr checks_failed
        puts "FAIL $name ($result)"
    } else {
        incr checks_passed
        puts "ok   $name"
    }
}

proc fails {name script} {
    global checks_passed checks_failed
    if {[catch {uplevel 1 $script} result]} {
        incr checks_passed
        puts "ok   $name"
    } else {
        incr checks_failed
        puts "FAIL $name (no error)"
    }
}

proc finish {} {
    global checks_passed checks_failed
    puts "$checks_passed passed, $checks_failed failed"
    exit [expr {$checks_failed > 0}]
}
