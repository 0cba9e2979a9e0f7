# measurement code against signals with known answers
source [file join [file dirname [info script]] .. meas ennaf_meas.tcl]

source [file join [file dirname [info script]] checks.tcl]
set scratch [file join [pwd] build tests]
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc fails_saying {name pattern script} {
    global passed failed
    if {[catch {uplevel 1 $script} message] && [string match -nocase $pattern $message]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: no error matching '$pattern'"
    }
}

proc ideal_cutoff {pole rate} {
    set cosine [expr {(1.0 + $pole * $pole - (1.0 - $pole) ** 2 * 2.0 ** (1.0 / 3.0)) / (2.0 * $pole)}]
    expr {acos($cosine) / (2.0 * acos(-1.0)) * $rate}
}

# 10 kHz against 2.4 MHz for three equal poles
proc ideal_attenuation {pole rate} {
    set levels {}
    foreach frequency {10e3 2.4e6} {
        set omega [expr {2.0 * acos(-1.0) * $frequency / $rate}]
        lappend levels [expr {60.0 * log10(hypot(1.0 - $pole * cos($omega), $pole * sin($omega)))}]
    }
    expr {[lindex $levels 1] - [lindex $levels 0]}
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

# short records continued by the fitted step, about five and a half time constants each
set pole [expr {8.0 / 9.0}]
set figures [ennaf::step_figures [step_response $pole 48] 25e6]
check truncated_reads_high {[dict get $figures cutoff_hz] > 1.2 * [ideal_cutoff $pole 25e6]}
foreach {pole count} [list 0.8 32 [expr {8.0 / 9.0}] 48 [expr {16.0 / 17.0}] 96] {
    set figures [ennaf::extended_step_figures [step_response $pole $count] 25e6]
    set cutoff [ideal_cutoff $pole 25e6]
    check "extended_cutoff_$count" {[near [dict get $figures cutoff_hz] $cutoff [expr {2e-4 * $cutoff}]]}
    check "extended_atten_$count" {[near [dict get $figures atten_db] [ideal_attenuation $pole 25e6] 0.05]}
}

set pole [expr {8.0 / 9.0}]

# unequal poles (ci3 the larger): the tail fitted to the second half of 72 samples reads the
# cutoff of the long record within 0.005%, where a fit over the whole rise reads it 0.012% high
proc unequal_step {pole third count} {
    lassign {0.2 0.2 0.2} v1 v2 v3
    set response [list 0.2]
    for {set n 0} {$n < $count} {incr n} {
        set v1 [expr {$pole * $v1 + (1.0 - $pole) * 1.0}]
        set v2 [expr {$pole * $v2 + (1.0 - $pole) * $v1}]
        set v3 [expr {$third * $v3 + (1.0 - $third) * $v2}]
        lappend response $v3
    }
    return $response
}
set long [ennaf::step_figures [unequal_step 0.885 0.892 1000] 25e6]
set short [ennaf::extended_step_figures [unequal_step 0.885 0.892 72] 25e6]
check extended_unequal_poles {[near [dict get $short cutoff_hz] [dict get $long cutoff_hz] \
    [expr {1e-4 * [dict get $long cutoff_hz]}]]}

# fit over the samples from first on, the recursion run from the start
set step [step_response [expr {8.0 / 9.0}] 72]
set fit [ennaf::fit_three_pole [concat 0 [lrepeat 72 1023]] $step 0 0.5 0.995 36]
check fit_window_pole {[near [dict get $fit pole] [expr {8.0 / 9.0}] 1e-6]}
fails fit_window_too_late {ennaf::fit_three_pole [concat 0 [lrepeat 72 1023]] $step 0 0.5 0.995 70}

# the tail of a known step, the record itself left as it was and joined without a step
set short [step_response $pole 48]
set long [step_response $pole 1023]
set extended [ennaf::extend_step $short]
set worst 0.0
foreach value $extended expected $long {
    set worst [expr {max($worst, abs($value - $expected))}]
}
check extend_length {[llength $extended] == 1024}
check extend_tail {$worst < 1e-9}
check extend_given_length {[llength [ennaf::extend_step $short 200]] == 200}
check extend_long_record {[ennaf::extend_step $long 512] eq $long}
set bumped $short
lset bumped 20 [expr {[lindex $bumped 20] + 3e-3}]
lset bumped end [expr {[lindex $bumped end] + 2e-3}]
set extended [ennaf::extend_step $bumped]
check extend_keeps_record {[lrange $extended 0 48] eq $bumped}
check extend_join {[near [expr {[lindex $extended 49] - [lindex $extended 48]}] \
    [expr {[lindex $long 49] - [lindex $long 48]}] 0.3e-3]}
fails_saying extend_short {*too short*} {ennaf::extend_step [lrange $short 0 14]}
fails_saying extend_falling {*does not rise*} {ennaf::extend_step [step_response $pole 48 1.0 0.2]}
fails_saying extend_garbled {*0.6x*} {ennaf::extend_step [lreplace $short 30 30 0.6x]}
fails_saying extend_not_a_number {*NaN*} {ennaf::extend_step [lreplace $short 30 30 NaN]}
fails_saying extend_fast_pole {*bound*} {ennaf::extend_step [step_response 0.3 48]}
fails_saying extend_slow_pole {*bound*} {ennaf::extend_step [step_response 0.999 48]}
fails_saying extend_unsettled {*not settled*} {ennaf::extend_step [step_response 0.99 96]}

# A 2 LSB ripple at 2.4 MHz, decaying with a time constant of 25 samples, on the step at a = 8/9.
# At every phase the read of 48 samples must fall on the same side of the 38 dB limit as a
# long record of the same signal, which the fitted pole alone (42.6 dB) would not.
proc rippled_step {count phase} {
    set lsb [expr {0.8 / 1023}]
    set omega [expr {2.0 * acos(-1.0) * 2.4e6 / 25e6}]
    set n -1
    lmap value [step_response [expr {8.0 / 9.0}] $count] {
        incr n
        expr {$n == 0 ? $value : $value + 2.0 * $lsb * exp(-$n / 25.0) * sin($omega * $n + $phase)}
    }
}
# At 270 degrees the long record reads 37.6 dB, and the ripple left at the end of the record
# (about 0.1 LSB) is not in the fitted tail, so the short read gives 38.0 dB.
lappend listed_misses ripple_270
set below 0
foreach degrees {0 45 90 135 180 225 270 315} {
    set phase [expr {$degrees * acos(-1.0) / 180.0}]
    set long [dict get [ennaf::step_figures [rippled_step 400 $phase] 25e6] atten_db]
    set short [dict get [ennaf::extended_step_figures [rippled_step $ennaf::step_samples $phase] 25e6] atten_db]
    incr below [expr {$long < 38.0}]
    check "ripple_$degrees" [format {(%.2f < 38.0) == (%.2f < 38.0)} $short $long]
}
check ripple_below_limit {$below >= 2}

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
fails fit_constant_codes {ennaf::fit_three_pole [lrepeat 64 700] [lrepeat 64 0.6]}
set line [ennaf::least_squares {{1 1 1} {0 1 2}} {1 3 5}]
check least_squares_line {[near [lindex $line 0] 1.0 1e-12] && [near [lindex $line 1] 2.0 1e-12]}
fails least_squares_collinear {ennaf::least_squares {{1 1 1 1} {2 2 2 2.000000000001}} {1 2 3 4}}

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
regexp {atten_db = (\S+)} $output -> attenuation
set cutoff_ideal [ideal_cutoff $pole 25e3]
check step_script_cutoff {[near $cutoff $cutoff_ideal [expr {2e-4 * $cutoff_ideal}]]}
check step_script_atten {[near $attenuation [ideal_attenuation $pole 25e6] 0.05]}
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

# spectrum and SFDR on coherent records; tones as triples of bin, amplitude and phase
proc tone_record {count tones {offset 0.6}} {
    set record {}
    set step [expr {2.0 * acos(-1.0) / $count}]
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach {bin amplitude phase} $tones {
            set value [expr {$value + $amplitude * sin($step * $bin * $n + $phase)}]
        }
        lappend record $value
    }
    return $record
}
proc band {powers first last} {
    set sum 0.0
    foreach power [lrange $powers $first $last] {
        set sum [expr {$sum + $power}]
    }
    return $sum
}

