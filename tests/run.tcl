# every test of the project; the totals close the output
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build tests]

set suites [list \
    [list tclsh [file join $here test_meas.tcl]] \
    [list tclsh [file join $here test_layout.tcl]] \
    [list tclsh [file join $here test_logic.tcl]] \
    [list tclsh [file join $here test_flow.tcl]] \
    [list tclsh [file join $here test_model.tcl]] \
    [list tclsh [file join $here test_plots.tcl]] \
    [list sh -c "iverilog -g2012 -o build/tests/test_cal.vvp tests/test_cal.sv rtl/ennaf_cal.sv && vvp -n build/tests/test_cal.vvp"]]

set passed 0
set failed 0
set missed 0
cd $root
foreach suite $suites {
    set status [catch {exec {*}$suite 2>@1} output]
    puts $output
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> good bad]} {
        puts "FAIL suite gave no totals: $suite"
        incr failed
        continue
    }
    if {[regexp -line {^(\d+) listed misses$} $output -> listed]} {
        incr missed $listed
    }
    incr passed $good
    incr failed $bad
    if {$status && $bad == 0} {
        puts "FAIL suite exited with an error: $suite"
        incr failed
    }
}
if {$missed > 0} {
    puts "$missed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
