# Icarus bench and reset test of the sequencer, compiled, run and read for their figures

namespace eval ::logic {
    variable benches {
        bench {
            sources {rtl/sp4t_sequencer_tb.sv rtl/sp4t_switch_model.sv rtl/sp4t_sequencer.sv}
            figure failures
        }
        reset {
            sources {rtl/sp4t_sequencer_reset_tb.sv rtl/sp4t_sequencer.sv}
            figure unknown_outputs
        }
    }
    variable iverilog [expr {[info exists ::env(IVERILOG)] ? $::env(IVERILOG) : "iverilog"}]
    variable vvp [expr {[info exists ::env(VVP)] ? $::env(VVP) : "vvp"}]
}

# A count printed as "NAME = N", exactly once
proc ::logic::figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (.*)$} [string trim $line] -> key value] && $key eq $name} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] == 0} {
        error "no \"$name = N\" line"
    }
    if {[llength $values] > 1} {
        error "$name is printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[0-9]+$} $value]} {
        error "$name is not a count: \"$value\""
    }
    return [scan $value %d]
}

# A tool's output, or an error naming its exit status
proc ::logic::tool {label args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "$label exited with status [lindex $code 2]:\n$output"
        }
        error "$label: [dict get $options -errorinfo]"
    }
    return $output
}

# Compile and run both benches in folder out, and return their figures
proc ::logic::run {out parameters} {
    variable benches
    variable iverilog
    variable vvp
    if {![file isfile $parameters]} {
        error "no parameters file $parameters"
    }
    set parameters [file normalize $parameters]
    file mkdir $out
    set out [file normalize $out]

    set figures {}
    dict for {name bench} $benches {
        set sources [lmap source [dict get $bench sources] {file normalize $source}]
        set program [file join $out logic_$name.vvp]
        file delete $program
        puts -nonewline [tool "iverilog ($name)" $iverilog -g2012 -o $program {*}$sources]

        set here [pwd]
        cd $out
        set status [catch {tool "vvp ($name)" $vvp -n $program +switch_parameters=$parameters} log]
        cd $here
        set channel [open [file join $out logic_$name.log] w]
        puts $channel $log
        close $channel
        puts $log
        if {$status} {
            error "the $name simulation failed"
        }

        set figure [dict get $bench figure]
        if {[catch {figure $log $figure} value]} {
            error "$name: $value"
        }
        dict set figures $figure $value
    }
    return $figures
}

if {[info script] eq $::argv0} {
    set options [dict create -out [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}] \
        -parameters ""]
    if {[llength $argv] % 2} {
        puts stderr "usage: tclsh scripts/logic.tcl -parameters FILE ?-out DIR?"
        exit 1
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            puts stderr "logic.tcl: unknown option $key"
            exit 1
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq ""} {
            puts stderr "logic.tcl: $key is needed"
            exit 1
        }
    }
    if {[catch {::logic::run [dict get $options -out] [dict get $options -parameters]} figures]} {
        puts stderr "logic.tcl: $figures"
        exit 1
    }
}
