# Verilog-A arm model of sp4t_core: block simulations, fit, and the model against the extraction

package require math::linearalgebra
source [file join [file dirname [file normalize [info script]]] wavedata.tcl]
source [file join [file dirname [file normalize [info script]]] merge_fingers.tcl]

namespace eval ::model {
    variable pi 3.14159265358979323846

    # The substrate branches are fitted at two frequencies, the upper one the row's.
    variable fit_frequencies {2e9 10e9}
    variable roles {ser shi sho}
    variable selections {1 2 3 4}

    # Bands of the long record, in Hz
    variable bands {
        0.1_2ghz 0.1e9 2e9
        2_6ghz 2e9 6e9
        6_12ghz 6e9 12e9
        12_20ghz 12e9 20e9
    }
}

# Extracted netlist

proc ::model::read_core {path {cell sp4t_core}} {
    if {![file readable $path]} {
        error "$path: cannot read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    if {[catch {merge_fingers::statements $text} items]} {
        error "$path: $items"
    }
    set lines {}
    foreach item $items {
        if {[dict get $item kind] eq "statement"} {
            lappend lines [dict get $item text]
        }
    }

    set inside 0
    set found 0
    set core [dict create pins {} devices {} resistors {} capacitors {}]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                if {$found} {
                    error "$path: $cell defined twice"
                }
                set inside 1
                set found 1
                dict set core pins [lrange $words 2 end]
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        element core $path $line $words
    }
    if {!$found} {
        error "$path: no subcircuit $cell"
    }
    if {$inside} {
        error "$path: $cell has no .ends"
    }
    return $core
}

proc ::model::element {coreName path line words} {
    upvar 1 $coreName core
    set name [lindex $words 0]
    switch -glob -nocase -- $name {
        X* {
            set nodes {}
            set parameters {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    lappend parameters $word
                } else {
                    lappend nodes $word
                }
            }
            set kind [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            if {$kind eq "sg13_lv_nmos" && [llength $nodes] == 4} {
                lassign $nodes drain gate source body
                dict lappend core devices [dict create name $name drain $drain gate $gate \
                        source $source body $body parameters $parameters]
            } elseif {$kind eq "rhigh" && [llength $nodes] == 3} {
                lassign $nodes first second body
                dict lappend core resistors [dict create name $name first $first second $second \
                        body $body parameters $parameters]
            } else {
                error "$path: $name: no model for a $kind with [llength $nodes] nodes"
            }
        }
        C* {
            if {[llength $words] != 4} {
                error "$path: garbled capacitor: $line"
            }
            lassign $words name first second value
            dict lappend core capacitors [dict create name $name first $first second $second \
                    value [merge_fingers::number $value]]
        }
        R* {
            # Magic ties each floating piece of wire to ground through 1e15 ohm.
            if {[llength $words] != 4 || "0" ni [lrange $words 1 2]
                    || [merge_fingers::number [lindex $words 3]] < 1e12} {
                error "$path: the model has no place for resistor $line"
            }
        }
        default {
            error "$path: the model has no place for $line"
        }
    }
}

# Arms

# Each device is named by its gate resistor, which leads to one of the core's control pins,
# and must sit where its role puts it.
proc ::model::arms {core} {
    variable roles
    set pins [dict get $core pins]
    foreach pin {com rf1 rf2 rf3 rf4 vss} {
        if {$pin ni $pins} {
            error "the core has no pin $pin"
        }
    }

    set gates {}
    set arms {}
    foreach resistor [dict get $core resistors] {
        set ends [list [dict get $resistor first] [dict get $resistor second]]
        if {[dict get $resistor body] ne "vss"} {
            error "resistor [dict get $resistor name] has its body on [dict get $resistor body]"
        }
        set pin [lsearch -inline -regexp $ends {^g_(ser|shi|sho)[1-4]$}]
        if {$pin ne ""} {
            regexp {^g_(...)(.)$} $pin -> role arm
            set gate [lindex [lsearch -inline -all -exact -not $ends $pin] 0]
            if {[dict exists $gates $gate] || [dict exists $arms $arm $role resistor]} {
                error "gate $gate or control $pin has two resistors"
            }
            dict set gates $gate [list $arm $role]
            dict set arms $arm $role resistor $resistor
            dict set arms $arm $role pin $pin
            dict set arms $arm $role gate $gate
        } elseif {"vss" in $ends} {
            set node [lindex [lsearch -inline -all -exact -not $ends vss] 0]
            if {![regexp {^(com|rf[1-4])$} $node]} {
                error "resistor [dict get $resistor name] from $node to vss is no bias resistor"
            }
            if {[dict exists $arms bias $node]} {
                error "node $node has two bias resistors"
            }
            dict set arms bias $node $resistor
        } else {
            error "resistor [dict get $resistor name] joins [join $ends { and }]"
        }
    }

    foreach device [dict get $core devices] {
        set gate [dict get $device gate]
        if {![dict exists $gates $gate]} {
            error "device [dict get $device name]: its gate $gate has no resistor to a control pin"
        }
        lassign [dict get $gates $gate] arm role
        set terminals [lsort [list [dict get $device drain] [dict get $device source]]]
        set expected [lsort [expr {$role eq "ser" ? [list com rf$arm] : [list rf$arm vss]}]]
        if {$terminals ne $expected || [dict get $device body] ne "vss"} {
            error "device [dict get $device name] ($role of arm $arm) sits on\
                    [join $terminals { and }] with its body on [dict get $device body]"
        }
        if {[dict exists $arms $arm $role device]} {
            error "arm $arm has two $role devices"
        }
        dict set arms $arm $role device $device
    }

    foreach arm {1 2 3 4} {
        foreach role $roles {
            if {![dict exists $arms $arm $role device]} {
                error "arm $arm has no $role device"
            }
        }
    }
    foreach node {com rf1 rf2 rf3 rf4} {
        if {![dict exists $arms bias $node]} {
            error "node $node has no bias resistor"
        }
    }
    return $arms
}

# Wiring capacitance

