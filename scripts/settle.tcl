# Route, settling and break-before-make figures of a switching transient

source [file join [file dirname [file normalize [info script]]] wavedata.tcl]

namespace eval ::settle {
    variable kinds {enable select disable powerup hold}
    variable known {select_settle_ns enable_settle_ns route_errors break_before_make_ns}
    variable defaults {
        -data "" -schedule "" -carrier_hz "" -source_amplitude "" -expect_db ""
        -window_db 1.0 -settle_db 0.5 -reject_db 30 -vth 0.4
        -throws {v(rf1) v(rf2) v(rf3) v(rf4)} -gates ""
        -figures {select_settle_ns enable_settle_ns route_errors break_before_make_ns}
    }
    variable required {-data -schedule -carrier_hz -source_amplitude -expect_db}

    # A settling time or gap that cannot be measured prints as 1e6 ns or -1e6 ns, so that
    # it fails its row by a wide margin instead of reading as zero.
    variable failed_settle 1e6
    variable failed_gap -1e6
}

# Schedule

proc ::settle::schedule {path} {
    variable kinds
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "$path: cannot read schedule"
    }
    set lines [split [::read $channel] \n]
    close $channel

    set segments {}
    set number 0
    set previous_end -Inf
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set where "$path: line $number"
        if {[catch {llength $text} width] || $width != 5 || [lindex $text 0] ne "segment"} {
            error "$where: expected \"segment START_NS END_NS KIND THROW\""
        }
        lassign $text - start end kind throw
        if {![string is double -strict $start] || ![string is double -strict $end] || $end <= $start} {
            error "$where: bad segment times $start to $end"
        }
        if {$kind ni $kinds} {
            error "$where: unknown kind $kind (known: [join $kinds {, }])"
        }
        if {![string is integer -strict $throw] || $throw < 0 || $throw > 4} {
            error "$where: throw must be 0 to 4, not $throw"
        }
        if {$kind in {enable select} && $throw == 0} {
            error "$where: an $kind segment needs a throw 1 to 4"
        }
        if {$start < $previous_end} {
            error "$where: segment starts before the previous one ends"
        }
        set previous_end $end
        lappend segments [dict create start [expr {$start * 1e-9}] end [expr {$end * 1e-9}] \
                kind $kind throw $throw line $number]
    }
    if {[llength $segments] == 0} {
        error "$path: no segments"
    }

    set old 0
    foreach segment $segments {
        if {[dict get $segment kind] eq "select"} {
            set throw [dict get $segment throw]
            # A select back to the same throw (a to b to a) is legal, and its gate
            # must still fall and rise again within the segment.
            if {$old == 0} {
                error "$path: line [dict get $segment line]: a select segment must follow\
                        a segment with a selected throw"
            }
        }
        set old [dict get $segment throw]
    }
    return $segments
}

# Gate edges

proc ::settle::crossings {times values vth} {
    set rises {}
    set falls {}
    set previous_time ""
    foreach t $times v $values {
        if {$previous_time ne ""} {
            if {$previous_value <= $vth && $v > $vth} {
                lappend rises [interpolate $previous_time $previous_value $t $v $vth]
            } elseif {$previous_value > $vth && $v <= $vth} {
                lappend falls [interpolate $previous_time $previous_value $t $v $vth]
            }
        }
        set previous_time $t
        set previous_value $v
    }
    return [dict create rise $rises fall $falls]
}

proc ::settle::interpolate {time_before value_before time value level} {
    expr {$time_before + ($level - $value_before) / ($value - $value_before) * ($time - $time_before)}
}

proc ::settle::first_within {edges start end} {
    foreach edge $edges {
        if {$edge >= $start && $edge <= $end} {
            return $edge
        }
    }
    return ""
}

# Without -gates, the series gates are the columns that are neither time nor a
# throw, in the order that the bench wrote them.
proc ::settle::gate_columns {wave throw_names} {
    set throw_indices [lmap name $throw_names {wavedata::index $wave $name}]
    set names {}
    set index 0
    foreach name [lrange [dict get $wave names] 1 end] {
        incr index
        if {$index ni $throw_indices} {
            lappend names $name
        }
    }
    if {[llength $names] != 4} {
        error "[dict get $wave path]: [llength $names] columns besides time and the throws,\
                expected the four series gates ([join $names { }])"
    }
    return $names
}

