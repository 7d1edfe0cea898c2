# Rated input power from the peak terminal voltages of the arm and hv devices

source [file join [file dirname [file normalize [info script]]] wavedata.tcl]
source [file join [file dirname [file normalize [info script]]] merge_fingers.tcl]

namespace eval ::stress {
    variable defaults {
        -folder . -netlists "" -instances "" -arm_cells "" -log run.log
        -freq_hz 5e9 -from_ns 2 -z0 50 -arm_limit_v 1.5 -hv_limit_v 3.0
        -tolerance_db 0.01 -vneg_tolerance_v 0.05 -kit_tolerance_v 0.05 -max_step_db ""
    }
    variable required {-netlists -instances -arm_cells}
    variable pairs {gs {g s} gd {g d} ds {d s} gb {g b} db {d b} sb {s b}}
    variable words {
        gs gate-source gd gate-drain ds drain-source gb gate-body db drain-body sb source-body
    }

    # The arm devices are rated on gate-source, gate-drain and drain-source, as the lv card's
    # header gives 1.5 V drain-source. The hv devices are rated on every pair against 3.0 V:
    # their drain-body and source-body reach vdd - vneg, over the 1.6 V that the hv card lists,
    # but that figure contradicts the card's own 3.3 V drain-source rating with the body at the
    # source, so they are shown against the 3.0 V of the other pairs.
    variable rated {arm {gs gd ds} hv {gs gd ds gb db sb}}

    variable kinds {Vgs Vgd Vgb Vds Vdb Vsb}
    variable explained {
        Vdb,hv "an hv NMOS in its p-well at vneg with its drain at vdd, or an hv PMOS in its n-well at vdd with its drain at vneg, holds vdd - vneg from drain to body; the card's 1.6 V drain-body figure contradicts its 3.3 V drain-source rating with the body at the source, so these are shown against 3.0 V"
        Vgb,arm "the selected series device's gate, held at vdd through its rhigh resistor, rides the RF on its inverted channel, so gate to substrate reaches vdd plus the swing, over the card's 1.6 V gate-body figure; its oxide sees gate to channel, which the gate-source and gate-drain peaks rate, and gate-body is printed as the arm body peak"
    }
}

# Netlists

proc ::stress::cards {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {merge_fingers::statements [string tolower $text]} items]} {
        error "$path: $items"
    }
    set cards {}
    foreach item $items {
        if {[dict get $item kind] eq "statement"} {
            lappend cards [dict get $item text]
        }
    }
    return $cards
}

proc ::stress::nodes {tokens} {
    lmap token $tokens {if {[string first = $token] >= 0} break; set token}
}

proc ::stress::subcircuits {paths} {
    set cells {}
    foreach path $paths {
        set name ""
        foreach card [cards $path] {
            set tokens [regexp -all -inline {\S+} $card]
            switch -glob -- [lindex $tokens 0] {
                .subckt {
                    set name [lindex $tokens 1]
                    dict set cells $name [dict create ports [nodes [lrange $tokens 2 end]] devices {}]
                }
                .ends {
                    set name ""
                }
                x* {
                    if {$name eq ""} {
                        continue
                    }
                    set terminals [nodes $tokens]
                    set model [lindex $terminals end]
                    if {[regexp {^sg13_(lv|hv)_(nmos|pmos)$} $model] && [llength $terminals] == 6} {
                        dict with cells $name {
                            lappend devices [list [lindex $terminals 0] {*}[lrange $terminals 1 4] $model]
                        }
                    }
                }
            }
        }
        if {$name ne ""} {
            error "$path: .subckt $name has no .ends"
        }
    }
    return $cells
}

proc ::stress::ground {node} {
    expr {$node in {0 gnd} ? "0" : $node}
}