# A capacitor at a gate or control pin goes into that device's block simulation. One between
# com and a throw is the arm's coupling, one from com or a throw to anything else is that
# node's capacitance to ground, and the rest (between control pins and ground, or floating
# pieces and ground) never reaches the RF path. A floating piece is taken as ground, which
# overstates its coupling by its own capacitance to ground, a few percent of tens of aF here.
proc ::model::wiring {core arms} {
    set owners {}
    foreach arm {1 2 3 4} {
        foreach role {ser shi sho} {
            dict set owners [dict get $arms $arm $role gate] [list $arm $role]
            dict set owners [dict get $arms $arm $role pin] [list $arm $role]
        }
    }
    set wiring [dict create common 0.0 blocks {}]
    foreach arm {1 2 3 4} {
        dict set wiring coupling $arm 0.0
        dict set wiring line $arm 0.0
    }
    foreach capacitor [dict get $core capacitors] {
        set first [dict get $capacitor first]
        set second [dict get $capacitor second]
        set value [dict get $capacitor value]
        if {[dict exists $owners $first] || [dict exists $owners $second]} {
            set owner [expr {[dict exists $owners $first] ? $first : $second}]
            set blocks [dict get $wiring blocks]
            dict lappend blocks [dict get $owners $owner] $capacitor
            dict set wiring blocks $blocks
            continue
        }
        set ports [lmap node [list $first $second] {
            expr {[regexp {^(com|rf[1-4])$} $node] ? $node : [continue]}
        }]
        switch [llength $ports] {
            1 {
                set port [lindex $ports 0]
                if {$port eq "com"} {
                    dict set wiring common [expr {[dict get $wiring common] + $value}]
                } else {
                    set arm [string index $port end]
                    dict set wiring line $arm [expr {[dict get $wiring line $arm] + $value}]
                }
            }
            2 {
                set ports [lsort $ports]
                if {[lindex $ports 0] ne "com"} {
                    error "capacitor [dict get $capacitor name] joins two throws, which the model cannot carry"
                }
                set arm [string index [lindex $ports 1] end]
                dict set wiring coupling $arm [expr {[dict get $wiring coupling $arm] + $value}]
            }
        }
    }
    return $wiring
}

# Block decks

proc ::model::header {title} {
    return [join [list $title \
            ".include $::env(SIGNOFF_HEADER)" \
            ".include $::env(SIGNOFF_NETLIST)" ""] \n]
}

proc ::model::control {} {
    list "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
}

proc ::model::driver_instance {name inputs outputs} {
    return "$name [join $inputs { }] [join $outputs { }] vdd vneg 0 sp4t_driver"
}

# The drivers' negative rail comes from the generator with nbias low, as in the specified mode.
# The first Newton steps of the operating point, with the generator's isolated wells on their
# initial junction voltages, stop Sparse's pivoting at some corners, so every deck with the
# generator solves with KLU.
proc ::model::generator {} {
    join [list "vnbias nbias 0 0" "xoscillator nbias vneg phase phase_b vdd 0 sp4t_bias_osc" \
            "xpump phase phase_b nbias vneg vdd 0 sp4t_bias_pump" ".option klu"] \n
}

proc ::model::driver {prefix level} {
    set outputs {}
    foreach role {ser shi sho} {
        foreach arm {1 2 3 4} {
            lappend outputs ${prefix}g_$role$arm
        }
    }
    set inputs [concat [lrepeat 4 ${prefix}ser_in] [lrepeat 4 ${prefix}shu_in]]
    set lines [list [driver_instance x${prefix}driver $inputs $outputs]]
    lappend lines "v${prefix}ser_in ${prefix}ser_in 0 $level"
    lappend lines "v${prefix}shu_in ${prefix}shu_in 0 $level"
    return [join $lines \n]
}

# One copy of a device with its gate resistor and the capacitors at its gate and control pin.
# Its channel ends are named block_common and block_throw (series) or block_throw (shunts), and
# the control pin is the driver output named by prefix.
proc ::model::block {name arms wiring arm role prefix} {
    set device [dict get $arms $arm $role device]
    set resistor [dict get $arms $arm $role resistor]
    set gate [dict get $arms $arm $role gate]
    set pin [dict get $arms $arm $role pin]
    set map [dict create vss 0 $gate ${name}_gate $pin $prefix$pin rf$arm ${name}_throw]
    if {$role eq "ser"} {
        dict set map com ${name}_common
    }
    set node [list apply {{map node} {
        expr {[dict exists $map $node] ? [dict get $map $node] : 0}
    }} $map]

    set lines {}
    lappend lines "x${name} [{*}$node [dict get $device drain]] ${name}_gate\
            [{*}$node [dict get $device source]] 0 sg13_lv_nmos [join [dict get $device parameters] { }]"
    lappend lines "x${name}_gate_resistor [{*}$node [dict get $resistor first]]\
            [{*}$node [dict get $resistor second]] 0 rhigh [join [dict get $resistor parameters] { }]"
    if {[dict exists $wiring blocks [list $arm $role]]} {
        set count 0
        foreach capacitor [dict get $wiring blocks [list $arm $role]] {
            set first [{*}$node [dict get $capacitor first]]
            set second [{*}$node [dict get $capacitor second]]
            if {$first ne $second} {
                lappend lines "c${name}_[incr count] $first $second [format %.6g [dict get $capacitor value]]"
            }
        }
    }
    return [join $lines \n]
}

# Admittances at the fit frequencies: every device on and off, the series devices driven from
# each end
proc ::model::admittance_deck {arms wiring} {
    variable fit_frequencies
    set lines [list [header "sp4t_core model fit: device admittances at 2 and 10 GHz"]]
    lappend lines "vdd vdd 0 {vdd}" [generator]
    # Each gate has a driver output of its own, as in the core.
    foreach {state level} {on 0 off "{vdd}"} {
        foreach drive {common throw} {
            lappend lines [driver ${state}_${drive}_ $level]
        }
    }
    set sources {}
    foreach state {on off} {
        foreach arm {1 2 3 4} {
            foreach role {ser shi sho} {
                set ends [expr {$role eq "ser" ? {common throw} : {throw}}]
                foreach drive $ends {
                    set name ${state}_$role${arm}_$drive
                    lappend lines "" [block $name $arms $wiring $arm $role ${state}_${drive}_]
                    foreach end $ends {
                        set level [expr {$end eq $drive}]
                        lappend lines "v${name}_$end ${name}_$end 0 dc 0 ac $level"
                        lappend sources v${name}_$end
                    }
                }
            }
        }
    }
    foreach node {com rf1 rf2 rf3 rf4} {
        set resistor [dict get $arms bias $node]
        set ends [lmap end [list [dict get $resistor first] [dict get $resistor second]] {
            expr {$end eq "vss" ? 0 : "bias_$node"}
        }]
        lappend lines "" "xbias_$node [join $ends { }] 0 rhigh [join [dict get $resistor parameters] { }]"
        lappend lines "vbias_$node bias_$node 0 dc 0 ac 1"
        lappend sources vbias_$node
    }

    lappend lines {*}[control]
    foreach frequency $fit_frequencies {
        lappend lines "ac lin 1 $frequency $frequency"
        foreach source $sources {
            lappend lines "let current_real = real(-$source#branch)"
            lappend lines "let current_imaginary = imag(-$source#branch)"
            lappend lines "echo \"current $source $frequency \$&current_real \$&current_imaginary\""
        }
    }
    lappend lines "quit 0" ".endc" ".end" ""
    return [join $lines \n]
}

