# Resistor body folding of scripts/resistor_bodies.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts resistor_bodies.tcl]
set cases [file join $root tests cases resistor_bodies]
source $script
set scratch [file join $root build tests resistor_bodies]
file delete -force $scratch
file mkdir $scratch

# Helpers

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the script on a case and returns its exit code, stdout, stderr and output.
proc fold_case {name} {
    set input [file join $::cases $name.spice]
    set output [file join $::scratch $name.spice]
    file delete $output
    set code [catch {exec [info nameofexecutable] $::script $input $output \
            >[file join $::scratch stdout.txt] 2>[file join $::scratch stderr.txt]}]
    set folded [expr {[file exists $output] ? [read_text $output] : ""}]
    list $code [string trim [read_text [file join $::scratch stdout.txt]]] \
            [string trim [read_text [file join $::scratch stderr.txt]]] $folded
}

proc folded {name} {
    lassign [fold_case $name] code stdout stderr text
    if {$code} {
        error "resistor_bodies failed: $stderr"
    }
    return $text
}

# Capacitors of a netlist as sorted "net net femtofarads" triples, nets in order.
proc capacitors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
            set femtofarads [format %.6g [expr {[merge_fingers::number $value] * 1e15}]]
            lappend found [list {*}[lsort [list $first $second]] $femtofarads]
        }
    }
    lsort $found
}

# Known answers

test bodies-answer-1 {bulk coupling goes, each other coupling is split half onto each terminal} -body {
    capacitors [folded one_body]
} -result {{g_in gate 0.04} {g_in rf 0.002} {gate rf 0.002} {gate vss 10}}

test bodies-answer-2 {no Rfloat and no body node remain, the resistor and the end stay} -body {
    set text [folded one_body]
    list [regexp -nocase {rfloat} $text] [regexp -line {^[^*].*\mbody\M} $text] \
            [regexp -line {^X1 g_in gate vss rhigh} $text] [regexp -line {^\.ends one$} $text]
} -result {0 0 1 1}

test bodies-answer-3 {the run reports how many bodies it folded} -body {
    lindex [fold_case one_body] 1
} -match glob -result {*: 1 resistor bodies folded onto their terminals}

test bodies-answer-4 {a body beside a bias resistor folds onto that resistor, bulk included} -body {
    capacitors [folded bias_owner]
} -result {{g_in rf 0.001} {g_in vss 0.001} {gate rf 0.001} {gate vss 0.001} {rf vss 0.025}}

# Owner in both orders

test bodies-order-1 {the gate resistor owns the body that couples most to both its ends} -body {
    capacitors [folded two_resistors]
} -result {{g_in gate 0.03} {g_in rf 0.0025} {gate rf 0.0025}}

test bodies-order-2 {resistors, capacitors and the tie-off written the other way round give the same} -body {
    expr {[capacitors [folded two_resistors_swapped]] eq [capacitors [folded two_resistors]]}
} -result 1

# Inputs that must fail

test bodies-fail-1 {a body that two resistors could own fails and writes nothing} -body {
    lassign [fold_case ambiguous] code stdout stderr text
    list $code $text [string match {*could belong to X1 or X2*} $stderr]
} -result {1 {} 1}

test bodies-fail-2 {a body on one terminal of its only resistor fails} -body {
    lassign [fold_case no_owner] code stdout stderr text
    list $code $text [string match {*couples to both terminals of no resistor*} $stderr]
} -result {1 {} 1}

test bodies-fail-3 {a garbled capacitance fails} -body {
    lassign [fold_case garbled_capacitor] code stdout stderr text
    list $code $text [string match {*cannot parse capacitance two_femtofarads*} $stderr]
} -result {1 {} 1}

test bodies-fail-4 {two bodies coupled to each other fail} -body {
    lassign [fold_case body_to_body] code stdout stderr text
    list $code $text [string match {*couples to the body*} $stderr]
} -result {1 {} 1}

test bodies-fail-5 {a missing netlist fails} -body {
    lassign [fold_case no_such_netlist] code stdout stderr text
    list $code $text [string match {*cannot read*} $stderr]
} -result {1 {} 1}

test bodies-fail-6 {a missing argument fails with usage} -body {
    list [catch {exec [info nameofexecutable] $script 2>@1} message] [string match {*usage*} $message]
} -result {1 1}

cleanupTests
