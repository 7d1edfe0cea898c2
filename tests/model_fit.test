# Netlist reading, network algebra and measurements of scripts/model_fit.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]
set cases [file join $root tests cases model]
set scratch [file join $root build model tests]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    file join $::cases $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Netlist

test read-core-elements {devices, resistors and capacitors of the core} -body {
    set core [::model::read_core [case core_small.spice]]
    list [llength [dict get $core pins]] [llength [dict get $core devices]] \
            [llength [dict get $core resistors]] [llength [dict get $core capacitors]]
} -result {18 12 17 21}

test read-core-device-nodes {drain, gate, source and body in the order of the line} -body {
    set core [::model::read_core [case core_small.spice]]
    set device [lindex [dict get $core devices] 2]
    dict with device {
        list $name $drain $gate $source $body $parameters
    }
} -result {Xo1 vss gate_sho1 rf1 vss {w=80u ng=8 l=0.13u rfmode=1}}

test read-core-missing-file {a missing netlist fails} -body {
    ::model::read_core [case no_such_file.spice]
} -returnCodes error -match glob -result {*no_such_file.spice: cannot read}

test read-core-no-cell {a netlist without the core fails} -body {
    ::model::read_core [case no_core.spice]
} -returnCodes error -match glob -result {*: no subcircuit sp4t_core}

test read-core-garbled-capacitor {a garbled value fails} -body {
    ::model::read_core [case garbled_capacitor.spice]
} -returnCodes error -result {not a number: 4O0f}

test read-core-unknown-element {an element the model cannot carry fails} -body {
    ::model::read_core [case unknown_element.spice]
} -returnCodes error -match glob -result {*the model has no place for L1 com vss 1n}

# Arms

test arms-roles {each device found by its gate resistor} -body {
    set arms [::model::arms [::model::read_core [case core_small.spice]]]
    lmap {arm role} {1 ser 2 shi 3 sho 4 ser} {
        list [dict get $arms $arm $role device name] [dict get $arms $arm $role pin]
    }
} -result {{Xs1 g_ser1} {Xi2 g_shi2} {Xo3 g_sho3} {Xs4 g_ser4}}

test arms-bias {bias resistors at com and each throw} -body {
    set arms [::model::arms [::model::read_core [case core_small.spice]]]
    lmap node {com rf1 rf4} {dict get $arms bias $node name}
} -result {Xbc Xb1 Xb4}

test arms-missing-device {an arm without its output shunt fails} -body {
    ::model::arms [::model::read_core [case missing_device.spice]]
} -returnCodes error -result {arm 3 has no sho device}

test arms-wrong-terminal {a shunt from the throw to com fails} -body {
    ::model::arms [::model::read_core [case wrong_terminal.spice]]
} -returnCodes error -match glob -result {device Xi2 (shi of arm 2) sits on com and rf2*}

test arms-two-resistors {two resistors on one control pin fail} -body {
    ::model::arms [::model::read_core [case two_resistors.spice]]
} -returnCodes error -match glob -result {*has two resistors}

# Wiring

test wiring-sums {com, coupling and line capacitance, floating pieces as ground} -body {
    set core [::model::read_core [case core_small.spice]]
    set wiring [::model::wiring $core [::model::arms $core]]
    list [format %.4g [dict get $wiring common]] \
            [lmap arm {1 2 3 4} {format %.4g [dict get $wiring coupling $arm]}] \
            [lmap arm {1 2 3 4} {format %.4g [dict get $wiring line $arm]}]
} -result {2.01e-14 {1e-14 1e-14 1e-14 1e-14} {1e-14 2.02e-14 3e-14 4e-14}}

test wiring-gate-capacitors {capacitors at a gate or control pin go with that device} -body {
    set core [::model::read_core [case core_small.spice]]
    set wiring [::model::wiring $core [::model::arms $core]]
    lmap capacitor [dict get $wiring blocks {3 ser}] {dict get $capacitor name}
} -result {Cg3 Cp3}

test wiring-throw-coupling {a capacitor between two throws fails} -body {
    set core [::model::read_core [case throw_coupling.spice]]
    ::model::wiring $core [::model::arms $core]
} -returnCodes error -match glob -result {capacitor Cw4 joins two throws*}

