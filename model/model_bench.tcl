# real-number model against the blocks at one corner
#   model        block runs, the model's step at trim code 16 against the transistors'
#   calibration  block runs, then the model calibrated by ennaf_cal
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
proc spice {name {controls {}}} {
    global root folder env spice_errors
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($variable)]} {
            ennaf::fail "$variable is not set: block runs need the corner's models and cells"
        }
    }
    set channel [open [file join $root benches $name.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    if {[llength $controls]} {
        puts $channel [join [list .control {*}$controls .endc] \n]
    }
    puts $channel [string map [list \$ROOT $root] [join [lrange $lines 1 end] \n]]
    close $channel

    # notes on stderr would otherwise land in the middle of a printed number
    set log [file join $folder $name.log]
    set messages [file join $folder $name.err]
    # in the run folder, where the deck writes its tables
    set here [pwd]
    cd $folder
    set status [catch {exec stdbuf -oL ngspice -b $deck > $log 2> $messages} message]
    cd $here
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

    set charge [figures [spice model_charge] {^q[123]_(0p2|0p6|1p0)_fc$}]
    foreach bank {1 2 3} {
        foreach level {0p2 0p6 1p0} {
            require $charge q${bank}_${level}_fc "the charge run"
            set value [dict get $charge q${bank}_${level}_fc]
            if {abs($value) > 20} {
                ennaf::fail "q${bank}_${level}_fc = $value is beyond 20 fC"
            }
            dict set parameters q${bank}_$level [expr {$value * 1e-15}]
        }
    }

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
    puts $channel [format "cs = %.6e; cdac = %.6e; offset = %.6e;" \
        [dict get $parameters cs] [dict get $parameters cdac] [dict get $parameters offset]]
    foreach bank {1 2 3} {
        foreach ratio {4 8 16} index {0 1 2} {
            for {set trim 0} {$trim < 32} {incr trim} {
                puts $channel [format "ci\[%d\]\[%d\]\[%d\] = %.6e;" [expr {$bank - 1}] $index $trim \
                    [dict get $parameters ci${bank}_r${ratio}_t$trim]]
            }
        }
        foreach level {0p2 0p6 1p0} index {0 1 2} {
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

# out after each share into ci3, read 2 ns into the following phase 1, from the release of cireset
proc transistor_step {path} {
    global records
    set table [ennaf::read_table $path]
    set release [lindex [ennaf::rising_edges [ennaf::column $table time] \
        [lmap value [ennaf::column $table cireset] {expr {-$value}}]] 0]
    if {$release eq {}} {
        ennaf::fail "cireset was never released in the transistor step"
    }
    set reads [ennaf::reads_after $table $release $records]
    return [list [dict get $reads step] [dict get $reads rate]]
}

# run

proc main {argv} {
    global root env folder records rate
    set mode [lindex $argv 0]
    if {$mode ni {model calibration sfdr recorded}} {
        ennaf::fail "usage: model_bench.tcl model|calibration|sfdr|recorded \[folder\]"
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } elseif {[llength $argv] > 1} {
        set folder [file normalize [lindex $argv 1]]
    } else {
        set folder [file join $root build model]
    }
    file mkdir $folder

    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "typical"}]
    if {$mode eq "recorded"} {
        set include [file join $root model typical]
    } else {
        set parameters [block_runs]
        foreach name {vrefh vrefl vmid} {
            set variable SIGNOFF_[string toupper $name]
            if {![info exists env($variable)]} {
                ennaf::fail "$variable is not set"
            }
            dict set parameters $name $env($variable)
        }
        set weights [expr {$mode eq "sfdr" ? [mismatch_weights 1] : [dict create]}]
        set include $folder
        write_parameters $parameters $weights [file join $folder ennaf_params.svh] $corner
    }

    if {$mode in {model recorded}} {
        set path [file join $folder model_record.txt]
        model_run $include [list +record=$path +samples=$records]
        set model [ennaf::extended_step_figures [read_record $path [expr {$records + 1}]] $rate]
        set model_khz [expr {[dict get $model cutoff_hz] / 1e3}]
        puts [format "model_cutoff_khz = %.3f" $model_khz]
    }

    if {$mode eq "model"} {
        spice model_step
        lassign [transistor_step [file join $folder model_step.txt]] step transistor_rate
        set transistor [ennaf::extended_step_figures $step $transistor_rate]
        set transistor_khz [expr {[dict get $transistor cutoff_hz] / 1e3}]
        puts [format "transistor_cutoff_khz = %.3f" $transistor_khz]
        set error [expr {100.0 * ($model_khz - $transistor_khz) / $transistor_khz}]
        puts [format "cutoff_error_pct = %.3f" [expr {abs($error)}]]
        puts [format "cutoff_error_signed_pct = %.3f" $error]
    }

    if {$mode in {calibration recorded}} {
        set path [file join $folder calibrated_record.txt]
        set output [model_run $include [list +calibrate +record=$path +samples=$records]]
        set logic [figures $output {^(cal_samples|trim_code|range)$}]
        require $logic {cal_samples trim_code range} "the calibrated model"
        set calibrated [ennaf::extended_step_figures [read_record $path [expr {$records + 1}]] $rate]
        puts [format "cutoff_khz = %.3f" [expr {[dict get $calibrated cutoff_hz] / 1e3}]]
        puts [format "atten_db = %.3f" [dict get $calibrated atten_db]]
        dict for {name value} $logic {
            puts "$name = $value"
        }
    }

    if {$mode eq "sfdr"} {
        set path [file join $folder sfdr_record.txt]
        model_run $include [list +tone +record=$path +samples=8192 +bin=10 +settle=512]
        if {[catch {exec tclsh [file join $root meas sfdr.tcl] $path 2>@1} output]} {
            ennaf::fail "the spectrum failed: $output"
        }
        puts $output
    }
}

# the procs serve the tests too
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