set weights [ennaf::window blackman_harris 1024]
check window_ends {[near [lindex $weights 0] 6e-5 1e-9]}
check window_middle {[near [lindex $weights 512] 1.0 1e-9]}
check window_mean {[near [expr {[band $weights 0 end] / 1024}] 0.35875 1e-9]}
fails window_unknown {ennaf::window kaiser 1024}

set powers [ennaf::spectrum [tone_record 1024 {37 0.4 0.3}]]
check spectrum_bins {[llength $powers] == 513}
check spectrum_tone_power {[near [band $powers 33 41] 0.08 1e-9]}
check spectrum_dc_power {[near [band $powers 0 4] 0.36 1e-9]}
fails spectrum_length {ennaf::spectrum [tone_record 1000 {37 0.4 0.3}]}
fails spectrum_short {ennaf::spectrum [tone_record 32 {5 0.4 0.3}]}

set result [ennaf::sfdr [tone_record 1024 {37 0.4 0.3}]]
check sfdr_pure {[dict get $result sfdr_dbc] > 200}
check sfdr_pure_tone {[dict get $result tone_bin] == 37}
check sfdr_tone_power {[near [dict get $result tone_power] 0.08 1e-9]}
set result [ennaf::sfdr [tone_record 1024 {37 0.4 0.3 111 0.4e-3 1.0}]]
check sfdr_harmonic {[near [dict get $result sfdr_dbc] 60.0 0.5]}
check sfdr_harmonic_bin {[dict get $result spur_bin] == 111}
set result [ennaf::sfdr [tone_record 1024 {37 0.4 0.3 555 0.4e-3 1.0}]]
check sfdr_folded {[near [dict get $result sfdr_dbc] 60.0 0.5]}
check sfdr_folded_bin {[dict get $result spur_bin] == 469}
foreach {first second} {200 300 300 200} {
    set result [ennaf::sfdr [tone_record 1024 [list 37 0.4 0.3 $first 0.4e-3 0.5 $second 0.2e-3 2.0]]]
    check "sfdr_larger_spur_$first" {[near [dict get $result sfdr_dbc] 60.0 0.5]}
    check "sfdr_larger_bin_$first" {[dict get $result spur_bin] == $first}
}
set result [ennaf::sfdr [tone_record 1024 {37 0.01 0.3 111 0.1e-3 1.0} 5.0]]
check sfdr_small_tone_on_dc {[dict get $result tone_bin] == 37 && [near [dict get $result sfdr_dbc] 40.0 0.5]}
# a tone on bin 6 shares bins 2 to 4 with DC, which count for neither
set result [ennaf::sfdr [tone_record 1024 {6 0.4 0.3}]]
check sfdr_tone_near_dc {[dict get $result tone_bin] == 6 && [near [dict get $result tone_power] 0.0784 0.0002]}