test block-nodes {a block renames the device's nodes and grounds the rest} -body {
    set core [::model::read_core [case core_small.spice]]
    set arms [::model::arms $core]
    set wiring [::model::wiring $core $arms]
    ::model::block on_ser2 $arms $wiring 2 ser on_
} -result {xon_ser2 on_ser2_throw on_ser2_gate on_ser2_common 0 sg13_lv_nmos w=70u ng=8 l=0.13u rfmode=1
xon_ser2_gate_resistor on_g_ser2 on_ser2_gate 0 rhigh l=2.06u w=0.5u
con_ser2_1 on_ser2_common on_ser2_gate 5e-15
con_ser2_2 on_g_ser2 0 5e-15}

# Network algebra

# A pi network of 10 ohm across, 1 mS + 20 fF at port 1 and 2 mS + 30 fF at port 2
proc pi_matrix {} {
    set omega [expr {2 * $::model::pi * 10e9}]
    set through {0.1 0.0}
    set first [list 1e-3 [expr {$omega * 20e-15}]]
    set second [list 2e-3 [expr {$omega * 30e-15}]]
    set y11 [list [expr {0.1 + 1e-3}] [lindex $first 1]]
    set y22 [list [expr {0.1 + 2e-3}] [lindex $second 1]]
    list $y11 {-0.1 0.0} {-0.1 0.0} $y22
}

test pi-network-known {elements of a known pi network} -body {
    lassign [::model::pi_network {*}[pi_matrix]] through first second
    list [format %.6g [::model::on_resistance [lindex $through 0] test]] \
            [lmap part [::model::parts $first 10e9] {format %.6g $part}] \
            [lmap part [::model::parts $second 10e9] {format %.6g $part}]
} -result {10 {0.001 2e-14} {0.002 3e-14}}

test pi-network-ports-swapped {driving from the other end swaps the shunts} -body {
    lassign [pi_matrix] y11 y12 y21 y22
    lassign [::model::pi_network $y22 $y21 $y12 $y11] through first second
    lmap part [::model::parts $first 10e9] {format %.6g $part}
} -result {0.002 3e-14}

test pi-network-unequal {Y12 and Y21 that differ fail} -body {
    ::model::pi_network {0.1 0} {-0.1 0} {-0.05 0} {0.1 0}
} -returnCodes error -match glob -result {Y12 * differ}

test on-resistance-sign {a negative on conductance fails} -body {
    ::model::on_resistance -0.1 "series device of arm 1"
} -returnCodes error -result {series device of arm 1 has an on conductance of -0.1 S}

test parts-capacitance {susceptance over 2 pi f} -body {
    lmap part [::model::parts [list 5e-4 [expr {2 * $::model::pi * 10e9 * 11e-15}]] 10e9] {
        format %.6g $part
    }
} -result {0.0005 1.1e-14}

# Substrate branch

# Admittance of G + jwC + jwCs / (1 + jwRsCs) at a frequency, as {real imaginary}
proc branch_admittance {conductance capacitance branch_capacitance branch_resistance frequency} {
    set omega [expr {2 * $::model::pi * $frequency}]
    set tau [expr {$branch_resistance * $branch_capacitance}]
    set denominator [expr {1 + ($omega * $tau) ** 2}]
    list [expr {$conductance + $branch_capacitance * $tau * $omega ** 2 / $denominator}] \
            [expr {$omega * $capacitance + $omega * $branch_capacitance / $denominator}]
}

proc fit_known {values {low_frequency 2e9} {high_frequency 10e9}} {
    set low [branch_admittance {*}$values $low_frequency]
    set high [branch_admittance {*}$values $high_frequency]
    lassign [::model::substrate_fit $low $high $low_frequency $high_frequency] \
            conductance capacitance branch_capacitance branch_resistance
    list [near $conductance [lindex $values 0] 1e-6] [near $capacitance [lindex $values 1] 1e-6] \
            [near $branch_capacitance [lindex $values 2] 1e-6] [near $branch_resistance [lindex $values 3] 1e-6]
}

test substrate-fit-junction {a junction with 40 uS, 6 fF and 18 fF behind 550 ohm} -body {
    fit_known {40e-6 6e-15 18e-15 550}
} -result {1 1 1 1}

test substrate-fit-shunt {an on shunt with 8.3 ohm, 27 fF and 11 fF behind 870 ohm} -body {
    fit_known {0.12 27e-15 11e-15 870}
} -result {1 1 1 1}

test substrate-fit-other-frequencies {the same junction fitted at 1 and 6 GHz} -body {
    fit_known {40e-6 6e-15 18e-15 550} 1e9 6e9
} -result {1 1 1 1}

