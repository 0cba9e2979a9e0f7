# counters and checks shared by the Tcl test suites
set passed 0
set failed 0
set missed 0
set cases [file join [file dirname [info script]] cases]

# Cases that fail and stay in the suite. Each is printed as a miss and counted apart, so it does
# not fail the suite, and it is printed again if it starts to pass.
set listed_misses {}

proc check {name condition} {
    global passed failed missed listed_misses
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        if {$name in $listed_misses} {
            puts "NOTE listed miss $name passes"
        }
    } elseif {$name in $listed_misses} {
        incr missed
        puts "MISS $name (listed): $condition"
    } else {
        incr failed
        puts "FAIL $name: $condition"
    }
}

proc fails {name script} {
    global passed failed
    if {[catch {uplevel 1 $script}]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: no error"
    }
}

proc totals {} {
    global passed failed missed
    if {$missed > 0} {
        puts "$missed listed misses"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
