# Tables behind the datasheet's curves, scripts/plots.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]
set cases [file join $root tests cases plots]
set scratch [file join $root build meas tests plots]
file delete -force $scratch
file mkdir $scratch

# Sine waves

proc sweep_level {path power gain} {
    set amplitude [expr {sqrt(400.0 * 1e-3 * pow(10, $power / 10.0))}]
    set output [expr {$amplitude / 2.0 * pow(10, $gain / 20.0)}]
    set omega [expr {2 * 3.14159265358979 * 5e9}]
    set channel [open $path w]
    puts $channel [format " %-16s%-16s%-16s" time v(vs) v(rf1)]
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 2e-12}]
        puts $channel [format " %.9e %.9e %.9e" $t [expr {$amplitude * sin($omega * $t)}] \
                [expr {$output * sin($omega * $t - 0.7)}]]
    }
    close $channel
}

# Throw 2 is routed from 20 ns, with its gate stepping at the same time.
proc switching_data {path} {
    set omega [expr {2 * 3.14159265358979 * 2.5e9}]
    set channel [open $path w]
    puts $channel " time v(rf1) v(rf2) v(rf3) v(rf4) v(xcore.xarm1.gate_ser) v(xcore.xarm2.gate_ser) v(xcore.xarm3.gate_ser) v(xcore.xarm4.gate_ser)"
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 10e-12}]
        set on [expr {$t >= 20e-9}]
        set carrier [expr {sin($omega * $t)}]
        puts $channel [format " %.9e %.9e %.9e %.9e %.9e %.3f %.3f %.3f %.3f" $t \
                [expr {0.001 * $carrier}] [expr {($on ? 0.05 : 0.0001) * $carrier}] 0.0 0.0 \
                0.0 [expr {$on ? 1.2 : 0.0}] 0.0 0.0]
    }
    close $channel
}

# S-parameter curves

test sparam-worst-first "the worst of four selections, worst in the first file" -body {
    lrange [plots::sparam [file join $cases worst_first]] 1 end
} -result {{1.0000 1.0000 20.0000 60.0000} {10.0000 2.0000 14.0000 45.0000}}

test sparam-worst-last "the worst of four selections, worst in the last file" -body {
    lrange [plots::sparam [file join $cases worst_last]] 1 end
} -result {{1.0000 1.0000 20.0000 60.0000} {10.0000 2.0000 14.0000 45.0000}}

test sparam-missing "a missing selection fails" -body {
    plots::sparam [file join $cases missing]
} -returnCodes error -match glob -result {*sparam_curves_4.dat: no such file}

test sparam-frequencies "selections on other frequencies fail" -body {
    plots::sparam [file join $cases other_frequencies]
} -returnCodes error -match glob -result {*selection 2 has other frequencies*}

# Power sweep

test gain-known "gain of each level, sorted by input power" -setup {
    file mkdir [file join $scratch gain]
    sweep_level [file join $scratch gain p1db_5.dat] 5 -2.5
    sweep_level [file join $scratch gain p1db_-10.dat] -10 -1.0
    sweep_level [file join $scratch gain p1db_0.dat] 0 -1.2
} -body {
    lrange [plots::gain [file join $scratch gain p1db_*.dat]] 1 end
} -result {{-10.000 -1.0000} {0.000 -1.2000} {5.000 -2.5000}}

test gain-too-few "fewer than three levels fail" -setup {
    file mkdir [file join $scratch few]
    sweep_level [file join $scratch few p1db_0.dat] 0 -1.2
} -body {
    plots::gain [file join $scratch few p1db_*.dat]
} -returnCodes error -match glob -result {*1 power level(s) found*}

# Switching transient

test switching-known "the routed throw at -6 dB after its step, the gate at 1.2 V" -setup {
    switching_data [file join $scratch switching.dat]
} -body {
    set rows [plots::switching [file join $scratch switching.dat] 2.5e9 0.2]
    set before [lindex $rows 10]
    set after [lindex $rows 80]
    list [lindex $before 0] [lindex $before 2] [lindex $before 6] \
         [lindex $after 0] [lindex $after 2] [lindex $after 5] [lindex $after 6]
} -result {3.800 0.0000 -60.000 31.800 1.2000 -40.000 -6.021}

test switching-extracted-names "gate columns named as in the extracted core" -setup {
    set channel [open [file join $scratch switching.dat]]
    set text [read $channel]
    close $channel
    set channel [open [file join $scratch switching_extracted.dat] w]
    puts -nonewline $channel [regsub -all {xarm(\d)\.gate_ser} $text {xarm\1_gate_ser}]
    close $channel
} -body {
    lindex [plots::switching [file join $scratch switching_extracted.dat] 2.5e9 0.2] 80 2
} -result 1.2000

test switching-no-gate "data without the series gates fails" -setup {
    set channel [open [file join $scratch switching_nogate.dat] w]
    puts $channel " time v(rf1) v(rf2) v(rf3) v(rf4)"
    puts $channel " 0 0 0 0 0"
    puts $channel " 1e-9 0 0 0 0"
    close $channel
} -body {
    plots::switching [file join $scratch switching_nogate.dat] 2.5e9 0.2
} -returnCodes error -match glob -result {*no series gate column for throw 1}

test switching-carrier "a carrier that is not positive fails" -body {
    plots::switching [file join $scratch switching.dat] 0 0.2
} -returnCodes error -result {carrier and source amplitude must be positive}

test switching-missing "a missing data file fails with a non-zero exit" -body {
    catch {exec [info nameofexecutable] [file join $root scripts plots.tcl] switching \
            [file join $scratch out.txt] /nonexistent/switching.dat 2.5e9 0.2 2>@1}
} -result 1

cleanupTests