test substrate-fit-negative {a through element's negative branch keeps its sign} -body {
    fit_known {-20e-6 17e-15 -8e-15 -1200}
} -result {1 1 1 1}

test substrate-fit-swapped {the two frequencies given in the other order give the same fit} -body {
    set values {40e-6 6e-15 18e-15 550}
    set low [branch_admittance {*}$values 2e9]
    set high [branch_admittance {*}$values 10e9]
    lmap first [::model::substrate_fit $low $high 2e9 10e9] \
            second [::model::substrate_fit $high $low 10e9 2e9] {near $second $first 1e-9}
} -result {1 1 1 1}

test substrate-fit-no-pole {a capacitance that rises with the conductance fits no branch} -body {
    ::model::substrate_fit {1e-4 0.001} {5e-4 0.01} 2e9 10e9
} -result {}

test substrate-fit-flat {an admittance that does not move fits no branch} -body {
    ::model::substrate_fit {1e-4 0.002} {1e-4 0.01} 2e9 10e9
} -result {}

proc element_known {values} {
    ::model::element_fit [branch_admittance {*}$values 2e9] [branch_admittance {*}$values 10e9] \
            2e9 10e9 "series of arm 2, off"
}

test element-fit-exact {a passive element keeps its exact fit and is not bounded} -body {
    set fitted [element_known {40e-6 6e-15 18e-15 550}]
    list [near [lindex $fitted 0] 40e-6 1e-6] [near [lindex $fitted 2] 18e-15 1e-6] \
            [near [lindex $fitted 3] 550 1e-6] [lindex $fitted 4]
} -result {1 1 1 0}

# At 10 GHz the negative branch gives -242 uS, and 11.13 fF of capacitance.
test element-fit-bounded {a negative branch gives way to the element at 10 GHz, its conductance zero} -body {
    set fitted [element_known {-20e-6 17e-15 -8e-15 -1200}]
    list [lindex $fitted 0] [near [lindex $fitted 1] 11.135e-15 1e-3] [lindex $fitted 2] \
            [lindex $fitted 3] [lindex $fitted 4]
} -result {0.0 1 0.0 0.0 1}

test element-fit-positive-conductance {a positive conductance at 10 GHz stays when the branch goes} -body {
    set fitted [element_known {300e-6 17e-15 -8e-15 -1200}]
    list [near [lindex $fitted 0] [lindex [branch_admittance 300e-6 17e-15 -8e-15 -1200 10e9] 0] 1e-9] \
            [lindex $fitted 4]
} -result {1 1}

test element-fit-capacitance {a negative capacitance at 10 GHz fails} -body {
    element_known {40e-6 -30e-15 18e-15 550}
} -returnCodes error -match glob -result {series of arm 2, off has a capacitance of -*}

# Threshold

proc softplus_sweep {threshold slope} {
    set volts {}
    set conductances {}
    for {set k 0} {$k <= 120} {incr k} {
        set v [expr {$k * 0.01}]
        lappend volts $v
        lappend conductances [expr {0.2 * $slope * log(1 + exp(($v - $threshold) / $slope))}]
    }
    list $volts $conductances
}

test threshold-known {threshold and slope of a softplus channel} -body {
    lassign [::model::threshold {*}[softplus_sweep 0.45 0.04]] threshold slope
    list [near $threshold 0.45 0.01] [near $slope 0.04 0.03]
} -result {1 1}

test threshold-other {a second threshold and slope, so neither is fixed in the code} -body {
    lassign [::model::threshold {*}[softplus_sweep 0.6 0.03]] threshold slope
    list [near $threshold 0.6 0.01] [near $slope 0.03 0.03]
} -result {1 1}

test threshold-flat {a channel that never conducts fails} -body {
    set volts {}
    for {set k 0} {$k < 20} {incr k} {
        lappend volts [expr {$k * 0.05}]
    }
    ::model::threshold $volts [lrepeat 20 0.0]
} -returnCodes error -result {conductance never rises with gate voltage}

test threshold-falling {a conductance that falls with the gate fails} -body {
    set volts {}
    set conductances {}
    for {set k 0} {$k < 20} {incr k} {
        lappend volts [expr {$k * 0.05}]
        lappend conductances [expr {1.0 - $k * 0.05}]
    }
    ::model::threshold $volts $conductances
} -returnCodes error -result {conductance never rises with gate voltage}

