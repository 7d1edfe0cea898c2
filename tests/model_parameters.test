# model/parameters_tt.txt against a fresh fit at tt

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model_parameters]
set scratch [file join $root build tests model_parameters]
file delete -force $scratch
file mkdir $scratch

# A parameter agrees within 0.1% of the larger value, or within 0.01 of its unit near zero.
# A fit repeated on the same netlists gives the same five digits, so this allows for rounding
# and a little numerical noise between machines, while a changed cell moves the parameters
# of its arm by far more.
set relative 1e-3
set floor 0.01

# Parameter lines of a file, as name -> value. Lines of other figures and notes are skipped.
proc parameters {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(arm[1-4]_|common_|series_gate_|shunt_gate_)} $line]} {
            continue
        }
        if {![regexp {^([a-z0-9_]+) = (\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "$path: garbled parameter line \"$line\""
        }
        dict set found $name $value
    }
    if {![dict size $found]} {
        error "$path: no parameters"
    }
    return $found
}

# Names that differ or are missing on either side, with both values
proc disagreements {committed fresh} {
    set found {}
    dict for {name value} $committed {
        if {![dict exists $fresh $name]} {
            lappend found "$name missing from the fresh fit"
            continue
        }
        set other [dict get $fresh $name]
        set allowed [expr {max($::floor, $::relative * max(abs($value), abs($other)))}]
        if {abs($value - $other) > $allowed} {
            lappend found "$name $value committed, $other fresh"
        }
    }
    dict for {name value} $fresh {
        if {![dict exists $committed $name]} {
            lappend found "$name missing from the committed file"
        }
    }
    return $found
}

proc case_disagreements {log} {
    disagreements [parameters [file join $::cases committed.txt]] [parameters [file join $::cases $log]]
}

# The comparison

test parameters-same {a fit that gives the committed values agrees} -body {
    case_disagreements same.log
} -result {}

test parameters-moved {a time constant moved by 3% is found, in both orders} -body {
    list [case_disagreements moved.log] \
            [disagreements [parameters [file join $cases moved.log]] [parameters [file join $cases committed.txt]]]
} -result {{{series_gate_time_constant_ns 0.52784 committed, 0.5452 fresh}} {{series_gate_time_constant_ns 0.5452 committed, 0.52784 fresh}}}

test parameters-zero {a zero that becomes 0.5 is found} -body {
    case_disagreements zero_moved.log
} -result {{arm1_series_off_conductance_us 0 committed, 0.5 fresh}}

test parameters-missing {a parameter on one side only is found} -body {
    list [case_disagreements missing.log] [case_disagreements extra.log]
} -result {{{arm1_series_off_conductance_us missing from the fresh fit}} {{arm1_series_off_capacitance_ff missing from the committed file}}}

test parameters-garbled {a value that is no number fails} -body {
    parameters [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled parameter line*}

test parameters-absent {a missing file fails} -body {
    parameters [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no such file*}

# The committed file

# The fit runs through signoff as the model bench, about 6 s at tt.
test parameters-fresh {a fresh fit at tt agrees with model/parameters_tt.txt} -body {
    set folder [file join $scratch fit]
    cd $root
    if {[catch {exec signoff sim [file join $root signoff waspfourthrow.toml] model --corner tt \
            --out $folder >& [file join $scratch signoff.log]} message]} {
        error "signoff sim failed: $message, see [file join $scratch signoff.log]"
    }
    disagreements [parameters [file join $root model parameters_tt.txt]] \
            [parameters [file join $folder spec model tt command.log]]
} -result {}

cleanupTests