# half a bin off: the window holds the leakage near -90 dBc
set result [ennaf::sfdr [tone_record 1024 {37.5 0.4 0.3}]]
check sfdr_window_leakage {[dict get $result sfdr_dbc] > 85 && [dict get $result sfdr_dbc] < 100}
check sfdr_window_power {[near [dict get $result tone_power] 0.08 1e-4]}

fails record_missing {ennaf::read_record [file join $cases no_such_record.txt]}
fails_saying record_garbled {*line 4*} {ennaf::read_record [file join $cases record_garbled.txt]}
fails_saying record_empty {*no data*} {ennaf::read_record [file join $cases empty_record.txt]}
set path [file join $scratch record_overflow.txt]
set channel [open $path w]
puts $channel "0.6\n1e400\n0.6"
close $channel
fails_saying record_overflow {*line 2*} {ennaf::read_record $path}

# sfdr bench script on 8192 samples: tone on bin 10, second harmonic at -66 dBc, third at -72 dBc
proc write_record {path values {garbled {}}} {
    set channel [open $path w]
    set row 0
    foreach value $values {
        incr row
        puts $channel [expr {$row == $garbled ? "0.6x" : [format %.12f $value]}]
    }
    close $channel
}
set sfdr_script [file join [file dirname [info script]] .. meas sfdr.tcl]
set folder [file join $scratch sfdr]
file mkdir $folder
set record [tone_record 8192 {10 0.4 0.3 20 0.2e-3 1.0 30 0.1e-3 2.0}]
write_record [file join $folder sfdr_record.txt] $record
set env(SIGNOFF_DIR) $folder
set output [exec tclsh $sfdr_script]
unset env(SIGNOFF_DIR)
check sfdr_script_dbc {[near [noise_figure $output sfdr_dbc] 66.02 0.5]}
check sfdr_script_tone {[noise_figure $output tone_bin] == 10}
check sfdr_script_spur {[noise_figure $output spur_bin] == 20}
check sfdr_script_khz {[near [noise_figure $output spur_khz] 61.035 0.001]}
check sfdr_script_amplitude {[near [noise_figure $output tone_mv] 400.0 0.01]}
set path [file join $scratch sfdr_short.txt]
write_record $path [lrange $record 0 7999]
fails_saying sfdr_script_length {*8000 samples*} {exec tclsh $sfdr_script $path}
write_record $path [lrange $record 0 4095]
fails_saying sfdr_script_half {*4096 samples*} {exec tclsh $sfdr_script $path}
set path [file join $scratch sfdr_garbled.txt]
write_record $path $record 4000
fails_saying sfdr_script_garbled {*line 4000*} {exec tclsh $sfdr_script $path}
fails sfdr_script_missing {exec tclsh $sfdr_script [file join $cases no_such_record.txt]}
fails sfdr_script_no_record {exec tclsh $sfdr_script}

