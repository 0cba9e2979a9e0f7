# the real-number model and its bench driver against known answers
source [file join [file dirname [info script]] checks.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_bench.tcl]

set folder [file join $root build tests model]
file mkdir $folder
set bench_records $records

proc step_of {parameters} {
    global folder records
    set path [file join $folder record.txt]
    file delete $path
    model_run $parameters [list +record=$path +samples=$records]
    read_record $path [expr {$records + 1}]
}

# three equal poles at a = 8/9 from the reset level to full scale, the first read before any share
set record [step_of [file join $cases model_ideal]]
set pole [expr {8.0 / 9.0}]
set worst 0.0
lassign {0.2 0.2 0.2} v1 v2 v3
foreach value $record {
    set worst [expr {max($worst, abs($value - $v3))}]
    set v1 [expr {$pole * $v1 + (1 - $pole) * 1.0}]
    set v2 [expr {$pole * $v2 + (1 - $pole) * $v1}]
    set v3 [expr {$pole * $v3 + (1 - $pole) * $v2}]
}
check model_ideal_step {$worst < 1e-6}
check model_ideal_start {abs([lindex $record 0] - 0.2) < 1e-9}
set figures [ennaf::extended_step_figures $record 25e6]
check model_ideal_cutoff {abs([dict get $figures cutoff_hz] - 239.10e3) < 0.05e3}
check model_ideal_atten {abs([dict get $figures atten_db] - 42.65) < 0.05}

# the calibrated record starts at the level left by the final reset, as the transistor reads do
set path [file join $folder calibrated.txt]
file delete $path
model_run [file join $cases model_ideal] [list +calibrate +record=$path +samples=$records]
set record [read_record $path [expr {$records + 1}]]
check model_calibrated_start {abs([lindex $record 0] - 0.2) < 1e-9 && [lindex $record 1] > 0.2 + 1e-4}

# 1 fC a share settles each stage q/Cs above the one before it: 3 mV at the output
set records 400
set record [step_of [file join $cases model_charge]]
check model_charge_settles {abs([lindex $record end] - 1.003) < 20e-6}

# transistor record: sample crossing half way down at 19 ns + 40 ns k, reset released near 100 ns,
# out 1 V/us, so the reads are 2 ns after each fall from 139 ns on
set records 96
lassign [transistor_step [file join $cases model_step_table.txt]] step step_rate
check transistor_first_read {abs([lindex $step 0] - 0.141) < 1e-6}
check transistor_last_read {abs([lindex $step end] - 3.981) < 1e-6}
check transistor_reads {[llength $step] == 97}
check transistor_rate {abs($step_rate - 25e6) < 1}
set records 200
fails transistor_short_record {transistor_step [file join $cases model_step_table.txt]}
set records $bench_records
lassign [transistor_step [file join $cases model_step_table.txt]] step step_rate
check transistor_bench_reads {[llength $step] == $bench_records + 1}
check transistor_bench_last_read {abs([lindex $step end] - (0.141 + 0.04 * $bench_records)) < 1e-6}
fails transistor_missing_table {transistor_step [file join $cases no_such_table.txt]}
fails transistor_garbled_table {transistor_step [file join $cases garbled_table.txt]}

# name = number lines; anything else under a wanted name fails
set values [figures "cs_f = 1.07e-12\nnoise = 3\nq1_0p2_fc = -0.5" {^(cs_f|q1_0p2_fc)$}]
check figures_value {[dict get $values q1_0p2_fc] == -0.5}
check figures_other_names {![dict exists $values noise]}
fails figures_garbled {figures "cs_f = 1.07e-12,0.0" {^cs_f$}}
fails require_missing {require [dict create cs_f 1e-12] {cs_f cdac_f} "a run"}

# unit weights: the kit's 1% over the root of 4.4 um square, the same for the same seed
set weights [mismatch_weights 1]
set deviations [lmap i [lsearch -all -inline -glob [dict keys $weights] unit_msb*] {expr {[dict get $weights $i] - 1.0}}]
set spread [expr {sqrt([tcl::mathop::+ {*}[lmap d $deviations {expr {$d * $d}}]] / [llength $deviations])}]
check weights_count {[llength $deviations] == 31 && [dict size $weights] == 36}
check weights_sigma {$spread > 0.0014 && $spread < 0.0032}
check weights_repeat {$weights eq [mismatch_weights 1]}
check weights_seed {$weights ne [mismatch_weights 2]}

totals