# Runs of samples with two or more gates above vth
proc ::settle::overlaps {times gates vth start end} {
    lassign $gates gate1 gate2 gate3 gate4
    set count 0
    set inside 0
    foreach t $times v1 $gate1 v2 $gate2 v3 $gate3 v4 $gate4 {
        if {$t < $start} {
            continue
        }
        if {$t > $end} {
            break
        }
        set on [expr {($v1 > $vth) + ($v2 > $vth) + ($v3 > $vth) + ($v4 > $vth) >= 2}]
        if {$on && !$inside} {
            incr count
        }
        set inside $on
    }
    return $count
}

proc ::settle::decibel {amplitude reference} {
    if {$amplitude <= 0.0} {
        return -Inf
    }
    expr {20.0 * log10($amplitude / $reference)}
}

# Analysis

proc ::settle::analyse {wave segments options} {
    set carrier [wavedata::number $options -carrier_hz]
    set source [wavedata::number $options -source_amplitude]
    set expect [wavedata::number $options -expect_db]
    set window [wavedata::number $options -window_db]
    set band [wavedata::number $options -settle_db]
    set reject [wavedata::number $options -reject_db]
    set vth [wavedata::number $options -vth]
    if {$carrier <= 0 || $source <= 0} {
        error "-carrier_hz and -source_amplitude must be positive"
    }
    set throw_names [dict get $options -throws]
    set gate_names [dict get $options -gates]
    if {$gate_names eq ""} {
        set gate_names [gate_columns $wave $throw_names]
    }
    foreach name {-throws -gates} names [list $throw_names $gate_names] {
        if {[llength $names] != 4} {
            error "$name needs four column names"
        }
    }
    set times [wavedata::times $wave]
    set throws [lmap name $throw_names {wavedata::column $wave $name}]
    set gates [lmap name $gate_names {wavedata::column $wave $name}]

    # Periods of every segment, one pass per throw
    set windows {}
    set offsets {}
    foreach segment $segments {
        set periods [wavedata::periods [dict get $segment start] [dict get $segment end] $carrier]
        if {[llength $periods] < 5} {
            error "schedule line [dict get $segment line]: segment holds fewer than 5 carrier periods"
        }
        lappend offsets [llength $windows] [llength $periods]
        lappend windows {*}$periods
    }
    set amplitudes [lmap values $throws {wavedata::amplitudes $times $values $carrier $windows}]

    set edges [lmap values $gates {crossings $times $values $vth}]
    set overlap [overlaps $times $gates $vth \
            [dict get [lindex $segments 0] start] [dict get [lindex $segments end] end]]

    set reference [expr {$source / 2.0}]
    set results {}
    set old 0
    foreach segment $segments {offset count} $offsets {
        set throw [dict get $segment throw]
        set start [dict get $segment start]
        set end [dict get $segment end]

        # Final transmission of each throw
        set finals {}
        foreach series $amplitudes {
            set tail [lrange $series [expr {$offset + $count - 5}] [expr {$offset + $count - 1}]]
            set mean [expr {[tcl::mathop::+ {*}$tail] / 5.0}]
            lappend finals [decibel $mean $reference]
        }

        # Route
        set problems {}
        if {$throw > 0} {
            set selected [lindex $finals [expr {$throw - 1}]]
            if {abs($selected - $expect) > $window} {
                lappend problems [format "throw %d ends at %.2f dB, expected %.2f +- %.2f dB" \
                        $throw $selected $expect $window]
            }
            set limit [expr {$selected - $reject}]
        } else {
            set limit [expr {$expect - $reject}]
        }
        for {set j 1} {$j <= 4} {incr j} {
            set value [lindex $finals [expr {$j - 1}]]
            if {$j != $throw && $value > $limit} {
                lappend problems [format "throw %d ends at %.2f dB, above the %.2f dB isolation limit" \
                        $j $value $limit]
            }
        }
        set right [expr {[llength $problems] == 0}]

        # Settling of the selected throw
        set settle ""
        if {$right && $throw > 0} {
            set series [lrange [lindex $amplitudes [expr {$throw - 1}]] $offset [expr {$offset + $count - 1}]]
            set final [expr {[tcl::mathop::+ {*}[lrange $series end-4 end]] / 5.0}]
            set settle 0.0
            set k 0
            foreach amplitude $series {
                incr k
                if {$amplitude <= 0.0 || abs(20.0 * log10($amplitude / $final)) > $band} {
                    set settle [expr {$k / $carrier}]
                }
            }
        }

        # Break before make
        set gap ""
        if {[dict get $segment kind] eq "select"} {
            set fall [first_within [dict get [lindex $edges [expr {$old - 1}]] fall] $start $end]
            set rise [first_within [dict get [lindex $edges [expr {$throw - 1}]] rise] $start $end]
            if {$fall eq ""} {
                lappend problems "gate of throw $old does not fall through $vth V"
            }
            if {$rise eq ""} {
                lappend problems "gate of throw $throw does not rise through $vth V"
            }
            if {$fall ne "" && $rise ne ""} {
                set gap [expr {$rise - $fall}]
            }
        }

        lappend results [dict create kind [dict get $segment kind] throw $throw \
                line [dict get $segment line] finals $finals right $right \
                settle $settle gap $gap problems $problems]
        set old $throw
    }
    return [dict create segments $results overlaps $overlap]
}