# Every MOS device of the instances of the given cells: name, class (arm, hv or lv), model and
# its drain, gate, source and body as the simulator names them.
proc ::stress::devices {netlists instances arms} {
    set cells [subcircuits $netlists]
    set devices {}
    set placed {}
    foreach path $instances {
        foreach card [cards $path] {
            set tokens [nodes [regexp -all -inline {\S+} $card]]
            if {[string index [lindex $tokens 0] 0] ne "x" || ![dict exists $cells [lindex $tokens end]]} {
                continue
            }
            set instance [lindex $tokens 0]
            set cell [lindex $tokens end]
            set nets [lrange $tokens 1 end-1]
            set ports [dict get $cells $cell ports]
            if {[llength $nets] != [llength $ports]} {
                error "$path: $instance has [llength $nets] nodes, $cell has [llength $ports] ports"
            }
            set map {}
            foreach port $ports net $nets {
                dict set map $port [ground $net]
            }
            lappend placed $cell
            foreach device [dict get $cells $cell devices] {
                lassign $device name drain gate source body model
                set terminals {}
                foreach terminal {d g s b} node [list $drain $gate $source $body] {
                    if {[dict exists $map $node]} {
                        dict set terminals $terminal [dict get $map $node]
                    } elseif {[ground $node] eq "0"} {
                        dict set terminals $terminal 0
                    } else {
                        dict set terminals $terminal $instance.$node
                    }
                }
                if {$cell in $arms && [string match sg13_lv_* $model]} {
                    set class arm
                } elseif {[string match sg13_hv_* $model]} {
                    set class hv
                } else {
                    set class lv
                }
                lappend devices [dict create name $instance.$name class $class model $model \
                        terminals $terminals]
            }
        }
    }
    foreach cell $arms {
        if {$cell ni $placed} {
            error "arm cell $cell is not instantiated in [join $instances {, }]"
        }
    }
    foreach class {arm hv} {
        if {![llength [lsearch -all -index 3 -exact $devices $class]]} {
            error "no $class device found"
        }
    }
    return $devices
}

# One run

proc ::stress::window {wave options} {
    set times [wavedata::times $wave]
    set from [expr {[wavedata::number $options -from_ns] * 1e-9}]
    set first [lsearch -sorted -real -bisect $times $from]
    if {$first < 0 || [lindex $times $first] < $from} {
        incr first
    }
    if {$from < [lindex $times 0] || $first >= [llength $times] - 1} {
        error "[dict get $wave path]: no samples from [dict get $options -from_ns] ns"
    }
    return $first
}

proc ::stress::power {wave first options} {
    set freq [wavedata::number $options -freq_hz]
    set times [wavedata::times $wave]
    set start [lindex $times $first]
    set periods [expr {int(floor(([lindex $times end] - $start) * $freq * (1.0 + 1e-12)))}]
    if {$periods < 1} {
        error "[dict get $wave path]: no whole period of the source in the window"
    }
    set amplitude [lindex [wavedata::amplitudes $times [wavedata::column $wave vs] $freq \
            [list [list $start [expr {$start + $periods / $freq}]]]] 0]
    if {$amplitude <= 0.0} {
        error "[dict get $wave path]: no source signal at $freq Hz"
    }
    wavedata::dbm $amplitude [expr {8.0 * [wavedata::number $options -z0]}]
}

proc ::stress::samples {wave node first} {
    if {$node eq "0"} {
        return {}
    }
    lrange [wavedata::column $wave $node] $first end
}

proc ::stress::peak {a b} {
    set largest 0.0
    if {![llength $b]} {
        foreach x $a {
            if {abs($x) > $largest} {
                set largest [expr {abs($x)}]
            }
        }
    } elseif {![llength $a]} {
        return [peak $b {}]
    } else {
        foreach x $a y $b {
            if {abs($x - $y) > $largest} {
                set largest [expr {abs($x - $y)}]
            }
        }
    }
    return $largest
}