# Channel conductance against gate voltage of arm 1's series device, and the gate resistors
proc ::model::dc_deck {arms vdd} {
    set device [dict get $arms 1 ser device]
    set lines [list [header "sp4t_core model fit: channel conductance and gate resistance"]]
    lappend lines "xchannel drain gate 0 0 sg13_lv_nmos [join [dict get $device parameters] { }]"
    lappend lines "vdrain drain 0 0.01" "vgate gate 0 0"
    foreach arm {1 2 3 4} {
        set resistor [dict get $arms $arm ser resistor]
        lappend lines "xresistor$arm resistor$arm 0 0 rhigh [join [dict get $resistor parameters] { }]"
        lappend lines "vresistor$arm resistor$arm 0 1"
    }
    lappend lines {*}[control] "dc vgate 0 $vdd 0.01"
    lappend lines "let conductance = -vdrain#branch / 0.01"
    lappend lines "wrdata channel.dat conductance"
    foreach arm {1 2 3 4} {
        lappend lines "let resistance = -1 / vresistor$arm#branch\[0\]"
        lappend lines "echo \"gate_resistance $arm \$&resistance\""
    }
    lappend lines "quit 0" ".endc" ".end" ""
    return [join $lines \n]
}

# Gate step through the driver: every gate turns on at 1 ns and off at 16 ns, with 150 ps edges.
# The channel ends are grounded, where the core has 50 ohm ports and the other devices.
proc ::model::step_deck {arms wiring} {
    set lines [list [header "sp4t_core model fit: gate steps through driver and gate resistor"]]
    lappend lines "vdd vdd 0 {vdd}" [generator]
    set outputs {}
    foreach role {ser shi sho} {
        foreach arm {1 2 3 4} {
            lappend outputs g_$role$arm
        }
    }
    lappend lines [driver_instance xdriver [lrepeat 8 control] $outputs]
    lappend lines "vcontrol control 0 pwl(0 {vdd} 1n {vdd} 1.15n 0 16n 0 16.15n {vdd})"
    set saved {}
    foreach arm {1 2 3 4} {
        foreach role {ser shi sho} {
            lappend lines "" [block $role$arm $arms $wiring $arm $role ""]
            foreach end [expr {$role eq "ser" ? {common throw} : {throw}}] {
                lappend lines "v$role${arm}_$end $role${arm}_$end 0 0"
            }
            lappend saved v(${role}${arm}_gate) v(g_$role$arm)
        }
    }
    lappend saved v(control)
    lappend lines {*}[control] "save [join $saved { }]"
    lappend lines "tran 5p 31n 0 10p"
    lappend lines "wrdata gates.dat [join $saved { }]"
    lappend lines "quit 0" ".endc" ".end" ""
    return [join $lines \n]
}

# Comparison

proc ::model::model_core {parameters vdd} {
    set lines {}
    set pins {com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4\
            g_sho1 g_sho2 g_sho3 g_sho4 vss}
    lappend lines ".subckt sp4t_core_model [join $pins { }]"
    foreach arm {1 2 3 4} {
        lappend lines "narm$arm com rf$arm g_ser$arm g_shi$arm g_sho$arm vss arm${arm}_model"
    }
    lappend lines "ccommon com vss [dict get $parameters common_capacitance]"
    lappend lines "rcommon com vss [expr {1.0 / [dict get $parameters common_bias_conductance]}]"
    foreach arm {1 2 3 4} {
        set card ".model arm${arm}_model sp4t_arm supply_voltage=$vdd"
        foreach name [va_names] {
            append card "\n+ $name=[dict get $parameters arm$arm $name]"
        }
        lappend lines $card
    }
    lappend lines ".ends"
    return [join $lines \n]
}

proc ::model::va_names {} {
    set names {threshold_voltage threshold_slope gate_resistance series_gate_time_constant
        inner_shunt_gate_time_constant output_shunt_gate_time_constant}
    foreach state {on off} {
        foreach quantity {conductance capacitance substrate_capacitance substrate_resistance} {
            lappend names series_common_${state}_$quantity series_throw_${state}_$quantity
        }
    }
    foreach state {on off} {
        foreach quantity {body_common_capacitance body_throw_capacitance body_conductance} {
            lappend names series_${state}_$quantity
        }
    }
    lappend names series_on_resistance series_on_capacitance series_off_conductance series_off_capacitance
    foreach device {inner_shunt output_shunt} {
        lappend names ${device}_on_resistance ${device}_on_capacitance \
                ${device}_on_substrate_capacitance ${device}_on_substrate_resistance \
                ${device}_off_conductance ${device}_off_capacitance \
                ${device}_off_substrate_capacitance ${device}_off_substrate_resistance
    }
    lappend names coupling_capacitance line_capacitance bias_conductance bias_capacitance
    return $names
}

# S-parameters of the four selections with the matching inductor, drivers and ports of the
# sparam bench, as the insertion loss row measures them, and the loss of each at each point
proc ::model::sparam_deck {title core_line extra start stop points} {
    set lines [list [header $title]]
    lappend lines ".include [file normalize cells/sp4t_lmatch.spice]" $extra
    lappend lines "xmatch rfc com sp4t_lmatch"
    lappend lines $core_line
    lappend lines ".include [file normalize benches/sparam_drive.inc]"
    lappend lines {*}[control]
    lappend lines "foreach selection 1 2 3 4"
    lappend lines "  foreach throw 1 2 3 4" "    alterparam selected{\$throw} = 0" "  end"
    lappend lines "  alterparam selected{\$selection} = 1" "  reset"
    lappend lines "  sp lin $points $start $stop"
    lappend lines "  let port = \$selection + 1" "  set selected = \"\$&port\""
    lappend lines "  let loss = -db(s_{\$selected}_1)"
    lappend lines "  wrdata loss_{\$selection}.dat loss"
    lappend lines "  let transfer1 = db(s_2_1)" "  let transfer2 = db(s_3_1)"
    lappend lines "  let transfer3 = db(s_4_1)" "  let transfer4 = db(s_5_1)"
    lappend lines "  wrdata transfer_{\$selection}.dat transfer1 transfer2 transfer3 transfer4"
    lappend lines "end" "quit 0" ".endc" ".end" ""
    return [join $lines \n]
}