# cost of a sample between two rusage reports, 20 samples apart
set profile_script [file join [file dirname [info script]] .. meas profile.tcl]
set output [exec tclsh $profile_script [file join $cases profile_log.txt]]
check profile_seconds {[regexp -line {^cpu_s_per_sample = 10.000$} $output]}
check profile_iterations {[regexp -line {^iterations_per_sample = 1000.0$} $output]}
check profile_points {[regexp -line {^points_per_sample = 200.0$} $output]}
check profile_rejected {[regexp -line {^rejected_per_sample = 20.0$} $output]}
set output [exec tclsh $profile_script [file join $cases profile_log.txt] 10]
check profile_samples {[regexp -line {^cpu_s_per_sample = 20.000$} $output]}
foreach log {profile_log_one_report.txt profile_log_garbled.txt profile_log_swapped.txt no_such_log.txt} {
    fails "profile_script_$log" {exec tclsh $profile_script [file join $cases $log]}
}
fails profile_no_samples {exec tclsh $profile_script [file join $cases profile_log.txt] 0}

# the ratio farthest from its aim, in both orders and on either side of the aim
check farthest_above {[ennaf::farthest {2.05 2.09 2.07} 2.06] == 2.09}
check farthest_above_first {[ennaf::farthest {2.09 2.05 2.07} 2.06] == 2.09}
check farthest_below {[ennaf::farthest {0.502 0.480} 0.50] == 0.480}
check farthest_below_swapped {[ennaf::farthest {0.480 0.502} 0.50] == 0.480}
fails farthest_empty {ennaf::farthest {} 2.06}
fails farthest_garbled {ennaf::farthest {2.05 2,07} 2.06}

# strobes of the comparator: sample falls at 20 and 60 ns with compare high, 0.5 ns steps except
# 0.1 ns from 59.5 to 65.5 ns; the second table moves the fine span to the first strobe
proc strobe_table {fine_from {compare_low_at {}}} {
    set table [dict create time {} sample {} compare {}]
    set t 0.0
    while {$t <= 80e-9 + 1e-15} {
        dict lappend table time $t
        set phase [expr {fmod($t, 40e-9)}]
        dict lappend table sample [expr {$phase < 20e-9 ? 1.2 : 0.0}]
        dict lappend table compare [expr {($compare_low_at ne {} && abs($t - $compare_low_at) < 10e-9) ? 0.0 : 1.2}]
        set fine [expr {$t >= $fine_from - 1e-15 && $t < $fine_from + 6e-9}]
        set t [expr {$t + ($fine ? 0.1e-9 : 0.5e-9)}]
    }
    return $table
}
set steps [ennaf::strobe_steps [strobe_table 59.5e-9]]
check strobe_steps_count {[llength $steps] == 4}
check strobe_steps_coarse_first {abs([lindex $steps 0] - 20e-9) < 0.3e-9 && abs([lindex $steps 1] - 0.5e-9) < 1e-12}
check strobe_steps_fine_second {abs([lindex $steps 2] - 60e-9) < 0.3e-9 && abs([lindex $steps 3] - 0.1e-9) < 1e-12}
set steps [ennaf::strobe_steps [strobe_table 19.5e-9]]
check strobe_steps_swapped {abs([lindex $steps 1] - 0.1e-9) < 1e-12 && abs([lindex $steps 3] - 0.5e-9) < 1e-12}
set steps [ennaf::strobe_steps [strobe_table 59.5e-9 20e-9]]
check strobe_steps_compare_low {[llength $steps] == 2 && abs([lindex $steps 0] - 60e-9) < 0.3e-9}
fails strobe_steps_none {ennaf::strobe_steps [dict create time {0 1e-9 2e-9} sample {1.2 1.2 1.2} compare {1.2 1.2 1.2}]}
fails strobe_steps_no_compare {ennaf::strobe_steps [dict create time {0 1e-9 2e-9} sample {1.2 0 1.2}]}

totals