test threshold-garbled-sweep {gate voltages that do not rise fail} -body {
    ::model::threshold [lrepeat 20 0.5] [lrepeat 20 1e-3]
} -returnCodes error -result {gate voltages of the sweep do not rise}

test threshold-short {a sweep of a few points fails} -body {
    ::model::threshold {0 0.5 1} {0 0.1 0.3}
} -returnCodes error -match glob -result {conductance sweep has 3 gate voltages*}

# Gate time constant

# The pin ramps over 1 ns from 1 ns and over 0.6 ns from 16 ns, and the gate follows it through
# an RC of 0.5 ns on the way up and 0.8 ns on the way down.
proc gate_wave {} {
    set times {}
    set pin {}
    set gate {}
    set v 0.0
    for {set k 0} {$k <= 31000} {incr k} {
        set t [expr {$k * 1e-12}]
        if {$t < 1e-9} {
            set p 0.0
        } elseif {$t < 2e-9} {
            set p [expr {1.2 * ($t - 1e-9) / 1e-9}]
        } elseif {$t < 16e-9} {
            set p 1.2
        } elseif {$t < 16.6e-9} {
            set p [expr {1.2 * (1 - ($t - 16e-9) / 0.6e-9)}]
        } else {
            set p 0.0
        }
        set tau [expr {$t < 16e-9 ? 0.5e-9 : 0.8e-9}]
        if {$k > 0} {
            set v [expr {$v + ($p - $v) * (1 - exp(-1e-12 / $tau))}]
        }
        lappend times $t
        lappend pin $p
        lappend gate $v
    }
    list $times $pin $gate
}

test gate-rise {turn-on time constant behind a slow pin} -body {
    lassign [gate_wave] times pin gate
    near [::model::gate_time_constant $times $pin $gate 0.9e-9 15.9e-9] 0.5e-9 0.01
} -result 1

test gate-fall {turn-off time constant, not the turn-on one} -body {
    lassign [gate_wave] times pin gate
    near [::model::gate_time_constant $times $pin $gate 15.9e-9 31e-9] 0.8e-9 0.01
} -result 1

test gate-pin-swapped {a gate that leads its pin fails} -body {
    lassign [gate_wave] times pin gate
    ::model::gate_time_constant $times $gate $pin 0.9e-9 15.9e-9
} -returnCodes error -match glob -result {the gate leads its pin *}

test gate-none {a window without an edge has no time constant} -body {
    lassign [gate_wave] times pin gate
    ::model::gate_time_constant $times $pin $gate 10e-9 15e-9
} -result {}

test gate-past-end {a window past the last sample fails} -body {
    lassign [gate_wave] times pin gate
    ::model::gate_time_constant $times $pin $gate 15.9e-9 40e-9
} -returnCodes error -match glob -result {no samples from *}

test gate-short-pin {a pin with fewer samples than the gate fails} -body {
    lassign [gate_wave] times pin gate
    ::model::gate_time_constant $times [lrange $pin 1 end] $gate 0.9e-9 15.9e-9
} -returnCodes error -match glob -result {the pin and the gate have *}

# Worst selection

test worst-error-first {the larger error, model below the extraction} -body {
    ::model::worst_error {1 2.0 2 1.0} {1 1.7 2 1.2}
} -result {1 0.30000000000000004}

test worst-error-second {the larger error, listed second and model above} -body {
    ::model::worst_error {1 1.0 2 2.0} {1 1.2 2 2.3}
} -result {2 0.2999999999999998}

test worst-error-mismatch {selections that differ fail} -body {
    ::model::worst_error {1 1.0 2 2.0} {1 1.2 3 2.3}
} -returnCodes error -result {the model and the extraction have different selections}

# Simulation output

