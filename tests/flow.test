# Report reading of scripts/flow.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]
set cases [file join $root tests cases flow]
set scratch [file join $root build flow_tests]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    file join $::cases $name
}

proc corners {args} {
    set reports {}
    foreach {corner name} $args {
        dict set reports $corner [case $name]
    }
    return $reports
}

proc cli {flow_home} {
    set work [file join $::scratch work]
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set saved [array get ::env]
    set ::env(FLOW_HOME) $flow_home
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {exec [info nameofexecutable] [file join $::root scripts flow.tcl] \
            -work $work >$out 2>$err}]
    array unset ::env
    array set ::env $saved
    set channel [open $out]
    set stdout [string trim [read $channel]]
    close $channel
    list $code [regexp -all -line {^\S+ = } $stdout]
}

# Route violations

test flow-route-1 {a clean route counts no violation} -body {
    flow::route_violations [case route_clean.json]
} -result 0

test flow-route-2 {DRC and antenna violations add up} -body {
    flow::route_violations [case route_violations.json]
} -result 5

test flow-route-3 {the last antenna check counts, as the flow writes it after repair} -body {
    flow::route_violations [case route_antenna_repeated.json]
} -result 1

test flow-route-4 {metrics without the antenna check fail} -body {
    flow::route_violations [case route_no_antenna.json]
} -returnCodes error -match glob -result {*no detailedroute__antenna__violating__nets}

test flow-route-5 {a negative count fails} -body {
    flow::route_violations [case route_not_counted.json]
} -returnCodes error -match glob -result {*not a count}

test flow-route-6 {a count that is not a number fails} -body {
    flow::route_violations [case route_text.json]
} -returnCodes error -match glob -result {*not a count}

test flow-route-7 {truncated metrics fail} -body {
    flow::route_violations [case route_garbled.json]
} -returnCodes error -match glob -result {*route_garbled.json: *}

test flow-route-8 {empty metrics fail} -body {
    flow::route_violations [case route_empty.json]
} -returnCodes error -match glob -result {*route_empty.json: *}

test flow-route-9 {missing metrics fail} -body {
    flow::route_violations [case route_absent.json]
} -returnCodes error -match glob -result {*is missing}

# Slack at one corner

test flow-slack-1 {setup is the max line and hold the min line} -body {
    flow::corner_slack [case timing_slow.rpt]
} -result {setup 0.1195 hold 0.2830}

test flow-slack-2 {a negative slack keeps its sign} -body {
    dict get [flow::corner_slack [case timing_fast_setup.rpt]] setup
} -result -0.0421

test flow-slack-3 {a report without hold fails} -body {
    flow::corner_slack [case timing_no_hold.rpt]
} -returnCodes error -match glob -result {*0 lines of worst hold slack, 1 expected}

test flow-slack-4 {unconstrained paths fail} -body {
    flow::corner_slack [case timing_unconstrained.rpt]
} -returnCodes error -match glob -result {*'INF', not a finite number}

test flow-slack-5 {a report with two answers fails} -body {
    flow::corner_slack [case timing_twice.rpt]
} -returnCodes error -match glob -result {*2 lines of worst setup slack, 1 expected}

test flow-slack-6 {a garbled number fails} -body {
    flow::corner_slack [case timing_garbled.rpt]
} -returnCodes error -match glob -result {*'0.11.95', not a finite number}

test flow-slack-7 {an empty report fails} -body {
    flow::corner_slack [case timing_empty.rpt]
} -returnCodes error -match glob -result {*0 lines of worst setup slack, 1 expected}

test flow-slack-8 {a missing report fails} -body {
    flow::corner_slack [case timing_absent.rpt]
} -returnCodes error -match glob -result {*is missing}

# Worst over the corners

test flow-worst-1 {slow sets setup and fast sets hold} -body {
    flow::worst_slack [corners slow timing_slow.rpt fast timing_fast.rpt]
} -result {setup {0.1195 slow} hold {0.1187 fast}}

test flow-worst-2 {the same with the corners in the other order} -body {
    flow::worst_slack [corners fast timing_fast.rpt slow timing_slow.rpt]
} -result {setup {0.1195 slow} hold {0.1187 fast}}

test flow-worst-3 {fast sets setup and slow sets hold} -body {
    flow::worst_slack [corners slow timing_slow_hold.rpt fast timing_fast_setup.rpt]
} -result {setup {-0.0421 fast} hold {0.0300 slow}}

test flow-worst-4 {the same with the corners in the other order} -body {
    flow::worst_slack [corners fast timing_fast_setup.rpt slow timing_slow_hold.rpt]
} -result {setup {-0.0421 fast} hold {0.0300 slow}}

test flow-worst-5 {one bad corner fails the whole} -body {
    flow::worst_slack [corners slow timing_slow.rpt fast timing_no_hold.rpt]
} -returnCodes error -match glob -result {*timing_no_hold.rpt: *}

test flow-worst-6 {no corner at all fails} -body {
    flow::worst_slack {}
} -returnCodes error -result {no timing report}

# Whole script

test flow-cli-1 {a failing flow exits non-zero and prints no figure} -body {
    cli [case failing_flow]
} -result {1 0}

test flow-cli-2 {a flow that leaves no results exits non-zero and prints no figure} -body {
    cli [case empty_flow]
} -result {1 0}

test flow-cli-3 {a flow folder without a Makefile fails} -body {
    cli [file join $::scratch nokit]
} -result {1 0}

test flow-reuse-empty {reusing a folder that holds no flow results fails and prints no figure} -body {
    set work [file join $::scratch empty]
    file delete -force $work
    set code [catch {exec [info nameofexecutable] [file join $::root scripts flow.tcl] \
            -work $work -reuse 1 2>@1} message]
    list $code [string match {*is missing*} $message] [regexp -all -line {^\S+ = } $message]
} -result {1 1 0}

test flow-reuse-value {a -reuse that is not 0 or 1 fails} -body {
    list [catch {exec [info nameofexecutable] [file join $::root scripts flow.tcl] \
            -work [file join $::scratch empty] -reuse yes 2>@1} message] [string match {*-reuse must be 0 or 1*} $message]
} -result {1 1}

cleanupTests
