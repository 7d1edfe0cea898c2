#!/usr/bin/env tclsh
# Merges the per-finger MOS instances of an extracted netlist into multi-finger devices

namespace eval ::merge_fingers {
    # The kit's MOS subcircuits, from the .subckt lines of libs.tech/ngspice/models/sg13g2_moslv_mod.lib
    # and sg13g2_moshv_mod.lib. The clamps nmoscl_2 and nmoscl_4 in the first file have two pins and
    # are not fingers.
    variable models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable geometry {w ng ad as pd ps}
    variable junctions {ad as pd ps}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable suffixes {-15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 meg 9 g 12 t}
}

# SPICE numbers

# A scale suffix may be followed by unit letters, which SPICE ignores (1uF is 1e-6).
proc ::merge_fingers::number {text} {
    variable scales
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|mil|[tgkmunpf])?[a-z]*$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        return -code error "not a number: $text"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

proc ::merge_fingers::format_number {value} {
    variable suffixes
    if {$value == 0} {
        return 0
    }
    set exponent [expr {int(floor(log10(abs($value)) / 3.0)) * 3}]
    set exponent [expr {max(-15, min(12, $exponent))}]
    set mantissa [format %.10g [expr {$value / pow(10, $exponent)}]]
    return $mantissa[dict get $suffixes $exponent]
}

# Statements

# Each statement keeps its physical lines, so that a line we leave alone is written back as read.
# ngspice drops comments before it joins continuation lines, so a comment between a line and
# its continuation stays with that statement.
proc ::merge_fingers::statements {text} {
    set items {}
    set pending {}
    set current -1
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            lappend pending $line
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {$current < 0} {
                return -code error "line $number: continuation line with no statement before it"
            }
            set item [lindex $items $current]
            dict lappend item raw {*}$pending $line
            dict lappend item comments {*}$pending
            dict append item text " " [string range $trimmed 1 end]
            lset items $current $item
            set pending {}
            continue
        }
        foreach comment $pending {
            lappend items [dict create kind comment raw [list $comment]]
        }
        set pending {}
        lappend items [dict create kind statement line $number raw [list $line] comments {} \
                text $trimmed]
        set current [expr {[llength $items] - 1}]
    }
    foreach comment $pending {
        lappend items [dict create kind comment raw [list $comment]]
    }

    # split leaves an empty item after the final newline
    if {[string index $text end] eq "\n"} {
        set items [lrange $items 0 end-1]
    }
    return $items
}

# Instance lines

# Returns an empty dict for a line that is no MOS instance of the kit.
proc ::merge_fingers::device {text number} {
    variable models
    variable geometry
    if {![string match -nocase x* $text]} {
        return {}
    }
    set tokens [regexp -all -inline {\S+} $text]
    set first [lsearch -glob $tokens *=*]
    if {$first >= 0} {
        foreach token [lrange $tokens $first end] {
            if {![regexp {^[^=]+=[^=]+$} $token]} {
                return -code error "line $number: parameter without a value: $token"
            }
        }
    }

    set position -1
    foreach token [lrange $tokens 1 end] {
        incr position
        if {[string tolower $token] in $models} {
            break
        }
    }
    set model [lindex $tokens [expr {$position + 1}]]
    if {[string tolower $model] ni $models} {
        return {}
    }
    set nets [lrange $tokens 1 $position]
    if {[llength $nets] != 4} {
        return -code error "line $number: cannot parse MOS instance: $text"
    }

    set parameters {}
    foreach token [lrange $tokens [expr {$position + 2}] end] {
        if {![regexp {^([^=]+)=([^=]+)$} $token -> name value]} {
            return -code error "line $number: parameter without a value: $token"
        }
        set key [string tolower $name]
        if {[dict exists $parameters $key]} {
            return -code error "line $number: parameter $name given twice"
        }
        dict set parameters $key [list $name $value]
    }
    if {![dict exists $parameters w]} {
        return -code error "line $number: MOS instance without w"
    }
    set sizes {}
    foreach key $geometry {
        if {[dict exists $parameters $key]} {
            set value [lindex [dict get $parameters $key] 1]
            if {[catch {number $value} size]} {
                return -code error "line $number: cannot parse $key=$value"
            }
            dict set sizes $key $size
        }
    }
    if {[dict exists $sizes ng]} {
        set fingers [dict get $sizes ng]
        if {$fingers < 1 || $fingers != floor($fingers)} {
            return -code error "line $number: ng must be a whole number from 1 up, not [lindex [dict get $parameters ng] 1]"
        }
    } else {
        dict set sizes ng 1
    }
    if {[dict exists $parameters m]} {
        set multiplier [lindex [dict get $parameters m] 1]
        if {[catch {number $multiplier} value] || $value != 1} {
            return -code error "line $number: m=$multiplier, only m=1 can be merged"
        }
    }

    # group key
    set others {}
    foreach key [lsort [dict keys $parameters]] {
        if {$key eq "m"} {
            continue
        }
        if {$key in $geometry} {
            if {$key ni {w ng}} {
                lappend others $key
            }
            continue
        }
        set value [lindex [dict get $parameters $key] 1]
        if {![catch {number $value} canonical]} {
            set value [format %.12g $canonical]
        }
        lappend others $key=[string tolower $value]
    }
    lassign [string tolower $nets] drain gate source bulk
    set group [list [string tolower $model] $gate $bulk [lsort [list $drain $source]] $others]

    return [dict create name [lindex $tokens 0] nets $nets model $model \
            parameters $parameters sizes $sizes group $group]
}

