# Input 1 dB compression point of a transient power sweep

source [file join [file dirname [file normalize [info script]]] wavedata.tcl]

namespace eval ::p1db {
    variable defaults {
        -pattern "" -source "" -output "" -freq_hz 5e9 -from_ns "" -z0 50 -max_step_db ""
    }
    variable required {-pattern -source -output -from_ns}
    variable failed -1e6
}

# One power level

proc ::p1db::level {path options} {
    set freq [wavedata::number $options -freq_hz]
    set from [expr {[wavedata::number $options -from_ns] * 1e-9}]
    set z0 [wavedata::number $options -z0]
    if {$freq <= 0 || $z0 <= 0} {
        error "-freq_hz and -z0 must be positive"
    }

    set wave [wavedata::read $path]
    set times [wavedata::times $wave]
    set source [wavedata::column $wave [dict get $options -source]]
    set output [wavedata::column $wave [dict get $options -output]]
    if {$from < [lindex $times 0]} {
        error "$path: -from_ns lies before the first sample"
    }
    set periods [expr {int(floor(([lindex $times end] - $from) * $freq * (1.0 + 1e-12)))}]
    if {$periods < 1} {
        error "$path: no whole period from [dict get $options -from_ns] ns to the end"
    }
    set window [list [list $from [expr {min($from + $periods / $freq, [lindex $times end])}]]]
    set input [lindex [wavedata::amplitudes $times $source $freq $window] 0]
    set delivered [lindex [wavedata::amplitudes $times $output $freq $window] 0]
    if {$input <= 0.0 || $delivered <= 0.0} {
        error "$path: no signal at $freq Hz"
    }
    set pin [wavedata::dbm $input [expr {8.0 * $z0}]]
    set pout [wavedata::dbm $delivered [expr {2.0 * $z0}]]
    return [list $pin [expr {$pout - $pin}] $path]
}

# Sweep

# The first level down by 1 dB and the one below it straddle the point. With -max_step_db,
# a sweep that steps around compression must hold two such levels that close together, and
# the gap is returned so that a wider one fails.
proc ::p1db::compression {levels} {
    variable failed
    set levels [lsort -real -index 0 $levels]
    set small [lindex $levels 0 1]
    set previous ""
    foreach level $levels {
        lassign $level pin gain
        set drop [expr {$small - $gain}]
        if {$drop >= 1.0 && $previous ne ""} {
            lassign $previous pin0 drop0
            set point [expr {$pin0 + (1.0 - $drop0) / ($drop - $drop0) * ($pin - $pin0)}]
            return [list $point $small [list $pin0 $pin]]
        }
        set previous [list $pin $drop]
    }
    return [list $failed $small {}]
}

proc ::p1db::run {arguments} {
    variable defaults
    variable required
    variable failed
    set options [wavedata::options $arguments $defaults $required]
    set pattern [wavedata::datapath [dict get $options -pattern]]
    set paths [lsort [glob -nocomplain -types f -- $pattern]]
    if {[llength $paths] < 3} {
        error "$pattern: [llength $paths] power level(s) found, 3 or more needed"
    }
    set levels [lmap path $paths {level $path $options}]
    lassign [compression $levels] point small straddle
    set problems {}
    set step [dict get $options -max_step_db]
    if {$step ne "" && [llength $straddle]} {
        lassign $straddle below above
        if {$above - $below > [wavedata::number $options -max_step_db]} {
            lappend problems [format "the levels at %.2f and %.2f dBm straddle the 1 dB drop, further apart than %s dB" \
                    $below $above $step]
            set point $failed
        }
    }
    if {$point == $failed} {
        if {![llength $problems]} {
            set top [lindex [lsort -real -index 0 $levels] end]
            lappend problems [format "no 1 dB compression up to %.2f dBm input (gain %.2f dB, small-signal %.2f dB)" \
                    [lindex $top 0] [lindex $top 1] $small]
        }
    } else {
        set point [format %.4f $point]
    }
    return [dict create figures [list input_p1db_dbm $point small_signal_gain_db [format %.4f $small]] \
            problems $problems]
}

if {[info script] eq $::argv0} {
    wavedata::main {
        set outcome [p1db::run $::argv]
        foreach line [dict get $outcome problems] {
            puts stderr "p1db.tcl: $line"
        }
        wavedata::figures [dict get $outcome figures]
    }
}
