# Wave file reader and Fourier projection

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wavedata.tcl]
set cases [file join $root tests cases measure]

proc sample {} {
    wavedata::read [file join $::cases wrdata_sample.txt]
}

proc failure {name} {
    set code [catch {wavedata::read [file join $::cases $name]} message]
    return "$code $message"
}

# Non-uniform grid with a tone of known amplitude and phase
proc tone {amplitude freq phase duration} {
    expr {srand(11)}
    set times {}
    set values {}
    set t 0.0
    while {$t <= $duration} {
        lappend times $t
        lappend values [expr {$amplitude * cos(2 * 3.14159265358979 * $freq * $t + $phase)}]
        set t [expr {$t + 2e-12 * (0.4 + 1.2 * rand())}]
    }
    list $times $values
}

# Header names as wrdata prints them

test wavedata-header-1 {names are taken from the wrdata header as printed} -body {
    dict get [sample] names
} -result {time v(rf1) v(g1) src}

test wavedata-header-2 {a column is found by its printed name, by case and by bare node} -body {
    set wave [sample]
    list [expr {[wavedata::column $wave v(rf1)] eq [wavedata::column $wave V(RF1)]}] \
            [expr {[wavedata::column $wave rf1] eq [wavedata::column $wave v(rf1)]}] \
            [expr {[wavedata::column $wave src] eq [wavedata::column $wave v(rf1)]}]
} -result {1 1 0}

test wavedata-header-3 {a missing column is an error} -body {
    wavedata::column [sample] v(rf2)
} -returnCodes error -match glob -result {*no column v(rf2)*}

test wavedata-rows-1 {every row of the ngspice file is read, time first} -body {
    set wave [sample]
    set times [wavedata::times $wave]
    list [llength $times] [lindex $times 0] [expr {[lindex $times end] == 3e-9}]
} -result {314 0.00000000e+00 1}

# Fourier projection

test wavedata-fourier-1 {amplitude of the ngspice tone at rf1 and at the source} -body {
    set wave [sample]
    set times [wavedata::times $wave]
    set rf1 [wavedata::amplitudes $times [wavedata::column $wave v(rf1)] 1e9 {{1e-9 3e-9}}]
    set source [wavedata::amplitudes $times [wavedata::column $wave src] 1e9 {{1e-9 3e-9}}]
    list [format %.4f [lindex $rf1 0]] [format %.4f [lindex $source 0]]
} -result {0.5000 1.0000}

test wavedata-fourier-2 {windows between samples, any phase, to 3e-4} -body {
    lassign [tone 0.37 5e9 1.1 3e-9] times values
    set windows [wavedata::periods 0.1234e-9 2.9e-9 5e9]
    set amplitudes [wavedata::amplitudes $times $values 5e9 $windows]
    set worst 0.0
    foreach amplitude $amplitudes {
        set worst [expr {max($worst, abs($amplitude - 0.37))}]
    }
    list [llength $amplitudes] [expr {$worst < 3e-4 * 0.37}]
} -result {13 1}

test wavedata-fourier-3 {a tone off the projected frequency reads near zero} -body {
    lassign [tone 1.0 6e9 0.3 3e-9] times values
    set amplitude [lindex [wavedata::amplitudes $times $values 5e9 {{0 2e-9}}] 0]
    expr {$amplitude < 1e-3}
} -result 1

test wavedata-fourier-4 {a window outside the data is an error} -body {
    lassign [tone 1.0 5e9 0 1e-9] times values
    wavedata::amplitudes $times $values 5e9 {{0.5e-9 1.5e-9}}
} -returnCodes error -match glob -result {*outside the data*}

test wavedata-periods-1 {whole periods from the start only} -body {
    set windows [wavedata::periods 1e-9 1.35e-9 1e10]
    list [llength $windows] [expr {abs([lindex $windows end 1] - 1.3e-9) < 1e-18}]
} -result {3 1}

test wavedata-dbm-1 {power of a peak amplitude into a resistance} -body {
    format %.4f [wavedata::dbm 1.0 100.0]
} -result 10.0000

# Inputs that must fail

test wavedata-fail-1 {missing file} -body {
    failure no_such_file.txt
} -match glob -result {1 *no such file}

test wavedata-fail-2 {empty file} -body {
    failure empty.txt
} -match glob -result {1 *empty file}

test wavedata-fail-3 {header and no rows} -body {
    failure header_only.txt
} -match glob -result {1 *fewer than two rows*}

test wavedata-fail-4 {numbers without a header} -body {
    failure no_header.txt
} -match glob -result {1 *line 1: no header*}

test wavedata-fail-5 {garbled number} -body {
    failure garbled_number.txt
} -match glob -result {1 *line 6: not a number*}

test wavedata-fail-6 {nan in a row} -body {
    failure nan_value.txt
} -match glob -result {1 *line 5: not a number*}

test wavedata-fail-7 {row with a field missing} -body {
    failure short_row.txt
} -match glob -result {1 *line 7: 10 fields, header has 11}

test wavedata-fail-8 {time running backwards} -body {
    failure time_backwards.txt
} -match glob -result {1 *time runs backwards*}

test wavedata-fail-9 {unreadable path} -body {
    set code [catch {wavedata::read $::cases} message]
    return "$code $message"
} -match glob -result {1 *cannot read}

# Options and paths

test wavedata-options-1 {unknown option} -body {
    wavedata::options {-data a -colour red} {-data ""}
} -returnCodes error -match glob -result {unknown option -colour*}

test wavedata-options-2 {option without a value} -body {
    wavedata::options {-data} {-data ""}
} -returnCodes error -result {option -data has no value}

test wavedata-options-3 {missing required option} -body {
    wavedata::options {} {-data "" -z0 50} {-data}
} -returnCodes error -result {missing option -data}

test wavedata-options-4 {option that must be a number} -body {
    wavedata::number {-z0 fifty} -z0
} -returnCodes error -match glob -result {option -z0 needs a number*}

test wavedata-path-1 {relative data paths follow SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) /run/bench
} -body {
    list [wavedata::datapath wave.txt] [wavedata::datapath /data/wave.txt]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {/run/bench/wave.txt /data/wave.txt}

test wavedata-path-2 {without SIGNOFF_DIR a path is taken as given} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    wavedata::datapath wave.txt
} -cleanup {
    array set ::env $saved
} -result wave.txt

cleanupTests