# S-parameters of the model core alone, ports at com and at each throw, with each throw
# selected and with every throw off. Each S entry goes out as its real and imaginary part.
proc ::model::passivity_deck {parameters vdd start stop points} {
    variable selections
    set lines [list [header "sp4t_core model bench: passivity of the model"] [model_core $parameters $vdd]]
    set pins "com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4\
            g_sho1 g_sho2 g_sho3 g_sho4 0"
    lappend lines "xcore $pins sp4t_core_model"
    lappend lines ".param selected1=0 selected2=0 selected3=0 selected4=0"
    foreach arm $selections {
        lappend lines "vser$arm g_ser$arm 0 {$vdd*selected$arm}"
        lappend lines "vshi$arm g_shi$arm 0 {$vdd*(1-selected$arm)}"
        lappend lines "vsho$arm g_sho$arm 0 {$vdd*(1-selected$arm)}"
    }
    set port 0
    foreach node {com rf1 rf2 rf3 rf4} {
        incr port
        lappend lines "vp$port $node 0 dc 0 ac [expr {$port == 1}] portnum $port z0 50"
    }
    set vectors {}
    for {set row 1} {$row <= 5} {incr row} {
        for {set column 1} {$column <= 5} {incr column} {
            lappend vectors real(s_${row}_$column) imag(s_${row}_$column)
        }
    }
    lappend lines {*}[control]
    foreach state {0 1 2 3 4} {
        foreach arm $selections {
            lappend lines "alterparam selected$arm = [expr {$arm == $state}]"
        }
        lappend lines "reset" "sp lin $points $start $stop"
        lappend lines "wrdata passivity_$state.dat [join $vectors { }]" "destroy all"
    }
    lappend lines "quit 0" ".endc" ".end" ""
    return [join $lines \n]
}

# Largest singular value of a complex matrix given as rows of {real imaginary} pairs, from the
# real matrix [Re -Im; Im Re], whose singular values are those of the complex one, each twice.
proc ::model::largest_singular_value {matrix} {
    set size [llength $matrix]
    set real {}
    foreach part {0 1} {
        foreach row $matrix {
            if {[llength $row] != $size} {
                error "S-matrix is not square: $size rows, a row of [llength $row]"
            }
            set line {}
            foreach entry $row {
                lassign $entry re im
                lappend line [expr {$part ? $im : $re}]
            }
            foreach entry $row {
                lassign $entry re im
                lappend line [expr {$part ? $re : -$im}]
            }
            lappend real $line
        }
    }
    lassign [math::linearalgebra::determineSVD $real] - values
    tcl::mathfunc::max {*}$values
}

# Largest singular value over every state and frequency, as {value state frequency}
proc ::model::passivity {directory parameters vdd} {
    set worst {-1 none 0}
    simulate $directory passivity [passivity_deck $parameters $vdd 0.1e9 20e9 200]
    foreach state {0 1 2 3 4} {
        set wave [wavedata::read [file join $directory passivity_$state.dat]]
        set frequencies [wavedata::times $wave]
        set columns [lrange [dict get $wave columns] 1 end]
        if {[llength $columns] != 50} {
            error "passivity_$state.dat holds [llength $columns] S columns, not 50"
        }
        for {set point 0} {$point < [llength $frequencies]} {incr point} {
            set matrix {}
            for {set row 0} {$row < 5} {incr row} {
                set line {}
                for {set column 0} {$column < 5} {incr column} {
                    set k [expr {2 * (5 * $row + $column)}]
                    lappend line [list [lindex $columns $k $point] [lindex $columns $k+1 $point]]
                }
                lappend matrix $line
            }
            set value [largest_singular_value $matrix]
            if {$value > [lindex $worst 0]} {
                set worst [list $value $state [lindex $frequencies $point]]
            }
        }
    }
    return $worst
}

# Change of throw from 2 to 1 at 2 ns, all eight driver inputs at once with 150 ps edges, with
# the matching inductor, 50 ohm ports and the 2.5 GHz carrier of the switching bench
proc ::model::settling_deck {title core_line extra} {
    set lines [list [header $title]]
    lappend lines ".include [file normalize cells/sp4t_lmatch.spice]" $extra
    lappend lines "xmatch rfc com sp4t_lmatch" $core_line "lground chip_ground 0 0" "vdd vdd 0 {vdd}" \
            [generator]
    set outputs {}
    foreach role {ser shi sho} {
        foreach arm {1 2 3 4} {
            lappend outputs g_$role$arm
        }
    }
    lappend lines [driver_instance xdriver {ser_b1 ser_b2 ser_b3 ser_b4 shu_b1 shu_b2 shu_b3 shu_b4} $outputs]
    set rise "pwl(0 0 2n 0 2.15n {vdd})"
    set fall "pwl(0 {vdd} 2n {vdd} 2.15n 0)"
    lappend lines "vser1 ser_b1 0 $fall" "vser2 ser_b2 0 $rise" "vser3 ser_b3 0 {vdd}" "vser4 ser_b4 0 {vdd}"
    lappend lines "vshu1 shu_b1 0 $rise" "vshu2 shu_b2 0 $fall" "vshu3 shu_b3 0 0" "vshu4 shu_b4 0 0"
    lappend lines "vsource source 0 dc 0 sin(0 0.2 2.5e9)" "rsource source rfc 50"

    # A driver whose isolated wells carry almost no current, as at the cold corners with a
    # pull-down that cannot reach vneg, leaves the operating point singular without 1 TOhm from
    # every node to ground.
    lappend lines ".option rshunt=1e12"
    foreach throw {1 2 3 4} {
        lappend lines "rload$throw rf$throw 0 50"
    }
    lappend lines {*}[control] "save v(rf1)"
    lappend lines "tran 10p 14n 0 10p" "wrdata settling.dat v(rf1)" "quit 0" ".endc" ".end" ""
    return [join $lines \n]
}

# Time from the change at 2 ns to the end of the last carrier period whose amplitude at rf1 lies
# more than 0.5 dB from its final amplitude, the mean over the last 1.6 ns. The periods start
# every 50 ps, eight sets of back-to-back windows, which sets the resolution.
proc ::model::settling_time {path} {
    set wave [wavedata::read $path]
    set times [wavedata::times $wave]
    set values [wavedata::column $wave v(rf1)]
    set period 0.4e-9
    set last [lindex $times end]
    if {$last < 10e-9} {
        error "$path: too short for settling, it ends at $last s"
    }
    set final [expr {[tcl::mathop::+ {*}[wavedata::amplitudes $times $values 2.5e9 \
            [lmap k {4 3 2 1} {list [expr {$last - $k * $period}] [expr {$last - ($k - 1) * $period}]}]]] / 4.0}]
    if {$final <= 0.0} {
        error "$path: rf1 carries no carrier at the end"
    }
    set settled 2e-9
    foreach offset {0 1 2 3 4 5 6 7} {
        set windows {}
        for {set k 0} {true} {incr k} {
            set start [expr {$offset * 50e-12 + $k * $period}]
            if {$start + $period > $last} {
                break
            }
            lappend windows [list $start [expr {$start + $period}]]
        }
        foreach window $windows amplitude [wavedata::amplitudes $times $values 2.5e9 $windows] {
            if {$amplitude <= 0.0 || abs(20.0 * log10($amplitude / $final)) > 0.5} {
                set settled [expr {max($settled, [lindex $window 1])}]
            }
        }
    }
    expr {$settled - 2e-9}
}

