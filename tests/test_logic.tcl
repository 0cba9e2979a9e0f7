# totals of the logic bench and the reset test, and the reset test against a register out of reset
set here [file dirname [file normalize [info script]]]
source [file join $here checks.tcl]
source [file join $here .. benches logic.tcl]
set scratch [file join [file dirname $here] build tests logic]
file delete -force $scratch
file mkdir $scratch

proc slurp {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# bench totals
set figures [logic::bench_totals [slurp logic_bench_output.txt]]
check bench_failures {[dict get $figures failures] == 2}
check bench_checks {[dict get $figures checks] == 412}
check bench_failure_lines {[llength [dict get $figures lines]] == 2}
fails bench_no_total {logic::bench_totals [slurp logic_bench_no_total.txt]}
fails bench_garbled {logic::bench_totals [slurp logic_bench_garbled.txt]}
fails bench_lines_disagree {logic::bench_totals "FAIL reset_release: trim 3, search gives 20\nchecks = 5\nfailures = 0\n"}
fails bench_stray_line {logic::bench_totals "checks = 5\nfailures = 0\nwarning: array index out of bounds\n"}
fails bench_total_twice {logic::bench_totals "checks = 5\nfailures = 0\nfailures = 0\n"}
fails bench_empty {logic::bench_totals ""}

# reset totals
set figures [logic::reset_totals [slurp logic_reset_output.txt]]
check reset_unknown {[dict get $figures unknown_outputs] == 2}
fails reset_no_total {logic::reset_totals "UNKNOWN range at 21000 ps\n"}
fails reset_garbled {logic::reset_totals "unknown_outputs = x\n"}

# reset test on a copy with range out of the reset, then on the design
set copy [file join $scratch register_out_of_reset]
file mkdir [file join $copy rtl]
file copy [file join $here .. rtl ennaf_cal.sv] [file join $copy rtl]
check patch_applies {![catch {exec patch -p1 -d $copy -i [file join $here faults cal_register_out_of_reset.patch]}]}
if {[catch {logic::reset_test [file join $copy rtl ennaf_cal.sv] $copy} figures]} {
    puts "reset test on the copy: $figures"
    set figures {unknown_outputs -1}
}
check reset_catches_register {[dict get $figures unknown_outputs] > 0}

set design [file join $scratch design]
file mkdir $design
if {[catch {logic::reset_test [file join $here .. rtl ennaf_cal.sv] $design} figures]} {
    puts "reset test on the design: $figures"
    set figures {unknown_outputs -1}
}
check reset_design_known {[dict get $figures unknown_outputs] == 0}

# a copy that does not compile gives no figure
set broken [file join $scratch broken]
file mkdir $broken
set channel [open [file join $broken ennaf_cal.sv] w]
puts $channel "module ennaf_cal (input logic sample"
close $channel
fails reset_compile_error {logic::reset_test [file join $broken ennaf_cal.sv] $broken}

totals
