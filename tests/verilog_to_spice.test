# tcltest cases of scripts/verilog_to_spice.tcl against the kit's cell file
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts verilog_to_spice.tcl]
set cases [file join $root tests cases verilog_to_spice]
set kitCells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the converter on one case and returns its exit code with the SPICE text or the message.
proc convert {name args} {
    global script cases kitCells
    set channel [file tempfile output]
    close $channel
    set code [catch {
        exec [info nameofexecutable] $script -cells $kitCells -o $output {*}$args \
            [file join $cases $name.v] 2>@1
    } message]
    set result [expr {$code ? $message : [read_text $output]}]
    file delete $output
    return [list $code $result]
}

test known-netlist {bus bits, an escaped name, an alias and a tie cell} -body {
    convert small -bus-base y=1
} -result [list 0 [read_text [file join $cases small.spice]]]

test pin-order {pins follow the kit's .subckt line, not the instance} -body {
    convert pin_order
} -result [list 0 [read_text [file join $cases pin_order.spice]]]

test open-output {a dummy load's open output gets a node of its own where -open names the pin} -body {
    convert clock_load -name routed_copy -open Y
} -result [list 0 [read_text [file join $cases clock_load.spice]]]

test open-output-unnamed {an open output fails where -open does not name it} -body {
    convert clock_load
} -match glob -result {1 {verilog_to_spice: pin Y of clkload0 (sg13g2_inv_1, line 14) is not connected*}}

test open-input {-open Y leaves an open input a failure} -body {
    convert open_input -open Y
} -match glob -result {1 {verilog_to_spice: pin B of gate (sg13g2_nand2_1, line 7) is not connected*}}

test unknown-cell {a cell missing from the kit fails} -body {
    convert unknown_cell
} -match glob -result {1 *sg13g2_frobnicate_1*is not in*}

test unknown-pin {a pin the cell does not have fails} -body {
    convert unknown_pin
} -match glob -result {1 *pin Z of _0_*is not a pin of sg13g2_inv_1*}

test garbled-line {a garbled instance fails with its line} -body {
    convert garbled
} -match glob -result {1 *unparsed netlist statement at line 8*}

test constant {a constant net fails instead of shorting to a rail} -body {
    convert constant
} -match glob -result {1 *constant 1'h1*tiehi*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
