# Input third-order intercept of a two-tone transient

source [file join [file dirname [file normalize [info script]]] wavedata.tcl]

namespace eval ::iip3 {
    variable defaults {
        -data "" -source "" -output "" -f1 4.95e9 -f2 5.05e9 -from_ns "" -z0 50
    }
    variable required {-data -source -output -from_ns}
}

# Tones such as 4.95 and 5.05 GHz complete whole cycles only over an even
# number of periods of their spacing. Over an odd number, DC and the
# even-order products leak into the bins we read, so we window whole periods
# of the largest frequency that divides both tones, which is the spacing
# itself whenever it can be.
proc ::iip3::common {f1 f2} {
    set spacing [expr {abs($f2 - $f1)}]
    for {set divisor 1} {$divisor <= 1000} {incr divisor} {
        set base [expr {$spacing / $divisor}]
        set m1 [expr {$f1 / $base}]
        set m2 [expr {$f2 / $base}]
        if {abs($m1 - round($m1)) < 1e-6 * $m1 && abs($m2 - round($m2)) < 1e-6 * $m2} {
            return $base
        }
    }
    error "tones $f1 and $f2 Hz share no common period"
}

proc ::iip3::measure {wave options} {
    set f1 [wavedata::number $options -f1]
    set f2 [wavedata::number $options -f2]
    set from [expr {[wavedata::number $options -from_ns] * 1e-9}]
    set z0 [wavedata::number $options -z0]
    if {$f1 <= 0 || $f2 <= 0 || $f1 == $f2 || $z0 <= 0} {
        error "-f1 and -f2 must be distinct positive frequencies, -z0 positive"
    }
    if {$f2 < $f1} {
        lassign [list $f2 $f1] f1 f2
    }
    set times [wavedata::times $wave]
    set source [wavedata::column $wave [dict get $options -source]]
    set output [wavedata::column $wave [dict get $options -output]]
    if {$from < [lindex $times 0]} {
        error "-from_ns lies before the first sample"
    }

    set base [common $f1 $f2]
    set periods [expr {int(floor(([lindex $times end] - $from) * $base * (1.0 + 1e-12)))}]
    if {$periods < 1} {
        error "no whole period of [expr {$base / 1e6}] MHz from [dict get $options -from_ns] ns to the end"
    }
    set window [list [list $from [expr {min($from + $periods / $base, [lindex $times end])}]]]

    set lower [expr {2.0 * $f1 - $f2}]
    set upper [expr {2.0 * $f2 - $f1}]
    foreach {name values freq} [list in1 $source $f1 in2 $source $f2 \
            out1 $output $f1 out2 $output $f2 low $output $lower high $output $upper] {
        set amplitude($name) [lindex [wavedata::amplitudes $times $values $freq $window] 0]
    }
    foreach name {in1 in2 out1 out2} {
        if {$amplitude($name) <= 0.0} {
            error "no signal at one of the tones ($name)"
        }
    }

    # Each side against its neighbouring tone
    set sides {}
    foreach {input fundamental product} {in1 out1 low in2 out2 high} {
        set pin [wavedata::dbm $amplitude($input) [expr {8.0 * $z0}]]
        set pfund [wavedata::dbm $amplitude($fundamental) [expr {2.0 * $z0}]]
        set pim [wavedata::dbm $amplitude($product) [expr {2.0 * $z0}]]
        if {$pim == -Inf} {
            error "no third-order product at all ($product side)"
        }
        lappend sides [list [expr {$pin + ($pfund - $pim) / 2.0}] [expr {$pim - $pfund}]]
    }
    return $sides
}

proc ::iip3::run {arguments} {
    variable defaults
    variable required
    set options [wavedata::options $arguments $defaults $required]
    set wave [wavedata::read [wavedata::datapath [dict get $options -data]]]
    set sides [measure $wave $options]
    lassign [lindex [lsort -real -index 0 $sides] 0] intercept dbc
    return [list input_ip3_dbm [format %.4f $intercept] im3_dbc [format %.4f $dbc]]
}

if {[info script] eq $::argv0} {
    wavedata::main {
        wavedata::figures [iip3::run $::argv]
    }
}
