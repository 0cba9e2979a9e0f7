# measurement code against signals with known answers
source [file join [file dirname [info script]] .. meas ennaf_meas.tcl]

source [file join [file dirname [info script]] checks.tcl]
set scratch [file join [pwd] build tests]
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc ideal_cutoff {pole rate} {
    set cosine [expr {(1.0 + $pole * $pole - (1.0 - $pole) ** 2 * 2.0 ** (1.0 / 3.0)) / (2.0 * $pole)}]
    expr {acos($cosine) / (2.0 * acos(-1.0)) * $rate}
}

proc step_response {pole count {low 0.2} {high 1.0}} {
    set response [list $low]
    foreach y [ennaf::three_pole $pole [lrepeat $count 1.0]] {
        lappend response [expr {$low + ($high - $low) * $y}]
    }
    return $response
}

# cutoff and attenuation
set figures [ennaf::step_figures [step_response [expr {8.0 / 9.0}] 128] 25e6]
check cutoff_ratio8 {[near [dict get $figures cutoff_hz] 239.1e3 0.3e3]}
check atten_ratio8 {[near [dict get $figures atten_db] 42.65 0.1]}
set figures [ennaf::step_figures [step_response 0.8 128] 25e6]
check cutoff_ratio4 {[near [dict get $figures cutoff_hz] [ideal_cutoff 0.8 25e6] 0.5e3]}
set figures [ennaf::step_figures [step_response [expr {16.0 / 17.0}] 400] 25e6]
check cutoff_ratio16 {[near [dict get $figures cutoff_hz] [ideal_cutoff [expr {16.0 / 17.0}] 25e6] 0.3e3]}
set figures [ennaf::step_figures [step_response [expr {8.0 / 9.0}] 128] 12.5e6]
check cutoff_scales_with_rate {[near [dict get $figures cutoff_hz] 119.55e3 0.2e3]}
fails falling_step {ennaf::step_figures [step_response [expr {8.0 / 9.0}] 128 1.0 0.2] 25e6}
fails short_step {ennaf::step_figures {0.2 0.5 0.8} 25e6}

# fit against the three-pole recursion, worst error in both orders
set codes {}
for {set n 0} {$n < 160} {incr n} {
    lappend codes [expr {round(511.5 + 500.0 * sin(0.07 * $n))}]
}
set clean [lmap y [ennaf::three_pole 0.9 $codes 300.0] {expr {0.15 + 0.0007 * $y}}]
set fit [ennaf::fit_three_pole $codes $clean]
check fit_pole {[near [dict get $fit pole] 0.9 1e-6]}
check fit_gain {[near [dict get $fit gain] 0.0007 1e-9]}
check fit_clean {[dict get $fit error_lsb] < 0.01}
foreach {first second} {2.0 -3.0 -3.0 2.0} {
    set noisy $clean
    lset noisy 40 [expr {[lindex $noisy 40] + $first * 0.0007}]
    lset noisy 120 [expr {[lindex $noisy 120] + $second * 0.0007}]
    set fit [ennaf::fit_three_pole $codes $noisy]
    check "fit_worst_$first" {[near [dict get $fit error_lsb] 3.0 0.2]}
}
set inverted [lmap y $clean {expr {1.2 - $y}}]
fails fit_negative_gain {ennaf::fit_three_pole $codes $inverted}
fails fit_unequal_records {ennaf::fit_three_pole [lrange $codes 0 end-1] $clean}
set step [step_response [expr {8.0 / 9.0}] 128]
set fit [ennaf::fit_three_pole [concat 0 [lrepeat 128 1023]] $step 0]
check fit_step_pole {[near [dict get $fit pole] [expr {8.0 / 9.0}] 1e-6]}
check fit_step_lsb {[near [dict get $fit gain] [expr {0.8 / 1023}] 1e-9]}

