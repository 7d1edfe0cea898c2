# Tests of benches/stimulus.tcl
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches stimulus.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases stimulus]

proc sequence_of {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    stimulus::parse $text
}

test stimulus-1 {segments start 0.2 ns after the mid-supply crossing of the clock edge} -body {
    stimulus::schedule [sequence_of two_segments.seq]
} -match glob -result {*segment 10.2750 22.2750 enable 1
segment 22.2750 36.0000 select 3
}

test stimulus-2 {sel=2 drives select1 high and select0 low, with 150 ps edges} -body {
    set sequence [sequence_of two_segments.seq]
    set points [stimulus::level_points $sequence sel]
    lmap bit {0 1} {
        lmap {time level} [stimulus::bit_points $points $bit] {format "%.3f %d" $time $level}
    }
} -result {{{0.000 0} {22.200 0} {22.350 0}} {{0.000 0} {22.200 0} {22.350 1}}}

test stimulus-3 {enable rises before the select edge} -body {
    lmap {time level} [stimulus::level_points [sequence_of two_segments.seq] en] {
        format "%.3f %d" $time $level
    }
} -result {{0.000 0} {10.200 0} {10.350 1}}

test stimulus-4 {a garbled cycle number fails} -body {
    sequence_of garbled.seq
} -returnCodes error -match glob -result {line 3:*not a number}

test stimulus-5 {a sequence with no end fails} -body {
    stimulus::parse "start sel=0 en=0\nevent 1 0.2 en=1 check=enable:1\n"
} -returnCodes error -result {no end line}

test stimulus-6 {a select out of range fails} -body {
    stimulus::parse "event 1 0.2 sel=4\nend 3\n"
} -returnCodes error -match glob -result {*out of range}

test stimulus-7 {the run stops 0.1 ns after the end line} -body {
    set lines [split [stimulus::sources [sequence_of two_segments.seq]] \n]
    lsearch -inline -glob $lines .csparam*
} -result {.csparam stop_time=36.1000n}

test stimulus-8 {the last segment ends at the stop time} -body {
    lindex [split [string trim [stimulus::schedule [sequence_of two_segments.seq]]] \n] end
} -result {segment 22.2750 36.0000 select 3}

test stimulus-9 {a sequence that ends before its last checked event fails} -body {
    stimulus::schedule [stimulus::parse "event 1 0.2 en=1 check=enable:1\nend 1\n"]
} -returnCodes error -result {the sequence ends before its last checked event}

test stimulus-nbias-1 {nbias starts high, falls and rises with 150 ps edges} -body {
    lmap {time level} [stimulus::level_points [sequence_of nbias.seq] nbias] {
        format "%.3f %d" $time $level
    }
} -result {{0.000 1} {22.200 1} {22.350 0} {38.200 0} {38.350 1}}

test stimulus-nbias-2 {every sequence drives nbias_source, low where it never names nbias} -body {
    list [regexp -line {^vnbias nbias_source 0 pwl\(0.0000n 0\)} [stimulus::sources [sequence_of two_segments.seq]]] \
            [regexp -line {^vnbias nbias_source 0 pwl\(0.0000n \{vdd\}} [stimulus::sources [sequence_of nbias.seq]]]
} -result {1 1}

test stimulus-nbias-3 {nbias=2 fails} -body {
    stimulus::parse "start nbias=2\nend 4\n"
} -returnCodes error -match glob -result {line 1:*out of range}

cleanupTests
