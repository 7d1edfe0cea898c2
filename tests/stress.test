# Rated input power of scripts/stress.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts stress.tcl]
set cases [file join $root tests cases stress]
set scratch [file join $root build meas tests stress]
file delete -force $scratch
file mkdir $scratch

set freq 5e9
set vdd 1.2
set levels {11 12 13 14 15 16}

# Waveforms

# Source EMF of a 50 ohm generator at an available power in dBm
proc emf {power} {
    expr {sqrt(0.4 * pow(10, $power / 10.0))}
}

# Arm 1 is selected and arm 2 is off, with its series gate held at vneg by the driver. The off
# series device's drain-source, half the EMF, binds at 1.5 V, near 13.52 dBm. Arm 2's on
# shunt gate jumps above vdd at the first step, as the real gates do. The variant
# "shunt" holds arm 1's output shunt gate still, so that its gate-drain binds first, and
# "junction" moves the largest forward current from arm 2's series device to arm 1's shunt.
proc wave {path power mode {variant plain} {vneg_start ""}} {
    set e [emf $power]
    set vneg [expr {$mode ? -$::vdd / 2.0 : 0.0}]
    set omega [expr {2 * 3.14159265358979 * $::freq}]
    set shunt_swing [expr {$variant eq "shunt" ? 0.1 : 0.2}]
    set series_forward [expr {$variant eq "junction" ? 0.2e-3 : 1e-3}]
    set shunt_forward [expr {$variant eq "junction" ? 2e-3 : 0.1e-3}]
    set names {time vs com rf1 rf2 xarm1.gate_ser xarm1.gate_sho xarm2.gate_ser xarm2.gate_sho
        ctl g_ser2 vdd vneg
        @n.xarm1.xmser.nsg13_lv_nmos[ijs] @n.xarm1.xmser.nsg13_lv_nmos[ijd]
        @n.xarm1.xmsho.nsg13_lv_nmos[ijs] @n.xarm1.xmsho.nsg13_lv_nmos[ijd]
        @n.xarm2.xmser.nsg13_lv_nmos[ijs] @n.xarm2.xmser.nsg13_lv_nmos[ijd]
        @n.xarm2.xmsho.nsg13_lv_nmos[ijs] @n.xarm2.xmsho.nsg13_lv_nmos[ijd]}
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 2e-12}]
        set s [expr {sin($omega * $t + 0.3)}]
        set forward [expr {max(-$s, 0.0) * $e}]
        set reverse [expr {-max($s, 0.0) * $e * 5e-3}]
        set start [expr {$k == 0 && $vneg_start ne "" ? $vneg_start : $vneg}]
        set row [list $t [expr {$e * $s}] [expr {0.5 * $e * $s}] [expr {0.45 * $e * $s}] 0.0 \
                [expr {$::vdd + 0.45 * $e * $s}] [expr {$vneg + $shunt_swing * $e * $s}] \
                [expr {$vneg + 0.25 * $e * $s}] [expr {$k == 1 ? $::vdd + 0.3 : $::vdd}] \
                $::vdd $vneg $::vdd $start \
                [expr {0.3 * $forward * 1e-3}] 0.0 \
                [expr {0.5 * $shunt_forward * $forward}] [expr {0.5 * $shunt_forward * $forward}] \
                [expr {0.5 * $series_forward * $forward + $reverse}] \
                [expr {0.5 * $series_forward * $forward}] \
                0.0 [expr {0.05e-3 * $forward}]]
        puts $channel " [join [lmap value $row {format %.9e $value}] {  }]"
    }
    close $channel
}

# Expected rating: the lowest crossing of any rated pair, each interpolated between the last
# level within the limits and the first past it, as a function of the EMF
proc crossing {margin} {
    set previous ""
    set lowest ""
    foreach power $::levels {
        set value [apply $margin [emf $power]]
        if {$value < 0 && $previous ne ""} {
            lassign $previous power0 value0
            return [expr {$power0 + $value0 / ($value0 - $value) * ($power - $power0)}]
        }
        set previous [list $power $value]
    }
    return none
}

