#!/usr/bin/env tclsh
# Folds the body nodes that Magic gives rhigh resistors back onto the resistors' terminals

source [file join [file dirname [file normalize [info script]]] merge_fingers.tcl]

# Magic's C extraction books the poly body of each resistor to a node of its own, which is on no
# net, and ties that node off through a 1e15 ohm Rfloat. The kit's rhigh subcircuit already
# carries the body's capacitance to its bn terminal, so the body's capacitance to the bn net is
# dropped. Each other coupling is split half onto each terminal, the lumped form of a uniform
# line.
namespace eval ::resistor_bodies {
    variable resistor_models {rhigh rppd rsil}
}

# Statement kinds

proc ::resistor_bodies::tokens {text} {
    return [regexp -all -inline {\S+} $text]
}

# R<name> NODE 0 1e15, or with the nodes the other way round
proc ::resistor_bodies::tie_off {words} {
    if {![string match -nocase rfloat* [lindex $words 0]] || [llength $words] != 4} {
        return ""
    }
    lassign $words - first second value
    if {[catch {merge_fingers::number $value} ohms] || $ohms < 1e14} {
        return ""
    }
    if {$second eq "0"} {
        return $first
    }
    if {$first eq "0"} {
        return $second
    }
    return ""
}

proc ::resistor_bodies::resistor {words} {
    variable resistor_models
    if {![string match -nocase x* [lindex $words 0]] || [llength $words] < 5} {
        return {}
    }
    if {[string tolower [lindex $words 4]] ni $resistor_models} {
        return {}
    }
    lassign $words name first second bulk
    return [dict create name $name terminals [list $first $second] bulk $bulk]
}

proc ::resistor_bodies::capacitor {words number} {
    if {![string match -nocase c* [lindex $words 0]]} {
        return {}
    }
    if {[llength $words] != 4} {
        return -code error "line $number: cannot parse capacitor: [join $words { }]"
    }
    lassign $words name first second value
    if {[catch {merge_fingers::number $value} farads]} {
        return -code error "line $number: cannot parse capacitance $value"
    }
    return [dict create name $name nets [list $first $second] farads $farads]
}

# Owner of a body: the resistor with both terminals coupled to it, and of those the one whose
# weaker terminal coupling is the larger. A gate resistor's body also sees the throw line and
# vss, the terminals of the throw's bias resistor, but far more weakly.
proc ::resistor_bodies::owner {body couplings resistors} {
    set ranked {}
    foreach resistor $resistors {
        lassign [dict get $resistor terminals] first second
        if {![dict exists $couplings $first] || ![dict exists $couplings $second] || $first eq $second} {
            continue
        }
        set weaker [expr {min([dict get $couplings $first], [dict get $couplings $second])}]
        lappend ranked [list $weaker $resistor]
    }
    set ranked [lsort -real -decreasing -index 0 $ranked]
    if {[llength $ranked] == 0} {
        return -code error "body $body couples to both terminals of no resistor"
    }
    if {[llength $ranked] > 1 && [lindex $ranked 1 0] > 0.5 * [lindex $ranked 0 0]} {
        return -code error "body $body could belong to [dict get [lindex $ranked 0 1] name] or\
                [dict get [lindex $ranked 1 1] name]"
    }
    return [lindex $ranked 0 1]
}

proc ::resistor_bodies::fold {text} {
    set items [merge_fingers::statements $text]

    set bodies [dict create]
    set resistors {}
    set capacitors [dict create]
    set index -1
    foreach item $items {
        incr index
        if {[dict get $item kind] ne "statement"} {
            continue
        }
        set words [tokens [dict get $item text]]
        set body [tie_off $words]
        if {$body ne ""} {
            dict set bodies $body $index
            continue
        }
        set device [resistor $words]
        if {[dict size $device]} {
            lappend resistors $device
            continue
        }
        set device [capacitor $words [dict get $item line]]
        if {[dict size $device]} {
            dict set capacitors $index $device
        }
    }

    # each body's couplings, and the capacitors that go
    set dropped [dict create]
    set added [dict create]
    dict for {body tie} $bodies {
        dict set dropped $tie 1
        set couplings [dict create]
        dict for {index device} $capacitors {
            lassign [dict get $device nets] first second
            if {$first eq $body && $second ne $body} {
                set other $second
            } elseif {$second eq $body && $first ne $body} {
                set other $first
            } else {
                continue
            }
            if {$other in [dict keys $bodies]} {
                return -code error "body $body couples to the body $other"
            }
            dict set dropped $index 1
            set before [expr {[dict exists $couplings $other] ? [dict get $couplings $other] : 0.0}]
            dict set couplings $other [expr {$before + [dict get $device farads]}]
        }
        set owner [owner $body $couplings $resistors]
        set bulk [dict get $owner bulk]
        dict for {other farads} $couplings {
            if {$other eq $bulk} {
                continue
            }
            foreach terminal [dict get $owner terminals] {
                if {$terminal eq $other} {
                    continue
                }
                set pair [lsort [list $terminal $other]]
                set before [expr {[dict exists $added $pair] ? [dict get $added $pair] : 0.0}]
                dict set added $pair [expr {$before + $farads / 2.0}]
            }
        }
    }

    set lines {}
    set index -1
    foreach item $items {
        incr index
        if {[dict exists $dropped $index]} {
            lappend lines {*}[dict get $item comments]
            continue
        }
        if {[dict get $item kind] eq "statement" && [regexp -nocase {^\.ends(\s|$)} [dict get $item text]]} {
            set count 0
            dict for {pair farads} $added {
                lappend lines "Cbody[incr count] [join $pair { }] [merge_fingers::format_number $farads]"
            }
            set added [dict create]
        }
        lappend lines {*}[dict get $item raw]
    }
    return [dict create text [join $lines \n]\n bodies [dict size $bodies]]
}

proc ::resistor_bodies::run {input output} {
    set outcome [merge_fingers::rewrite $input $output ::resistor_bodies::fold]
    return "$input: [dict get $outcome bodies] resistor bodies folded onto their terminals"
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh resistor_bodies.tcl INPUT OUTPUT"
        exit 2
    }
    if {[catch {resistor_bodies::run {*}$::argv} message]} {
        puts stderr "resistor_bodies: $message"
        exit 1
    }
    puts $message
}
