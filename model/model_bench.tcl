# real-number model against the blocks at one corner
#   step         the whole circuit calibrated by ennaf_cal and stepped, block runs, and the model
#                calibrated and stepped at the transistors' trim code
#   step_mode4   the same with Ci/Cs = 4 requested, which ennaf_cal sets after calibrating at 8
#   calibration  block runs, then the model calibrated by ennaf_cal, and its steps at Ci/Cs = 4
#                and 16 at the calibrated code
#   sfdr         block runs with unit weights drawn from the MIM mismatch, a 30.5 kHz tone
#   recorded     the model alone with the committed typical parameters
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas ennaf_meas.tcl]

# samples after the step, in the model's record and in the transistor step alike
set records $ennaf::step_samples
set rate 25e6

# ngspice

# lines that make a run worthless, as for every bench of the project
set spice_errors {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|^Too (few|many) parameters|^Undefined parameter}

# A bench deck with the corner's header and cells put in after its title line, and any control
# lines given in a control section ahead of the deck's own.
proc write_deck {name controls} {
    global root folder env
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($variable)]} {
            ennaf::fail "$variable is not set: block runs need the corner's models and cells"
        }
    }
    set lines [bench_lines [file join $root benches $name.sp]]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    if {[llength $controls]} {
        puts $channel [join [list .control {*}$controls .endc] \n]
    }
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    return $deck
}

# The lines of a bench file with ROOT put in and the bench files it includes put in place, because
# ngspice expands ROOT in an include path but not in the Icarus shim's arguments.
proc bench_lines {path} {
    global root
    set channel [open $path r]
    set text [string map [list \$ROOT $root] [read $channel]]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> included]
                && [file dirname [file normalize $included]] eq [file join $root benches]} {
            lappend lines {*}[bench_lines $included]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# ngspice on a bench deck in the run folder, where the deck writes its tables, left running; the
# notes on stderr go to a file of their own, because they would land in the middle of a number
proc spice_start {name {controls {}}} {
    global folder
    set deck [write_deck $name $controls]
    set here [pwd]
    cd $folder
    set command {exec stdbuf -oL ngspice -b "$0" > "$1" 2> "$2"}
    set pipe [open [list | sh -c $command $deck $name.log $name.err] r]
    cd $here
    return [list $name $pipe]
}

# waits for the run and fails on any line that makes it worthless
proc spice_finish {run} {
    global folder spice_errors
    lassign $run name pipe
    set status [catch {close $pipe} message]
    set log [file join $folder $name.log]
    set messages [file join $folder $name.err]
    foreach path [list $log $messages] {
        set channel [open $path r]
        set content [read $channel]
        close $channel
        foreach line [split $content \n] {
            if {[regexp $spice_errors $line]} {
                ennaf::fail "$name: ngspice: [string trim $line]; see $path"
            }
        }
        if {$path eq $log} {
            set text $content
        }
    }
    if {$status} {
        ennaf::fail "$name: ngspice exited with an error: $message; see $log"
    }
    return $text
}

proc spice_stop {run} {
    catch {exec kill {*}[pid [lindex $run 1]]}
    catch {close [lindex $run 1]}
}

proc spice {name {controls {}}} {
    spice_finish [spice_start $name $controls]
}

# every name = number line of a log whose name matches the pattern
proc figures {text pattern} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [regexp $pattern $name]} {
            if {![string is double -strict $value]} {
                ennaf::fail "$name = $value is no number"
            }
            dict set values $name $value
        }
    }
    return $values
}

proc require {values names what} {
    foreach name $names {
        if {![dict exists $values $name]} {
            ennaf::fail "$what printed no $name"
        }
    }
}

# block runs

