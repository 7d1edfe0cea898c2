# Finger merging of scripts/merge_fingers.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts merge_fingers.tcl]
source $script
set scratch [file join $root build tests merge_fingers]
file delete -force $scratch
file mkdir $scratch

# Helpers

proc write_netlist {name text} {
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the script on a netlist and returns its exit code, stdout, stderr and output.
proc merge {name text} {
    set input [write_netlist $name $text]
    set output [file join $::scratch $name.merged.spice]
    file delete $output
    set code [catch {exec [info nameofexecutable] $::script $input $output \
            >[file join $::scratch stdout.txt] 2>[file join $::scratch stderr.txt]}]
    set merged [expr {[file exists $output] ? [read_text $output] : ""}]
    list $code [string trim [read_text [file join $::scratch stdout.txt]]] \
            [string trim [read_text [file join $::scratch stderr.txt]]] $merged
}

proc merged_text {name text} {
    lassign [merge $name $text] code stdout stderr merged
    if {$code} {
        error "merge_fingers failed: $stderr"
    }
    return $merged
}

proc instances {text} {
    lsearch -all -inline -regexp [split $text \n] {sg13_(lv|hv)_[np]mos}
}

proc parameter {line name} {
    foreach token [lrange $line 6 end] {
        if {[regexp {^([^=]+)=(.*)$} $token -> key value] && $key eq $name} {
            return $value
        }
    }
    return none
}

proc near {value expected} {
    set value [merge_fingers::number $value]
    if {abs($value - $expected) <= 1e-9 * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

# Per-node junction sums

# Areas are powers of ten apart, so a finger counted on the wrong node shows in one digit.
set alternating {* three fingers, the middle one reversed
.subckt pair a b g vss
X1 a g b vss sg13_lv_nmos ad=1p pd=2u as=10p ps=20u w=1u l=0.13u pre_layout=0 rfmode=1
X2 b g a vss sg13_lv_nmos ad=100p pd=200u as=1000p ps=2000u w=2u l=0.13u pre_layout=0 rfmode=1
X3 a g b vss sg13_lv_nmos ad=10000p pd=20000u as=100000p ps=200000u w=4u ng=2 l=0.13u pre_layout=0 rfmode=1
.ends pair
}

test merge-sum-1 {three fingers become one device in the first finger's place and order} -body {
    set lines [instances [merged_text alternating $alternating]]
    list [llength $lines] [lrange [lindex $lines 0] 0 5]
} -result {1 {X1 a g b vss sg13_lv_nmos}}

test merge-sum-2 {drain area is the sum on the first finger's drain net} -body {
    set line [lindex [instances [merged_text alternating $alternating]] 0]
    list [near [parameter $line ad] 11001e-12] [near [parameter $line pd] 22002e-6]
} -result {ok ok}

test merge-sum-3 {source area is the sum on the first finger's source net} -body {
    set line [lindex [instances [merged_text alternating $alternating]] 0]
    list [near [parameter $line as] 100110e-12] [near [parameter $line ps] 200220e-6]
} -result {ok ok}

test merge-sum-4 {width and finger count add up, other parameters stay} -body {
    set line [lindex [instances [merged_text alternating $alternating]] 0]
    list [near [parameter $line w] 7e-6] [parameter $line ng] [parameter $line l] \
            [parameter $line pre_layout] [parameter $line rfmode]
} -result {ok 4 0.13u 0 1}

test merge-sum-5 {reversed first finger puts the other node's areas on ad} -body {
    set reversed [string map {{X1 a g b} {X1 b g a}} $alternating]
    set line [lindex [instances [merged_text reversed $reversed]] 0]
    list [lrange $line 0 4] [near [parameter $line ad] 100101e-12] [near [parameter $line as] 11010e-12]
} -result {{X1 b g a vss} ok ok}

test merge-sum-6 {the run reports how many instances became how many devices} -body {
    lindex [merge alternating $alternating] 1
} -match glob -result {*: 3 MOS instances became 1 devices}

# Groups kept apart

test merge-apart-1 {fingers on different gates stay two devices} -body {
    set text {.subckt two a b g1 g2 vss
X1 a g1 b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=1u l=0.13u
X2 a g2 b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=1u l=0.13u
X3 b g1 a vss sg13_lv_nmos ad=2p pd=2u as=1p ps=1u w=1u l=0.13u
X4 b g2 a vss sg13_lv_nmos ad=2p pd=2u as=1p ps=1u w=1u l=0.13u
.ends
}
    lassign [merge gates $text] code stdout stderr merged
    list $code $stdout [lmap line [instances $merged] {
        list [lrange $line 0 4] [parameter $line ng] [near [parameter $line ad] 2e-12]
    }]
} -match glob -result {0 {*: 4 MOS instances became 2 devices} {{{X1 a g1 b vss} 2 ok} {{X2 a g2 b vss} 2 ok}}}

test merge-apart-2 {fingers of different length are not merged} -body {
    set text {.subckt lengths a b g vss
X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=1u l=0.13u rfmode=1
X2 b g a vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=1u l=0.2u rfmode=1
.ends
}
    expr {[merged_text lengths $text] eq $text}
} -result 1

test merge-apart-3 {equal lengths written in other units are merged} -body {
    set text {.subckt units a b g vss
X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=1u l=0.13u
X2 b g a vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=1u l=130n
.ends
}
    llength [instances [merged_text units $text]]
} -result 1

test merge-apart-4 {fingers that differ in rfmode are not merged} -body {
    set text {.subckt modes a b g vss
X1 a g b vss sg13_lv_nmos w=1u l=0.13u rfmode=1
X2 a g b vss sg13_lv_nmos w=1u l=0.13u
.ends
}
    llength [instances [merged_text modes $text]]
} -result 2

test merge-apart-5 {the same nets in two subcircuits are not merged across them} -body {
    set text {.subckt first a b g vss
X1 a g b vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt second a b g vss
X1 a g b vss sg13_lv_nmos w=1u l=0.13u
.ends
}
    llength [instances [merged_text scopes $text]]
} -result 2

test merge-apart-6 {a pmos and an nmos on the same nets are not merged} -body {
    set text {.subckt kinds a b g vss
X1 a g b vss sg13_lv_nmos w=1u l=0.13u
X2 a g b vss sg13_lv_pmos w=1u l=0.13u
.ends
}
    llength [instances [merged_text kinds $text]]
} -result 2

test merge-apart-7 {m=1 given on one finger only still merges} -body {
    set text {.subckt once a b g vss
X1 a g b vss sg13_lv_nmos w=1u l=0.13u m=1
X2 a g b vss sg13_lv_nmos w=1u l=0.13u
.ends
}
    lindex [instances [merged_text once $text]] 0
} -result {X1 a g b vss sg13_lv_nmos w=2u ng=2 l=0.13u m=1}

# Lines passed through

test merge-pass-1 {resistors, capacitors, comments and Rfloat lines are written unchanged and in order} -body {
    set text {* cell, extracted
.subckt rc a b g vss
X0 g gate vss rhigh l=2.06u w=0.5u
X1 a gate b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=1u l=0.13u
R1 a b 1k
X2 b gate a vss sg13_lv_nmos ad=2p pd=2u as=1p ps=1u w=1u l=0.13u

Cw0 a vss 1.5e-15
Cw1 b gate 2.25e-16
Rfloat0 net_1 0 1e15
.ends rc
Rfloat0 net_1 0 1e15
}
    set merged [merged_text passing $text]
    set kept [lsearch -all -inline -not -regexp [split $merged \n] {sg13_lv_nmos}]
    set expected [lsearch -all -inline -not -regexp [split $text \n] {sg13_lv_nmos}]
    list [expr {$kept eq $expected}] [lsearch -regexp [split $merged \n] {^X1 }] \
            [llength [instances $merged]]
} -result {1 3 1}

test merge-pass-2 {a finger split over continuation lines is merged} -body {
    set text {.subckt split a b g vss
X1 a g b vss sg13_lv_nmos ad=1p pd=1u
+ as=2p ps=2u
+ w=1u l=0.13u
X2 b g a vss sg13_lv_nmos ad=2p pd=2u as=1p ps=1u w=1u l=0.13u
.ends
}
    set line [lindex [instances [merged_text split $text]] 0]
    list [near [parameter $line ad] 2e-12] [near [parameter $line as] 4e-12] \
            [near [parameter $line w] 2e-6] [parameter $line ng]
} -result {ok ok ok 2}

test merge-pass-3 {continuation lines of other statements stay as written} -body {
    set text {.subckt ports a b
+ g vss
X0 a b vss rhigh
+ l=2.06u w=0.5u
.ends
}
    expr {[merged_text continued $text] eq $text}
} -result 1

test merge-pass-4 {an ng finger count on the first finger is summed in place} -body {
    set text {.subckt counted a b g vss
X1 a g b vss sg13_lv_nmos w=2u ng=2 l=0.13u
X2 a g b vss sg13_lv_nmos w=3u ng=3 l=0.13u
.ends
}
    lindex [instances [merged_text counted $text]] 0
} -result {X1 a g b vss sg13_lv_nmos w=5u ng=5 l=0.13u}

testConstraint kit [info exists ::env(PDK_ROOT)]
test merge-pass-5 {the model list holds every four-pin MOS subcircuit of the kit} -constraints kit -body {
    set found {}
    foreach file {sg13g2_moslv_mod.lib sg13g2_moshv_mod.lib} {
        set text [read_text [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models $file]]
        foreach {-> name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)\s+d\s+g\s+s\s+b\s*$} $text] {
            lappend found $name
        }
    }
    expr {[lsort $found] eq [lsort $merge_fingers::models]}
} -result 1

# Failures

proc refused {name text} {
    lassign [merge $name $text] code stdout stderr merged
    list $code $stdout $stderr [string length $merged]
}

test merge-fail-1 {a missing input fails} -body {
    set output [file join $::scratch missing.merged.spice]
    list [catch {exec [info nameofexecutable] $::script [file join $::scratch none.spice] $output} message] \
            [string match *none.spice* $message] [file exists $output]
} -result {1 1 0}

test merge-fail-2 {an unreadable input fails} -body {
    set folder [file join $::scratch folder.spice]
    file mkdir $folder
    set output [file join $::scratch folder.merged.spice]
    list [catch {exec [info nameofexecutable] $::script $folder $output} message] \
            [string match *folder.spice* $message] [file exists $output]
} -result {1 1 0}

test merge-fail-3 {a MOS instance with three nets fails, naming its line} -body {
    refused short {.subckt short a b g vss
X1 a g b vss sg13_lv_nmos w=1u l=0.13u
X2 a g b sg13_lv_nmos w=1u l=0.13u
.ends
}
} -match glob -result {1 {} {*line 3*} 0}

test merge-fail-4 {a width that is no number fails, naming its line} -body {
    refused garbled {.subckt garbled a b g vss
X1 a g b vss sg13_lv_nmos w=1u l=0.13u
X2 a g b vss sg13_lv_nmos w=wide l=0.13u
.ends
}
} -match glob -result {1 {} {*line 3*} 0}

test merge-fail-5 {a parameter without a value fails, naming its line} -body {
    refused bare {.subckt bare a b g vss
X1 a g b vss sg13_lv_nmos w=1u l=0.13u
X2 a g b vss sg13_lv_nmos w=1u l=0.13u rfmode
.ends
}
} -match glob -result {1 {} {*line 3*rfmode*} 0}

test merge-fail-6 {a value split off by spaces fails, naming its line} -body {
    refused spaced {.subckt spaced a b g vss
X1 a g b vss sg13_lv_nmos w=1u l= 0.13u
.ends
}
} -match glob -result {1 {} {*line 2*} 0}

test merge-fail-7 {an empty value fails, naming its continuation's first line} -body {
    refused empty {.subckt empty a b g vss
X1 a g b vss sg13_lv_nmos w=1u
+ l=
.ends
}
} -match glob -result {1 {} {*line 2*} 0}

test merge-fail-8 {m other than 1 fails, naming its line} -body {
    refused multiplied {.subckt multiplied a b g vss
X1 a g b vss sg13_lv_nmos w=1u l=0.13u m=1
X2 a g b vss sg13_lv_nmos w=1u l=0.13u m=2
.ends
}
} -match glob -result {1 {} {*line 3*m=2*} 0}

test merge-fail-9 {a netlist with no .subckt fails} -body {
    refused flat {* no subcircuit
X1 a g b vss sg13_lv_nmos w=1u l=0.13u
X2 a g b vss sg13_lv_nmos w=1u l=0.13u
}
} -match glob -result {1 {} {*no .subckt*} 0}

test merge-fail-10 {an empty file fails} -body {
    refused nothing {}
} -match glob -result {1 {} {*no .subckt*} 0}

test merge-fail-11 {a MOS instance without w fails, naming its line} -body {
    refused narrow {.subckt narrow a b g vss
X1 a g b vss sg13_lv_nmos l=0.13u
.ends
}
} -match glob -result {1 {} {*line 2*} 0}

test merge-fail-12 {a continuation line before any statement fails} -body {
    refused orphan {+ w=1u
.subckt orphan a
.ends
}
} -match glob -result {1 {} {*line 1*} 0}

file delete -force $scratch
cleanupTests
