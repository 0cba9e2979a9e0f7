package require Tcl 8.6
package require math::linearalgebra
package require math::optimize
package require math::fourier

namespace eval ennaf {
    # Samples of a step read after the step, continued by the fitted tail. On transistor steps
    # 72 samples read within 0.1% of a plain 96-sample read, where 48 read up to 0.3% low.
    variable step_samples 72

    # bus levels at which the model block run reads the net select-gate charge
    variable charge_levels {0p2 0p4 0p6 0p8 1p0}

    # samples of the model's step at Ci/Cs = 4 and 16, long enough to be read without a fitted tail
    variable mode_samples 1024
}

# the value farthest from the aim, the first of equals
proc ennaf::farthest {values aim} {
    if {![llength $values]} {
        ennaf::fail "no values to pick from"
    }
    set worst {}
    foreach value $values {
        if {![string is double -strict $value]} {
            ennaf::fail "'$value' is no number"
        }
        if {$worst eq {} || abs($value - $aim) > abs($worst - $aim)} {
            set worst $value
        }
    }
    return $worst
}

proc ennaf::fail {message} {
    return -code error -errorcode {ENNAF MEAS} $message
}

# table written by ngspice wrdata with wr_singlescale and wr_vecnames
proc ennaf::read_table {path} {
    if {![file readable $path]} {
        ennaf::fail "no table $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [string map {"v(" "" ")" ""} [string tolower $header]]
    if {[llength $names] < 2} {
        close $channel
        ennaf::fail "no column names in $path"
    }
    foreach name $names {
        dict set table $name {}
    }
    set width [llength $names]
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $width} {
            close $channel
            ennaf::fail "$path line $row has [llength $line] fields, not $width"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                close $channel
                ennaf::fail "$path line $row: '$value' is no number"
            }
            dict lappend table $name $value
        }
    }
    close $channel
    if {[llength [dict get $table [lindex $names 0]]] < 2} {
        ennaf::fail "$path holds no data"
    }
    return $table
}

