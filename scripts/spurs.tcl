# The pump's tones at the RF ports, from the ripple of vneg and the AC transfer from vneg to each port

package require math::fourier
source [file join [file dirname [file normalize [info script]]] wavedata.tcl]

namespace eval ::spurs {
    variable ports {rfc rf1 rf2 rf3 rf4}
}

# Amplitude spectrum of uniformly sampled data, as {frequencies amplitudes} from the first bin
# above DC to Nyquist. The record is cut to the largest power of two, its mean removed and a
# Hann window applied, and each amplitude is scaled so that a sine on a bin reads its own
# amplitude.
proc ::spurs::spectrum {times values} {
    set count [llength $times]
    if {$count < 64} {
        error "ripple record of $count points, too short"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0.0} {
        error "ripple record does not advance in time"
    }
    for {set k 1} {$k < $count} {incr k} {
        set gap [expr {[lindex $times $k] - [lindex $times $k-1]}]
        if {abs($gap - $step) > 1e-3 * $step} {
            error "ripple record is not uniformly sampled near [lindex $times $k] s"
        }
    }
    set size [expr {1 << int(floor(log($count) / log(2) + 1e-9))}]
    set values [lrange $values 0 $size-1]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($size)}]

    variable ::wavedata::pi
    set windowed {}
    set k 0
    foreach value $values {
        lappend windowed [expr {($value - $mean) * 0.5 * (1.0 - cos(2.0 * $pi * $k / $size))}]
        incr k
    }
    set bins [math::fourier::dft $windowed]

    # a Hann window's sum is half the record
    set frequencies {}
    set amplitudes {}
    for {set m 1} {$m <= $size / 2} {incr m} {
        lassign [lindex $bins $m] real imaginary
        lappend frequencies [expr {$m / ($size * $step)}]
        lappend amplitudes [expr {4.0 * hypot($real, $imaginary) / $size}]
    }
    list $frequencies $amplitudes
}

# Transfer magnitude at a frequency, interpolated in log frequency
proc ::spurs::transfer_at {frequencies magnitudes frequency} {
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "no transfer at [format %.4g $frequency] Hz: the AC sweep covers\
                [format %.4g [lindex $frequencies 0]] to [format %.4g [lindex $frequencies end]] Hz"
    }
    set k 1
    while {[lindex $frequencies $k] < $frequency} {
        incr k
    }
    set low [lindex $frequencies $k-1]
    set high [lindex $frequencies $k]
    if {$high == $low} {
        return [lindex $magnitudes $k]
    }
    set share [expr {log($frequency / $low) / log($high / $low)}]
    expr {[lindex $magnitudes $k-1] + $share * ([lindex $magnitudes $k] - [lindex $magnitudes $k-1])}
}

# Power into 50 ohm of a tone of that amplitude, in dBm
proc ::spurs::dbm {amplitude} {
    if {$amplitude <= 0.0} {
        return -300.0
    }
    expr {10.0 * log10($amplitude * $amplitude / 100.0 / 1e-3)}
}

# Worst tone at any port up to the top frequency, as {dBm port frequency ripple_amplitude}
proc ::spurs::worst {ripple transfer top} {
    variable ports
    lassign [spectrum [wavedata::times $ripple] [lindex [dict get $ripple columns] 1]] frequencies amplitudes
    set sweep [wavedata::times $transfer]
    set worst {}
    foreach port $ports column [lrange [dict get $transfer columns] 1 end] {
        if {[llength $column] != [llength $sweep]} {
            error "transfer file lacks the column of $port"
        }
        foreach frequency $frequencies amplitude $amplitudes {
            if {$frequency > $top} {
                break
            }
            set level [dbm [expr {$amplitude * [transfer_at $sweep $column $frequency]}]]
            if {$worst eq "" || $level > [lindex $worst 0]} {
                set worst [list $level $port $frequency $amplitude]
            }
        }
    }
    return $worst
}

# Times of the rising edges of the oscillator's phase output, taken at the middle of its swing
proc ::spurs::edges {times phase} {
    set low [tcl::mathfunc::min {*}$phase]
    set high [tcl::mathfunc::max {*}$phase]
    if {$high - $low < 0.5} {
        return {}
    }
    set middle [expr {($low + $high) / 2.0}]
    set found {}
    set previous [lindex $phase 0]
    foreach t [lrange $times 1 end] value [lrange $phase 1 end] {
        if {$previous < $middle && $value >= $middle} {
            lappend found $t
        }
        set previous $value
    }
    return $found
}

proc ::spurs::main {arguments} {
    set options [wavedata::options $arguments {-ripple "" -transfer "" -top_hz ""} {-ripple -transfer -top_hz}]
    set top [wavedata::number $options -top_hz]
    set ripple [wavedata::read [wavedata::datapath [dict get $options -ripple]]]
    set transfer [wavedata::read [wavedata::datapath [dict get $options -transfer]]]
    if {[llength [dict get $transfer columns]] != 6} {
        error "transfer file has [expr {[llength [dict get $transfer columns]] - 1}] port columns, not 5"
    }

    lassign [worst $ripple $transfer $top] level port frequency amplitude

    # The pump must run through the record, or its tones fall where the window is near zero.
    set values [lindex [dict get $ripple columns] 1]
    set times [wavedata::times $ripple]
    set found [edges $times [wavedata::column $ripple v(phase)]]
    set count [llength $found]
    if {$count == 0} {
        error "the ripple record holds no edge of the pump's clock"
    }
    set start [lindex $times 0]
    set span [expr {[lindex $times end] - $start}]
    set first [expr {([lindex $found 0] - $start) / $span}]
    set last [expr {([lindex $found end] - $start) / $span}]
    if {$first > 0.25 || $last < 0.75} {
        error "the pump's edges run from [format %.0f [expr {$first * 100}]]% to\
                [format %.0f [expr {$last * 100}]]% of the ripple record, not across its middle half"
    }
    puts "worst tone at $port, [format %.4g [expr {$frequency / 1e6}]] MHz, from\
            [format %.3g [expr {$amplitude * 1e3}]] mV of ripple"
    wavedata::figures [list \
            ripple_mv [format %.4g [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) * 1e3}]] \
            pump_edges $count \
            spur_dbm [format %.4g $level]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    wavedata::main {::spurs::main $argv}
}
