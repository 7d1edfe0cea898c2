# Input 1 dB compression of scripts/p1db.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts p1db.tcl]
set cases [file join $root tests cases measure]
set scratch [file join $root build meas tests p1db]
file delete -force $scratch
file mkdir $scratch

set freq 5e9
set a1 0.8
set a3 0.232

# Expected figures

# The source drives x = vsrc / 2, as into a matched port, and the output is
# y = a1 x - a3 x^3, whose fundamental is a1 A - 3/4 a3 A^3.
proc available {amplitude} {
    expr {10.0 * log10($amplitude * $amplitude / 400.0 / 1e-3)}
}

proc gain {amplitude} {
    set x [expr {$amplitude / 2.0}]
    expr {20.0 * log10(($::a1 * $x - 0.75 * $::a3 * $x ** 3) / $x)}
}

# The 1 dB point of the analytic gain, interpolated over the same levels as
# the script
proc expected {powers} {
    set amplitudes [lmap p $powers {expr {sqrt(400.0 * 1e-3 * pow(10, $p / 10.0))}}]
    set small [gain [lindex $amplitudes 0]]
    set previous ""
    foreach amplitude $amplitudes {
        set pin [available $amplitude]
        set drop [expr {$small - [gain $amplitude]}]
        if {$drop >= 1.0} {
            lassign $previous pin0 drop0
            return [expr {$pin0 + (1.0 - $drop0) / ($drop - $drop0) * ($pin - $pin0)}]
        }
        set previous [list $pin $drop]
    }
    return none
}

# The analytic compression point, 0.145 a1 / a3 in amplitude squared
proc exact {} {
    available [expr {2.0 * sqrt(0.145 * $::a1 / $::a3)}]
}

# Waveforms

proc level {path power {phase 0.4} {seed 3}} {
    expr {srand($seed)}
    set amplitude [expr {sqrt(400.0 * 1e-3 * pow(10, $power / 10.0))}]
    set omega [expr {2 * 3.14159265358979 * $::freq}]
    set channel [open $path w]
    puts $channel [format " %-16s%-16s%-16s" time v(src) v(out)]
    set t 0.0
    while {$t <= 3.05e-9} {
        set source [expr {$amplitude * sin($omega * $t + $phase)}]
        set x [expr {$source / 2.0}]
        set y [expr {$::a1 * $x - $::a3 * $x ** 3}]
        puts $channel [format " %.9e  %.9e  %.9e" $t $source $y]
        set t [expr {$t + 2e-12 * (0.5 + rand())}]
    }
    close $channel
}

# Levels are written under names that do not sort by power
proc sweep {name powers} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set k 0
    foreach power $powers {
        level [file join $folder [format level_%02d.txt [expr {([llength $powers] - $k) * 7 % 97}]]] $power
        incr k
    }
    file join $folder level_*.txt
}

proc arguments {pattern} {
    list -pattern $pattern -source v(src) -output v(out) -freq_hz $::freq -from_ns 1.0 -z0 50
}

proc run {pattern args} {
    dict get [p1db::run [concat [arguments $pattern] $args]] figures
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected +- $tolerance"
}

proc cli {args} {
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set code [catch {exec [info nameofexecutable] [file join $::root scripts p1db.tcl] \
            {*}$args >$out 2>$err}]
    set channel [open $out]
    set stdout [string trim [read $channel]]
    close $channel
    set channel [open $err]
    set stderr [string trim [read $channel]]
    close $channel
    list $code $stdout $stderr
}

set powers {-20 -10 -4 0 2 3 4 5 6 6.5 7 7.5 8 9 10 12}
set full [sweep full $powers]
set coarse_powers {-20 -10 0 4 8 12}
set coarse [sweep coarse $coarse_powers]
set flat [sweep flat {-20 -15 -10 -5 -2 0}]

# Known answers

test p1db-known-1 {the analytic cubic compresses at 0.145 a1 / a3} -body {
    near [dict get [run $full] input_p1db_dbm] [exact] 0.1
} -result ok

test p1db-known-2 {interpolation over a fine sweep matches the analytic levels} -body {
    near [dict get [run $full] input_p1db_dbm] [expected $powers] 0.01
} -result ok

test p1db-known-3 {interpolation over a coarse sweep matches the analytic levels} -body {
    near [dict get [run $coarse] input_p1db_dbm] [expected $coarse_powers] 0.01
} -result ok