proc ennaf::column {table name} {
    if {![dict exists $table $name]} {
        ennaf::fail "no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# times where a signal crosses the mid-level upwards, interpolated
proc ennaf::rising_edges {times values {level {}}} {
    if {$level eq {}} {
        set level [expr {([tcl::mathfunc::max {*}$values] + [tcl::mathfunc::min {*}$values]) / 2.0}]
    }
    set edges {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$previous_v < $level && $v >= $level} {
            lappend edges [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $edges
}

# linear interpolation at increasing query times
proc ennaf::values_at {times values queries} {
    set result {}
    set index 0
    set count [llength $times]
    foreach query $queries {
        if {$query < [lindex $times 0] || $query > [lindex $times end]} {
            ennaf::fail "time $query lies outside the record"
        }
        while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $query} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($query - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# three equal real poles: each sample shares into ci1, ci2 and ci3 in turn
proc ennaf::three_pole {pole inputs {state 0.0}} {
    set v1 $state
    set v2 $state
    set v3 $state
    set outputs {}
    foreach u $inputs {
        set v1 [expr {$pole * $v1 + (1.0 - $pole) * $u}]
        set v2 [expr {$pole * $v2 + (1.0 - $pole) * $v1}]
        set v3 [expr {$pole * $v3 + (1.0 - $pole) * $v2}]
        lappend outputs $v3
    }
    return $outputs
}

# least squares by singular value decomposition; columns hold the basis functions
proc ennaf::least_squares {columns targets} {
    set design [math::linearalgebra::transpose $columns]
    lassign [math::linearalgebra::determineSVD $design] left singular right
    set largest [tcl::mathfunc::max {*}$singular]
    if {[tcl::mathfunc::min {*}$singular] <= 1e-12 * $largest} {
        ennaf::fail "singular fit"
    }
    set projected [math::linearalgebra::matmul [math::linearalgebra::transpose $left] $targets]
    return [math::linearalgebra::matmul $right [lmap value $projected scale $singular {
        expr {$value / $scale}
    }]]
}

# output = offset + gain * recursion(codes) + start * recursion(zero input, states at 1), fitted
# over the outputs from sample first on, with the recursion run from the first code
proc ennaf::fit_at_pole {pole codes outputs with_start {first 0}} {
    set count [llength $outputs]
    set ones [lrepeat $count 1.0]
    set driven [ennaf::three_pole $pole $codes]
    set columns [list $ones $driven]
    if {$with_start} {
        lappend columns [ennaf::three_pole $pole [lrepeat $count 0.0] 1.0]
    }
    set parameters [ennaf::least_squares [lmap column $columns {lrange $column $first end}] \
        [lrange $outputs $first end]]
    set squares 0.0
    set worst 0.0
    for {set n $first} {$n < $count} {incr n} {
        set model 0.0
        foreach column $columns parameter $parameters {
            set model [expr {$model + $parameter * [lindex $column $n]}]
        }
        set error [expr {[lindex $outputs $n] - $model}]
        set squares [expr {$squares + $error * $error}]
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
        }
    }
    return [dict create pole $pole offset [lindex $parameters 0] gain [lindex $parameters 1] \
        rms [expr {sqrt($squares / ($count - $first))}] worst $worst]
}

# pole by Brent's search of the rms error; worst error in LSB of the fitted gain
proc ennaf::fit_three_pole {codes outputs {with_start 1} {low 0.5} {high 0.995} {first 0}} {
    if {[llength $codes] != [llength $outputs] || [llength $outputs] - $first < 8} {
        ennaf::fail "fit needs equal code and output records of 8 or more fitted samples"
    }
    set rms {{codes outputs with_start first pole} {
        dict get [ennaf::fit_at_pole $pole $codes $outputs $with_start $first] rms
    }}
    # tighter than tcllib's default tolerance, which moves error_lsb in its fourth decimal
    lassign [math::optimize::min_bound_1d [list apply $rms $codes $outputs $with_start $first] \
        $low $high -relerror 1e-9 -abserror 1e-12] pole
    set fit [ennaf::fit_at_pole $pole $codes $outputs $with_start $first]
    set gain [dict get $fit gain]
    if {$gain <= 0} {
        ennaf::fail "fitted gain $gain is not positive"
    }
    dict set fit error_lsb [expr {[dict get $fit worst] / $gain}]
    return $fit
}

# DTFT magnitude of a sequence at f/fs
proc ennaf::dtft {sequence normalized} {
    set omega [expr {2.0 * acos(-1.0) * $normalized}]
    set real 0.0
    set imaginary 0.0
    set n 0
    foreach x $sequence {
        set real [expr {$real + $x * cos($omega * $n)}]
        set imaginary [expr {$imaginary - $x * sin($omega * $n)}]
        incr n
    }
    return [expr {hypot($real, $imaginary)}]
}

# cutoff and attenuation from the step response by the DTFT of its first difference
proc ennaf::step_figures {step rate {near 10e3} {far 2.4e6}} {
    if {[llength $step] < 16} {
        ennaf::fail "step record too short"
    }
    set first_difference {}
    set previous [lindex $step 0]
    foreach y [lrange $step 1 end] {
        lappend first_difference [expr {$y - $previous}]
        set previous $y
    }
    set dc [ennaf::dtft $first_difference 0.0]
    if {$dc <= 0 || [lindex $step end] <= [lindex $step 0]} {
        ennaf::fail "step does not rise"
    }
    set target [expr {$dc / sqrt(2.0)}]
    set low 0.0
    set high 0.5
    if {[ennaf::dtft $first_difference $high] > $target} {
        ennaf::fail "no -3 dB point below half the sample rate"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[ennaf::dtft $first_difference $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set cutoff [expr {($low + $high) / 2.0 * $rate}]
    set attenuation [expr {20.0 * log10([ennaf::dtft $first_difference [expr {$near / $rate}]] \
        / [ennaf::dtft $first_difference [expr {$far / $rate}]])}]
    return [dict create cutoff_hz $cutoff atten_db $attenuation]
}

# the step record continued to length samples by the increments of a fitted three-pole step
# At a = 8/9 a record of 48 samples after the step reads the cutoff 24% high by the DTFT alone.
# The measured samples are kept as they are, so a ripple in them still shows in the attenuation
# instead of following the fitted pole. At 1024 samples the fitted step has settled to 3e-15 at
# a = 16/17 (Ci/Cs = 16) and to 2e-7 at a = 0.98.
proc ennaf::extend_step {step {length 1024}} {
    set count [llength $step]
    if {$count < 16} {
        ennaf::fail "step record of $count samples is too short to fit"
    }
    foreach value $step {
        if {[catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            ennaf::fail "step record holds '$value', which is no number"
        }
    }
    if {[lindex $step end] <= [lindex $step 0]} {
        ennaf::fail "step does not rise"
    }
    if {$count >= $length} {
        return $step
    }

    # The tail is fitted to the second half of the record, which its slowest settling sets. A
    # transistor step is no exact three-pole step (ci3 is the larger, and the select-gate charge
    # follows the level), and a tail fitted to its rise reads 72 samples 0.07% to 0.16% low.
    set low 0.5
    set high 0.995
    set last [expr {$count - 1}]
    set codes [concat 0 [lrepeat $last 1023]]
    set fit [ennaf::fit_three_pole $codes $step 0 $low $high [expr {$count / 2}]]

    # a pole on a bound of the search means the record is no three-pole step
    set pole [dict get $fit pole]
    if {$pole < $low + 1e-6 || $pole > $high - 1e-6} {
        ennaf::fail "fitted pole $pole lies on a bound of the search from $low to $high"
    }
    set total [expr {max($length, $count)}]
    set model [ennaf::three_pole $pole [concat $codes [lrepeat [expr {$total - $count}] 1023]]]
    if {1.0 - [lindex $model end] / 1023.0 > 1e-6} {
        ennaf::fail "the step fitted at pole $pole has not settled within $total samples"
    }

    # the tail starts from the last sample, so the join has no step
    set gain [dict get $fit gain]
    set level [lindex $step end]
    set joint [lindex $model $last]
    set extended $step
    foreach value [lrange $model $count end] {
        lappend extended [expr {$level + $gain * ($value - $joint)}]
    }
    return $extended
}

proc ennaf::extended_step_figures {step rate {near 10e3} {far 2.4e6}} {
    ennaf::step_figures [ennaf::extend_step $step] $rate $near $far
}

# largest |DNL| at the listed transitions; pairs of code and voltage
proc ennaf::dnl {levels transitions} {
    foreach {code voltage} $levels {
        dict set level $code $voltage
    }
    foreach code {0 1023} {
        if {![info exists level] || ![dict exists $level $code]} {
            ennaf::fail "no level for code $code"
        }
    }
    set lsb [expr {([dict get $level 1023] - [dict get $level 0]) / 1023.0}]
    if {$lsb <= 0} {
        ennaf::fail "levels fall with the code"
    }
    if {[llength $transitions] == 0} {
        ennaf::fail "no transitions"
    }
    set worst 0.0
    set worst_code {}
    foreach code $transitions {
        set below [expr {$code - 1}]
        if {![dict exists $level $code] || ![dict exists $level $below]} {
            ennaf::fail "transition $below to $code lacks a level"
        }
        set step [expr {([dict get $level $code] - [dict get $level $below]) / $lsb - 1.0}]
        if {abs($step) > abs($worst)} {
            set worst $step
            set worst_code $code
        }
    }
    return [dict create dnl_lsb [expr {abs($worst)}] signed $worst code $worst_code lsb_v $lsb]
}

# kT/C noise of the four switch events, each through its own transfer to out
proc ennaf::share_noise {pole cs temperature frequency rate amplitude {length 4000}} {
    if {$pole <= 0 || $pole >= 1 || $cs <= 0 || $frequency <= 0 || $frequency >= $rate / 2.0} {
        ennaf::fail "noise inputs out of range"
    }
    set boltzmann 1.380649e-23
    set kt [expr {$boltzmann * ($temperature + 273.15)}]
    set ci [expr {$cs * $pole / (1.0 - $pole)}]
    set series [expr {$cs * $ci / ($cs + $ci)}]
    set normalized [expr {$frequency / $rate}]
    set total 0.0
    foreach event {sample share1 share2 share3} {
        # unit impulse of voltage on the bus (sample) or of charge across a share
        set v1 0.0
        set v2 0.0
        set v3 0.0
        set response {}
        for {set n 0} {$n < $length} {incr n} {
            set bus [expr {($n == 0 && $event eq "sample") ? 1.0 : 0.0}]
            set v1 [expr {$pole * $v1 + (1.0 - $pole) * $bus}]
            set bus $v1
            if {$n == 0 && $event eq "share1"} {
                set v1 [expr {$v1 + 1.0 / $ci}]
                set bus [expr {$bus - 1.0 / $cs}]
            }
            set v2 [expr {$pole * $v2 + (1.0 - $pole) * $bus}]
            set bus $v2
            if {$n == 0 && $event eq "share2"} {
                set v2 [expr {$v2 + 1.0 / $ci}]
                set bus [expr {$bus - 1.0 / $cs}]
            }
            set v3 [expr {$pole * $v3 + (1.0 - $pole) * $bus}]
            if {$n == 0 && $event eq "share3"} {
                set v3 [expr {$v3 + 1.0 / $ci}]
            }
            lappend response $v3
        }
        set variance [expr {$event eq "sample" ? $kt / $cs : $kt * $series}]
        set gain [ennaf::dtft $response $normalized]
        set density [expr {2.0 * $variance * $gain * $gain / $rate}]
        dict set parts $event [expr {10.0 * log10($density / ($amplitude * $amplitude / 2.0))}]
        set total [expr {$total + $density}]
    }
    return [dict create noise_dbc_hz [expr {10.0 * log10($total / ($amplitude * $amplitude / 2.0))}] \
        parts $parts ci $ci]
}

# codes after the reset and out at the falling edge of sample about 60 ns after each code was set;
# with_reset keeps the last sample of the reset as code 0
proc ennaf::code_record {table codes {with_reset 0}} {
    set times [ennaf::column $table time]
    set falls [ennaf::rising_edges $times [lmap value [ennaf::column $table sample] {expr {-$value}}]]
    set inputs {}
    set reads {}
    set resets [ennaf::column $codes cireset]
    set index -1
    foreach time [ennaf::column $codes time_ns] code [ennaf::column $codes code] reset $resets {
        incr index
        if {$reset} {
            if {!$with_reset || [lindex $resets [expr {$index + 1}]] ne "0"} continue
            set code 0
        }
        set read {}
        foreach fall $falls {
            if {$fall > $time * 1e-9 + 50e-9} {
                set read $fall
                break
            }
        }
        if {$read eq {}} break
        lappend inputs $code
        lappend reads [expr {$read + 2e-9}]
    }
    if {[llength $inputs] < 16} {
        ennaf::fail "only [llength $inputs] samples after the reset"
    }
    return [list $inputs [ennaf::values_at $times [ennaf::column $table out] $reads]]
}

# best of the fits with the code record moved one sample either way
proc ennaf::aligned_fit {inputs outputs} {
    set best {}
    foreach delay {-1 0 1} {
        if {$delay < 0} {
            set shifted [concat [lrange $inputs 1 end] [lindex $inputs end]]
        } elseif {$delay > 0} {
            set shifted [concat [lindex $inputs 0] [lrange $inputs 0 end-1]]
        } else {
            set shifted $inputs
        }
        set fit [ennaf::fit_three_pole $shifted $outputs 1]
        if {$best eq {} || [dict get $fit rms] < [dict get $best rms]} {
            set best $fit
            dict set best delay $delay
        }
    }
    return $best
}

# one value a line
proc ennaf::read_record {path} {
    if {![file readable $path]} {
        ennaf::fail "no record $path"
    }
    set channel [open $path r]
    set values {}
    set row 0
    while {[gets $channel line] >= 0} {
        incr row
        set value [string trim $line]
        if {$value eq ""} continue
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                || abs(double($value)) > 1e300} {
            close $channel
            ennaf::fail "$path line $row: '$line' is no number"
        }
        lappend values $value
    }
    close $channel
    if {[llength $values] == 0} {
        ennaf::fail "$path holds no data"
    }
    return $values
}

# cosine-sum windows in their periodic form, so a coherent tone stays within its main lobe
namespace eval ennaf {
    variable windows {
        blackman_harris {0.35875 0.48829 0.14128 0.01168}
    }
}

# a window of K terms has its main lobe within K bins of the tone
proc ennaf::lobe_bins {name} {
    variable windows
    if {![dict exists $windows $name]} {
        ennaf::fail "no window $name"
    }
    return [llength [dict get $windows $name]]
}

proc ennaf::window {name count} {
    variable windows
    ennaf::lobe_bins $name
    set step [expr {2.0 * acos(-1.0) / $count}]
    set weights {}
    for {set n 0} {$n < $count} {incr n} {
        set weight 0.0
        set term 0
        foreach coefficient [dict get $windows $name] {
            set sign [expr {$term % 2 ? -1.0 : 1.0}]
            set weight [expr {$weight + $sign * $coefficient * cos($term * $step * $n)}]
            incr term
        }
        lappend weights $weight
    }
    return $weights
}

# one-sided power spectrum, scaled so that the bins of a tone's main lobe sum to its mean square
proc ennaf::spectrum {record {window blackman_harris}} {
    set count [llength $record]

    # tcllib's dft falls back to a plain O(N^2) transform at other lengths, about a minute at 8000
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        ennaf::fail "record of $count samples is not a power of two of 64 or more"
    }
    set weights [ennaf::window $window $count]
    set energy 0.0
    foreach weight $weights {
        set energy [expr {$energy + $weight * $weight}]
    }
    set transform [math::fourier::dft [lmap value $record weight $weights {expr {$value * $weight}}]]

    set half [expr {$count / 2}]
    set powers {}
    set bin 0
    foreach term [lrange $transform 0 $half] {
        lassign $term real imaginary
        set sides [expr {$bin == 0 || $bin == $half ? 1.0 : 2.0}]
        lappend powers [expr {$sides * ($real * $real + $imaginary * $imaginary) / ($count * $energy)}]
        incr bin
    }
    return $powers
}

# power over the main lobe around a bin, counting only the flagged bins
proc ennaf::lobe_power {powers flags center lobe} {
    set last [expr {[llength $powers] - 1}]
    set sum 0.0
    for {set bin [expr {max(0, $center - $lobe)}]} {$bin <= min($last, $center + $lobe)} {incr bin} {
        if {[lindex $flags $bin]} {
            set sum [expr {$sum + [lindex $powers $bin]}]
        }
    }
    return $sum
}

# carrier against the largest spur up to half the sample rate, each over its main lobe; DC and its
# leakage count for neither
proc ennaf::sfdr {record {window blackman_harris}} {
    set powers [ennaf::spectrum $record $window]
    set lobe [ennaf::lobe_bins $window]
    set last [expr {[llength $powers] - 1}]

    # carrier
    set tone_bin [expr {$lobe + 1}]
    for {set bin $tone_bin} {$bin <= $last} {incr bin} {
        if {[lindex $powers $bin] > [lindex $powers $tone_bin]} {
            set tone_bin $bin
        }
    }
    set above_dc {}
    set spur_bins {}
    for {set bin 0} {$bin <= $last} {incr bin} {
        lappend above_dc [expr {$bin > $lobe}]
        lappend spur_bins [expr {$bin > $lobe && abs($bin - $tone_bin) > $lobe}]
    }
    set tone_power [ennaf::lobe_power $powers $above_dc $tone_bin $lobe]
    if {$tone_power <= 0} {
        ennaf::fail "no carrier in the record"
    }

    # largest spur
    set spur_bin {}
    for {set bin 0} {$bin <= $last} {incr bin} {
        if {[lindex $spur_bins $bin] && ($spur_bin eq {} || [lindex $powers $bin] > [lindex $powers $spur_bin])} {
            set spur_bin $bin
        }
    }

    # an exact synthetic record can leave every spur bin at zero, so the spur is floored 300 dB down
    set spur_power [expr {max([ennaf::lobe_power $powers $spur_bins $spur_bin $lobe], 1e-30 * $tone_power)}]
    return [dict create sfdr_dbc [expr {10.0 * log10($tone_power / $spur_power)}] tone_bin $tone_bin \
        spur_bin $spur_bin tone_power $tone_power spur_power $spur_power]
}

# out read 2 ns after each of the first records + 1 falls of sample after a time, and the sample
# rate of those reads, taken from the record itself because edges from the supply ramp would skew it
proc ennaf::reads_after {table start records} {
    set times [ennaf::column $table time]
    set falls [ennaf::rising_edges $times [lmap value [ennaf::column $table sample] {expr {-$value}}]]
    set reads {}
    foreach fall $falls {
        if {$fall > $start && [llength $reads] <= $records} {
            lappend reads $fall
        }
    }
    if {[llength $reads] != $records + 1} {
        ennaf::fail "record holds [llength $reads] of [expr {$records + 1}] step samples"
    }
    set step [ennaf::values_at $times [ennaf::column $table out] [lmap t $reads {expr {$t + 2e-9}}]]
    set rate [expr {$records / ([lindex $reads end] - [lindex $reads 0])}]
    return [dict create step $step rate $rate last [lindex $reads end]]
}

# the calibrated step after done, and the trim code at its last read
proc ennaf::step_reads {table {records {}}} {
    if {$records eq {}} {
        set records $ennaf::step_samples
    }
    set times [ennaf::column $table time]
    set done [lindex [ennaf::rising_edges $times [ennaf::column $table done_d]] 0]
    if {$done eq {}} {
        ennaf::fail "done not found"
    }
    set result [ennaf::reads_after $table $done $records]

    set trim 0
    set threshold [expr {[tcl::mathfunc::max {*}[ennaf::column $table sample]] / 2.0}]
    foreach bit {0 1 2 3 4} {
        set level [lindex [ennaf::values_at $times [ennaf::column $table trim$bit] [list [dict get $result last]]] 0]
        if {$level > $threshold} {
            incr trim [expr {1 << $bit}]
        }
    }
    dict set result trim $trim
    return $result
}

# figures of the step bench's table: sample clocks from the release of reset to done, then the
# step after done read for cutoff, attenuation and fit error, and the trim code at its last read
proc ennaf::calibrated_step {table {records {}}} {
    set times [ennaf::column $table time]
    set reset_release [lindex [ennaf::rising_edges $times [ennaf::column $table rst_source]] 0]
    set done [lindex [ennaf::rising_edges $times [ennaf::column $table done_d]] 0]
    if {$reset_release eq {} || $done eq {}} {
        ennaf::fail "reset release or done not found"
    }
    set clocks 0
    foreach edge [ennaf::rising_edges $times [ennaf::column $table sample]] {
        if {$edge > $reset_release && $edge <= $done} {
            incr clocks
        }
    }

    set result [ennaf::step_reads $table $records]
    set step [dict get $result step]
    set result [dict merge $result [ennaf::extended_step_figures $step [dict get $result rate]]]
    set count [expr {[llength $step] - 1}]
    set fit [ennaf::fit_three_pole [concat 0 [lrepeat $count 1023]] $step 0]
    dict set result error_lsb [dict get $fit error_lsb]
    dict set result pole [dict get $fit pole]
    dict set result cal_samples $clocks
    return $result
}

# Strobes of the comparator: falling edges of sample with compare high. The largest time step of
# the table within the span after each, where the latch regenerates, is returned per strobe.
proc ennaf::strobe_steps {table {span 5e-9}} {
    set times [ennaf::column $table time]
    set samples [ennaf::column $table sample]
    set compare [ennaf::column $table compare]
    set level [expr {[tcl::mathfunc::max {*}$samples] / 2.0}]
    set falls [ennaf::rising_edges $times [lmap value $samples {expr {-$value}}] [expr {-$level}]]
    set steps {}
    foreach fall $falls {
        if {[lindex [ennaf::values_at $times $compare [list $fall]] 0] < $level} {
            continue
        }
        set largest 0.0
        set previous {}
        foreach t $times {
            if {$t < $fall} {
                set previous $t
                continue
            }
            if {$previous ne {}} {
                set largest [expr {max($largest, $t - $previous)}]
            }
            if {$t > $fall + $span} {
                break
            }
            set previous $t
        }
        lappend steps $fall $largest
    }
    if {![llength $steps]} {
        ennaf::fail "no strobe of the comparator found"
    }
    return $steps
}

# the figures of a calibrated step as the step bench prints them
proc ennaf::calibrated_step_lines {figures} {
    list \
        [format "cal_samples = %d" [dict get $figures cal_samples]] \
        [format "cutoff_khz = %.3f" [expr {[dict get $figures cutoff_hz] / 1e3}]] \
        [format "atten_db = %.3f" [dict get $figures atten_db]] \
        [format "error_lsb = %.4f" [dict get $figures error_lsb]] \
        [format "trim_code = %d" [dict get $figures trim]] \
        [format "pole = %.5f" [dict get $figures pole]] \
        [format "sample_rate_mhz = %.4f" [expr {[dict get $figures rate] / 1e6}]]
}

# the model's cutoff less the transistors' in percent of theirs, each step read alike
proc ennaf::model_agreement {transistor transistor_rate model model_rate} {
    set transistor_hz [dict get [ennaf::extended_step_figures $transistor $transistor_rate] cutoff_hz]
    set model_hz [dict get [ennaf::extended_step_figures $model $model_rate] cutoff_hz]
    dict create transistor_khz [expr {$transistor_hz / 1e3}] model_khz [expr {$model_hz / 1e3}] \
        error_pct [expr {100.0 * ($model_hz - $transistor_hz) / $transistor_hz}]
}

# bus level of each code, read 26 ns after the edge that set it
# A code set on a rising edge of sample is converted in the next phase 1, 8 ns later, and held
# until the one after.
proc ennaf::dnl_levels {wave log} {
    set table [ennaf::read_table $wave]
    set times [ennaf::column $table time]
    set codes [ennaf::read_table $log]
    set levels {}
    set seen {}
    foreach time [ennaf::column $codes time_ns] code [ennaf::column $codes code] {
        set read [expr {$time * 1e-9 + 26e-9}]
        if {[dict exists $seen $code] || $read > [lindex $times end]} continue
        dict set seen $code 1
        lappend levels $code [lindex [ennaf::values_at $times [ennaf::column $table bus] [list $read]] 0]
    }
    return $levels
}

# segment transitions and bridge carries
proc ennaf::transitions {} {
    set codes {1 2 4 8 16}
    for {set k 1} {$k < 32} {incr k} {
        lappend codes [expr {32 * $k}]
    }
    return $codes
}

# the rusage reports of an ngspice log, each a dict of seconds, iterations, accepted and rejected
proc ennaf::rusage_reports {path} {
    if {![file readable $path]} {
        ennaf::fail "no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set keys {
        {Total analysis time (seconds)} seconds
        {Total iterations} iterations
        {Accepted timepoints} accepted
        {Rejected timepoints} rejected
    }
    set reports {}
    set report {}
    foreach line [split $text \n] {
        foreach {label key} $keys {
            if {![string match "$label =*" [string trim $line]]} continue
            set value [string trim [lindex [split $line =] 1]]
            if {![string is double -strict $value]} {
                ennaf::fail "$path: '$line' holds no number"
            }
            if {[dict exists $report $key]} {
                ennaf::fail "$path: $key given twice in one report"
            }
            dict set report $key $value
            if {[dict size $report] == 4} {
                lappend reports $report
                set report {}
            }
        }
    }
    if {[dict size $report] != 0 || [llength $reports] != 2} {
        ennaf::fail "$path holds [llength $reports] whole rusage reports, not 2"
    }
    return $reports
}

# cost of one sample between two cumulative reports
proc ennaf::sample_cost {first second samples} {
    if {$samples <= 0} {
        ennaf::fail "no samples between the reports"
    }
    set cost {}
    foreach key {seconds iterations accepted rejected} {
        set change [expr {[dict get $second $key] - [dict get $first $key]}]
        if {$change < 0 || ($key ne "rejected" && $change == 0)} {
            ennaf::fail "$key does not grow between the reports"
        }
        dict set cost $key [expr {double($change) / $samples}]
    }
    return $cost
}