proc expected {mode variant} {
    set vneg [expr {$mode * $::vdd / 2.0}]
    set series [crossing {e {expr {1.5 - 0.5 * $e}}}]
    if {$variant ne "shunt"} {
        return $series
    }
    set shunt [crossing [list e [list expr "1.5 - ($vneg + 0.35 * \$e)"]]]
    expr {$shunt eq "none" ? $series : min($series, $shunt)}
}

# A run folder with both modes, the cross-check runs at the given ratings and a log
proc folder {name {variant plain} {log run.log} {rated ""}} {
    set path [file join $::scratch $name]
    file mkdir $path
    foreach mode {0 1} {
        foreach power $::levels {
            wave [file join $path stress_${mode}_$power.dat] $power $mode $variant
        }
        set power [expr {$rated ne "" ? $rated : [expected $mode $variant]}]
        wave [file join $path stress_${mode}_rated.dat] $power $mode $variant
    }
    if {$log ne ""} {
        file copy -force [file join $::cases $log] [file join $path run.log]
    }
    return $path
}

proc arguments {path} {
    list -folder $path \
            -netlists [file join $::cases cells.spice] \
            -instances [file join $::cases top.inc] \
            -arm_cells tiny_arm
}

proc run {path args} {
    stress::run [concat [arguments $path] $args]
}

proc figure {outcome name} {
    dict get [dict get $outcome figures] $name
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
    set code [catch {exec [info nameofexecutable] [file join $::root scripts stress.tcl] \
            {*}$args >$out 2>$err}]
    set channel [open $out]
    set stdout [string trim [read $channel]]
    close $channel
    set channel [open $err]
    set stderr [string trim [read $channel]]
    close $channel
    list $code $stdout $stderr
}

proc refused {args} {
    lassign [cli {*}$args] code stdout stderr
    list $code [regexp -line {^\S+ = } $stdout] [expr {$stderr ne ""}]
}

set plain [folder plain]
set outcome [run $plain]

# Known answers

test stress-known-1 {the off series device's drain-source binds near 13.52 dBm in both modes} -body {
    list [near [figure $outcome rated_input_dbm] 13.522 0.03] \
            [near [figure $outcome rated_input_nbias_dbm] 13.522 0.03]
} -result {ok ok}

test stress-known-2 {the rating follows the interpolation between the bracketing levels} -body {
    near [figure $outcome rated_input_nbias_dbm] [expected 1 plain] 0.003
} -result ok

test stress-known-3 {the binding device and pair are named} -body {
    list [lsearch -inline -glob [dict get $outcome lines] "nbias high: rated at *"] \
            [lsearch -inline -glob [dict get $outcome lines] "nbias high: worst at the rated input*"]
} -match glob -result {{*set by xarm2.xmser drain-source} {*xarm2.xmser drain-source (com to rf2), 1.49* V against 1.5 V}}

test stress-known-4 {the worst margin at the rated input is near zero} -body {
    near [figure $outcome worst_margin_nbias_v] 0.0 0.005
} -result ok

test stress-known-5 {hv margin is 3.0 V less vdd - vneg in each mode} -body {
    list [near [figure $outcome hv_margin_v] 1.8 1e-6] [near [figure $outcome hv_margin_nbias_v] 1.2 1e-6]
} -result {ok ok}

test stress-known-6 {forward junction current is the positive peak of ijs + ijd at the rating} -body {
    set e [emf [expected 1 plain]]
    near [figure $outcome junction_forward_nbias_ma] [expr {1e-3 * $e * 1e3}] 0.01
} -result ok

test stress-known-7 {vneg starts at -vdd/2 in the mode and at vss out of it} -body {
    list [figure $outcome vneg_start_nbias_v] [figure $outcome vneg_start_v] \
            [figure $outcome vneg_low_nbias_v] [figure $outcome vneg_high_nbias_v]
} -result {-0.6000 0.0000 -0.6000 -0.6000}

test stress-known-8 {device counts leave out the lv driver device} -body {
    list [figure $outcome arm_devices] [figure $outcome hv_devices]
} -result {4 2}

