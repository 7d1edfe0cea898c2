# Route, settling and break-before-make figures of scripts/settle.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts settle.tcl]
set cases [file join $root tests cases measure]
set scratch [file join $root build meas tests settle]
file mkdir $scratch

set carrier 1e10
set on [expr {0.5 * pow(10, -1.2 / 20.0)}]
set leak [expr {0.5 * pow(10, -60 / 20.0)}]
set gate_tau 1.0
set delay(enable) 8.0
set delay(select) 4.0
set delay(disable) 2.0

# Expected figures

# Time for an envelope rising from the leak level with time constant tau to
# come within 0.5 dB of its final value
proc rise_time {offset tau} {
    set band [expr {pow(10, -0.5 / 20.0)}]
    expr {$offset + $tau * log((1.0 - $::leak / $::on) / (1.0 - $band))}
}

# Gate rising through 0.4 V minus the old gate falling through it
proc gap_time {gap} {
    expr {$gap + $::gate_tau * log(1.5) - $::gate_tau * log(3.0)}
}

# Waveforms

# Each event is {time_ns column target tau_ns}. Columns 0 to 3 are the
# throw envelopes, 4 to 7 the series gates. A column follows a first-order
# step toward its latest target.
proc trajectory {times events start} {
    set events [lsort -real -index 0 $events]
    set values {}
    set t0 0.0
    set v0 $start
    set target $start
    set tau 1.0
    set k 0
    set count [llength $events]
    foreach t $times {
        while {$k < $count && [lindex $events $k 0] * 1e-9 <= $t} {
            lassign [lindex $events $k] time - next next_tau
            set time [expr {$time * 1e-9}]
            set v0 [expr {$target + ($v0 - $target) * exp(-($time - $t0) / $tau)}]
            set t0 $time
            set target $next
            set tau [expr {$next_tau * 1e-9}]
            incr k
        }
        lappend values [expr {$target + ($v0 - $target) * exp(-($t - $t0) / $tau)}]
    }
    return $values
}

proc write_wave {path events end_ns {step 5e-12} {seed 7}} {
    expr {srand($seed)}
    set times {}
    set t 0.0
    set end [expr {$end_ns * 1e-9}]
    while {$t < $end} {
        lappend times $t
        set t [expr {$t + $step * (0.5 + rand())}]
    }
    lappend times $end

    set omega [expr {2 * 3.14159265358979 * $::carrier}]
    set columns [list $times]
    for {set c 0} {$c < 8} {incr c} {
        set own [lsearch -all -inline -index 1 -integer $events $c]
        if {$c < 4} {
            set envelope [trajectory $times $own $::leak]
            set phase [expr {0.7 * ($c + 1)}]
            lappend columns [lmap t $times e $envelope {expr {$e * cos($omega * $t + $phase)}}]
        } else {
            lappend columns [trajectory $times $own 0.0]
        }
    }

    set channel [open $path w]
    puts $channel [format " %-16s%-16s%-16s%-16s%-16s%-16s%-16s%-16s%-16s" \
            time v(rf1) v(rf2) v(rf3) v(rf4) v(g1) v(g2) v(g3) v(g4)]
    foreach t $times a [lindex $columns 1] b [lindex $columns 2] c [lindex $columns 3] \
            d [lindex $columns 4] e [lindex $columns 5] f [lindex $columns 6] \
            g [lindex $columns 7] h [lindex $columns 8] {
        puts $channel [format " %.9e  %.9e  %.9e  %.9e  %.9e  %.9e  %.9e  %.9e  %.9e" \
                $t $a $b $c $d $e $f $g $h]
    }
    close $channel
}

