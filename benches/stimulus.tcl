#!/usr/bin/env tclsh
# Control stimulus and segment schedule of a switching sequence

namespace eval ::stimulus {
    variable edge_ns 0.15
}

# Sequence file

proc ::stimulus::parse {text} {
    set sequence [dict create period 4.0 ramp 0.5 start_sel 0 start_en 0 start_nbias 0 clock_stop "" end "" events {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            period - ramp {
                expect_number $number [lindex $words 1]
                dict set sequence [lindex $words 0] [lindex $words 1]
            }
            start {
                foreach word [lrange $words 1 end] {
                    lassign [assignment $number $word] name value
                    dict set sequence start_$name $value
                }
            }
            clock_stop - end {
                expect_number $number [lindex $words 1]
                dict set sequence [lindex $words 0] [lindex $words 1]
            }
            event {
                dict lappend sequence events [event $number $words]
            }
            default {
                error "line $number: unknown word [lindex $words 0]"
            }
        }
    }
    if {[dict get $sequence end] eq ""} {
        error "no end line"
    }
    return $sequence
}

proc ::stimulus::expect_number {number word} {
    if {![string is double -strict $word]} {
        error "line $number: '$word' is not a number"
    }
}

proc ::stimulus::assignment {number word} {
    if {![regexp {^(sel|en|nbias)=(\d)$} $word -> name value]} {
        error "line $number: '$word' is not sel=N, en=N or nbias=N"
    }
    if {($name eq "sel" && $value > 3) || ($name ne "sel" && $value > 1)} {
        error "line $number: '$word' is out of range"
    }
    return [list $name $value]
}

# event CYCLE OFFSET_NS [sel=N] [en=N] [nbias=N] [check=KIND:THROW]
proc ::stimulus::event {number words} {
    set cycle [lindex $words 1]
    set offset [lindex $words 2]
    expect_number $number $cycle
    expect_number $number $offset
    set event [dict create cycle $cycle offset $offset check ""]
    foreach word [lrange $words 3 end] {
        if {[regexp {^check=(enable|select|disable|powerup|hold):([0-4])$} $word -> kind throw]} {
            dict set event check [list $kind $throw]
        } else {
            lassign [assignment $number $word] name value
            dict set event $name $value
        }
    }
    return $event
}

# Times

# Bench clock rising edges cross mid-supply at (k + 0.5) periods.
proc ::stimulus::edge_time {sequence cycle} {
    variable edge_ns
    expr {([dict get $sequence period] * ($cycle + 0.5)) + $edge_ns / 2.0}
}

proc ::stimulus::event_time {sequence event} {
    expr {[edge_time $sequence [dict get $event cycle]] + [dict get $event offset]}
}

# Piecewise-linear sources

proc ::stimulus::pwl {name node points} {
    set text "v$name $node 0 pwl("
    set fields {}
    foreach {time level} $points {
        lappend fields [format "%.4fn %s" $time [expr {$level ? "{vdd}" : "0"}]]
    }
    append text [join $fields " "] ")"
    return [wrap $text]
}

proc ::stimulus::wrap {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length $line] + [string length $word] > 90} {
            lappend lines $line
            set line "+ $word"
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc ::stimulus::level_points {sequence signal} {
    variable edge_ns
    set level [dict get $sequence start_$signal]
    set points [list 0.0 $level]
    foreach event [dict get $sequence events] {
        if {![dict exists $event $signal] || [dict get $event $signal] == $level} {
            continue
        }
        set time [expr {[event_time $sequence $event] - $edge_ns / 2.0}]
        lappend points $time $level [expr {$time + $edge_ns}] [dict get $event $signal]
        set level [dict get $event $signal]
    }
    return $points
}

proc ::stimulus::bit_points {points bit} {
    set result {}
    foreach {time value} $points {
        lappend result $time [expr {($value >> $bit) & 1}]
    }
    return $result
}

proc ::stimulus::clock_points {sequence} {
    variable edge_ns
    set period [dict get $sequence period]
    set stop [dict get $sequence clock_stop]
    if {$stop eq ""} {
        set stop [dict get $sequence end]
    }
    set points [list 0.0 0]
    for {set cycle 0} {$cycle < $stop} {incr cycle} {
        set rise [expr {$period * ($cycle + 0.5)}]
        set fall [expr {$rise + $period / 2.0}]
        lappend points $rise 0 [expr {$rise + $edge_ns}] 1 $fall 1 [expr {$fall + $edge_ns}] 0
    }
    return $points
}

proc ::stimulus::stop_time {sequence} {
    expr {[dict get $sequence period] * [dict get $sequence end]}
}

# The run stops 0.1 ns after the end of the sequence, because a measure or a window that
# ends exactly at the stop time can fall one rounding step outside the data.
proc ::stimulus::sources {sequence} {
    set ramp [dict get $sequence ramp]
    set select_levels [level_points $sequence sel]
    set lines [list "* generated by benches/stimulus.tcl"]
    lappend lines [format ".csparam stop_time=%.4fn" [expr {[stop_time $sequence] + 0.1}]]
    lappend lines [format "vdd vdd 0 pwl(0 0 %.4fn {vdd})" $ramp]
    lappend lines [format "vbench vbench 0 pwl(0 0 %.4fn {vdd})" $ramp]
    lappend lines [pwl clock clock_source [clock_points $sequence]]
    lappend lines [pwl enable enable_source [level_points $sequence en]]
    lappend lines [pwl select0 select0_source [bit_points $select_levels 0]]
    lappend lines [pwl select1 select1_source [bit_points $select_levels 1]]
    lappend lines [pwl nbias nbias_source [level_points $sequence nbias]]
    return [join $lines \n]\n
}

# Schedule

proc ::stimulus::schedule {sequence} {
    set lines [list "# generated by benches/stimulus.tcl" "# segment START_NS END_NS KIND THROW"]
    set pending {}
    foreach event [dict get $sequence events] {
        if {[dict get $event check] eq ""} {
            continue
        }
        set time [event_time $sequence $event]
        if {$pending ne ""} {
            lassign $pending start kind throw
            lappend lines [format "segment %.4f %.4f %s %s" $start $time $kind $throw]
        }
        set pending [list $time {*}[dict get $event check]]
    }
    if {$pending eq ""} {
        error "the sequence has no checked event"
    }
    lassign $pending start kind throw
    set end [stop_time $sequence]
    if {$end <= $start} {
        error "the sequence ends before its last checked event"
    }
    lappend lines [format "segment %.4f %.4f %s %s" $start $end $kind $throw]
    return [join $lines \n]\n
}

proc ::stimulus::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: stimulus.tcl SEQUENCE SOURCES SCHEDULE"
    }
    lassign $arguments input sources schedule
    set channel [open $input]
    set sequence [parse [read $channel]]
    close $channel
    foreach {path text} [list $sources [sources $sequence] $schedule [schedule $sequence]] {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
}

if {[info script] eq $::argv0} {
    if {[catch {::stimulus::main $argv} message]} {
        puts stderr "stimulus: $message"
        exit 1
    }
}