# Merge

proc ::merge_fingers::merged {fingers} {
    variable junctions
    set head [lindex $fingers 0]
    set drain [string tolower [lindex [dict get $head nets] 0]]
    set total [dict create w 0.0 ng 0]
    foreach key $junctions {
        dict set total $key 0.0
    }

    # Each finger's ad lies on its own drain net, which may be the merged device's source.
    foreach finger $fingers {
        set sizes [dict get $finger sizes]
        set swapped [expr {[string tolower [lindex [dict get $finger nets] 0]] ne $drain}]
        dict set total w [expr {[dict get $total w] + [dict get $sizes w]}]
        dict set total ng [expr {[dict get $total ng] + int([dict get $sizes ng])}]
        foreach {own other} {ad as as ad pd ps ps pd} {
            set key [expr {$swapped ? $other : $own}]
            if {[dict exists $sizes $key]} {
                dict set total $own [expr {[dict get $total $own] + [dict get $sizes $key]}]
            }
        }
    }

    set words [list [dict get $head name] {*}[dict get $head nets] [dict get $head model]]
    set parameters [dict get $head parameters]
    dict for {key entry} $parameters {
        lassign $entry name value
        switch -- $key {
            ng {
                set value [dict get $total ng]
            }
            w - ad - as - pd - ps {
                set value [format_number [dict get $total $key]]
            }
        }
        lappend words $name=$value
        if {$key eq "w" && ![dict exists $parameters ng]} {
            lappend words ng=[dict get $total ng]
        }
    }
    return [join $words " "]
}

proc ::merge_fingers::merge {text} {
    set items [statements $text]

    # devices and their groups, each group within its own subcircuit
    set scope top
    set subcircuits 0
    set groups [dict create]
    set index -1
    foreach item $items {
        incr index
        if {[dict get $item kind] ne "statement"} {
            continue
        }
        set statement [dict get $item text]
        set number [dict get $item line]
        if {[regexp -nocase {^\.subckt(\s|$)} $statement]} {
            incr subcircuits
            set scope $subcircuits
            continue
        }
        if {[regexp -nocase {^\.ends(\s|$)} $statement]} {
            set scope top
            continue
        }
        set device [device $statement $number]
        if {[dict size $device] == 0} {
            continue
        }
        dict lappend groups [list $scope {*}[dict get $device group]] [list $index $device]
    }
    if {$subcircuits == 0} {
        return -code error "no .subckt line"
    }

    set replaced [dict create]
    set dropped [dict create]
    set instances 0
    dict for {key members} $groups {
        incr instances [llength $members]
        if {[llength $members] < 2} {
            continue
        }
        set fingers [lmap member $members {lindex $member 1}]
        dict set replaced [lindex $members 0 0] [merged $fingers]
        foreach member [lrange $members 1 end] {
            dict set dropped [lindex $member 0] 1
        }
    }

    set lines {}
    set index -1
    foreach item $items {
        incr index
        if {[dict exists $replaced $index]} {
            lappend lines [dict get $replaced $index] {*}[dict get $item comments]
        } elseif {[dict exists $dropped $index]} {
            lappend lines {*}[dict get $item comments]
        } else {
            lappend lines {*}[dict get $item raw]
        }
    }
    return [dict create text [join $lines \n]\n instances $instances devices [dict size $groups]]
}

# Reads a netlist, passes its text to the command, which returns a dict with the new text, and
# writes that whole, so that a failed run leaves no partial netlist under the output's name.
proc ::merge_fingers::rewrite {input output command} {
    if {[catch {open $input r} channel]} {
        return -code error "cannot read $input: $channel"
    }
    if {[catch {read $channel} text]} {
        close $channel
        return -code error "cannot read $input: $text"
    }
    close $channel
    if {[catch {{*}$command $text} outcome]} {
        return -code error "$input: $outcome"
    }
    set partial $output.partial
    set channel [open $partial w]
    puts -nonewline $channel [dict get $outcome text]
    close $channel
    file rename -force $partial $output
    return $outcome
}

proc ::merge_fingers::run {input output} {
    set outcome [rewrite $input $output ::merge_fingers::merge]
    return "$input: [dict get $outcome instances] MOS instances became [dict get $outcome devices] devices"
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh merge_fingers.tcl INPUT OUTPUT"
        exit 2
    }
    if {[catch {merge_fingers::run {*}$::argv} message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
    puts $message
}
