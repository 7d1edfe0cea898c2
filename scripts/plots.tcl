# Tables behind the datasheet's curves, read from simulation data
#
#   tclsh scripts/plots.tcl sparam OUT DIR        worst of the four selections' curves in DIR
#   tclsh scripts/plots.tcl gain OUT PATTERN      gain against available input power
#   tclsh scripts/plots.tcl switching OUT DATA CARRIER_HZ SOURCE_AMPLITUDE
#                                                 gates and each throw's transmission per period

set here [file dirname [file normalize [info script]]]
source [file join $here wavedata.tcl]
source [file join $here p1db.tcl]

namespace eval ::plots {}

# S-parameter curves: loss is the most over the selections, return loss and isolation the least
proc ::plots::sparam {directory} {
    set rows {}
    for {set selection 1} {$selection <= 4} {incr selection} {
        set wave [wavedata::read [file join $directory sparam_curves_$selection.dat]]
        set frequency [wavedata::times $wave]
        set curves [list [wavedata::column $wave insertion_loss] [wavedata::column $wave return_loss] \
                [wavedata::column $wave isolation]]
        if {$selection == 1} {
            set reference $frequency
            set worst $curves
            continue
        }
        if {$frequency ne $reference} {
            error "$directory: selection $selection has other frequencies than selection 1"
        }
        set worst [list \
                [lmap a [lindex $worst 0] b [lindex $curves 0] {expr {max($a, $b)}}] \
                [lmap a [lindex $worst 1] b [lindex $curves 1] {expr {min($a, $b)}}] \
                [lmap a [lindex $worst 2] b [lindex $curves 2] {expr {min($a, $b)}}]]
    }
    foreach f $reference loss [lindex $worst 0] reflection [lindex $worst 1] isolation [lindex $worst 2] {
        lappend rows [format "%.4f %.4f %.4f %.4f" [expr {$f / 1e9}] $loss $reflection $isolation]
    }
    return [linsert $rows 0 "# frequency_ghz insertion_loss_db return_loss_db isolation_db"]
}

# Power sweep: one row a level, by the same Fourier projection as p1db.tcl
proc ::plots::gain {pattern} {
    set paths [lsort [glob -nocomplain -types f -- $pattern]]
    if {[llength $paths] < 3} {
        error "$pattern: [llength $paths] power level(s) found, 3 or more needed"
    }
    set options [wavedata::options {-source v(vs) -output v(rf1) -from_ns 2} $::p1db::defaults]
    set levels [lsort -real -index 0 [lmap path $paths {p1db::level $path $options}]]
    set rows [list "# input_dbm gain_db"]
    foreach level $levels {
        lappend rows [format "%.3f %.4f" [lindex $level 0] [lindex $level 1]]
    }
    return $rows
}

# The extracted core names a gate net xarm1_gate_ser where the schematic has xarm1.gate_ser.
proc ::plots::gate_column {wave throw} {
    foreach name [list v(xcore.xarm$throw.gate_ser) v(xcore.xarm${throw}_gate_ser)] {
        if {$name in [dict get $wave names]} {
            return $name
        }
    }
    error "[dict get $wave path]: no series gate column for throw $throw"
}

# Switching transient: gate voltages at the middle of each carrier period, and each throw's
# transmission over that period, in dB of the available level
proc ::plots::switching {path carrier source} {
    if {$carrier <= 0 || $source <= 0} {
        error "carrier and source amplitude must be positive"
    }
    set wave [wavedata::read $path]
    set times [wavedata::times $wave]
    set windows [wavedata::periods [lindex $times 0] [lindex $times end] $carrier]
    if {[llength $windows] < 2} {
        error "$path: fewer than two carrier periods"
    }
    set gates {}
    set throws {}
    for {set throw 1} {$throw <= 4} {incr throw} {
        lappend gates [wavedata::column $wave [gate_column $wave $throw]]
        lappend throws [wavedata::amplitudes $times [wavedata::column $wave v(rf$throw)] $carrier $windows]
    }
    set reference [expr {$source / 2.0}]
    set rows [list "# time_ns gate_ser1_v gate_ser2_v gate_ser3_v gate_ser4_v rf1_db rf2_db rf3_db rf4_db"]
    set sample 0
    foreach window $windows amplitude1 [lindex $throws 0] amplitude2 [lindex $throws 1] \
            amplitude3 [lindex $throws 2] amplitude4 [lindex $throws 3] {
        set middle [expr {([lindex $window 0] + [lindex $window 1]) / 2.0}]
        while {[lindex $times $sample+1] ne "" && [lindex $times $sample+1] <= $middle} {
            incr sample
        }
        set row [format %.3f [expr {$middle * 1e9}]]
        foreach gate $gates {
            append row [format " %.4f" [lindex $gate $sample]]
        }
        foreach amplitude [list $amplitude1 $amplitude2 $amplitude3 $amplitude4] {
            append row [format " %.3f" [expr {$amplitude > 0 ? 20.0 * log10($amplitude / $reference) : -200.0}]]
        }
        lappend rows $row
    }
    return $rows
}

proc ::plots::write {path rows} {
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
}

if {[info script] eq $::argv0} {
    wavedata::main {
        set arguments [lassign $::argv kind output]
        switch -- $kind {
            sparam {
                if {[llength $arguments] != 1} {error "usage: plots.tcl sparam OUT DIR"}
                plots::write $output [plots::sparam [lindex $arguments 0]]
            }
            gain {
                if {[llength $arguments] != 1} {error "usage: plots.tcl gain OUT PATTERN"}
                plots::write $output [plots::gain [lindex $arguments 0]]
            }
            switching {
                if {[llength $arguments] != 3} {
                    error "usage: plots.tcl switching OUT DATA CARRIER_HZ SOURCE_AMPLITUDE"
                }
                lassign $arguments data carrier source
                plots::write $output [plots::switching $data $carrier $source]
            }
            default {
                error "unknown table '$kind', expected sparam, gain or switching"
            }
        }
    }
}
