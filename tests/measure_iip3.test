# Two-tone input intercept of scripts/iip3.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts iip3.tcl]
set cases [file join $root tests cases measure]
set scratch [file join $root build meas tests iip3]
file delete -force $scratch
file mkdir $scratch

set f1 4.95e9
set f2 5.05e9
set a1 0.8
set a3 0.232

# Expected figures

# Each tone drives x = vsrc / 2 with amplitude A. The output y = a1 x - a3 x^3
# carries a1 A - 9/4 a3 A^3 at each tone and 3/4 a3 A^3 at each product, plus
# any extra amplitude added on one side.
proc tone_amplitude {power} {
    expr {sqrt(100.0 * 1e-3 * pow(10, $power / 10.0))}
}

proc expected {power {extra_low 0.0} {extra_high 0.0}} {
    set amplitude [tone_amplitude $power]
    set fundamental [expr {$::a1 * $amplitude - 2.25 * $::a3 * $amplitude ** 3}]
    set product [expr {0.75 * $::a3 * $amplitude ** 3}]
    set sides {}
    foreach extra [list $extra_low $extra_high] {
        set im3 [expr {$product + $extra}]
        lappend sides [list [expr {$power + 10.0 * log10($fundamental / $im3)}] \
                [expr {20.0 * log10($im3 / $fundamental)}]]
    }
    lindex [lsort -real -index 0 $sides] 0
}

# Intercept of the cubic extrapolated from small signals
proc exact {} {
    set amplitude [expr {sqrt(4.0 * $::a1 / (3.0 * $::a3))}]
    expr {10.0 * log10($amplitude * $amplitude / 100.0 / 1e-3)}
}

# Waveforms

proc two_tone {name power {extra_low 0.0} {extra_high 0.0} {end 35e-9} {even 0.0}} {
    expr {srand(5)}
    set path [file join $::scratch $name.txt]
    set amplitude [expr {2.0 * [tone_amplitude $power]}]
    set pi 3.14159265358979
    set w1 [expr {2 * $pi * $::f1}]
    set w2 [expr {2 * $pi * $::f2}]
    set phase1 0.3
    set phase2 1.9
    set channel [open $path w]
    puts $channel [format " %-16s%-16s%-16s" time v(src) v(out)]
    set t 0.0
    while {$t <= $end} {
        set low [expr {2 * ($w1 * $t + $phase1) - ($w2 * $t + $phase2)}]
        set high [expr {2 * ($w2 * $t + $phase2) - ($w1 * $t + $phase1)}]
        set source [expr {$amplitude * (cos($w1 * $t + $phase1) + cos($w2 * $t + $phase2))}]
        set x [expr {$source / 2.0}]
        set y [expr {$::a1 * $x - $::a3 * $x ** 3 - $extra_low * cos($low) - $extra_high * cos($high)
                + $even * (0.1 + $x ** 2)}]
        puts $channel [format " %.9e  %.9e  %.9e" $t $source $y]
        set t [expr {$t + 1e-12 * (0.5 + rand())}]
    }
    close $channel
    return $path
}

proc arguments {path} {
    list -data $path -source v(src) -output v(out) -f1 $::f1 -f2 $::f2 -from_ns 2.0 -z0 50
}

proc run {path args} {
    iip3::run [concat [arguments $path] $args]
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
    set code [catch {exec [info nameofexecutable] [file join $::root scripts iip3.tcl] \
            {*}$args >$out 2>$err}]
    set channel [open $out]
    set stdout [string trim [read $channel]]
    close $channel
    set channel [open $err]
    set stderr [string trim [read $channel]]
    close $channel
    list $code $stdout $stderr
}

set product [expr {0.75 * $a3 * [tone_amplitude -10] ** 3}]
set symmetric [two_tone symmetric -10]
set small [two_tone small -20]
set low_worse [two_tone low_worse -10 $product 0.0]
set high_worse [two_tone high_worse -10 0.0 [expr {0.5 * $product}]]
set short [two_tone short -10 0.0 0.0 21.5e-9]
set even [two_tone even -10 0.0 0.0 35e-9 0.3]

