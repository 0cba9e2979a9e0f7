namespace eval flow {}

# one number from a flat metrics file of the flow
proc flow::metric {text key} {
    set text [string trim $text]
    if {[string index $text 0] ne "\{" || [string index $text end] ne "\}"} {
        error "metrics are not one JSON object"
    }
    set values {}
    foreach {pair name value} [regexp -all -inline {"([^"]*)"\s*:\s*([^,\}\s]*)} $text] {
        if {$name eq $key} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no $key in the metrics"
    }
    if {[llength $values] > 1} {
        error "$key appears more than once in the metrics"
    }
    set value [lindex $values 0]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        error "$key is not a number: $value"
    }

    # an untimed design reads as a slack of 1e39
    if {abs($value) >= 1e29} {
        error "$key has no timed path: $value"
    }
    return $value
}

# worst of the per-corner values of one metric
proc flow::worst {text key corners} {
    if {[llength $corners] == 0} {
        error "no corners for $key"
    }
    set worst {}
    foreach corner $corners {
        set value [flow::metric $text "${key}__corner:$corner"]
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

proc flow::count {text key} {
    set value [flow::metric $text $key]
    if {![string is entier -strict $value] || $value < 0} {
        error "$key is not a count: $value"
    }
    return $value
}

proc flow::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# slack at both corners from the final report, DRC from the last routing iteration
proc flow::figures {report route} {
    set final [flow::read_text $report]
    set routed [flow::read_text $route]
    dict create \
        setup_slack_ns [flow::worst $final finish__timing__setup__ws {slow fast}] \
        hold_slack_ns [flow::worst $final finish__timing__hold__ws {slow fast}] \
        violations [flow::count $routed detailedroute__route__drc_errors]
}

proc flow::main {arguments} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work $env(SIGNOFF_DIR)
    } elseif {[llength $arguments] > 0} {
        set work [lindex $arguments 0]
    } else {
        set work [file join $root build flow]
    }
    set work [file normalize $work]
    if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not hold OpenROAD-flow-scripts"
    }

    # every run starts from an empty work home, and make runs inside it to keep
    # the tools' scratch files (the extractor's totCap) out of the source tree
    set home [file join $work orfs]
    file delete -force $home
    file mkdir $home
    set log [file join $work flow.log]
    # none of a calling make's flags or variables reach the flow
    set command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C $home -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$home NUM_CORES=2]
    if {[catch {exec {*}$command >& $log}]} {
        set lines [split [string trimright [flow::read_text $log]] \n]
        error "the flow failed, see $log\n[join [lrange $lines end-19 end] \n]"
    }

    set logs [file join $home logs ihp-sg13g2 ennaf_cal base]
    flow::figures [file join $logs 6_report.json] [file join $logs 5_2_route.json]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $argv} figures]} {
        puts stderr "flow: $figures"
        exit 1
    }
    foreach name {setup_slack_ns hold_slack_ns violations} {
        puts "$name = [dict get $figures $name]"
    }
}