# Figures

proc ::settle::figures {analysis wanted} {
    variable known
    variable failed_settle
    variable failed_gap
    set segments [dict get $analysis segments]
    set pairs {}
    foreach name $wanted {
        switch -- $name {
            select_settle_ns - enable_settle_ns {
                set kind [lindex [split $name _] 0]
                set worst ""
                set failed 0
                foreach segment $segments {
                    if {[dict get $segment kind] ne $kind} {
                        continue
                    }
                    if {![dict get $segment right]} {
                        set failed 1
                        continue
                    }
                    set value [expr {[dict get $segment settle] * 1e9}]
                    if {$worst eq "" || $value > $worst} {
                        set worst $value
                    }
                }
                if {!$failed && $worst eq ""} {
                    error "$name: the schedule has no $kind segment"
                }
                if {$failed} {
                    lappend pairs $name $failed_settle
                } else {
                    lappend pairs $name [format %.4f $worst]
                }
            }
            route_errors {
                set count [dict get $analysis overlaps]
                foreach segment $segments {
                    if {![dict get $segment right]} {
                        incr count
                    }
                }
                lappend pairs $name $count
            }
            break_before_make_ns {
                set least ""
                set failed 0
                set any 0
                foreach segment $segments {
                    if {[dict get $segment kind] ne "select"} {
                        continue
                    }
                    set any 1
                    if {![dict get $segment right] || [dict get $segment gap] eq ""} {
                        set failed 1
                        continue
                    }
                    set value [expr {[dict get $segment gap] * 1e9}]
                    if {$least eq "" || $value < $least} {
                        set least $value
                    }
                }
                if {!$any} {
                    error "$name: the schedule has no select segment"
                }
                if {$failed} {
                    lappend pairs $name $failed_gap
                } else {
                    lappend pairs $name [format %.4f $least]
                }
            }
            default {
                error "unknown figure $name (known: [join $known {, }])"
            }
        }
    }
    return $pairs
}

proc ::settle::problems {analysis} {
    set lines {}
    if {[dict get $analysis overlaps] > 0} {
        lappend lines "[dict get $analysis overlaps] interval(s) with two series gates on"
    }
    foreach segment [dict get $analysis segments] {
        foreach problem [dict get $segment problems] {
            lappend lines "schedule line [dict get $segment line]\
                    ([dict get $segment kind] [dict get $segment throw]): $problem"
        }
    }
    return $lines
}

proc ::settle::run {arguments} {
    variable defaults
    variable required
    variable known
    set options [wavedata::options $arguments $defaults $required]
    foreach name [dict get $options -figures] {
        if {$name ni $known} {
            error "unknown figure $name (known: [join $known {, }])"
        }
    }
    set segments [schedule [dict get $options -schedule]]
    set wave [wavedata::read [wavedata::datapath [dict get $options -data]]]
    set analysis [analyse $wave $segments $options]
    set pairs [figures $analysis [dict get $options -figures]]
    return [dict create figures $pairs problems [problems $analysis]]
}

if {[info script] eq $::argv0} {
    wavedata::main {
        set outcome [settle::run $::argv]
        foreach line [dict get $outcome problems] {
            puts stderr "settle.tcl: $line"
        }
        wavedata::figures [dict get $outcome figures]
    }
}