# A scenario is a list of segments {kind start_ns end_ns throw tau_ns gap_ns}.
# Faults bend the waveform away from the schedule:
#   dead THROW         the throw's envelope never rises
#   wrong {THROW TO}   the envelope of TO rises in place of THROW
#   nogate THROW       the throw's gate never rises
#   weak {THROW DB}    the throw ends DB below its expected level
#   leaky {THROW DB}   the throw only falls to DB below the source reference
proc scenario {name segments {faults {}}} {
    set events {}
    set schedule "# segment START_NS END_NS KIND THROW\n"
    set old 0
    foreach segment $segments {
        lassign $segment kind start end throw tau gap
        append schedule "segment $start $end $kind $throw\n"
        set off [expr {$start + [expr {[info exists ::delay($kind)] ? $::delay($kind) : 0}]}]
        if {$kind in {select disable} && $old > 0} {
            set level $::leak
            if {[dict exists $faults leaky] && [lindex [dict get $faults leaky] 0] == $old} {
                set level [expr {0.5 * pow(10, [lindex [dict get $faults leaky] 1] / 20.0)}]
            }
            lappend events [list $off [expr {$old + 3}] 0.0 $::gate_tau]
            lappend events [list $off [expr {$old - 1}] $level 0.3]
        }
        if {$kind in {enable select}} {
            set rise [expr {$kind eq "select" ? $off + $gap : $off}]
            if {![dict exists $faults nogate] || [dict get $faults nogate] != $throw} {
                lappend events [list $rise [expr {$throw + 3}] 1.2 $::gate_tau]
            }
            set target $::on
            if {[dict exists $faults weak] && [lindex [dict get $faults weak] 0] == $throw} {
                set target [expr {$::on * pow(10, -[lindex [dict get $faults weak] 1] / 20.0)}]
            }
            set column [expr {$throw - 1}]
            if {[dict exists $faults wrong] && [lindex [dict get $faults wrong] 0] == $throw} {
                set column [expr {[lindex [dict get $faults wrong] 1] - 1}]
            }
            if {![dict exists $faults dead] || [dict get $faults dead] != $throw} {
                lappend events [list $rise $column $target $tau]
            }
        }
        if {$kind ne "hold"} {
            set old $throw
        }
    }
    set end [lindex $segments end 2]
    write_wave [file join $::scratch $name.txt] $events $end
    set channel [open [file join $::scratch $name.schedule] w]
    puts -nonewline $channel $schedule
    close $channel
    return $name
}

proc arguments {name} {
    list -data [file join $::scratch $name.txt] -schedule [file join $::scratch $name.schedule] \
            -carrier_hz $::carrier -source_amplitude 1.0 -expect_db -1.2 \
            -throws {v(rf1) v(rf2) v(rf3) v(rf4)} -gates {v(g1) v(g2) v(g3) v(g4)}
}

proc figures {name args} {
    dict get [settle::run [concat [arguments $name] $args]] figures
}

proc figure {name figure args} {
    dict get [figures $name {*}$args] $figure
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected +- $tolerance"
}

proc cli {args} {
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set code [catch {exec [info nameofexecutable] [file join $::root scripts settle.tcl] \
            {*}$args >$out 2>$err}]
    set channel [open $out]
    set stdout [string trim [read $channel]]
    close $channel
    set channel [open $err]
    set stderr [string trim [read $channel]]
    close $channel
    list $code $stdout $stderr
}

# Switching bench shapes: enable into throw 1, then a select into each throw
proc switching {name taus gaps {faults {}}} {
    lassign $taus tau2 tau3 tau4
    lassign $gaps gap2 gap3 gap4
    scenario $name [list \
            {powerup 0 5 0 0 0} \
            {enable 5 35 1 1.0 0} \
            [list select 35 65 2 $tau2 $gap2] \
            [list select 65 95 3 $tau3 $gap3] \
            [list select 95 125 4 $tau4 $gap4]] $faults
}

switching first {2.0 0.8 0.8} {3.0 4.0 4.5}
switching last {0.8 0.8 2.0} {4.5 4.0 3.0}

# Known answers

test settle-known-1 {worst select settling in the first select segment} -body {
    near [figure first select_settle_ns] [rise_time 7.0 2.0] 0.2
} -result ok

test settle-known-2 {worst select settling in the last select segment} -body {
    near [figure last select_settle_ns] [rise_time 7.0 2.0] 0.2
} -result ok

test settle-known-3 {enable settling from the enable edge} -body {
    near [figure first enable_settle_ns] [rise_time 8.0 1.0] 0.2
} -result ok

test settle-known-4 {least break-before-make in the first select segment} -body {
    near [figure first break_before_make_ns] [gap_time 3.0] 0.02
} -result ok

test settle-known-5 {least break-before-make in the last select segment} -body {
    near [figure last break_before_make_ns] [gap_time 3.0] 0.02
} -result ok

test settle-known-6 {right routes give no route error} -body {
    list [figure first route_errors] [figure last route_errors]
} -result {0 0}

test settle-known-7 {a settle band of 1 dB reads shorter by the known amount} -body {
    set band [expr {pow(10, -1.0 / 20.0)}]
    set expected [expr {7.0 + 2.0 * log((1.0 - $::leak / $::on) / (1.0 - $band))}]
    near [figure first select_settle_ns -settle_db 1.0] $expected 0.2
} -result ok

