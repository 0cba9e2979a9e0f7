# cutoff, attenuation, fit error and calibration length from the step bench
source [file join [file dirname [info script]] ennaf_meas.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set path [expr {$argc > 0 ? [lindex $argv 0] : [file join $folder step.txt]}]
set records [expr {$argc > 1 ? [lindex $argv 1] : $ennaf::step_samples}]
set table [ennaf::read_table $path]
set times [ennaf::column $table time]
set sample [ennaf::column $table sample]

set rises [ennaf::rising_edges $times $sample]
set reset_release [lindex [ennaf::rising_edges $times [ennaf::column $table rst_source]] 0]
set done [lindex [ennaf::rising_edges $times [ennaf::column $table done_d]] 0]
if {$reset_release eq {} || $done eq {}} {
    ennaf::fail "reset release or done not found"
}

# sample clocks from the release of reset to done
set clocks 0
foreach edge $rises {
    if {$edge > $reset_release && $edge <= $done} {
        incr clocks
    }
}

# out after each share into ci3, read in the next phase 1
set reads [ennaf::step_reads $table $records]
set step [dict get $reads step]
set rate [dict get $reads rate]
set figures [ennaf::extended_step_figures $step $rate]
set codes [concat 0 [lrepeat $records 1023]]
set fit [ennaf::fit_three_pole $codes $step 0]

set trim [dict get $reads trim]

puts [format "cal_samples = %d" $clocks]
puts [format "cutoff_khz = %.3f" [expr {[dict get $figures cutoff_hz] / 1e3}]]
puts [format "atten_db = %.3f" [dict get $figures atten_db]]
puts [format "error_lsb = %.4f" [dict get $fit error_lsb]]
puts [format "trim_code = %d" $trim]
puts [format "pole = %.5f" [dict get $fit pole]]
puts [format "sample_rate_mhz = %.4f" [expr {$rate / 1e6}]]