proc block_runs {} {
    set parameters [dict create]

    set bus [figures [spice model_bus] {^(cs_f|cdac_f|reset_v)$}]
    require $bus {cs_f cdac_f reset_v} "the bus run"
    if {[dict get $bus reset_v] > 0.1} {
        ennaf::fail "the ci reset was on in the bus run"
    }
    foreach name {cs_f cdac_f} {
        set value [dict get $bus $name]
        if {$value < 0.5e-12 || $value > 2e-12} {
            ennaf::fail "$name = $value is outside 0.5 to 2 pF"
        }
    }
    dict set parameters cs [dict get $bus cs_f]
    dict set parameters cdac [dict get $bus cdac_f]

    set banks [figures [spice model_banks] {^(ci[123]_r(4|8|16)_t\d+|reset_max_v)$}]
    require $banks reset_max_v "the bank run"
    if {[dict get $banks reset_max_v] > 0.1} {
        ennaf::fail "the ci reset was on in the bank run"
    }
    foreach bank {1 2 3} {
        foreach ratio {4 8 16} {
            for {set trim 0} {$trim < 32} {incr trim} {
                set name ci${bank}_r${ratio}_t$trim
                require $banks $name "the bank run"
                set value [dict get $banks $name]
                set nominal [expr {$ratio * [dict get $parameters cs]}]
                # far beyond any trim: a unit or probe slip, not a design figure
                if {$value < 0.5 * $nominal || $value > 1.5 * $nominal} {
                    ennaf::fail "$name = $value is not within 50% of $ratio Cs"
                }
                dict set parameters $name $value
            }
        }
    }

    set charge [figures [spice model_charge] {^q[123]_(0p2|0p4|0p6|0p8|1p0)_fc$}]
    foreach bank {1 2 3} {
        foreach level $ennaf::charge_levels {
            require $charge q${bank}_${level}_fc "the charge run"
            set value [dict get $charge q${bank}_${level}_fc]
            if {abs($value) > 20} {
                ennaf::fail "q${bank}_${level}_fc = $value is beyond 20 fC"
            }
            dict set parameters q${bank}_$level [expr {$value * 1e-15}]
        }
    }

    set dac [figures [spice dac_block {{set levels_only}}] {^fullscale_error_mv$}]
    require $dac fullscale_error_mv "the dac run"
    set error [dict get $dac fullscale_error_mv]
    if {abs($error) > 20} {
        ennaf::fail "fullscale_error_mv = $error is beyond 20 mV"
    }
    dict set parameters dac_offset [expr {$error * 1e-3}]

    set comparator [figures [spice comparator {{set offset_only}}] {^offset_mv$}]
    require $comparator offset_mv "the comparator run"
    dict set parameters offset [expr {[dict get $comparator offset_mv] * 1e-3}]
    return $parameters
}

# unit weights from the kit's MIM mismatch: sigma 1% over the root of the area in square microns
proc mismatch_weights {seed} {
    global root
    set channel [open [file join $root cells ennaf_dac_core.spice] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^xcm0 bus plate_msb0 cap_cmim w=([\d.]+)u l=([\d.]+)u} $text -> width length]} {
        ennaf::fail "no unit capacitor xcm0 in the dac core"
    }
    set sigma [expr {0.01 / sqrt($width * $length)}]
    expr {srand($seed)}
    set weights [dict create]
    for {set i 0} {$i < 31} {incr i} {
        dict set weights unit_msb\[$i\] [expr {1.0 + $sigma * [gaussian]}]
    }
    # the bridge scales the whole lsb array
    set bridge [expr {1.0 + $sigma * [gaussian]}]
    for {set j 0} {$j < 5} {incr j} {
        dict set weights unit_lsb\[$j\] [expr {$bridge * (1.0 + $sigma * [gaussian] / sqrt(1 << $j))}]
    }
    return $weights
}

proc gaussian {} {
    set u [expr {1.0 - rand()}]
    set v [expr {rand()}]
    expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * $v)}
}