test settle-known-8 {figures print in the order asked} -body {
    dict keys [figures first -figures {route_errors select_settle_ns}]
} -result {route_errors select_settle_ns}

scenario enables_first {
    {powerup 0 5 0 0 0}
    {enable 5 35 1 2.0 0}
    {disable 35 50 0 0 0}
    {enable 50 80 3 0.8 0}
    {hold 80 90 3 0 0}
}
scenario enables_last {
    {powerup 0 5 0 0 0}
    {enable 5 35 1 0.8 0}
    {disable 35 50 0 0 0}
    {enable 50 80 3 2.0 0}
    {hold 80 90 3 0 0}
}

test settle-known-9 {worst enable settling in the first enable segment} -body {
    near [figure enables_first enable_settle_ns -figures enable_settle_ns] [rise_time 8.0 2.0] 0.2
} -result ok

test settle-known-10 {worst enable settling in the last enable segment} -body {
    near [figure enables_last enable_settle_ns -figures enable_settle_ns] [rise_time 8.0 2.0] 0.2
} -result ok

test settle-known-11 {disable and hold segments route right} -body {
    figure enables_first route_errors -figures route_errors
} -result 0

# Failing figures

switching dead {0.8 0.8 0.8} {4.0 4.0 4.0} {dead 3}
switching dead_enable {0.8 0.8 0.8} {4.0 4.0 4.0} {dead 1}
switching wrong {0.8 0.8 0.8} {4.0 4.0 4.0} {wrong {3 4}}
switching overlap {0.8 0.8 0.8} {4.0 -1.0 4.0}
switching nogate {0.8 0.8 0.8} {4.0 4.0 4.0} {nogate 3}
switching weak {0.8 0.8 0.8} {4.0 4.0 4.0} {weak {2 3.0}}
switching slightly_weak {0.8 0.8 0.8} {4.0 4.0 4.0} {weak {2 0.5}}
switching leaky {0.8 0.8 0.8} {4.0 4.0 4.0} {leaky {1 -28}}
scenario leaky_disable {
    {powerup 0 5 0 0 0}
    {enable 5 35 1 0.8 0}
    {disable 35 50 0 0 0}
} {leaky {1 -25}}

test settle-fail-1 {a path that never turns on fails its route and does not read zero} -body {
    set result [figures dead]
    list [dict get $result select_settle_ns] [dict get $result route_errors] \
            [dict get $result break_before_make_ns] \
            [near [dict get $result enable_settle_ns] [rise_time 8.0 1.0] 0.2]
} -result {1e6 1 -1e6 ok}

test settle-fail-2 {an enable into a dead path fails enable settling} -body {
    set result [figures dead_enable]
    list [dict get $result enable_settle_ns] [dict get $result route_errors]
} -result {1e6 1}

test settle-fail-3 {the wrong throw turning on fails the route} -body {
    set result [figures wrong]
    list [dict get $result select_settle_ns] [dict get $result route_errors] \
            [dict get $result break_before_make_ns]
} -result {1e6 1 -1e6}

test settle-fail-4 {two series gates on at once is a route error} -body {
    set result [figures overlap]
    list [dict get $result route_errors] \
            [near [dict get $result break_before_make_ns] [gap_time -1.0] 0.02]
} -result {1 ok}

test settle-fail-5 {a gate that never crosses fails break-before-make only} -body {
    set result [figures nogate]
    list [dict get $result break_before_make_ns] [dict get $result route_errors] \
            [near [dict get $result select_settle_ns] [rise_time 8.0 0.8] 0.2]
} -result {-1e6 0 ok}

test settle-fail-6 {a selected throw 3 dB low is outside the 1 dB window} -body {
    set result [figures weak]
    list [dict get $result select_settle_ns] [dict get $result route_errors]
} -result {1e6 1}

test settle-fail-7 {a selected throw 0.5 dB low is inside the window} -body {
    set result [figures slightly_weak]
    list [near [dict get $result select_settle_ns] [rise_time 8.0 0.8] 0.2] \
            [dict get $result route_errors]
} -result {ok 0}

test settle-fail-8 {an old throw left 28 dB below the new one fails every later route} -body {
    set result [figures leaky]
    list [dict get $result select_settle_ns] [dict get $result route_errors]
} -result {1e6 3}

test settle-fail-9 {a throw left 25 dB down with none selected fails} -body {
    figure leaky_disable route_errors -figures route_errors
} -result 1

