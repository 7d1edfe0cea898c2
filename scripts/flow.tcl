# sp4t_sequencer through the stock OpenROAD flow, with its violations and slack as figures

package require json

namespace eval ::flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable platform ihp-sg13g2
    variable design sp4t_sequencer

    # the Liberty of CORNERS in flow/config.mk
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

proc ::flow::read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Route violations

# The detailed router stores its DRC count after the last iteration, and check_antennas on the
# routed design its count of violating nets, both in the metrics of the route step.
proc ::flow::route_violations {path} {
    if {[catch {json::json2dict [read_text $path]} metrics]} {
        error "$path: $metrics"
    }
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        if {![dict exists $metrics $key]} {
            error "$path: no $key"
        }
        set count [dict get $metrics $key]
        if {![string is entier -strict $count] || $count < 0} {
            error "$path: $key is '$count', not a count"
        }
        incr total $count
    }
    return $total
}

# Slack

# Each corner's report comes from flow/sta.tcl, whose report_worst_slack prints one line for
# setup (max) and one for hold (min).
proc ::flow::corner_slack {path} {
    set text [read_text $path]
    set slack {}
    foreach {check kind} {max setup min hold} {
        set values [regexp -all -inline -line "^worst slack $check (\\S+)\\s*\$" $text]
        if {[llength $values] != 2} {
            error "$path: [expr {[llength $values] / 2}] lines of worst $kind slack, 1 expected"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]
                || abs($value) > 1e6} {
            error "$path: worst $kind slack is '$value', not a finite number"
        }
        dict set slack $kind $value
    }
    return $slack
}

# Worst over the corners, with the corner that sets it
proc ::flow::worst_slack {reports} {
    if {[dict size $reports] == 0} {
        error "no timing report"
    }
    set worst {}
    dict for {corner path} $reports {
        dict for {kind value} [corner_slack $path] {
            if {![dict exists $worst $kind] || $value < [lindex [dict get $worst $kind] 0]} {
                dict set worst $kind [list $value $corner]
            }
        }
    }
    return $worst
}

# Flow run

proc ::flow::run_flow {work cores} {
    variable root
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not point at the flow's Makefile"
    }
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }

    # Yosys's abc hangs where TERM is dumb or unset and TMPDIR is long.
    set ::env(TMPDIR) /tmp
    set ::env(TERM) xterm
    set log [file join $work flow.log]
    set command [list make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] NUM_CORES=$cores]
    if {[catch {exec {*}$command >& $log} message]} {
        error "the flow failed, see $log"
    }
}

proc ::flow::run_timing {work} {
    variable root
    variable platform
    variable design
    variable corners
    set results [file join $work results $platform $design base]
    set ::env(SEQUENCER_ODB) [file join $results 6_final.odb]
    set ::env(SEQUENCER_SPEF) [file join $results 6_final.spef]
    set ::env(SEQUENCER_SDC) [file join $root flow sp4t_sequencer.sdc]
    set reports {}
    foreach {corner liberty} $corners {
        set ::env(SEQUENCER_LIBERTY) [file join $::env(FLOW_HOME) platforms $platform lib $liberty]
        set report [file join $work timing_$corner.rpt]
        file delete $report
        if {[catch {exec openroad -exit -no_init -no_splash [file join $root flow sta.tcl] \
                >& $report}]} {
            error "timing at the $corner corner failed, see $report"
        }
        dict set reports $corner $report
    }
    return $reports
}

proc ::flow::summary {path} {
    set metrics [json::json2dict [read_text $path]]
    set cells [dict get $metrics finish__design__instance__count__stdcell]
    set area [dict get $metrics finish__design__instance__area__stdcell]
    set die [dict get $metrics finish__design__die__area]
    format "%d cells, %.0f um2 of cells, %.0f um2 of die" $cells $area $die
}

proc ::flow::main {arguments} {
    variable root
    variable platform
    variable design
    set options [dict create -work "" -cores 2 -reuse 0]
    if {[llength $arguments] % 2} {
        error "usage: flow.tcl ?-work FOLDER? ?-cores N? ?-reuse 0|1?"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option $name"
        }
        dict set options $name $value
    }
    set work [dict get $options -work]
    if {$work eq ""} {
        if {[info exists ::env(SIGNOFF_DIR)]} {
            set work $::env(SIGNOFF_DIR)
        } else {
            set work [file join $root build flow]
        }
    }
    set work [file normalize $work]
    set cores [dict get $options -cores]
    if {![string is entier -strict $cores] || $cores < 1} {
        error "-cores must be a positive count"
    }
    set reuse [dict get $options -reuse]
    if {$reuse ni {0 1}} {
        error "-reuse must be 0 or 1"
    }
    file mkdir $work

    # With -reuse the results of the last run in the folder are timed and read, and a folder
    # without them fails below.
    set start [clock seconds]
    if {!$reuse} {
        run_flow $work $cores
    } else {
        set routed [file join $work results $platform $design base 6_final.odb]
        if {![file isfile $routed]} {
            error "$routed is missing: run make flow first"
        }
    }
    set reports [run_timing $work]
    set logs [file join $work logs $platform $design base]
    set violations [route_violations [file join $logs 5_2_route.json]]
    set slack [worst_slack $reports]

    puts "flow: [summary [file join $logs 6_report.json]], [expr {[clock seconds] - $start}] s"
    dict for {corner report} $reports {
        set figures [corner_slack $report]
        puts [format "flow: %s corner, setup slack %s ns, hold slack %s ns" $corner \
                [dict get $figures setup] [dict get $figures hold]]
    }
    puts "route_violations = $violations"
    puts "setup_slack_ns = [lindex [dict get $slack setup] 0]"
    puts "hold_slack_ns = [lindex [dict get $slack hold] 0]"
}

if {[info script] eq $::argv0} {
    if {[catch {flow::main $::argv} message]} {
        puts stderr "flow.tcl: $message"
        exit 1
    }
}