proc ::model::settling {directory parameters vdd} {
    set pins "com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4\
            g_sho1 g_sho2 g_sho3 g_sho4 chip_ground"
    set times {}
    foreach {name title core extra} [list \
            extracted "sp4t_core model bench: settling of the extracted core" "xcore $pins sp4t_core" "" \
            model "sp4t_core model bench: settling of the Verilog-A model" "xcore $pins sp4t_core_model" \
                [model_core $parameters $vdd]] {
        set folder [file join $directory settling $name]
        file mkdir $folder
        simulate $folder settling [settling_deck $title $core $extra]
        dict set times $name [settling_time [file join $folder settling.dat]]
    }
    return $times
}

# Running ngspice

proc ::model::simulate {directory name deck} {
    set path [file join $directory $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set log [file join $directory $name.log]
    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $path ($message), see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "ngspice reported \"[string trim $line]\" on $path, see $log"
        }
    }
    return $text
}

# Reading results

# Currents as source -> frequency -> {real imaginary}
proc ::model::currents {text sources frequencies} {
    set currents {}
    foreach line [split $text \n] {
        if {![string match "current *" $line]} {
            continue
        }
        if {![regexp {^current (\S+) (\S+) (\S+) (\S+)\s*$} $line -> source frequency real imaginary]} {
            error "garbled current line: \"$line\""
        }
        if {![string is double -strict $real] || ![string is double -strict $imaginary]
                || ![wavedata::finite $real] || ![wavedata::finite $imaginary]} {
            error "current of $source is not a number: \"$real $imaginary\""
        }
        dict set currents $source $frequency [list $real $imaginary]
    }
    foreach source $sources {
        foreach frequency $frequencies {
            if {![dict exists $currents $source $frequency]} {
                error "no current of $source at $frequency Hz in the simulation's output"
            }
        }
    }
    return $currents
}

# Network algebra

# Pi network of a two-port from its admittance matrix, each element as {real imaginary}:
# the element between the ports, then those from port 1 and port 2 to ground. Y12 and Y21
# are averaged, and a two-port that differs from its reverse by more than 1% is no passive
# device.
proc ::model::pi_network {y11 y12 y21 y22} {
    lassign $y12 r12 i12
    lassign $y21 r21 i21
    set size [expr {hypot($r12, $i12) + hypot($r21, $i21)}]
    if {$size == 0.0 || hypot($r12 - $r21, $i12 - $i21) > 0.01 * $size} {
        error "Y12 ($r12, $i12) and Y21 ($r21, $i21) differ"
    }
    set through [list [expr {-($r12 + $r21) / 2.0}] [expr {-($i12 + $i21) / 2.0}]]
    set first [list [expr {[lindex $y11 0] - [lindex $through 0]}] [expr {[lindex $y11 1] - [lindex $through 1]}]]
    set second [list [expr {[lindex $y22 0] - [lindex $through 0]}] [expr {[lindex $y22 1] - [lindex $through 1]}]]
    return [list $through $first $second]
}

# Conductance and capacitance of an admittance at a frequency
proc ::model::parts {admittance frequency} {
    variable pi
    lassign $admittance real imaginary
    list $real [expr {$imaginary / (2.0 * $pi * $frequency)}]
}

# An element's admittance at two frequencies as a conductance and a capacitance in parallel
# with a substrate branch, a capacitance behind a resistance:
#   Y = G + jwC + jwCs / (1 + jwRsCs)
# The branch's time constant comes from the drop in capacitance against the rise in
# conductance, and the fit matches both admittances exactly. Returns {G C Cs Rs}, or nothing
# where no branch fits.
proc ::model::substrate_fit {low high low_frequency high_frequency} {
    variable pi
    lassign [parts $low $low_frequency] low_conductance low_capacitance
    lassign [parts $high $high_frequency] high_conductance high_capacitance
    set rise [expr {$high_conductance - $low_conductance}]
    set drop [expr {$low_capacitance - $high_capacitance}]
    if {$rise == 0.0 || $drop / $rise <= 0.0} {
        return {}
    }
    set tau [expr {$drop / $rise}]
    set low_omega [expr {2.0 * $pi * $low_frequency}]
    set high_omega [expr {2.0 * $pi * $high_frequency}]
    set low_share [expr {1.0 / (1.0 + ($low_omega * $tau) ** 2)}]
    set high_share [expr {1.0 / (1.0 + ($high_omega * $tau) ** 2)}]
    set branch_capacitance [expr {$drop / ($low_share - $high_share)}]
    set conductance [expr {$high_conductance
            - $branch_capacitance * $tau * $high_omega ** 2 * $high_share}]
    set capacitance [expr {$high_capacitance - $branch_capacitance * $high_share}]
    list $conductance $capacitance $branch_capacitance [expr {$tau / $branch_capacitance}]
}

# Every element must be non-negative, so that the model is passive whatever the fit gives.
# Where the exact fit needs a negative element (the series device's through element carries
# the pi image of the body resistance that its junctions share), the element is taken at the
# row's frequency alone, as a conductance and a capacitance with no branch, and a negative
# conductance there becomes zero. A negative capacitance at the row's frequency stops the fit.
proc ::model::element_fit {low high low_frequency high_frequency what} {
    set fitted [substrate_fit $low $high $low_frequency $high_frequency]
    if {[llength $fitted] == 4 && [tcl::mathfunc::min {*}$fitted] >= 0.0} {
        return [list {*}$fitted 0]
    }
    lassign [parts $high $high_frequency] conductance capacitance
    if {$capacitance < 0.0} {
        error "$what has a capacitance of $capacitance F at $high_frequency Hz"
    }
    list [expr {max($conductance, 0.0)}] $capacitance 0.0 0.0 1
}

# Admittance of a capacitance behind a resistance, jwC / (1 + jw tau), as {real imaginary}
proc ::model::branch {capacitance tau frequency} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set denominator [expr {1.0 + ($omega * $tau) ** 2}]
    list [expr {$omega ** 2 * $capacitance * $tau / $denominator}] [expr {$omega * $capacitance / $denominator}]
}

proc ::model::subtract {admittance other} {
    lmap x $admittance y $other {expr {$x - $y}}
}