test settle-fail-10 {an expected level of the wrong sign fails every route} -body {
    set result [figures first -expect_db 1.2]
    list [dict get $result select_settle_ns] [dict get $result enable_settle_ns] \
            [dict get $result route_errors] [dict get $result break_before_make_ns]
} -result {1e6 1e6 4 -1e6}

# Command line

test settle-cli-1 {figures print as name = number} -body {
    cli {*}[arguments first]
} -match regexp -result {^0 {select_settle_ns = [0-9.]+
enable_settle_ns = [0-9.]+
route_errors = 0
break_before_make_ns = [0-9.]+} {}$}

test settle-cli-2 {a failing figure prints with its reason on stderr} -body {
    lassign [cli {*}[arguments dead] -figures select_settle_ns] code stdout stderr
    list $code $stdout [string match "*throw 3 ends at*" $stderr]
} -result {0 {select_settle_ns = 1e6} 1}

test settle-cli-3 {relative data paths follow SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $::scratch
} -body {
    set options [dict replace [arguments first] -data first.txt -figures route_errors]
    cli {*}$options
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {0 {route_errors = 0} {}}

proc refused {args} {
    lassign [cli {*}$args] code stdout stderr
    list $code $stdout [expr {$stderr ne ""}]
}

test settle-cli-4 {missing data file} -body {
    refused {*}[dict replace [arguments first] -data [file join $::scratch none.txt]]
} -result {1 {} 1}

test settle-cli-5 {empty data file} -body {
    refused {*}[dict replace [arguments first] -data [file join $::cases empty.txt]]
} -result {1 {} 1}

test settle-cli-6 {garbled line in the data} -body {
    refused {*}[dict replace [arguments first] -data [file join $::cases garbled_number.txt]]
} -result {1 {} 1}

test settle-cli-7 {row with a field missing} -body {
    refused {*}[dict replace [arguments first] -data [file join $::cases short_row.txt]]
} -result {1 {} 1}

test settle-cli-8 {unknown option} -body {
    refused {*}[arguments first] -carrier 1e10
} -result {1 {} 1}

test settle-cli-9 {missing gate column} -body {
    refused {*}[dict replace [arguments first] -gates {v(g1) v(g2) v(g3) v(gate4)}]
} -result {1 {} 1}

test settle-cli-10 {missing required option} -body {
    refused {*}[dict remove [arguments first] -expect_db]
} -result {1 {} 1}

test settle-cli-11 {unknown figure} -body {
    refused {*}[arguments first] -figures {route_errors settle_ns}
} -result {1 {} 1}

test settle-cli-12 {a figure with no segment of its kind} -body {
    refused {*}[dict replace [arguments enables_first] -figures {route_errors select_settle_ns}]
} -result {1 {} 1}

test settle-cli-13 {missing schedule} -body {
    refused {*}[dict replace [arguments first] -schedule [file join $::scratch none.schedule]]
} -result {1 {} 1}

test settle-cli-14 {garbled schedule} -body {
    refused {*}[dict replace [arguments first] -schedule [file join $::cases schedule_garbled.txt]]
} -result {1 {} 1}

test settle-cli-15 {overlapping segments} -body {
    refused {*}[dict replace [arguments first] -schedule [file join $::cases schedule_overlap.txt]]
} -result {1 {} 1}

test settle-cli-16 {schedule with no segment} -body {
    refused {*}[dict replace [arguments first] -schedule [file join $::cases schedule_empty.txt]]
} -result {1 {} 1}

# Gate columns

# Copy of a scenario's data with its columns rearranged: each entry of order is the
# index of a column of the original, time first
proc rearranged {name copy order} {
    set channel [open [file join $::scratch $name.txt]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $::scratch $copy.txt] w]
    foreach line $lines {
        puts $channel [join [lmap k $order {lindex $line $k}] "  "]
    }
    close $channel
    file copy -force [file join $::scratch $name.schedule] [file join $::scratch $copy.schedule]
    return $copy
}

proc without_gates {name} {
    dict remove [arguments $name] -gates
}

rearranged first extra_column {0 1 2 3 4 5 6 7 8 8}
rearranged first three_gates {0 1 2 3 4 5 6 7}
rearranged first gates_swapped {0 1 2 3 4 6 5 7 8}

test settle-gates-1 {without -gates the four columns after the throws are the gates} -body {
    set result [dict get [settle::run [without_gates first]] figures]
    list [near [dict get $result break_before_make_ns] [gap_time 3.0] 0.02] \
            [dict get $result route_errors]
} -result {ok 0}

