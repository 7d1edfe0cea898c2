# Spurs of scripts/spurs.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts spurs.tcl]
set cases [file join $root tests cases spurs]
source $script
set scratch [file join $root build tests spurs]
file delete -force $scratch
file mkdir $scratch

# Helpers

# A ripple of -0.6 V with a tone of the amplitude at the frequency, 4096 points each 40 ps, and
# a phase output that has the given count of rising edges
# over the first share of the record
proc ripple_file {name amplitude frequency {edges 3} {points 4096} {step 40e-12} {share 1.0}} {
    set path [file join $::scratch $name.dat]
    set channel [open $path w]
    puts $channel " time v(vneg) v(phase)"
    set pumped [expr {int($share * $points)}]
    for {set k 0} {$k < $points} {incr k} {
        set t [expr {$k * $step}]
        set phase [expr {$k < $pumped && (($k * 2 * $edges / $pumped) % 2) ? 1.2 : 0.0}]
        puts $channel [format " %.12e %.12e %.3f" $t \
                [expr {-0.6 + $amplitude * sin(2 * $::wavedata::pi * $frequency * $t)}] $phase]
    }
    close $channel
    return $path
}

# A flat transfer, one magnitude a port in the order rfc rf1 rf2 rf3 rf4
proc transfer_file {name magnitudes} {
    set path [file join $::scratch $name.dat]
    set channel [open $path w]
    puts $channel " frequency mag(v(rfc)) mag(v(rf1)) mag(v(rf2)) mag(v(rf3)) mag(v(rf4))"
    foreach frequency {1e6 1e8 1e9 1.2e10 2e10} {
        puts $channel " $frequency [join $magnitudes { }]"
    }
    close $channel
    return $path
}

proc run_spurs {ripple transfer {top 12e9}} {
    set code [catch {exec [info nameofexecutable] $::script -ripple $ripple -transfer $transfer \
            -top_hz $top 2>@1} output]
    list $code $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# On a bin of the 4096-point record: 100 x 1 / (4096 x 40 ps) = 610.35 MHz
set on_bin [expr {100.0 / (4096 * 40e-12)}]

# Known answers

# 10 mV through 1e-3 is 10 uV peak, 1e-12 W into 50 ohm, -90 dBm.
test spurs-known {a 10 mV tone through a transfer of 1e-3 reads -90 dBm} -body {
    lassign [run_spurs [ripple_file tone 0.01 $on_bin] [transfer_file flat {1e-4 1e-4 1e-3 1e-4 1e-4}]] code output
    list $code [figure $output spur_dbm] [figure $output ripple_mv] [string match {*worst tone at rf2, 610.4 MHz*} $output]
} -result {0 -90 20 1}

test spurs-edges {the pump's rising edges are counted} -body {
    lassign [run_spurs [ripple_file five 0.01 $on_bin 5] [transfer_file five_transfer {1e-4 1e-4 1e-3 1e-4 1e-4}]] code output
    figure $output pump_edges
} -result 5

test spurs-no-burst {a record with no edge of the pump's clock fails} -body {
    run_spurs [ripple_file quiet 0.01 $on_bin 0] [transfer_file quiet_transfer {1e-4 1e-4 1e-3 1e-4 1e-4}]
} -match glob -result {1 *holds no edge*}

test spurs-early-burst {a record whose only edges lie in its first tenth fails} -body {
    run_spurs [ripple_file early 0.01 $on_bin 5 4096 40e-12 0.1] [transfer_file early_transfer {1e-4 1e-4 1e-3 1e-4 1e-4}]
} -match glob -result {1 *not across its middle half*}

test spurs-late-burst {a record whose edges start past its first quarter fails} -body {
    run_spurs [ripple_file late 0.01 $on_bin 1] [transfer_file late_transfer {1e-4 1e-4 1e-3 1e-4 1e-4}]
} -match glob -result {1 *not across its middle half*}

test spurs-amplitude {twice the ripple reads 6 dB more} -body {
    lassign [run_spurs [ripple_file double 0.02 $on_bin] [transfer_file flat {1e-4 1e-4 1e-3 1e-4 1e-4}]] code output
    figure $output spur_dbm
} -result -83.98

test spurs-order {the worst port is found wherever it stands} -body {
    set ripple [ripple_file order 0.01 $on_bin]
    lassign [run_spurs $ripple [transfer_file first {1e-3 1e-4 1e-5 1e-4 1e-4}]] - first
    lassign [run_spurs $ripple [transfer_file last {1e-5 1e-4 1e-4 1e-4 1e-3}]] - last
    list [figure $first spur_dbm] [string match {*at rfc,*} $first] [figure $last spur_dbm] [string match {*at rf4,*} $last]
} -result {-90 1 -90 1}

test spurs-top {a tone above the top frequency is left out} -body {
    set ripple [ripple_file high 0.01 $on_bin]
    set transfer [transfer_file high_transfer {1e-4 1e-4 1e-3 1e-4 1e-4}]
    expr {[figure [lindex [run_spurs $ripple $transfer 0.5e9] 1] spur_dbm] < -150}
} -result 1

# Inputs that must fail

test spurs-missing {a missing ripple file fails} -body {
    run_spurs [file join $scratch none.dat] [transfer_file missing {1e-4 1e-4 1e-3 1e-4 1e-4}]
} -match glob -result {1 *no such file*}

test spurs-garbled {a garbled ripple file fails} -body {
    lindex [run_spurs [file join $cases garbled.dat] [transfer_file garbled {1e-4 1e-4 1e-3 1e-4 1e-4}]] 0
} -result 1

test spurs-columns {a transfer file without every port fails} -body {
    run_spurs [ripple_file columns 0.01 $on_bin] [file join $cases transfer_short.dat]
} -match glob -result {1 *2 port columns, not 5*}

test spurs-range {a transfer sweep that stops short of the ripple's tones fails} -body {
    set path [file join $scratch narrow.dat]
    set channel [open $path w]
    puts $channel " frequency mag(v(rfc)) mag(v(rf1)) mag(v(rf2)) mag(v(rf3)) mag(v(rf4))"
    puts $channel " 1e8 1 1 1 1 1"
    puts $channel " 1e9 1 1 1 1 1"
    close $channel
    run_spurs [ripple_file range 0.01 $on_bin] $path
} -match glob -result {1 *no transfer at*}

test spurs-uneven {a ripple record that is not uniformly sampled fails} -body {
    set path [ripple_file uneven 0.01 $on_bin]
    set channel [open $path a]
    puts $channel " 1.0e-6 -0.6 0.0"
    close $channel
    run_spurs $path [transfer_file uneven_transfer {1e-4 1e-4 1e-3 1e-4 1e-4}]
} -match glob -result {1 *not uniformly sampled*}

cleanupTests