# The series device's pi network holds the body that its two junctions share, a T of a
# capacitance from each end to the body and a conductance from the body to ground. The T's pi
# image puts a branch of negative capacitance c with the T's time constant into the through
# element, and branches of a and b with the same time constant at the ends, where
# c = ab / (a + b). The through element's exact fit gives c and the time constant, a and b are
# split as the ends' own branches, and the images are taken out of all three elements, so that
# the three fit with non-negative values. A negative conductance left in the through element
# goes into both ends, which keeps each end's input admittance. Returns the elements left and
# the T as {common_capacitance throw_capacitance conductance}, a T of nothing where the through
# element shows no such branch.
proc ::model::body_split {elements low_frequency high_frequency} {
    set frequencies [list $low_frequency $high_frequency]
    set body {0.0 0.0 1.0}
    set through [substrate_fit {*}[dict get $elements series] {*}$frequencies]
    if {[llength $through] == 4} {
        lassign $through - capacitance branch_capacitance branch_resistance
        if {$branch_capacitance < 0.0 && $branch_resistance < 0.0 && $capacitance + $branch_capacitance >= 0.0} {
            set c [expr {-$branch_capacitance}]
            set tau [expr {$branch_capacitance * $branch_resistance}]
            set ratio 1.0
            set common [substrate_fit {*}[dict get $elements series_common] {*}$frequencies]
            set throw [substrate_fit {*}[dict get $elements series_throw] {*}$frequencies]
            if {[llength $common] == 4 && [llength $throw] == 4 && [lindex $common 2] > 0.0
                    && [lindex $throw 2] > 0.0} {
                set ratio [expr {[lindex $common 2] / [lindex $throw 2]}]
            }
            set a [expr {$c * ($ratio + 1.0)}]
            set b [expr {$a / $ratio}]
            set body [list $a $b [expr {($a + $b) / $tau}]]
            foreach element {series series_common series_throw} size [list $c $a $b] {
                set left {}
                foreach admittance [dict get $elements $element] f $frequencies {
                    set image [branch $size $tau $f]
                    if {$element eq "series"} {
                        # jwc - jwc / (1 + jw tau)
                        set image [list [expr {-[lindex $image 0]}] \
                                [expr {2.0 * $::model::pi * $f * $c - [lindex $image 1]}]]
                    }
                    lappend left [subtract $admittance $image]
                }
                dict set elements $element $left
            }
        }
    }
    set conductance [lindex [dict get $elements series] end 0]
    if {$conductance < 0.0} {
        foreach element {series series_common series_throw} sign {-1.0 1.0 1.0} {
            dict set elements $element [lmap admittance [dict get $elements $element] {
                list [expr {[lindex $admittance 0] + $sign * $conductance}] [lindex $admittance 1]
            }]
        }
    }
    list $elements $body
}

proc ::model::on_resistance {conductance what} {
    if {$conductance <= 0.0} {
        error "$what has an on conductance of $conductance S"
    }
    expr {1.0 / $conductance}
}

# Threshold from a conductance sweep: the gate voltage at which the tangent at the steepest
# point reaches zero, and the slope below threshold in volts per e-fold, taken between 200 and
# 100 mV under the threshold.
proc ::model::threshold {volts conductances} {
    if {[llength $volts] < 10 || [llength $volts] != [llength $conductances]} {
        error "conductance sweep has [llength $volts] gate voltages and [llength $conductances] conductances"
    }
    for {set k 1} {$k < [llength $volts]} {incr k} {
        if {[lindex $volts $k] <= [lindex $volts $k-1]} {
            error "gate voltages of the sweep do not rise"
        }
    }
    set steepest -1
    set best 0.0
    for {set k 1} {$k < [llength $volts] - 1} {incr k} {
        set slope [expr {([lindex $conductances $k+1] - [lindex $conductances $k-1])
                / ([lindex $volts $k+1] - [lindex $volts $k-1])}]
        if {$slope > $best} {
            set best $slope
            set steepest $k
        }
    }
    if {$steepest < 0} {
        error "conductance never rises with gate voltage"
    }
    set threshold [expr {[lindex $volts $steepest] - [lindex $conductances $steepest] / $best}]
    set low [interpolate $volts $conductances [expr {$threshold - 0.2}]]
    set high [interpolate $volts $conductances [expr {$threshold - 0.1}]]
    if {$low <= 0.0 || $high <= $low} {
        error "no subthreshold rise below $threshold V"
    }
    list $threshold [expr {0.1 / log($high / $low)}]
}