# DNL, worst of two errors in both orders
proc levels {errors} {
    set result {}
    foreach code {0 1 2 3 4 7 8 15 16 1023} {
        lappend result $code [expr {0.264 + 0.0007 * $code}]
    }
    for {set k 1} {$k < 32} {incr k} {
        foreach code [list [expr {32 * $k - 1}] [expr {32 * $k}]] {
            set error [expr {[dict exists $errors $code] ? [dict get $errors $code] : 0.0}]
            lappend result $code [expr {0.264 + 0.0007 * ($code + $error)}]
        }
    }
    return $result
}
set transitions {1 2 4 8 16}
for {set k 1} {$k < 32} {incr k} {
    lappend transitions [expr {32 * $k}]
}
set result [ennaf::dnl [levels {}] $transitions]
check dnl_ideal {[dict get $result dnl_lsb] < 1e-6}
foreach {first second} {0.3 -0.6 -0.6 0.3} {
    set result [ennaf::dnl [levels [list 512 $first 800 $second]] $transitions]
    check "dnl_worst_$first" {[near [dict get $result dnl_lsb] 0.6 0.01]}
    check "dnl_code_$first" {[dict get $result code] == ($first < 0 ? 512 : 800)}
}
set result [ennaf::dnl [levels {512 0.5}] $transitions]
check dnl_sign {[near [dict get $result signed] 0.5 0.01]}
set falling {}
foreach {code level} [levels {}] {
    lappend falling $code [expr {1.2 - $level}]
}
fails dnl_falling {ennaf::dnl $falling $transitions}
fails dnl_no_full_scale {ennaf::dnl [lrange [levels {}] 0 17] $transitions}
fails dnl_missing_partner {ennaf::dnl [levels {}] {1 2 4 8 16 32 100}}

# kT/C noise: the four events at Ci/Cs = 4 and 27 C
set noise [ennaf::share_noise 0.8 1e-12 27 10e6 25e6 0.4]
check noise_total {[near [dict get $noise noise_dbc_hz] -159.0 0.1]}
check noise_share3 {[near [dict get $noise parts share3] -161.5 0.1]}
check noise_share2 {[near [dict get $noise parts share2] -162.5 0.1]}
check noise_ci {[near [dict get $noise ci] 4e-12 1e-15]}
set hot [ennaf::share_noise 0.8 1e-12 85 10e6 25e6 0.4]
check noise_temperature {[near [expr {[dict get $hot noise_dbc_hz] - [dict get $noise noise_dbc_hz]}] 0.774 0.01]}
set half [ennaf::share_noise 0.8 0.5e-12 27 10e6 25e6 0.4]
check noise_capacitance {[near [expr {[dict get $half noise_dbc_hz] - [dict get $noise noise_dbc_hz]}] 3.01 0.02]}
fails noise_bad_pole {ennaf::share_noise 1.2 1e-12 27 10e6 25e6 0.4}

# noise script on capacitance tables: Cs 1 pF, Ci 4 pF in two banks and 4.4 pF in the other
set noise_script [file join [file dirname [info script]] .. meas noise.tcl]
proc noise_figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return nan
    }
    return $value
}
set env(SIGNOFF_TEMP) 27
foreach table {noise_capacitance.txt noise_capacitance_swapped.txt} {
    set output [exec tclsh $noise_script [file join $cases $table]]
    check "noise_script_total_$table" {[near [noise_figure $output noise_dbc_hz] -158.96 0.02]}
    check "noise_script_pole_$table" {[near [noise_figure $output pole] 0.8 1e-5]}
    check "noise_script_ci_$table" {[near [noise_figure $output ci_pf] 4.0 1e-4]}
}
set output [exec tclsh $noise_script [file join $cases noise_capacitance.txt]]
check noise_script_cs {[near [noise_figure $output cs_pf] 1.0 1e-4]}
check noise_script_share3 {[near [noise_figure $output noise_share3_dbc_hz] -161.51 0.02]}
set env(SIGNOFF_TEMP) 85
set output [exec tclsh $noise_script [file join $cases noise_capacitance.txt]]
check noise_script_temperature {[near [noise_figure $output noise_dbc_hz] -158.18 0.02]}
set env(SIGNOFF_TEMP) 27
foreach table {noise_missing_ci3.txt noise_garbled.txt noise_reset_on.txt noise_picofarads.txt no_such_table.txt} {
    fails "noise_script_$table" {exec tclsh $noise_script [file join $cases $table]}
}
unset env(SIGNOFF_TEMP)
fails noise_script_no_temperature {exec tclsh $noise_script [file join $cases noise_capacitance.txt]}

# edges and interpolation
set times {}
set wave {}
for {set n 0} {$n <= 400} {incr n} {
    lappend times [expr {$n * 1e-9}]
    lappend wave [expr {($n % 40) >= 20 ? 1.2 : 0.0}]
}
set rises [ennaf::rising_edges $times $wave]
check edges_count {[llength $rises] == 10}
check edges_first {[near [lindex $rises 0] 19.5e-9 1e-12]}
set falls [ennaf::rising_edges $times [lmap v $wave {expr {-$v}}]]
check edges_falling {[near [lindex $falls 0] 39.5e-9 1e-12]}
check interpolation {[near [lindex [ennaf::values_at {0 1 2} {0.0 1.0 4.0} {0.5 1.5}] 1] 2.5 1e-12]}
fails interpolation_outside {ennaf::values_at {0 1 2} {0.0 1.0 4.0} {3.0}}

