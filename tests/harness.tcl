# tiny self-checking harness: check expects true, fails expects an error
set passed 0
set failed 0

proc check {name script} {
    global passed failed
    if {[catch {uplevel 1 $script} result] || !$result} {
        incr failed
        puts "FAIL $name ($result)"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc fails {name script} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name (no error)"
    }
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
