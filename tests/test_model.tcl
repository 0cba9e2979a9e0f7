# the real-number model and its bench driver against known answers
source [file join [file dirname [info script]] checks.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_bench.tcl]

set folder [file join $root build tests model]
file mkdir $folder
set bench_records $records

# three equal poles from the reset level of 0.2 V to full scale, the first read before any share
proc pole_step {pole count} {
    concat 0.2 [lmap value [ennaf::three_pole $pole [lrepeat $count 1.0]] {expr {0.2 + 0.8 * $value}}]
}

proc largest_difference {first second} {
    tcl::mathfunc::max {*}[lmap a $first b $second {expr {abs($a - $b)}}]
}

# a = 8/9 with the ideal parameters
set record [model_step [file join $cases model_ideal] 16]
set worst [largest_difference $record [pole_step [expr {8.0 / 9.0}] $records]]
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
set record [model_step [file join $cases model_charge] 16]
check model_charge_settles {abs([lindex $record end] - 1.003) < 20e-6}

# charge read at 1.0 V alone: the quartic through the five levels, where the four lower levels
# weigh nothing at 1.0 V. Settled, each stage sits q/Cs above the one before, with q taken at
# the level the share mixes to, q/(Ci + Cs) below the stage's own.
proc top_weight {level} {
    set weight 1.0
    foreach node {0.2 0.4 0.6 0.8} {
        set weight [expr {$weight * ($level - $node) / (1.0 - $node)}]
    }
    return $weight
}
set settled 1.0
foreach stage {1 2 3} {
    set charge 0.0
    set level $settled
    for {set i 0} {$i < 30} {incr i} {
        set charge [expr {1e-15 * [top_weight [expr {$level - $charge / 9e-12}]]}]
        set level [expr {$settled + $charge / 1e-12}]
    }
    set settled $level
}
set record [model_step [file join $cases model_charge_top] 16]
check model_charge_top_level {abs([lindex $record end] - $settled) < 20e-6 && $settled > 1.00305}

# a bus 2 mV low after phase 1 settles the output 2 mV low, and leaves the reset level alone
set record [model_step [file join $cases model_dac_offset] 16]
check model_dac_offset {abs([lindex $record end] - 0.998) < 20e-6 && abs([lindex $record 0] - 0.2) < 1e-9}

# the model's step at a trim code other than 16: Ci/Cs = 8.24 at code 20
set records $bench_records
set record [model_step [file join $cases model_trim] 20]
set worst [largest_difference $record [pole_step [expr {8.24 / 9.24}] $records]]
check model_step_trim {$worst < 1e-6 && [llength $record] == $records + 1}
# Ci/Cs = 4 and 16 with the ideal parameters: a = 4/5 and 16/17
foreach {ratio pole} {4 0.8 16 0.9411764705882353} {
    set record [model_step [file join $cases model_ideal] 16 $ratio]
    check "model_step_ratio_$ratio" {[largest_difference $record [pole_step $pole $records]] < 1e-6}
}
fails model_step_ratio_5 {model_step [file join $cases model_ideal] 16 5}
fails model_step_missing_table {model_step [file join $cases no_such_model] 16}
fails model_step_garbled_table {model_step [file join $cases model_garbled] 16}
fails model_step_trim_range {model_step [file join $cases model_ideal] 32}

# model against transistors: three-pole steps from 0.2 to 1.0 V at poles whose cutoffs are
# known, the transistor step at a = 8/9 (239.10 kHz)
proc ideal_cutoff {pole rate} {
    set cosine [expr {(1.0 + $pole * $pole - (1.0 - $pole) ** 2 * 2.0 ** (1.0 / 3.0)) / (2.0 * $pole)}]
    expr {acos($cosine) / (2.0 * acos(-1.0)) * $rate}
}

proc pole_for {cutoff rate} {
    set low 0.5
    set high 0.999
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[ideal_cutoff $middle $rate] > $cutoff} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

set transistor [pole_step [expr {8.0 / 9.0}] $records]
set transistor_khz [expr {[ideal_cutoff [expr {8.0 / 9.0}] 25e6] / 1e3}]
foreach {name factor} {high 1.04 low 0.96 near 1.01} {
    set model [pole_step [pole_for [expr {$factor * $transistor_khz * 1e3}] 25e6] $records]
    set agreement [ennaf::model_agreement $transistor 25e6 $model 25e6]
    set expected [expr {100.0 * ($factor - 1.0)}]
    check "model_agreement_$name" {abs([dict get $agreement error_pct] - $expected) < 0.05}
    check "model_agreement_${name}_transistor" {abs([dict get $agreement transistor_khz] - $transistor_khz) < 0.05}
}
foreach {name factor} {high 1.04 low 0.96} {
    set model [pole_step [pole_for [expr {$factor * $transistor_khz * 1e3}] 25e6] $records]
    check "model_agreement_${name}_outside" {abs([dict get [ennaf::model_agreement $transistor 25e6 $model 25e6] error_pct]) > 3.0}
    # swapped, the signs turn and the sizes stay near 4%
    set swapped [dict get [ennaf::model_agreement $model 25e6 $transistor 25e6] error_pct]
    check "model_agreement_${name}_swapped" {$swapped * ($factor - 1.0) < 0 && abs(abs($swapped) - 4.0) < 0.2}
}

# the model itself at trim code 16 against a transistor step 4% slower: the model reads 4% high
set slow [pole_step [pole_for [expr {$transistor_khz * 1e3 / 1.04}] 25e6] $records]
set agreement [ennaf::model_agreement $slow 25e6 [model_step [file join $cases model_ideal] 16] 25e6]
check model_agreement_model_high {abs([dict get $agreement error_pct] - 4.0) < 0.05}
# a transistor record read at half the sample rate halves its cutoff
set agreement [ennaf::model_agreement $transistor 12.5e6 $transistor 25e6]
check model_agreement_rate {abs([dict get $agreement error_pct] - 100.0) < 0.1}
fails model_agreement_garbled {ennaf::model_agreement $transistor 25e6 [lreplace $transistor 30 30 0.6x] 25e6}
fails model_agreement_short {ennaf::model_agreement $transistor 25e6 [lrange $transistor 0 10] 25e6}
fails model_agreement_missing_record {read_record [file join $cases no_such_record.txt] [expr {$records + 1}]}
fails model_agreement_record_length {read_record [file join $cases record_garbled.txt] [expr {$records + 1}]}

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