proc ::stress::run_file {path devices options {whole 0}} {
    variable pairs
    variable rated
    set wave [wavedata::read $path]
    set first [window $wave $options]
    set result [dict create path $path power [power $wave $first $options]]

    # peak of every pair of every covered device
    set cache {}
    set worst {}
    set worst_hv {}
    foreach device $devices {
        set class [dict get $device class]
        if {$class eq "lv"} {
            continue
        }
        set limit [wavedata::number $options [expr {$class eq "arm" ? "-arm_limit_v" : "-hv_limit_v"}]]
        foreach {pair ends} $pairs {
            lassign [lmap end $ends {dict get $device terminals $end}] a b
            set key [lsort [list $a $b]]
            if {![dict exists $cache $key]} {
                dict set cache $key [peak [samples $wave $a $first] [samples $wave $b $first]]
            }
            set value [dict get $cache $key]
            dict set result peaks [dict get $device name] $pair $value
            if {$whole} {
                if {![dict exists $cache whole $key]} {
                    dict set cache whole $key [peak [samples $wave $a 0] [samples $wave $b 0]]
                }
                dict set result whole [dict get $device name] $pair [dict get $cache whole $key]
            }
            if {$pair ni [dict get $rated $class]} {
                continue
            }
            set margin [expr {$limit - $value}]
            dict set result margins [list [dict get $device name] $pair] $margin
            set entry [list $margin [dict get $device name] $pair $value $limit [list $a $b]]
            if {![llength $worst] || $margin < [lindex $worst 0]} {
                set worst $entry
            }
            if {$class eq "hv" && (![llength $worst_hv] || $margin < [lindex $worst_hv 0])} {
                set worst_hv $entry
            }
        }
    }
    dict set result worst $worst
    dict set result worst_hv $worst_hv

    # body pairs of the arm devices, against the card's 1.6 V and outside the rating
    set body {}
    foreach device $devices {
        if {[dict get $device class] ne "arm"} {
            continue
        }
        foreach pair {gb db sb} {
            set value [dict get $result peaks [dict get $device name] $pair]
            if {![llength $body] || $value > [lindex $body 0]} {
                set body [list $value [dict get $device name] $pair]
            }
        }
    }
    dict set result body $body

    # Forward current of the junctions to the substrate. The instance reports each junction's
    # current positive when forward, and swaps drain and source when the drain is the lower
    # node, so we take the peak of their sum.
    set forward {}
    foreach device $devices {
        if {[dict get $device class] ne "arm"} {
            continue
        }
        set prefix @n.[dict get $device name].n[dict get $device model]
        set largest -Inf
        foreach x [samples $wave "$prefix\[ijs\]" $first] y [samples $wave "$prefix\[ijd\]" $first] {
            if {$x + $y > $largest} {
                set largest [expr {$x + $y}]
            }
        }
        if {![llength $forward] || $largest > [lindex $forward 0]} {
            set forward [list $largest [dict get $device name]]
        }
    }
    dict set result junction $forward

    # vneg over the whole run, and the span of the saved node voltages but the source's
    set vneg [wavedata::column $wave vneg]
    dict set result vneg_start [lindex $vneg 0]
    dict set result vneg_low [tcl::mathfunc::min {*}$vneg]
    dict set result vneg_high [tcl::mathfunc::max {*}$vneg]
    dict set result vdd [lindex [wavedata::column $wave vdd] 0]
    set high 0.0
    set low 0.0
    foreach name [lrange [dict get $wave names] 1 end] column [lrange [dict get $wave columns] 1 end] {
        if {[string index $name 0] eq "@" || $name in {time vs} || [string match *#branch $name]} {
            continue
        }
        set high [expr {max($high, [tcl::mathfunc::max {*}$column])}]
        set low [expr {min($low, [tcl::mathfunc::min {*}$column])}]
    }
    dict set result span [expr {$high - $low}]
    return $result
}

# Sweep

# The level at which the worst margin crosses zero, between the last level within the limits
# and the first past them. Each pair's margin is interpolated on its own, since the worst pair
# may change between the two levels, and the lowest crossing is the rating. A sweep that never
# crosses gives its edge and a note, and no straddling pair of levels.
proc ::stress::rating {levels} {
    set levels [lsort -real -index 0 $levels]
    set previous ""
    set notes {}
    set crossing ""
    set binding ""
    set straddle {}
    foreach level $levels {
        lassign $level power margins
        set worst [tcl::mathfunc::min {*}[dict values $margins]]
        if {$crossing ne ""} {
            if {$worst >= 0} {
                lappend notes [format "%.2f dBm is within the limits again above the rating" $power]
            }
        } elseif {$worst < 0 && $previous eq ""} {
            set crossing $power
            set binding [lindex [lsort -real -stride 2 -index 1 $margins] 0]
            lappend notes [format "the lowest level, %.2f dBm, is already past the limits: the rating lies below it and is printed at it" $power]
        } elseif {$worst < 0} {
            lassign $previous power0 margins0
            dict for {key margin} $margins {
                if {$margin >= 0} {
                    continue
                }
                set margin0 [dict get $margins0 $key]
                set point [expr {$power0 + $margin0 / ($margin0 - $margin) * ($power - $power0)}]
                if {$crossing eq "" || $point < $crossing} {
                    set crossing $point
                    set binding $key
                    set straddle [list $power0 $power]
                }
            }
        }
        set previous $level
    }
    if {$crossing eq ""} {
        lassign [lindex $levels end] crossing margins
        set binding [lindex [lsort -real -stride 2 -index 1 $margins] 0]
        lappend notes [format "no level up to %.2f dBm passes the limits: the rating lies above it and is printed at it" $crossing]
    }
    return [list $crossing $binding $notes $straddle]
}

# The kit's overvoltage lines

# A line such as "OSDI(debug) n.xdriver.xmnsho4.nsg13_hv_nmos: PSP103VA: Vdb=1.8 has exceeded
# Vdb_max=1.6", read with list commands because a regular expression per line is too slow for
# the hundreds of thousands that a run prints.
proc ::stress::parse {line} {
    set tokens [split [string trim $line] " "]
    set at [lsearch -exact $tokens has]
    lassign [lrange $tokens [expr {$at - 3}] [expr {$at - 1}]] instance model reading
    set instance [string trimright $instance :]
    set dot [string last . $instance]
    set card [string range $instance [expr {$dot + 1}] end]
    lassign [split $reading =] kind value
    if {$at < 3 || ![string match n.* $instance] || ![string match nsg13_?v_?mos $card]
            || ![string match PSP*103VA: $model] || $kind ni {Vgs Vgd Vgb Vds Vdb Vsb}
            || ![string is double -strict $value]} {
        error "unreadable overvoltage line in the log: $line"
    }
    list [string range $instance 2 [expr {$dot - 1}]] [string range $card 6 7] $kind $value
}

proc ::stress::overvoltage {text mode run options devices} {
    variable kinds
    variable explained
    set begin "stress cross-check begins: nbias_high $mode,"
    set end "stress cross-check ends: nbias_high $mode"
    set from [string first $begin $text]
    set to [string first $end $text]
    if {$from < 0 || $to < $from} {
        error "the log holds no cross-check run for nbias_high $mode"
    }
    set section [string range $text $from $to]
    regexp {available_power (\S+)} $section -> level
    set start [string first "Initial Transient Solution" $section]
    if {$start < 0} {
        error "the cross-check run for nbias_high $mode has no initial transient solution in the log"
    }

    set classes {}
    foreach device $devices {
        dict set classes [dict get $device name] [dict get $device class]
    }
    set bound [expr {[dict get $run span] + [wavedata::number $options -kit_tolerance_v]}]
    set tolerance [wavedata::number $options -kit_tolerance_v]
    set counts [dict create search 0 wild 0 startup 0]
    foreach kind $kinds {
        dict set counts $kind 0
    }
    set found {}
    dict set counts search [regexp -all {has exceeded} [string range $section 0 $start]]
    foreach line [split [string range $section $start end] \n] {
        if {[string first "has exceeded" $line] < 0} {
            continue
        }
        # Values past what the run's own waves reach on that pair, from the first step on, or
        # past the span of every saved node on a device that the waves do not cover, are
        # the transient's trial iterations.
        lassign [parse $line] device card kind value
        set pair [string tolower [string range $kind 1 end]]
        if {[dict exists $run whole $device $pair]} {
            set reach [expr {[dict get $run whole $device $pair] + $tolerance}]
        } else {
            set reach $bound
        }
        if {abs($value) > $reach} {
            dict incr counts wild
            continue
        }

        # Reached by the waves only before the measured window: the first steps after the
        # operating point, where the on gates behind their rhigh resistors jump above vdd
        # for some 10 ps.
        if {[dict exists $run peaks $device $pair]
                && abs($value) > [dict get $run peaks $device $pair] + $tolerance} {
            dict incr counts startup
            continue
        }
        dict incr counts $kind
        set class [expr {[dict exists $classes $device] ? [dict get $classes $device] : $card}]
        dict update found $kind,$class entry {
            if {![info exists entry]} {
                set entry [dict create count 0 devices {} largest 0.0]
            }
            dict incr entry count
            if {$device ni [dict get $entry devices]} {
                dict lappend entry devices $device
            }
            dict set entry largest [expr {max([dict get $entry largest], abs($value))}]
        }

    }

    set lines {}
    set unexplained 0
    foreach key [lsort [dict keys $found]] {
        lassign [split $key ,] kind class
        set entry [dict get $found $key]
        set line [format "%s on %d %s devices, %d lines, largest %.3f V" $kind \
                [llength [dict get $entry devices]] $class [dict get $entry count] [dict get $entry largest]]
        set named [lrange [dict get $entry devices] 0 3]
        if {[llength [dict get $entry devices]] > 4} {
            lappend named ...
        }
        append line " (" [join $named ", "] ")"
        if {[dict exists $explained $key]} {
            append line ": " [dict get $explained $key]
        } else {
            append line ": not explained"
            incr unexplained [dict get $entry count]
        }
        lappend lines $line
    }
    dict set counts unexplained $unexplained
    return [dict create level $level counts $counts lines $lines bound $bound]
}

# Both modes

proc ::stress::mode {folder mode devices options log} {
    set paths [lsearch -all -inline -not -glob \
            [lsort [glob -nocomplain -types f -directory $folder stress_${mode}_*.dat]] *_rated.dat]
    if {[llength $paths] < 2} {
        error "$folder: [llength $paths] level(s) found for nbias_high $mode, 2 or more needed"
    }
    set runs [lmap path $paths {run_file $path $devices $options}]
    set rated_path [file join $folder stress_${mode}_rated.dat]
    if {![file exists $rated_path]} {
        error "$rated_path: no such file"
    }
    set at_rating [run_file $rated_path $devices $options 1]

    # vneg must start where the mode holds it
    set tolerance [wavedata::number $options -vneg_tolerance_v]
    foreach run [concat $runs [list $at_rating]] {
        set expected [expr {-$mode * [dict get $run vdd] / 2.0}]
        if {abs([dict get $run vneg_start] - $expected) > $tolerance} {
            error [format "%s: vneg starts at %.4f V, not at %.4f V" \
                    [dict get $run path] [dict get $run vneg_start] $expected]
        }
    }

    lassign [rating [lmap run $runs {list [dict get $run power] [dict get $run margins]}]] \
            power binding notes straddle

    # The rating stands only between two neighbouring levels of the search.
    set straddled [llength $straddle]
    set step [dict get $options -max_step_db]
    if {$straddled && $step ne ""} {
        lassign $straddle below above
        if {$above - $below > [wavedata::number $options -max_step_db]} {
            set straddled 0
            lappend notes [format "the levels at %.2f and %.2f dBm straddle the limits, further apart than %s dB" \
                    $below $above $step]
        }
    }
    set cross [overvoltage $log $mode $at_rating $options $devices]
    if {abs([dict get $at_rating power] - $power) > [wavedata::number $options -tolerance_db]} {
        error [format "the cross-check ran at %.4f dBm, the rating is %.4f dBm" \
                [dict get $at_rating power] $power]
    }
    set every [concat $runs [list $at_rating]]
    set levels [lsort -real -index 0 [lmap run $runs {
        list [dict get $run power] {*}[lrange [dict get $run worst] 0 2]
    }]]
    return [dict create power $power straddled $straddled binding $binding notes $notes levels $levels \
            at_rating $at_rating cross $cross \
            vneg_start [dict get [lindex $runs 0] vneg_start] \
            vneg_low [tcl::mathfunc::min {*}[lmap run $every {dict get $run vneg_low}]] \
            vneg_high [tcl::mathfunc::max {*}[lmap run $every {dict get $run vneg_high}]]]
}

proc ::stress::run {arguments} {
    variable defaults
    variable required
    variable kinds
    variable words
    set options [wavedata::options $arguments $defaults $required]
    set folder [wavedata::datapath [dict get $options -folder]]
    set devices [devices [dict get $options -netlists] [dict get $options -instances] \
            [dict get $options -arm_cells]]
    set log_path [file join $folder [dict get $options -log]]
    if {![file exists $log_path]} {
        error "$log_path: no such file"
    }
    set channel [open $log_path r]
    set log [read $channel]
    close $channel

    set figures [list arm_devices [llength [lsearch -all -index 3 -exact $devices arm]] \
            hv_devices [llength [lsearch -all -index 3 -exact $devices hv]]]
    set lines {}
    foreach mode {0 1} suffix {"" _nbias} label {"nbias low" "nbias high"} {
        set outcome [mode $folder $mode $devices $options $log]
        set at_rating [dict get $outcome at_rating]
        lassign [dict get $at_rating worst] margin device pair value limit nodes
        lassign [dict get $at_rating worst_hv] hv_margin hv_device hv_pair hv_value
        lassign [dict get $at_rating junction] junction junction_device
        lassign [dict get $at_rating body] body body_device body_pair
        set cross [dict get $outcome cross]
        set rated [format %.3f [dict get $outcome power]]
        if {![dict get $outcome straddled]} {
            set rated -1e6
            lappend lines "$label: no two neighbouring levels straddle the limits, so the rating is printed as failed"
        }
        lappend figures \
                rated_input${suffix}_dbm $rated \
                worst_margin${suffix}_v [format %.4f $margin] \
                hv_margin${suffix}_v [format %.4f $hv_margin] \
                junction_forward${suffix}_ma [format %.4f [expr {$junction * 1e3}]] \
                arm_body_peak${suffix}_v [format %.4f $body] \
                vneg_start${suffix}_v [format %.4f [dict get $outcome vneg_start]] \
                vneg_low${suffix}_v [format %.4f [dict get $outcome vneg_low]] \
                vneg_high${suffix}_v [format %.4f [dict get $outcome vneg_high]]
        foreach kind $kinds {
            lappend figures soa_[string tolower $kind]${suffix} [dict get $cross counts $kind]
        }
        lappend figures soa_trial_points${suffix} \
                [expr {[dict get $cross counts search] + [dict get $cross counts wild]}] \
                soa_startup${suffix} [dict get $cross counts startup] \
                soa_unexplained${suffix} [dict get $cross counts unexplained]

        foreach level [dict get $outcome levels] {
            lassign $level level_power level_margin level_device level_pair
            lappend lines [format "%s: %.2f dBm: worst margin %.4f V, %s %s" $label $level_power \
                    $level_margin $level_device [dict get $words $level_pair]]
        }
        lassign [dict get $outcome binding] binding_device binding_pair
        lappend lines [format "%s: rated at %.3f dBm, set by %s %s" $label [dict get $outcome power] \
                $binding_device [dict get $words $binding_pair]]
        lappend lines [format "%s: worst at the rated input %s %s (%s), %.4f V against %.1f V" \
                $label $device [dict get $words $pair] [join $nodes " to "] $value $limit]
        lappend lines [format "%s: least hv margin at the rating %.4f V, %s %s at %.4f V" \
                $label $hv_margin $hv_device [dict get $words $hv_pair] $hv_value]
        lappend lines [format "%s: largest junction forward current at the rating %.4f mA, %s" \
                $label [expr {$junction * 1e3}] $junction_device]
        lappend lines [format "%s: largest arm body pair at the rated input %s %s at %.4f V, against the card's 1.6 V" \
                $label $body_device [dict get $words $body_pair] $body]
        foreach note [dict get $outcome notes] {
            lappend lines "$label: note: $note"
        }
        lappend lines [format "%s: kit overvoltage report at %s dBm: %d lines of the operating-point search, and %d transient lines past the waves' own peak of that pair (or past the %.3f V span of the saved nodes, for a device the waves do not cover), are the solver's trial points" \
                $label [dict get $cross level] [dict get $cross counts search] [dict get $cross counts wild] \
                [dict get $cross bound]]
        lappend lines [format "%s: kit overvoltage report: %d lines reach values that the waves show only before the measured window, in the first steps after the operating point" \
                $label [dict get $cross counts startup]]
        foreach line [dict get $cross lines] {
            lappend lines "$label: kit overvoltage report: $line"
        }
    }
    return [dict create figures $figures lines $lines]
}

if {[info script] eq $::argv0} {
    wavedata::main {
        set outcome [stress::run $::argv]
        foreach line [dict get $outcome lines] {
            puts $line
        }
        wavedata::figures [dict get $outcome figures]
    }
}
