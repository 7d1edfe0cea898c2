# Figures of scripts/logic.tcl and the switch model's parameters

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic.tcl]
set cases [file join $root tests cases logic]
set scratch [file join $root build logic tests]
file mkdir $scratch
cd $root

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc log_figure {name figure} {
    ::logic::figure [read_text [file join $::cases $name.txt]] $figure
}

# Runs the script on one parameters file and returns its exit code and output.
proc run_logic {name} {
    set code [catch {
        exec [info nameofexecutable] [file join $::root scripts logic.tcl] \
            -out [file join $::scratch $name] -parameters [file join $::cases $name.txt] 2>@1
    } output]
    return [list $code $output]
}

proc number {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "no $name"
    }
    return $value
}

# Figure lines

test figure-known {a count is read from its own line} -body {
    log_figure log_three failures
} -result 3

test figure-missing {a figure that is not printed fails, whatever names look like it} -body {
    log_figure log_missing failures
} -returnCodes error -result {no "failures = N" line}

test figure-empty {an empty log fails} -body {
    log_figure log_empty failures
} -returnCodes error -result {no "failures = N" line}

test figure-garbled {a count with trailing text fails} -body {
    log_figure log_garbled failures
} -returnCodes error -result {failures is not a count: "0x"}

test figure-negative {a negative count fails} -body {
    log_figure log_negative failures
} -returnCodes error -result {failures is not a count: "-1"}

test figure-twice {a count printed twice fails, in either order} -body {
    list [catch {log_figure log_twice failures} first] $first \
        [catch {log_figure log_twice_reversed failures} second] $second
} -result {1 {failures is printed 2 times} 1 {failures is printed 2 times}}

# Whole runs

set typical [run_logic parameters_typical]

# With a 1 ns series gate, the old gate falls through 0.4 V after ln 3 time constants and the
# new one rises through it ln 1.5 after the next edge, 4 ns later: 4 - ln 2 = 3.3069 ns.
test typical {typical parameters pass, with the known least gap} -body {
    lassign $typical code output
    list $code [number $output failures] [number $output unknown_outputs] \
        [format %.3f [number $output least_break_before_make_ns]] \
        [expr {[number $output route_checks] > 1000}] \
        [expr {[number $output break_before_make_transitions] > 1000}]
} -result {0 0 0 3.307 1 1}

test fast-series {a 0.5 ns series gate gives 4 - 0.5 ln 2} -body {
    lassign [run_logic parameters_fast_series] code output
    list $code [number $output failures] [format %.3f [number $output least_break_before_make_ns]]
} -result {0 0 3.653}

# 4 - 6 ln 2 is -0.159 ns: the old gate still conducts when the new one rises.
test slow-series {a 6 ns series gate overlaps and fails} -body {
    lassign [run_logic parameters_slow_series] code output
    set least [number $output least_break_before_make_ns]
    list $code [expr {[number $output failures] > 0}] [expr {$least < -0.15 && $least > -0.2}] \
        [regexp {series \d conducts while series \d does} $output]
} -result {0 1 1 1}

test slow-shunt {a 30 ns shunt gate leaves no route settled in 25 ns} -body {
    lassign [run_logic parameters_slow_shunt] code output
    list $code [expr {[number $output failures] > 0}] [regexp {route -2, expected \d} $output] \
        [format %.3f [number $output least_break_before_make_ns]]
} -result {0 1 1 3.307}

# The counts outside the protocol follow from the synchroniser by hand: with en high, all eight
# outputs are unknown at the samples before the first three edges and four after the third;
# without a sample of sel before en rises, three shunt controls are unknown after the third edge,
# and once more as they change.
test reset-outside {the reset test counts unknown outputs outside the protocol} -body {
    lassign $typical code output
    lmap label {{en high at power-up} {en rising before the first clock edge} {sel valid only as en rises}} {
        regexp -line "^outside the protocol, $label: (\\d+) unknown output samples" $output -> count
        set count
    }
} -result {28 4 4}

# Parameters

test parameters-missing-file {a missing parameters file fails} -body {
    lassign [run_logic parameters_none] code output
    list $code [string match *parameters_none.txt* $output]
} -result {1 1}

foreach {name words} {
    parameters_empty {an empty file}
    parameters_missing_key {a missing key}
    parameters_garbled {a garbled value}
    parameters_twice {a key given twice}
    parameters_zero {a zero time constant}
} {
    test $name "$words fails" -body {
        lassign [run_logic $name] code output
        list $code [regexp {switch model: .*(series|shunt)_gate_time_constant_ns} $output] \
            [regexp -line {^failures = } $output]
    } -result {1 1 0}
}

# Tools

foreach {variable words} {IVERILOG {a compile} VVP {a simulation}} {
    test tool-[string tolower $variable] "$words that exits with an error fails" -setup {
        set ::env($variable) false
    } -body {
        lassign [run_logic parameters_typical] code output
        list $code [regexp {exited with status 1} $output] [regexp -line {^failures = } $output]
    } -cleanup {
        unset ::env($variable)
    } -result {1 1 0}
}

cleanupTests