proc write_parameters {parameters weights path corner} {
    set channel [open $path w]
    puts $channel "// generated by model/model_bench.tcl from the block runs at $corner"
    puts $channel [format "vrefh = %s; vrefl = %s; vmid = %s;" \
        [dict get $parameters vrefh] [dict get $parameters vrefl] [dict get $parameters vmid]]
    puts $channel [format "cs = %.6e; cdac = %.6e; offset = %.6e; dac_offset = %.6e;" \
        [dict get $parameters cs] [dict get $parameters cdac] [dict get $parameters offset] \
        [dict get $parameters dac_offset]]
    foreach bank {1 2 3} {
        foreach ratio {4 8 16} index {0 1 2} {
            for {set trim 0} {$trim < 32} {incr trim} {
                puts $channel [format "ci\[%d\]\[%d\]\[%d\] = %.6e;" [expr {$bank - 1}] $index $trim \
                    [dict get $parameters ci${bank}_r${ratio}_t$trim]]
            }
        }
        foreach level $ennaf::charge_levels index {0 1 2 3 4} {
            puts $channel [format "charge\[%d\]\[%d\] = %.6e;" [expr {$bank - 1}] $index \
                [dict get $parameters q${bank}_$level]]
        }
    }
    dict for {name value} $weights {
        puts $channel [format "%s = %.8f;" $name $value]
    }
    close $channel
}

# the model in Icarus

proc model_run {include arguments} {
    global root folder
    set binary [file join $folder model.vvp]
    set sources [lmap file {model/ennaf_model.sv model/ennaf_model_bench.sv rtl/ennaf_cal.sv} {file join $root $file}]
    if {[catch {exec iverilog -g2012 -I $include -o $binary {*}$sources 2>@1} message]} {
        ennaf::fail "the model did not compile: $message"
    }
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} output]} {
        ennaf::fail "the model run failed: $output"
    }
    if {[regexp -line {^(ERROR|FATAL|VVP ERROR).*$} $output line]} {
        ennaf::fail "the model run failed: $line"
    }
    return $output
}

proc read_record {path count} {
    set record [ennaf::read_record $path]
    if {[llength $record] != $count} {
        ennaf::fail "$path holds [llength $record] values, not $count"
    }
    return $record
}

# the model's step from the release of a reset on a full-scale code at a trim code
proc model_step {include trim {ratio 8} {count {}}} {
    global folder records
    if {$count eq {}} {
        set count $records
    }
    set path [file join $folder model_record.txt]
    file delete $path
    model_run $include [list +record=$path +samples=$count +trim=$trim +ratio=$ratio]
    read_record $path [expr {$count + 1}]
}

# ennaf_cal on the model at Ci/Cs = 8, and the step after done
proc model_calibration {include} {
    global folder records
    set path [file join $folder calibrated_record.txt]
    file delete $path
    set output [model_run $include [list +calibrate +record=$path +samples=$records]]
    set logic [figures $output {^(cal_samples|trim_code|range)$}]
    require $logic {cal_samples trim_code range} "the calibrated model"
    dict set logic record [read_record $path [expr {$records + 1}]]
    return $logic
}

# parameters of the model from the block runs of this corner, written to the run folder
proc corner_model {mode} {
    global env folder
    set parameters [block_runs]
    foreach name {vrefh vrefl vmid} {
        set variable SIGNOFF_[string toupper $name]
        if {![info exists env($variable)]} {
            ennaf::fail "$variable is not set"
        }
        dict set parameters $name $env($variable)
    }
    set weights [expr {$mode eq "sfdr" ? [mismatch_weights 1] : [dict create]}]
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "typical"}]
    write_parameters $parameters $weights [file join $folder ennaf_params.svh] $corner
    return [list $folder $parameters]
}

# The step bench. The whole circuit runs while the block runs and the model's calibration take
# their turn, then the model steps at the trim code that the transistors found, at the ratio that
# the deck requests of ennaf_cal after its calibration at 8.
proc step_bench {deck ratio} {
    global folder rate
    set run [spice_start $deck]
    if {[catch {
        set include [lindex [corner_model step] 0]
        set calibrated [model_calibration $include]
    } message options]} {
        spice_stop $run
        return -options $options $message
    }
    spice_finish $run

    set table [ennaf::read_table [file join $folder $deck.txt]]
    foreach {fall step} [ennaf::strobe_steps $table] {
        if {$step > 0.25e-9} {
            ennaf::fail [format "the strobe at %.1f ns was taken with a time step of %.2f ns" \
                [expr {$fall * 1e9}] [expr {$step * 1e9}]]
        }
    }
    set transistor [ennaf::calibrated_step $table]
    set trim [dict get $transistor trim]
    set agreement [ennaf::model_agreement [dict get $transistor step] [dict get $transistor rate] \
        [model_step $include $trim $ratio] $rate]
    set model_trim [dict get $calibrated trim_code]

    puts [join [ennaf::calibrated_step_lines $transistor] \n]
    puts [format "model_cutoff_khz = %.3f" [dict get $agreement model_khz]]
    puts [format "model_cutoff_error_pct = %.3f" [dict get $agreement error_pct]]
    puts [format "model_trim_code = %d" $model_trim]
    puts [format "trim_code_gap = %d" [expr {abs($model_trim - $trim)}]]
    puts [format "model_calibrated_cutoff_khz = %.3f" \
        [expr {[dict get [ennaf::extended_step_figures [dict get $calibrated record] $rate] cutoff_hz] / 1e3}]]
}