test p1db-known-4 {small-signal gain is 20 log10 a1} -body {
    near [dict get [run $full] small_signal_gain_db] [expr {20 * log10($::a1)}] 0.01
} -result ok

test p1db-known-5 {source and output taken the other way round expand instead} -body {
    dict get [run $full -source v(out) -output v(src)] input_p1db_dbm
} -result -1e6

test p1db-known-6 {a z0 of 25 ohm moves the available power by 3 dB} -body {
    set at50 [dict get [run $full] input_p1db_dbm]
    set at25 [dict get [run $full -z0 25] input_p1db_dbm]
    near [expr {$at25 - $at50}] [expr {10 * log10(2.0)}] 0.01
} -result ok

# Failing figures

test p1db-fail-1 {a sweep with no compression prints a failing figure} -body {
    dict get [run $flat] input_p1db_dbm
} -result -1e6

test p1db-fail-2 {a sweep with no compression says so on stderr and exits 0} -body {
    lassign [cli {*}[arguments $flat]] code stdout stderr
    list $code [lindex [split $stdout \n] 0] [string match "*no 1 dB compression*" $stderr]
} -result {0 {input_p1db_dbm = -1e6} 1}

test p1db-fail-3 {straddling levels further apart than -max_step_db print a failing figure} -body {
    list [dict get [run $coarse -max_step_db 1.5] input_p1db_dbm] \
            [expr {[dict get [run $full -max_step_db 1.5] input_p1db_dbm] != -1e6}]
} -result {-1e6 1}

test p1db-fail-4 {a wide straddle says so on stderr} -body {
    lassign [cli {*}[arguments $coarse] -max_step_db 1.5] code stdout stderr
    list $code [lindex [split $stdout \n] 0] [string match "*further apart than 1.5 dB*" $stderr]
} -result {0 {input_p1db_dbm = -1e6} 1}

test p1db-known-7 {a sweep of 1 dB steps around compression from a small-signal level} -body {
    set stepped [sweep stepped {-10 4 5 6 7 8}]
    near [dict get [run $stepped -max_step_db 1.5] input_p1db_dbm] [expected {-10 4 5 6 7 8}] 0.01
} -result ok

# Command line

test p1db-cli-1 {figures print as name = number} -body {
    cli {*}[arguments $full]
} -match regexp -result {^0 {input_p1db_dbm = [0-9.]+
small_signal_gain_db = -[0-9.]+} {}$}

proc refused {args} {
    lassign [cli {*}$args] code stdout stderr
    list $code $stdout [expr {$stderr ne ""}]
}

test p1db-cli-2 {no level matches the pattern} -body {
    refused {*}[arguments [file join $::scratch none level_*.txt]]
} -result {1 {} 1}

test p1db-cli-3 {fewer than three levels} -body {
    set folder [file join $::scratch two]
    file mkdir $folder
    level [file join $folder level_a.txt] -10
    level [file join $folder level_b.txt] 10
    refused {*}[arguments [file join $folder level_*.txt]]
} -result {1 {} 1}

test p1db-cli-4 {an empty level} -body {
    set folder [file join $::scratch empty]
    file mkdir $folder
    foreach power {-10 0 10} {
        level [file join $folder level_$power.txt] $power
    }
    file copy -force [file join $::cases empty.txt] [file join $folder level_x.txt]
    refused {*}[arguments [file join $folder level_*.txt]]
} -result {1 {} 1}

test p1db-cli-5 {a garbled line in one level} -body {
    set folder [file join $::scratch garbled]
    file mkdir $folder
    foreach power {-10 0 10} {
        level [file join $folder level_$power.txt] $power
    }
    file copy -force [file join $::cases garbled_number.txt] [file join $folder level_x.txt]
    refused {*}[arguments [file join $folder level_*.txt]]
} -result {1 {} 1}

test p1db-cli-6 {missing output column} -body {
    refused {*}[dict replace [arguments $full] -output v(rf1)]
} -result {1 {} 1}

test p1db-cli-7 {unknown option} -body {
    refused {*}[arguments $full] -freq 5e9
} -result {1 {} 1}

test p1db-cli-8 {no whole period after -from_ns} -body {
    refused {*}[dict replace [arguments $full] -from_ns 2.9]
} -result {1 {} 1}

test p1db-cli-9 {relative patterns follow SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $::scratch full]
} -body {
    lindex [cli {*}[dict replace [arguments $full] -pattern level_*.txt]] 0
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result 0

file delete -force $scratch
cleanupTests