test stress-known-9 {the arm body peak is the selected series gate at vdd plus its swing} -body {
    near [figure $outcome arm_body_peak_nbias_v] [expr {$vdd + 0.45 * [emf [expected 1 plain]]}] 0.002
} -result ok

# Worst picks in both orders

set shunt [folder shunt shunt]
set shunt_outcome [run $shunt]

test stress-worst-1 {a shunt gate-drain that crosses first sets the rating} -body {
    list [near [figure $shunt_outcome rated_input_nbias_dbm] [expected 1 shunt] 0.003] \
            [lsearch -inline -glob [dict get $shunt_outcome lines] "nbias high: rated at *"]
} -match glob -result {ok {*set by xarm1.xmsho gate-drain}}

test stress-worst-2 {the lowest crossing of any pair, not the crossing of the worst margin} -body {
    set sweep [list \
            [list 12 [dict create {a ds} 0.10 {b gd} 0.30]] \
            [list 13 [dict create {a ds} 0.05 {b gd} -0.10]]]
    lassign [stress::rating $sweep] first first_binding
    set sweep [list \
            [list 12 [dict create {a ds} 0.30 {b gd} 0.10]] \
            [list 13 [dict create {a ds} -0.10 {b gd} 0.05]]]
    lassign [stress::rating $sweep] second second_binding
    list [format %.4f $first] $first_binding [format %.4f $second] $second_binding
} -result {12.7500 {b gd} 12.7500 {a ds}}

test stress-worst-3 {the largest forward current in both orders} -body {
    set junction [run [folder junction junction]]
    set e [emf [expected 1 plain]]
    list [lsearch -inline -glob [dict get $outcome lines] "nbias high: largest junction*"] \
            [lsearch -inline -glob [dict get $junction lines] "nbias high: largest junction*"] \
            [near [figure $junction junction_forward_nbias_ma] [expr {2e-3 * $e * 1e3}] 0.01]
} -match glob -result {{*xarm2.xmser} {*xarm1.xmsho} ok}

# Edges of the sweep

test stress-edge-1 {a sweep that never passes the limits prints its top level with a note} -body {
    set sweep [list [list 9 [dict create {a ds} 0.3]] [list 10 [dict create {a ds} 0.2]]]
    lassign [stress::rating $sweep] power binding notes
    list $power $binding [string match "*lies above it*" $notes]
} -result {10 {a ds} 1}

test stress-edge-2 {a sweep past the limits at its lowest level prints that level with a note} -body {
    set sweep [list [list 9 [dict create {a ds} -0.1]] [list 10 [dict create {a ds} -0.2]]]
    lassign [stress::rating $sweep] power binding notes
    list $power $binding [string match "*lies below it*" $notes]
} -result {9 {a ds} 1}

test stress-edge-3 {neither edge of a sweep gives a straddling pair of levels} -body {
    set below [list [list 9 [dict create {a ds} 0.3]] [list 10 [dict create {a ds} 0.2]]]
    set above [list [list 9 [dict create {a ds} -0.1]] [list 10 [dict create {a ds} -0.2]]]
    list [lindex [stress::rating $below] 3] [lindex [stress::rating $above] 3]
} -result {{} {}}

test stress-edge-4 {levels that straddle the limits further apart than -max_step_db fail the rating} -body {
    set wide [run $plain -max_step_db 0.5]
    list [figure $wide rated_input_dbm] [figure $wide rated_input_nbias_dbm] \
            [llength [lsearch -all -glob [dict get $wide lines] "*no two neighbouring levels*"]] \
            [expr {[figure [run $plain -max_step_db 5] rated_input_dbm] != -1e6}]
} -result {-1e6 -1e6 2 1}

# The kit's overvoltage lines

test stress-kit-1 {lines are counted by kind, apart from the solver's trial points} -body {
    lmap name {soa_vgb soa_vds soa_trial_points soa_unexplained
        soa_vdb_nbias soa_vgb_nbias soa_trial_points_nbias soa_unexplained_nbias} {
        figure $outcome $name
    }
} -result {2 1 3 1 3 1 2 0}