proc read_case {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test currents-read {currents of named sources at each frequency} -body {
    set currents [::model::currents [read_case admittance_output.log] {von_shi1_throw_throw vbias_rf1} {2e9 10e9}]
    list [dict get $currents von_shi1_throw_throw 10e9] [dict get $currents vbias_rf1 2e9]
} -result {{0.12032505 0.0021762} {4.752e-05 4.42e-06}}

test currents-missing {a source without its line fails} -body {
    ::model::currents [read_case admittance_output.log] {von_shi1_throw_throw von_sho1_throw_throw} {2e9 10e9}
} -returnCodes error -result {no current of von_sho1_throw_throw at 2e9 Hz in the simulation's output}

test currents-missing-frequency {a source without its upper frequency fails} -body {
    ::model::currents [read_case admittance_one_frequency.log] {von_shi1_throw_throw} {2e9 10e9}
} -returnCodes error -result {no current of von_shi1_throw_throw at 10e9 Hz in the simulation's output}

test currents-garbled {a current line without its imaginary part fails} -body {
    ::model::currents [read_case admittance_garbled.log] {von_shi1_throw_throw} {2e9 10e9}
} -returnCodes error -match glob -result {garbled current line: "current von_shi1_throw_throw 10e9 0.12032505"}

test currents-nan {a current that is no number fails} -body {
    ::model::currents "current va 10e9 nan 0.0\n" {va} {10e9}
} -returnCodes error -match glob -result {current of va is not a number*}

test loss-curve-missing {a missing loss file fails} -body {
    ::model::loss_curve [file join $scratch loss_9.dat]
} -returnCodes error -match glob -result {*loss_9.dat: no such file}

test loss-curve-garbled {a garbled loss file fails} -body {
    set path [file join $scratch loss_garbled.dat]
    set channel [open $path w]
    puts $channel " frequency loss\n 1e9 1.5\n 2e9 x1.6\n"
    close $channel
    ::model::loss_curve $path
} -returnCodes error -match glob -result {*line 3: not a number}

test at-frequency {loss between two points} -body {
    format %.4f [::model::at_frequency {{9e9 11e9} {1.0 2.0}} 10e9]
} -result 1.5000

test at-frequency-outside {a frequency outside the sweep fails} -body {
    ::model::at_frequency {{9e9 11e9} {1.0 2.0}} 12e9
} -returnCodes error -match glob -result {*outside the sweep*}

# Figures

# Each gate's delay from its control input is its time constant and 1 ns of driver.
proc fitted {series_taus} {
    set parameters [dict create common_capacitance 20e-15 common_bias_conductance 5e-5]
    foreach arm {1 2 3 4} tau $series_taus {
        foreach name [::model::va_names] {
            dict set parameters arm$arm $name 1e-15
        }
        dict set parameters arm$arm series_gate_time_constant $tau
        dict set parameters arm$arm inner_shunt_gate_time_constant 0.4e-9
        dict set parameters arm$arm output_shunt_gate_time_constant [expr {$arm == 2 ? 0.7e-9 : 0.6e-9}]
        foreach device {series inner_shunt output_shunt} {
            dict set parameters arm$arm ${device}_gate_delay \
                    [expr {[dict get $parameters arm$arm ${device}_gate_time_constant] + 1e-9}]
        }
    }
    return $parameters
}

test figures-slowest-gate {the slowest series and shunt gates from their inputs, wherever they are} -body {
    set first [::model::unit_figures [fitted {0.5e-9 0.9e-9 0.6e-9 0.5e-9}]]
    set second [::model::unit_figures [fitted {0.9e-9 0.5e-9 0.6e-9 0.8e-9}]]
    list [dict get $first series_gate_time_constant_ns] [dict get $second series_gate_time_constant_ns] \
            [dict get $first shunt_gate_time_constant_ns] [dict get $first arm2_series_gate_time_constant_ns]
} -result {1.9 1.9 1.7 0.9}

test figures-units {names carry their units and values are scaled to them} -body {
    set figures [::model::unit_figures [fitted {0.5e-9 0.5e-9 0.5e-9 0.5e-9}]]
    list [dict get $figures arm1_series_off_capacitance_ff] [dict get $figures arm1_series_gate_time_constant_ns] \
            [dict get $figures common_capacitance_ff] [dict get $figures common_bias_resistance_kohm]
} -result {1 0.5 20 20}

test va-names-in-model {every fitted parameter is a parameter of the Verilog-A module} -body {
    set channel [open [file join $root model sp4t_arm.va] r]
    set text [read $channel]
    close $channel
    set declared [regexp -all -inline -line {^\s*parameter real (\w+)} $text]
    set declared [lmap {- name} $declared {set name}]
    lmap name [::model::va_names] {expr {$name in $declared ? [continue] : $name}}
} -result {}

test figures-substrate-units {a substrate branch prints in fF and ohm, a body conductance in uS} -body {
    set parameters [fitted {0.5e-9 0.5e-9 0.5e-9 0.5e-9}]
    dict set parameters arm1 inner_shunt_off_substrate_capacitance 11e-15
    dict set parameters arm1 inner_shunt_off_substrate_resistance 870
    dict set parameters arm1 series_off_body_conductance 3.3e-3
    set figures [::model::unit_figures $parameters]
    list [dict get $figures arm1_inner_shunt_off_substrate_capacitance_ff] \
            [dict get $figures arm1_inner_shunt_off_substrate_resistance_ohm] \
            [dict get $figures arm1_series_off_body_conductance_us]
} -result {11 870 3300}

# Series body

# Pi elements of a series device built from a through element G + jwC, a body T of a and b to
# a body with conductance g, and at each end a conductance and capacitance with a branch.
proc series_elements {through body common throw frequencies} {
    lassign $through conductance capacitance
    lassign $body a b g
    set elements {}
    foreach f $frequencies {
        set omega [expr {2 * $::model::pi * $f}]
        # Y-delta of the star jwa, jwb, g
        set ya [list 0.0 [expr {$omega * $a}]]
        set yb [list 0.0 [expr {$omega * $b}]]
        set sum [list $g [expr {$omega * ($a + $b)}]]
        set image_through [cdiv [cmul $ya $yb] $sum]
        set image_common [cdiv [cmul $ya [list $g 0.0]] $sum]
        set image_throw [cdiv [cmul $yb [list $g 0.0]] $sum]
        dict lappend elements series [cadd $image_through [list $conductance [expr {$omega * $capacitance}]]]
        dict lappend elements series_common [cadd $image_common [branch_admittance {*}$common $f]]
        dict lappend elements series_throw [cadd $image_throw [branch_admittance {*}$throw $f]]
    }
    return $elements
}

proc cadd {x y} {list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]}
proc cmul {x y} {
    lassign $x a b
    lassign $y c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}
proc cdiv {x y} {
    lassign $x a b
    lassign $y c d
    set norm [expr {$c * $c + $d * $d}]
    list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]
}

# Ends whose own branches stand 6 to 5 as the body's capacitances, so that the split is exact.
test body-split-known {a body of 18 and 15 fF behind 3.3 mS comes back, and nothing is left of it} -body {
    set elements [series_elements {5e-6 9.4e-15} {18e-15 15e-15 3.3e-3} {40e-6 6e-15 1.2e-15 600} \
            {35e-6 5e-15 1e-15 600} {2e9 10e9}]
    lassign [::model::body_split $elements 2e9 10e9] left body
    lassign $body a b g
    lassign [::model::parts [lindex [dict get $left series] 1] 10e9] through_g through_c
    list [near $a 18e-15 1e-3] [near $b 15e-15 1e-3] [near $g 3.3e-3 1e-3] \
            [near $through_g 5e-6 1e-3] [near $through_c 9.4e-15 1e-3]
} -result {1 1 1 1 1}

test body-split-swapped {the body's ends swapped come back swapped} -body {
    set elements [series_elements {5e-6 9.4e-15} {15e-15 18e-15 3.3e-3} {35e-6 5e-15 1e-15 600} \
            {40e-6 6e-15 1.2e-15 600} {2e9 10e9}]
    lassign [::model::body_split $elements 2e9 10e9] left body
    lassign $body a b g
    list [near $a 15e-15 1e-3] [near $b 18e-15 1e-3] [near $g 3.3e-3 1e-3]
} -result {1 1 1}

# With no body the through element's -20 uS goes into both ends, whose input admittances stay.
test body-split-negative-conductance {a negative through conductance moves into both ends} -body {
    set elements [dict create series {{-20e-6 1e-4} {-20e-6 5e-4}} \
            series_common {{60e-6 3e-4} {90e-6 1e-3}} series_throw {{50e-6 3e-4} {80e-6 1e-3}}]
    lassign [::model::body_split $elements 2e9 10e9] left body
    set conductances {}
    foreach element {series series_common series_throw} {
        foreach admittance [dict get $left $element] {
            lappend conductances [format %.4g [expr {[lindex $admittance 0] * 1e6}]]
        }
    }
    list $body $conductances [lindex [dict get $left series] 1 1]
} -result {{0.0 0.0 1.0} {0 0 40 70 30 60} 5e-4}

# Passivity

test singular-value-diagonal {unequal diagonals in both orders give the larger} -body {
    list [::model::largest_singular_value {{{0.5 0} {0 0}} {{0 0} {0 0.9}}}] \
            [::model::largest_singular_value {{{0 0.9} {0 0}} {{0 0} {0.5 0}}}]
} -result {0.9 0.9}

test singular-value-gain {a matrix with a gain of 2 in one entry gives 2, not 1 or 4} -body {
    format %.6f [::model::largest_singular_value {{{0 0} {0 2}} {{0 0} {0 0}}}]
} -result 2.000000

test singular-value-unitary {a lossless matched two-port gives 1} -body {
    set half [expr {sqrt(0.5)}]
    format %.6f [::model::largest_singular_value [list [list {0 0} [list $half $half]] \
            [list [list $half $half] {0 0}]]]
} -result 1.000000

test singular-value-square {a matrix that is not square fails} -body {
    ::model::largest_singular_value {{{1 0} {0 0}} {{0 0}}}
} -returnCodes error -match glob -result {S-matrix is not square*}

# Isolation

# The worst unselected throw is throw 3 at 2 GHz and throw 2 at 6 GHz. With throw 2 selected,
# throw 1's -1 dB is the worst.
test isolation-worst {the largest transfer to an unselected throw sets the isolation} -body {
    lmap selection {1 2} {
        lassign [::model::isolation_curve [file join $cases transfer_1.dat] $selection] frequencies values
        list [lmap f $frequencies {format %.4g $f}] $values
    }
} -result {{{2e+09 6e+09} {50.0 40.0}} {{2e+09 6e+09} {1.0 1.0}}}

test isolation-missing-column {a transfer file without a throw's column fails} -body {
    ::model::isolation_curve [file join $cases transfer_short.dat] 1
} -returnCodes error -match glob -result {*no column transfer4*}

# Settling

# A carrier at 2.5 GHz on rf1 whose amplitude steps from before to after at a time, 10 ps a point
proc carrier_file {name before after step {stop 14e-9}} {
    set path [file join $::scratch $name.dat]
    set channel [open $path w]
    puts $channel " time v(rf1)"
    for {set k 0} {$k * 10e-12 <= $stop + 1e-15} {incr k} {
        set t [expr {$k * 10e-12}]
        set amplitude [expr {$t < $step ? $before : $after}]
        puts $channel [format " %.10e %.10e" $t [expr {$amplitude * sin(2 * $::model::pi * 2.5e9 * $t)}]]
    }
    close $channel
    return $path
}

# The last window to hold the old level for 100 ps ends 0.3 ns after the step. The window after
# it holds the last 50 ps of the old level near a zero of the carrier, within 0.5 dB.
test settling-step {a step at the change settles when the last window that holds it ends} -body {
    list [format %.3g [expr {[::model::settling_time [carrier_file down 0.1 0.05 2e-9]] * 1e9}]] \
            [format %.3g [expr {[::model::settling_time [carrier_file up 0.05 0.1 2e-9]] * 1e9}]]
} -result {0.3 0.3}

test settling-late {a step 1 ns after the change reads 1 ns more} -body {
    format %.3g [expr {[::model::settling_time [carrier_file late 0.05 0.1 3e-9]] * 1e9}]
} -result 1.3

test settling-small {a step of 0.3 dB is settled from the start} -body {
    format %.3g [expr {[::model::settling_time [carrier_file small 0.1 0.1035 2e-9]] * 1e9}]
} -result 0

test settling-short {a record that ends before 10 ns fails} -body {
    ::model::settling_time [carrier_file short 0.1 0.05 2e-9 8e-9]
} -returnCodes error -match glob -result {*too short for settling*}

test settling-silent {a record with no carrier at the end fails} -body {
    ::model::settling_time [carrier_file silent 0.1 0.0 2e-9]
} -returnCodes error -match glob -result {*no carrier at the end*}

# Command line and ngspice

test run-outside-signoff {the bench outside signoff fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    ::model::run {}
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {SIGNOFF_HEADER is not set*}

test simulate-error {an ngspice error fails the run} -body {
    ::model::simulate $scratch broken "broken deck\nr1 a 0 1k\nq1 a b\n.op\n.end\n"
} -returnCodes error -match glob -result {ngspice *}

test simulate-good {a clean deck returns its output} -body {
    set text [::model::simulate $scratch divider \
            "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"middle \$&v(b)\"\n.endc\n.end\n"]
    regexp -line {^middle (\S+)} $text -> middle
    format %.4f $middle
} -result 0.7500

cleanupTests