test settle-gates-2 {without -gates the gates are taken in the order written} -body {
    set result [dict get [settle::run [without_gates gates_swapped]] figures]
    set named [figures gates_swapped]
    list [dict get $result break_before_make_ns] \
            [near [dict get $named break_before_make_ns] [gap_time 3.0] 0.02]
} -result {-1e6 ok}

test settle-gates-3 {a fifth column besides time and the throws} -body {
    settle::run [without_gates extra_column]
} -returnCodes error -match glob -result {*5 columns besides time and the throws*}

test settle-gates-4 {three gate columns} -body {
    settle::run [without_gates three_gates]
} -returnCodes error -match glob -result {*3 columns besides time and the throws*}

test settle-gates-5 {an explicit gate list still picks its columns by name} -body {
    figure extra_column route_errors -figures route_errors
} -result 0

# Schedule checks

proc schedule_text {text} {
    set path [file join $::scratch check.schedule]
    set channel [open $path w]
    puts $channel $text
    close $channel
    settle::schedule $path
}

test settle-schedule-1 {segments convert to seconds, comments skipped} -body {
    set segments [schedule_text "# one\nsegment 5 35 enable 2\n\n  # two\nsegment 35 65 select 1"]
    lmap segment $segments {
        lmap key {kind start end throw} {dict get $segment $key}
    }
} -result {{enable 5e-9 3.5e-8 2} {select 3.5e-8 6.5e-8 1}}

test settle-schedule-2 {a select straight after a disable segment} -body {
    schedule_text "segment 5 35 disable 0\nsegment 35 65 select 2"
} -returnCodes error -match glob -result {*must follow*}

test settle-schedule-2b {a select back to the same throw, as in a to b to a} -body {
    llength [schedule_text "segment 5 35 enable 2\nsegment 35 65 select 2"]
} -result 2

test settle-schedule-3 {an enable with no throw} -body {
    schedule_text "segment 5 35 enable 0"
} -returnCodes error -match glob -result {*needs a throw*}

test settle-schedule-4 {a throw out of range} -body {
    schedule_text "segment 5 35 hold 5"
} -returnCodes error -match glob -result {*throw must be 0 to 4*}

test settle-schedule-5 {a segment past the end of the data} -body {
    set path [file join $::scratch long.schedule]
    set channel [open $path w]
    puts $channel "segment 0 5 powerup 0\nsegment 5 135 enable 1"
    close $channel
    settle::run [dict replace [arguments first] -schedule $path]
} -returnCodes error -match glob -result {*outside the data*}

test settle-schedule-6 {a segment shorter than five periods} -body {
    set path [file join $::scratch short.schedule]
    set channel [open $path w]
    puts $channel "segment 0 5 powerup 0\nsegment 5 5.4 enable 1"
    close $channel
    settle::run [dict replace [arguments first] -schedule $path]
} -returnCodes error -match glob -result {*fewer than 5 carrier periods*}

# Size

test settle-size-1 {200,000 rows give the known settling} -body {
    set events {}
    set segments {}
    set schedule "segment 0 5 powerup 0\n"
    for {set k 0} {$k < 4} {incr k} {
        set start [expr {5 + 30 * $k}]
        set throw [expr {$k + 1}]
        if {$k > 0} {
            lappend events [list [expr {$start + 4.0}] [expr {$k + 3}] 0.0 1.0] \
                    [list [expr {$start + 4.0}] [expr {$k - 1}] $::leak 0.3]
        }
        lappend events [list [expr {$start + 8.0}] [expr {$throw + 3}] 1.2 1.0] \
                [list [expr {$start + 8.0}] [expr {$throw - 1}] $::on 1.0]
        append schedule "segment $start [expr {$start + 30}] [expr {$k ? {select} : {enable}}] $throw\n"
    }
    write_wave [file join $::scratch size.txt] $events 125 0.6e-12
    set channel [open [file join $::scratch size.schedule] w]
    puts -nonewline $channel $schedule
    close $channel
    set channel [open [file join $::scratch size.txt]]
    set rows 0
    while {[gets $channel line] >= 0} {
        incr rows
    }
    close $channel
    set result [figures size]
    list [expr {$rows > 200000}] \
            [dict get $result route_errors] [near [dict get $result select_settle_ns] [rise_time 8.0 1.0] 0.2]
} -result {1 0 ok}

file delete -force $scratch
cleanupTests