proc ::model::interpolate {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside the sweep from [lindex $xs 0] to [lindex $xs end]"
    }
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set x1 [lindex $xs $k]
        if {$x1 >= $x} {
            set x0 [lindex $xs $k-1]
            set y0 [lindex $ys $k-1]
            set y1 [lindex $ys $k]
            return [expr {$x1 == $x0 ? $y1 : $y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# Time constant of one edge from from to to, as the RC that the gate's own control pin drives:
# the area between the pin's and the gate's waveforms over the gate's swing. That is the first
# moment of the gate's response, so an RC of this time constant driven by the same driver output
# keeps the gate's mean delay, whatever the edge of the driver itself. A gate that does not move
# has no time constant, and gives an empty result.
proc ::model::gate_time_constant {times pin gate from to} {
    if {[llength $times] != [llength $pin] || [llength $times] != [llength $gate]} {
        error "the pin and the gate have [llength $pin] and [llength $gate] samples for [llength $times] times"
    }
    if {[lindex $times end] < $to} {
        error "no samples from $from to $to s"
    }
    set area 0.0
    set start ""
    set previous_time ""
    foreach t $times p $pin g $gate {
        if {$t < $from || $t > $to} {
            continue
        }
        if {$start eq ""} {
            set start $g
        } else {
            set area [expr {$area + 0.5 * ($t - $previous_time) * ($p - $g + $previous_difference)}]
        }
        set previous_time $t
        set previous_difference [expr {$p - $g}]
        set end $g
    }
    if {$start eq "" || $previous_time <= $from} {
        error "no samples from $from to $to s"
    }
    set swing [expr {$end - $start}]
    if {abs($swing) < 0.05} {
        return ""
    }
    set tau [expr {$area / $swing}]
    if {$tau <= 0.0} {
        error "the gate leads its pin from $from to $to s"
    }
    return $tau
}

# Worst of each selection's difference in loss, as {selection error}
proc ::model::worst_error {extracted model} {
    if {![dict size $extracted] || [lsort [dict keys $extracted]] ne [lsort [dict keys $model]]} {
        error "the model and the extraction have different selections"
    }
    set worst ""
    dict for {selection loss} $extracted {
        set error [expr {abs([dict get $model $selection] - $loss)}]
        if {$worst eq "" || $error > [lindex $worst 1]} {
            set worst [list $selection $error]
        }
    }
    return $worst
}

# Loss of one selection from its wrdata file, as {frequencies losses}
proc ::model::loss_curve {path} {
    set wave [wavedata::read $path]
    list [wavedata::times $wave] [lindex [dict get $wave columns] 1]
}

# Isolation of one selection from its transfer file: the largest transfer to an unselected
# throw, as {frequencies isolations}
proc ::model::isolation_curve {path selection} {
    set wave [wavedata::read $path]
    set others {}
    foreach throw {1 2 3 4} {
        if {$throw != $selection} {
            lappend others [wavedata::column $wave transfer$throw]
        }
    }
    set isolations {}
    foreach first [lindex $others 0] second [lindex $others 1] third [lindex $others 2] {
        lappend isolations [expr {-max($first, $second, $third)}]
    }
    list [wavedata::times $wave] $isolations
}

# Fit

proc ::model::fit {directory core vdd} {
    variable fit_frequencies
    set arms [arms $core]
    set wiring [wiring $core $arms]
    set parameters [dict create]

    # admittances
    set sources {}
    foreach state {on off} {
        foreach arm {1 2 3 4} {
            foreach drive {common throw} {
                foreach end {common throw} {
                    lappend sources v${state}_ser${arm}_${drive}_$end
                }
            }
            foreach role {shi sho} {
                lappend sources v${state}_$role${arm}_throw_throw
            }
        }
    }
    foreach node {com rf1 rf2 rf3 rf4} {
        lappend sources vbias_$node
    }
    set currents [currents [simulate $directory admittance [admittance_deck $arms $wiring]] \
            $sources $fit_frequencies]
    lassign $fit_frequencies low_frequency high_frequency

    foreach arm {1 2 3 4} {
        foreach state {on off} {
            # each element's admittance at the two frequencies
            set elements {}
            foreach f $fit_frequencies {
                set prefix v${state}_ser$arm
                set matrix [lmap ends {common_common throw_common common_throw throw_throw} {
                    dict get $currents ${prefix}_$ends $f
                }]
                lassign [pi_network {*}$matrix] through common throw
                dict lappend elements series $through
                dict lappend elements series_common $common
                dict lappend elements series_throw $throw
                dict lappend elements inner_shunt [dict get $currents v${state}_shi${arm}_throw_throw $f]
                dict lappend elements output_shunt [dict get $currents v${state}_sho${arm}_throw_throw $f]
            }

            lassign [body_split $elements $low_frequency $high_frequency] elements body
            foreach quantity {body_common_capacitance body_throw_capacitance body_conductance} value $body {
                dict set parameters arm$arm series_${state}_$quantity $value
            }

            dict for {element admittances} $elements {
                set what "[string map {_ " "} $element] of arm $arm, $state"
                set name ${element}_$state
                if {$element eq "series"} {
                    # what is left of the through element is a conductance and a capacitance
                    lassign [parts [lindex $admittances end] $high_frequency] conductance capacitance
                    if {$capacitance < 0.0} {
                        error "$what has a capacitance of $capacitance F beside its body"
                    }
                } else {
                    lassign [element_fit {*}$admittances $low_frequency $high_frequency $what] \
                            conductance capacitance branch_capacitance branch_resistance bounded
                    if {$bounded} {
                        puts "bounded: $what, without its substrate branch"
                    }
                    dict set parameters arm$arm ${name}_substrate_capacitance $branch_capacitance
                    dict set parameters arm$arm ${name}_substrate_resistance $branch_resistance
                }
                if {$state eq "on" && $element in {series inner_shunt output_shunt}} {
                    dict set parameters arm$arm ${name}_resistance [on_resistance $conductance $what]
                } else {
                    dict set parameters arm$arm ${name}_conductance $conductance
                }
                dict set parameters arm$arm ${name}_capacitance $capacitance
            }
        }

        # The bias resistors have no substrate branch and are taken at 10 GHz.
        lassign [parts [dict get $currents vbias_rf$arm $high_frequency] $high_frequency] conductance capacitance
        dict set parameters arm$arm bias_conductance $conductance
        dict set parameters arm$arm bias_capacitance $capacitance
        dict set parameters arm$arm coupling_capacitance [dict get $wiring coupling $arm]
        dict set parameters arm$arm line_capacitance [dict get $wiring line $arm]
    }
    lassign [parts [dict get $currents vbias_com $high_frequency] $high_frequency] conductance capacitance
    if {$conductance <= 0.0} {
        error "the common bias resistor has a conductance of $conductance S"
    }
    dict set parameters common_bias_conductance $conductance
    dict set parameters common_capacitance [expr {$capacitance + [dict get $wiring common]}]

    # threshold and gate resistance
    set text [simulate $directory channel [dc_deck $arms $vdd]]
    set sweep [wavedata::read [file join $directory channel.dat]]
    lassign [threshold [wavedata::times $sweep] [lindex [dict get $sweep columns] 1]] threshold slope
    foreach arm {1 2 3 4} {
        if {![regexp -line "^gate_resistance $arm (\\S+)\\s*\$" $text -> resistance]
                || ![string is double -strict $resistance] || $resistance <= 0.0} {
            error "no gate resistance of arm $arm in the simulation's output"
        }
        dict set parameters arm$arm gate_resistance $resistance
        dict set parameters arm$arm threshold_voltage $threshold
        dict set parameters arm$arm threshold_slope $slope
    }

    # gate time constants, the mean of the turn-on and turn-off edges, and the levels that each
    # gate settles at against the rails
    simulate $directory steps [step_deck $arms $wiring]
    set wave [wavedata::read [file join $directory gates.dat]]
    set times [wavedata::times $wave]
    set level_error 0.0
    set stuck {}
    set slowest 0.0
    set input [lmap value [wavedata::column $wave v(control)] {expr {$vdd - $value}}]
    foreach arm {1 2 3 4} {
        foreach {role device} {ser series shi inner_shunt sho output_shunt} {
            set gate [wavedata::column $wave v(${role}${arm}_gate)]
            set pin [wavedata::column $wave v(g_$role$arm)]
            set edges {}
            foreach {from to} {0.9e-9 15.9e-9 15.9e-9 31e-9} {
                lappend edges {*}[gate_time_constant $times $pin $gate $from $to]
            }
            if {[llength $edges]} {
                set tau [expr {[tcl::mathop::+ {*}$edges] / [llength $edges]}]
                dict set parameters arm$arm ${device}_gate_time_constant $tau
                set slowest [expr {max($slowest, $tau)}]
            } else {
                lappend stuck $arm $device
            }
            # from the control input, driver included
            set delays {}
            foreach {from to} {0.9e-9 15.9e-9 15.9e-9 31e-9} {
                lappend delays {*}[gate_time_constant $times $input $gate $from $to]
            }
            dict set parameters arm$arm ${device}_gate_delay [expr {[llength $delays]
                    ? [tcl::mathop::+ {*}$delays] / [llength $delays] : 0.0}]
            set on [interpolate $times $gate 15.9e-9]
            set off [interpolate $times $gate 31e-9]
            set level_error [expr {max($level_error, abs($on - $vdd), abs($off))}]
        }
    }

    # A gate that never moves is a disagreement with the model, which the level figure carries,
    # and it gets the slowest gate's time constant so that the comparisons still run.
    foreach {arm device} $stuck {
        puts "no edge: the $device gate of arm $arm, given the slowest gate's time constant"
        if {$slowest <= 0.0} {
            error "no gate moves in the gate steps"
        }
        dict set parameters arm$arm ${device}_gate_time_constant $slowest
    }
    dict set parameters gate_level_error $level_error
    return $parameters
}

# Loss and isolation of both cores at each selection, as core -> loss or isolation ->
# selection -> {frequencies values}
proc ::model::compare {directory tag parameters vdd start stop points} {
    set pins "com rf1 rf2 rf3 rf4 g_ser1 g_ser2 g_ser3 g_ser4 g_shi1 g_shi2 g_shi3 g_shi4\
            g_sho1 g_sho2 g_sho3 g_sho4 chip_ground"
    set ground "lground chip_ground 0 0"
    set results {}
    foreach {name title core extra} [list \
            extracted "sp4t_core model bench: extracted core" "xcore $pins sp4t_core\n$ground" "" \
            model "sp4t_core model bench: Verilog-A model" "xcore $pins sp4t_core_model\n$ground" \
                [model_core $parameters $vdd]] {
        set folder [file join $directory $tag $name]
        file mkdir $folder
        simulate $folder sparam [sparam_deck $title $core $extra $start $stop $points]
        foreach selection {1 2 3 4} {
            dict set results $name loss $selection [loss_curve [file join $folder loss_$selection.dat]]
            dict set results $name isolation $selection \
                    [isolation_curve [file join $folder transfer_$selection.dat] $selection]
        }
    }
    return $results
}

proc ::model::at_frequency {curve frequency} {
    lassign $curve frequencies losses
    interpolate $frequencies $losses $frequency
}

# Figures

proc ::model::unit_figures {parameters} {
    set scales {
        _resistance {_ohm 1.0} _conductance {_us 1e6} _capacitance {_ff 1e15}
        _time_constant {_ns 1e9} _voltage {_v 1.0} _slope {_mv 1e3}
    }
    set figures {}
    foreach arm {1 2 3 4} {
        foreach name [va_names] {
            set value [dict get $parameters arm$arm $name]
            foreach {ending unit} $scales {
                if {[string match *$ending $name]} {
                    lassign $unit suffix scale
                    if {$name eq "gate_resistance"} {
                        lassign {_kohm 1e-3} suffix scale
                    }
                    lappend figures arm${arm}_$name$suffix [format %.5g [expr {$value * $scale}]]
                    break
                }
            }
        }
    }
    lappend figures common_capacitance_ff [format %.5g [expr {[dict get $parameters common_capacitance] * 1e15}]]
    lappend figures common_bias_resistance_kohm \
            [format %.5g [expr {1e-3 / [dict get $parameters common_bias_conductance]}]]

    # The sequencer's logic bench reads these two, the slowest gate of each kind seen from its
    # control input. Its switch model has no driver, so they carry the driver's delay as well.
    set series {}
    set shunt {}
    foreach arm {1 2 3 4} {
        lappend series [dict get $parameters arm$arm series_gate_delay]
        lappend shunt [dict get $parameters arm$arm inner_shunt_gate_delay] \
                [dict get $parameters arm$arm output_shunt_gate_delay]
    }
    lappend figures series_gate_time_constant_ns \
            [format %.5g [expr {[tcl::mathfunc::max {*}$series] * 1e9}]]
    lappend figures shunt_gate_time_constant_ns \
            [format %.5g [expr {[tcl::mathfunc::max {*}$shunt] * 1e9}]]
    return $figures
}

# Command line

proc ::model::run {arguments} {
    variable bands
    set options [wavedata::options $arguments {-record 0}]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set: run this through signoff"
        }
    }
    set vdd [merge_fingers::number $::env(SIGNOFF_VDD)]
    set directory $::env(SIGNOFF_DIR)

    set parameters [fit $directory [read_core $::env(SIGNOFF_NETLIST)] $vdd]
    wavedata::figures [unit_figures $parameters]
    puts "gate_level_error_mv = [format %.4g [expr {[dict get $parameters gate_level_error] * 1e3}]]"

    if {[dict get $options -record]} {
        set results [compare $directory record $parameters $vdd 0.1e9 20e9 200]
        foreach {band low high} $bands {
            set worst 0.0
            foreach selection {1 2 3 4} {
                lassign [dict get $results extracted loss $selection] frequencies extracted
                lassign [dict get $results model loss $selection] - model
                foreach f $frequencies e $extracted m $model {
                    if {$f >= $low && $f <= $high} {
                        set worst [expr {max($worst, abs($m - $e))}]
                    }
                }
            }
            puts "record_loss_error_${band}_db = [format %.4g $worst]"
        }
    }

    # The insertion loss row reads its loss at 10 GHz from 45 points from 1 to 12 GHz, which
    # fall on 2 and 6 GHz too.
    set results [compare $directory row $parameters $vdd 1e9 12e9 45]
    foreach {quantity frequency_ghz name} {
        loss 10 insertion_loss_error_db
        loss 2 loss_error_2ghz_db
        loss 6 loss_error_6ghz_db
        isolation 2 isolation_error_2ghz_db
        isolation 6 isolation_error_6ghz_db
        isolation 10 isolation_error_10ghz_db
    } {
        set extracted {}
        set model {}
        foreach selection {1 2 3 4} {
            foreach core {extracted model} {
                dict set $core $selection [at_frequency [dict get $results $core $quantity $selection] \
                        [expr {$frequency_ghz * 1e9}]]
            }
            puts "selection $selection, $quantity at $frequency_ghz GHz:\
                    [format %.4f [dict get $extracted $selection]] dB extracted,\
                    [format %.4f [dict get $model $selection]] dB model"
        }
        lassign [worst_error $extracted $model] selection error
        puts "$name = [format %.4g $error]"
    }

    set times [settling $directory $parameters $vdd]
    puts "settling_extracted_ns = [format %.4g [expr {[dict get $times extracted] * 1e9}]]"
    puts "settling_model_ns = [format %.4g [expr {[dict get $times model] * 1e9}]]"
    puts "settling_error_ns = [format %.4g [expr {abs([dict get $times model] - [dict get $times extracted]) * 1e9}]]"

    lassign [passivity $directory $parameters $vdd] value state frequency
    puts "largest singular value of S with [expr {$state ? "throw $state selected" : "every throw off"}]\
            at [format %.4g [expr {$frequency / 1e9}]] GHz"
    puts "max_singular_value = [format %.6f $value]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    wavedata::main {::model::run $argv}
}