test stress-kit-4 {a line reached only at the first steps is counted apart} -body {
    list [figure $outcome soa_startup_nbias] [figure $outcome soa_vgs_nbias] [figure $outcome soa_startup]
} -result {1 0 0}

test stress-kit-2 {explained and unexplained kinds are named} -body {
    list [llength [lsearch -all -glob [dict get $outcome lines] "*Vds on 1 lv devices*xdriver.xmbuffer*not explained"]] \
            [llength [lsearch -all -glob [dict get $outcome lines] "nbias high*Vdb on 1 hv devices*vdd - vneg*"]]
} -result {1 1}

test stress-kit-3 {a line past the waves' own peak on a covered device is a trial point} -body {
    set above [run [folder above plain kit_above_waves.log]]
    list [figure $above soa_vds_nbias] [figure $above soa_trial_points_nbias]
} -result {0 1}

# Failing inputs

test stress-fail-2 {an unreadable kit line} -body {
    refused {*}[arguments [folder garbled_line plain garbled_line.log]]
} -result {1 0 1}

test stress-fail-3 {a log without the second cross-check run} -body {
    refused {*}[arguments [folder one_mode plain one_mode.log]]
} -result {1 0 1}

test stress-fail-4 {a cross-check run without its transient} -body {
    refused {*}[arguments [folder no_transient plain no_transient.log]]
} -result {1 0 1}

test stress-fail-5 {no log} -body {
    refused {*}[arguments [folder no_log plain ""]]
} -result {1 0 1}

test stress-fail-6 {a cross-check run away from the rating} -body {
    refused {*}[arguments [folder off_rating plain run.log 13.3]]
} -result {1 0 1}

test stress-fail-7 {no cross-check data} -body {
    set path [folder no_rated]
    file delete [file join $path stress_1_rated.dat]
    refused {*}[arguments $path]
} -result {1 0 1}

test stress-fail-8 {a garbled level} -body {
    set path [folder garbled]
    file copy -force [file join $root tests cases measure garbled_number.txt] \
            [file join $path stress_1_17.dat]
    refused {*}[arguments $path]
} -result {1 0 1}

test stress-fail-9 {a level without the node of an hv gate} -body {
    set path [folder no_gate]
    set channel [open [file join $path stress_1_13.dat]]
    set text [read $channel]
    close $channel
    set channel [open [file join $path stress_1_13.dat] w]
    puts -nonewline $channel [regsub { ctl } $text { ctl_unsaved }]
    close $channel
    refused {*}[arguments $path]
} -result {1 0 1}

test stress-fail-10 {vneg that does not start at -vdd/2 in the mode} -body {
    set path [folder vneg_start]
    wave [file join $path stress_1_14.dat] 14 1 plain 0.38
    refused {*}[arguments $path]
} -result {1 0 1}

test stress-fail-11 {netlists without hv devices} -body {
    refused {*}[dict replace [arguments $plain] -netlists \
            [list [file join $cases cells.spice] [file join $cases lv_only.spice]]]
} -result {1 0 1}

test stress-fail-12 {a single level} -body {
    set path [folder single]
    foreach power [lrange $levels 1 end] {
        file delete [file join $path stress_0_$power.dat]
    }
    refused {*}[arguments $path]
} -result {1 0 1}

test stress-fail-13 {an arm cell that is not instantiated} -body {
    refused {*}[dict replace [arguments $plain] -arm_cells {tiny_arm other_arm}]
} -result {1 0 1}

# Command line

test stress-cli-1 {figures print as name = number after the text lines} -body {
    lassign [cli {*}[arguments $plain]] code stdout stderr
    list $code [regexp -line {^rated_input_nbias_dbm = 13\.5\d\d$} $stdout] \
            [regexp -line {^nbias high: rated at } $stdout] $stderr
} -result {0 1 1 {}}

test stress-cli-2 {relative folders follow SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $plain
} -body {
    lindex [cli {*}[dict replace [arguments $plain] -folder .]] 0
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result 0

file delete -force $scratch
cleanupTests
