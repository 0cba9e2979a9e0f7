# counters and checks shared by the Tcl test suites
set passed 0
set failed 0
set cases [file join [file dirname [info script]] cases]

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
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