# tables written by ngspice
fails table_missing {ennaf::read_table [file join $cases no_such_table.txt]}
fails table_garbled {ennaf::read_table [file join $cases garbled_table.txt]}
fails table_short_row {ennaf::read_table [file join $cases short_row_table.txt]}
fails table_empty {ennaf::read_table [file join $cases empty_table.txt]}
fails table_column {ennaf::column [dict create time {0 1}] out}

# step bench script on a synthetic record: reset release, 127 clocks of calibration, then the step
set path [file join $scratch step.txt]
set channel [open $path w]
puts $channel "time v(sample) v(out) v(done_d) v(rst_source) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(compare) v(decision)"
set pole [expr {8.0 / 9.0}]
set response [step_response $pole 200]
set done_time [expr {1000e-9 + 129 * 40e-9 + 5e-9}]
for {set n 0} {$n <= 13000} {incr n} {
    set t [expr {$n * 1e-9}]
    set sample [expr {($n % 40) >= 20 ? 1.2 : 0.0}]
    # no clock while the supply ramps, but for one stray pulse
    if {$n < 300} {set sample [expr {($n >= 100 && $n < 103) ? 1.2 : 0.0}]}
    # out moves 20 ns ahead of each read, the first read being 6201.5 ns
    set shares [expr {max(0, int(floor(($t - 6181.5e-9) / 40e-9)))}]
    set out [lindex $response [expr {min($shares, 200)}]]
    puts $channel [format "%.4e %g %.7f %g %g 0 1.2 1.2 0 1.2 0 0" $t $sample $out \
        [expr {$t > $done_time ? 1.2 : 0.0}] [expr {$t > 990e-9 ? 1.2 : 0.0}]]
}
close $channel
set output [exec tclsh [file join [file dirname [info script]] .. meas step.tcl] $path]
regexp {cutoff_khz = (\S+)} $output -> cutoff
regexp {cal_samples = (\S+)} $output -> clocks
regexp {trim_code = (\S+)} $output -> trim
regexp {error_lsb = (\S+)} $output -> error
check step_script_cutoff {[near $cutoff 239.1 0.3]}
check step_script_clocks {$clocks == 129}
check step_script_trim {$trim == 22}
check step_script_error {$error < 0.05}
fails step_script_garbled {exec tclsh [file join [file dirname [info script]] .. meas step.tcl] [file join $cases garbled_table.txt]}

# dnl bench script on a synthetic record: the mode-1 codes, one every 20 ns, with 512 set
# 0.3 LSB high and 256 set 0.6 LSB low
set codes {}
for {set k 1} {$k < 32} {incr k} {
    lappend codes [expr {32 * $k - 1}] [expr {32 * $k}]
}
lappend codes 0 1023 1 2 3 4 7 8 15 16
set path [file join $scratch dnl.txt]
set log [file join $scratch dnl_codes.txt]
set channel [open $log w]
puts $channel "time_ns code cireset"
set index 0
foreach code $codes {
    puts $channel [format "%.3f %d 0" [expr {312.0 + 20.0 * $index}] $code]
    incr index
}
close $channel
set channel [open $path w]
puts $channel "time v(sample) v(bus)"
for {set n 0} {$n <= 1800} {incr n} {
    set index [expr {int(floor(($n - 320) / 20.0))}]
    set level 0.2
    if {$index >= 0 && $index < [llength $codes]} {
        set code [lindex $codes $index]
        set error [expr {$code == 512 ? 0.3 : ($code == 256 ? -0.6 : 0.0)}]
        set level [expr {0.264 + 0.0007 * ($code + $error)}]
    }
    puts $channel [format "%.4e %g %.7f" [expr {$n * 1e-9}] [expr {($n % 20) >= 12 ? 1.2 : 0.0}] $level]
}
close $channel
set dnl_script [file join [file dirname [info script]] .. meas dnl.tcl]
set output [exec tclsh $dnl_script $path $log]
regexp {dnl_lsb = ([-0-9.e]+)} $output -> worst
regexp {dnl_worst_code = (\d+)} $output -> worst_code
regexp {dnl_msb_mean_lsb = ([-0-9.e]+)} $output -> mean
check dnl_script_worst {[near $worst 0.6 0.002]}
check dnl_script_code {$worst_code == 256}
check dnl_script_mean {[near $mean [expr {-0.3 / 31}] 0.0005]}
fails dnl_script_garbled {exec tclsh $dnl_script [file join $cases garbled_table.txt] $log}
fails dnl_script_no_codes {exec tclsh $dnl_script $path [file join $cases no_such_table.txt]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