# Known answers

test iip3-known-1 {the cubic at -10 dBm a tone} -body {
    lassign [expected -10] intercept dbc
    set result [run $symmetric]
    list [near [dict get $result input_ip3_dbm] $intercept 0.02] \
            [near [dict get $result im3_dbc] $dbc 0.04]
} -result {ok ok}

test iip3-known-2 {small signals meet the extrapolated intercept sqrt(4 a1 / 3 a3)} -body {
    near [dict get [run $small] input_ip3_dbm] [exact] 0.05
} -result ok

test iip3-known-3 {the worse side is the low product} -body {
    lassign [expected -10 $product 0.0] intercept dbc
    set result [run $low_worse]
    list [near [dict get $result input_ip3_dbm] $intercept 0.02] \
            [near [dict get $result im3_dbc] $dbc 0.04]
} -result {ok ok}

test iip3-known-4 {the worse side is the high product} -body {
    lassign [expected -10 0.0 [expr {0.5 * $product}]] intercept dbc
    set result [run $high_worse]
    list [near [dict get $result input_ip3_dbm] $intercept 0.02] \
            [near [dict get $result im3_dbc] $dbc 0.04]
} -result {ok ok}

test iip3-known-5 {tones given in either order} -body {
    set forward [run $low_worse]
    set reverse [run $low_worse -f1 $::f2 -f2 $::f1]
    expr {$forward eq $reverse}
} -result 1

test iip3-known-6 {the window holds whole cycles of both tones} -body {
    list [iip3::common 4.95e9 5.05e9] [iip3::common 4.8e9 5.0e9] [iip3::common 5e9 5.1e9]
} -result {50000000.0 200000000.0 100000000.0}

test iip3-known-7 {a z0 of 25 ohm raises the available power by 3 dB} -body {
    set at50 [dict get [run $symmetric] input_ip3_dbm]
    set at25 [dict get [run $symmetric -z0 25] input_ip3_dbm]
    near [expr {$at25 - $at50}] [expr {10 * log10(2.0)}] 0.01
} -result ok

test iip3-known-8 {DC and even-order products stay out of the window} -body {
    lassign [expected -10] intercept dbc
    set result [run $even]
    list [near [dict get $result input_ip3_dbm] $intercept 0.02] \
            [near [dict get $result im3_dbc] $dbc 0.04]
} -result {ok ok}

# Command line

test iip3-cli-1 {figures print as name = number} -body {
    cli {*}[arguments $symmetric]
} -match regexp -result {^0 {input_ip3_dbm = [0-9.]+
im3_dbc = -[0-9.]+} {}$}

proc refused {args} {
    lassign [cli {*}$args] code stdout stderr
    list $code $stdout [expr {$stderr ne ""}]
}

test iip3-cli-2 {missing data file} -body {
    refused {*}[arguments [file join $::scratch none.txt]]
} -result {1 {} 1}

test iip3-cli-3 {empty data file} -body {
    refused {*}[arguments [file join $::cases empty.txt]]
} -result {1 {} 1}

test iip3-cli-4 {garbled line} -body {
    refused {*}[arguments [file join $::cases garbled_number.txt]]
} -result {1 {} 1}

test iip3-cli-5 {no whole common period after -from_ns} -body {
    refused {*}[arguments $short]
} -result {1 {} 1}

test iip3-cli-6 {missing source column} -body {
    refused {*}[dict replace [arguments $symmetric] -source v(in)]
} -result {1 {} 1}

test iip3-cli-7 {unknown option} -body {
    refused {*}[arguments $symmetric] -tone 5e9
} -result {1 {} 1}

test iip3-cli-8 {a signal with no product at all} -body {
    set path [file join $::scratch linear.txt]
    set channel [open $path w]
    puts $channel " time v(src) v(out)"
    for {set k 0} {$k <= 50} {incr k} {
        puts $channel " [expr {$k * 1e-9}] 0.0 0.0"
    }
    close $channel
    refused {*}[arguments $path]
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