# run

proc main {argv} {
    global root env folder records rate
    set mode [lindex $argv 0]
    if {$mode ni {step step_mode4 calibration sfdr recorded}} {
        ennaf::fail "usage: model_bench.tcl step|step_mode4|calibration|sfdr|recorded \[folder\]"
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } elseif {[llength $argv] > 1} {
        set folder [file normalize [lindex $argv 1]]
    } else {
        set folder [file join $root build model]
    }
    file mkdir $folder

    switch $mode {
        step {
            step_bench step 8
        }
        step_mode4 {
            step_bench step_mode4 4
        }
        recorded {
            set include [file join $root model typical]
            set model [ennaf::extended_step_figures [model_step $include 16] $rate]
            puts [format "model_cutoff_khz = %.3f" [expr {[dict get $model cutoff_hz] / 1e3}]]
            calibration_figures [model_calibration $include]
        }
        calibration {
            lassign [corner_model calibration] include parameters
            set calibrated [model_calibration $include]
            calibration_figures $calibrated
            mode_figures $include $parameters [dict get $calibrated trim_code]
        }
        sfdr {
            set include [lindex [corner_model sfdr] 0]
            set path [file join $folder sfdr_record.txt]
            model_run $include [list +tone +record=$path +samples=8192 +bin=10 +settle=512]
            if {[catch {exec tclsh [file join $root meas sfdr.tcl] $path 2>@1} output]} {
                ennaf::fail "the spectrum failed: $output"
            }
            puts $output
        }
    }
}

proc calibration_figures {calibrated} {
    global rate
    set figures [ennaf::extended_step_figures [dict get $calibrated record] $rate]
    puts [format "cutoff_khz = %.3f" [expr {[dict get $figures cutoff_hz] / 1e3}]]
    puts [format "atten_db = %.3f" [dict get $figures atten_db]]
    foreach name {cal_samples trim_code range} {
        puts "$name = [dict get $calibrated $name]"
    }
}

# Ci/Cs = 4 and 16 at the trim code of the calibration at 8, the ratio of each bank's Ci to its
# Ci at 8 farthest from the sizing aim, 0.50 and 2.06, and ci3 less ci1
proc mode_figures {include parameters trim} {
    global rate
    foreach ratio {4 16} aim {0.50 2.06} {
        set record [model_step $include $trim $ratio $ennaf::mode_samples]
        set figures [ennaf::extended_step_figures $record $rate]
        puts [format "mode${ratio}_cutoff_khz = %.3f" [expr {[dict get $figures cutoff_hz] / 1e3}]]
        set ratios [lmap bank {1 2 3} {
            expr {[dict get $parameters ci${bank}_r${ratio}_t$trim] / [dict get $parameters ci${bank}_r8_t$trim]}
        }]
        puts [format "ratio_${ratio}_8 = %.4f" [ennaf::farthest $ratios $aim]]
    }

    # ci3 against ci1, the mixer and comparator load counted, at each ratio
    set offsets [lmap ratio {4 8 16} {
        expr {([dict get $parameters ci3_r${ratio}_t$trim] - [dict get $parameters ci1_r${ratio}_t$trim]) * 1e15}
    }]
    puts [format "ci3_offset_ff = %.2f" [ennaf::farthest $offsets 0.0]]
}

# the procs serve the tests too
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
