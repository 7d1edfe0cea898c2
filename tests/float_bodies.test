package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts float_bodies.tcl]

proc case {name} {
    set channel [open [file join $::here cases bulk $name]]
    set text [read $channel]
    close $channel
    return $text
}

test float-rename "the subcircuit takes the suffix" -body {
    regexp -line -inline {^\.subckt \S+} [float_bodies [case arm.spice] _floating 2.94u]
} -result {{.subckt sp4t_arm9_floating}}

test float-series "the series body moves to its own node, with a resistor to vss" -body {
    set text [float_bodies [case arm.spice] _floating 2.94u]
    list [regexp -line -inline {^XMser .*$} $text] [regexp -line -inline {^XRbody_Mser .*$} $text]
} -result {{{XMser com gate_ser rf body_xmser sg13_lv_nmos w=70u l=0.13u ng=8 m=1 rfmode=1}} {{XRbody_Mser body_xmser vss vss rhigh w=0.5e-6 l=2.94u m=1 b=0}}}

test float-count "one resistor for each device, none for the gate resistor" -body {
    set text [float_bodies [case arm.spice] _floating 2.94u]
    llength [regexp -all -line -inline {^XRbody_\S+ } $text]
} -result 2

test float-gate-resistor "the rhigh line is left as it was" -body {
    regexp -line -inline {^XRser .*$} [float_bodies [case arm.spice] _floating 2.94u]
} -result {{XRser g_ser gate_ser vss rhigh w=0.5e-6 l=2.06u m=1 b=0}}

test float-empty "a netlist with no MOS device fails" -body {
    float_bodies ".subckt empty a b\nR1 a b 1k\n.ends" _floating 2.94u
} -returnCodes error -result {no MOS device found}

test float-missing-file "a missing netlist fails with a non-zero exit" -body {
    set script [file join $here .. scripts float_bodies.tcl]
    catch {exec [info nameofexecutable] $script /nonexistent/arm.spice /tmp/float_bodies_out.spice 2>@1}
} -result 1

cleanupTests
