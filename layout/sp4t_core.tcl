# sp4t_core layout: four switch arms around the common node, drawn with the kit's generators

set gds_out build/gds/sp4t_core.gds
file mkdir [file dirname $gds_out]
load sp4t_core
units microns
snap internal

# Frames: every arm is drawn in its own frame, pointing -y from the common node,
# then mapped to the core by one of four orientations (Magic names).
array set orient_matrix {
    0   {1 0 0 1}
    h   {-1 0 0 1}
    90v {0 1 1 0}
    270 {0 -1 1 0}
}

proc frame {x y orientation} {
    set ::frame [list {*}$::orient_matrix($orientation) $x $y $orientation]
}

proc map {x y} {
    lassign $::frame a b c d ox oy
    return [list [expr {$a * $x + $b * $y + $ox}] [expr {$c * $x + $d * $y + $oy}]]
}

proc um {value} {
    return [format %.3fum $value]
}

proc area {x1 y1 x2 y2} {
    lassign [map $x1 $y1] ax ay
    lassign [map $x2 $y2] bx by
    box values [um [expr {min($ax, $bx)}]] [um [expr {min($ay, $by)}]] \
        [um [expr {max($ax, $bx)}]] [um [expr {max($ay, $by)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    erase $layer
}

# Via stack from metal bottom to metal top over one rectangle. Cut areas are pulled in
# far enough for every enclosure rule, so the rectangle must be at least 2 um for TopVia2.
proc stack {x1 y1 x2 y2 bottom top} {
    set inset {0 0.06 0.06 0.06 0.06 0.35 0.05}
    for {set level $bottom} {$level <= $top} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $bottom} {$level < $top} {incr level} {
        set s [lindex $inset $level]
        rect via$level [expr {$x1 + $s}] [expr {$y1 + $s}] [expr {$x2 - $s}] [expr {$y2 - $s}]
    }
}

proc place {cell x y} {
    lassign [map $x $y] gx gy
    box values 0 0 0 0
    return [getcell $cell [lindex $::frame 6] child 0 0 parent [um $gx] [um $gy]]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Via1 covers only the drain half of each drain strip and the source half of each
# source strip: with full strips the metal2 beside metal1 doubled the drain to source
# wiring capacitance (2.5 against 1.4 fF a finger), which an off series device adds
# to its coupling and an off arm to the common node.
proc nmos_cell {width} {
    return [magic::gencell_makecell sg13g2::sg13_lv_rfnmos w $width l 0.13 nf 8 m 1 \
        viadrn -45 viasrc +45]
}

proc rhigh_cell {length} {
    return [magic::gencell_makecell sg13g2::rhigh w 0.5 l $length bar 0 guard 0]
}

# device cells
set cell(ser) [nmos_cell 8.75]
set cell(shunt72) [nmos_cell 9]
set cell(shunt80) [nmos_cell 10]
set cell(gate_res) [rhigh_cell 2.06]
set cell(bias_res) [rhigh_cell 6.4]

# Floorplan numbers (um)
set line_half 4.0
set gap 5.0
set bus_height 2.6
set bus_gap 0.4
set bus_half 3.0
set wall_west {-13.0 -9.5}
set wall_east {15.0 18.5}
set wall_start -6.0
set body_line 6.0
set plane_band 16.0
set gate_column(ser) 13.5
set gate_column(shi) 12.0
set gate_column(sho) 10.5
set gate_res_x 5.0
set bias_res_x -7.0

# Substrate tie ring around a rectangle, on its outside
proc tie_ring {x1 y1 x2 y2} {
    set w 0.44
    set xa [expr {$x1 - $w}]
    set ya [expr {$y1 - $w}]
    set xb [expr {$x2 + $w}]
    set yb [expr {$y2 + $w}]
    foreach {a b c d} [list $xa $ya $xb $y1  $xa $y2 $xb $yb  $xa $ya $x1 $yb  $x2 $ya $xb $yb] {
        rect psd $a $b $c $d
        rect m1 [expr {$a + 0.02}] [expr {$b + 0.02}] [expr {$c - 0.02}] [expr {$d - 0.02}]
        rect psc [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
}

# rhigh resistor at (x, y) with its own tie ring, returns the two terminal heights
proc resistor {kind x y} {
    set length [expr {$kind eq "gate_res" ? 2.06 : 6.4}]
    place $::cell($kind) $x $y
    set half [expr {$length / 2.0}]
    tie_ring [expr {$x - 0.93}] [expr {$y - $half - 1.11}] [expr {$x + 0.93}] [expr {$y + $half + 1.11}]
    set terminal [expr {$half + 0.24}]
    return [list [expr {$y + $terminal}] [expr {$y - $terminal}]]
}

# Eight-finger device centred at (0, y): drains joined on metal3 above the device,
# sources below, gate brought out east on metal2. Returns the bus and gate heights.
proc device {kind width y} {
    place $::cell($kind) 0 $y
    set strip [expr {$width / 2.0 - 0.235}]
    set ring [expr {$width / 2.0 + 0.74}]
    set top_bus [expr {$y + $ring + $::bus_gap}]
    set bottom_bus [expr {$y - $ring - $::bus_gap}]
    for {set i 0} {$i <= 8} {incr i} {
        set x [expr {($i - 4) * 0.51}]
        if {$i % 2 == 0} {
            rect via2 [expr {$x - 0.1}] [expr {$y + 0.6}] [expr {$x + 0.1}] [expr {$y + $strip - 0.045}]
            rect m3 [expr {$x - 0.1}] [expr {$y + 0.555}] [expr {$x + 0.1}] $top_bus
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$y - $strip + 0.045}] [expr {$x + 0.1}] [expr {$y - 0.6}]
            rect m3 [expr {$x - 0.1}] $bottom_bus [expr {$x + 0.1}] [expr {$y - 0.555}]
        }
    }
    rect m3 -$::bus_half [expr {$top_bus}] $::bus_half [expr {$top_bus + $::bus_height}]
    rect m3 -$::bus_half [expr {$bottom_bus - $::bus_height}] $::bus_half $bottom_bus

    # gate exit under the east side of the guard ring
    set gate [expr {$y - $width / 2.0 - 0.22}]
    rect m2 1.9 [expr {$gate - 0.1}] 3.4 [expr {$gate + 0.1}]

    # guard ring to the west wall
    set ring_metal [expr {$y - $width / 2.0 - 0.59}]
    rect m1 [lindex $::wall_west 1] [expr {$ring_metal - 0.08}] -2.73 [expr {$ring_metal + 0.08}]
    rect m1 [lindex $::wall_west 1] [expr {$ring_metal - 0.15}] -3.3 [expr {$ring_metal + 0.15}]

    return [list [expr {$top_bus + $::bus_height}] $top_bus $bottom_bus [expr {$bottom_bus - $::bus_height}] $gate]
}

# Gate resistor beside a device, its gate wire out to the arm's end on metal2
proc gate_feed {role gate arm_end} {
    set res_y [expr {$gate + 1.27}]
    lassign [resistor gate_res $::gate_res_x $res_y] outer inner
    rect m2 3.2 [expr {$gate - 0.15}] [expr {$::gate_res_x + 0.18}] [expr {$gate + 0.15}]
    set column $::gate_column($role)
    rect m2 [expr {$::gate_res_x - 0.18}] [expr {$outer - 0.185}] [expr {$column + 0.25}] [expr {$outer + 0.185}]
    rect m2 [expr {$column - 0.25}] $arm_end [expr {$column + 0.25}] [expr {$outer + 0.185}]
    # tie ring to the east wall, under the gate wires
    rect m1 [expr {$::gate_res_x + 1.2}] [expr {$res_y - 0.15}] [lindex $::wall_east 0] [expr {$res_y + 0.15}]
}

# Heights along an arm, from the common node (0) down to the throw edge
proc arm_heights {output_width} {
    set ser_ring [expr {8.75 / 2.0 + 0.74}]
    set shi_ring [expr {9.0 / 2.0 + 0.74}]
    set sho_ring [expr {$output_width / 2.0 + 0.74}]
    set h(ser) [expr {-0.5 - $::bus_height - $::bus_gap - $ser_ring}]
    set h(shi) [expr {$h(ser) - $ser_ring - 2 * $::bus_gap - $::bus_height - $shi_ring}]
    set sho_top [expr {$h(shi) - $shi_ring - $::bus_gap - $::bus_height - $::body_line}]
    set h(sho) [expr {$sho_top - $::bus_height - $::bus_gap - $sho_ring}]
    set h(end) [expr {$h(sho) - $sho_ring - $::bus_gap - $::bus_height - 3.0}]
    return [array get h]
}

# One arm in its own frame: series device, inner shunt right at its source, arm line,
# output shunt at the throw edge, gate resistors and the throw's bias resistor
proc arm {output_width} {
    global line_half bus_half
    array set h [arm_heights $output_width]
    set output_kind [expr {$output_width == 10 ? "shunt80" : "shunt72"}]

    lassign [device ser 8.75 $h(ser)] drain_top drain_bottom source_top source_bottom ser_gate
    lassign [device shunt72 9.0 $h(shi)] - - shi_source_top shi_source_bottom shi_gate
    lassign [device $output_kind $output_width $h(sho)] sho_drain_top sho_drain_bottom sho_source_top sho_source_bottom sho_gate

    # node stub and arm line on TopMetal2
    stack -$bus_half $drain_bottom $bus_half $drain_top 3 7
    rect m7 -$line_half $drain_bottom $line_half 0
    stack -$bus_half $source_bottom $bus_half $source_top 3 7
    stack -$bus_half $sho_drain_bottom $bus_half $sho_drain_top 3 7
    rect m7 -$line_half $h(end) $line_half $source_top

    # shunt sources across to both walls
    foreach {top bottom} [list $shi_source_top $shi_source_bottom $sho_source_top $sho_source_bottom] {
        rect m3 [lindex $::wall_west 0] $bottom [lindex $::wall_east 1] $top
    }

    # ground walls along both sides
    stack [lindex $::wall_west 0] $h(end) [lindex $::wall_west 1] $::wall_start 1 7
    stack [lindex $::wall_east 0] $h(end) [lindex $::wall_east 1] $::wall_start 1 7

    gate_feed ser $ser_gate $h(end)
    gate_feed shi $shi_gate $h(end)
    gate_feed sho $sho_gate $h(end)

    # Throw bias resistor beside the output shunt, from its drain bus to its source bus. It
    # sits 0.05 um above the shunt's centre, because its tie ring would otherwise come within
    # 0.21 um of the 72 um shunt's guard ring strip, under the 0.22 um beside wide Metal1.
    set bias_y [expr {$h(sho) + 0.05}]
    lassign [resistor bias_res $::bias_res_x $bias_y] upper lower
    foreach {terminal bus} [list $upper $sho_drain_bottom $lower $sho_source_top] {
        rect m2 [expr {$::bias_res_x - 0.18}] [expr {$terminal - 0.25}] [expr {$::bias_res_x + 0.18}] [expr {$terminal + 0.25}]
        rect via2 [expr {$::bias_res_x - 0.1}] [expr {$terminal - 0.1}] [expr {$::bias_res_x + 0.1}] [expr {$terminal + 0.1}]
        rect m3 [expr {$::bias_res_x - 0.15}] [expr {min($terminal, $bus) - 0.15}] \
            [expr {$::bias_res_x + 0.15}] [expr {max($terminal, $bus) + 0.15}]
    }
    rect m3 [expr {$::bias_res_x - 0.15}] $sho_drain_bottom -$bus_half $sho_drain_top
    rect m1 [lindex $::wall_west 1] [expr {$bias_y - 0.15}] [expr {$::bias_res_x - 1.2}] [expr {$bias_y + 0.15}]
}

# Star: arm 1 west, arms 2 and 3 south, arm 4 east, common port north
set node {-15.25 0 15.25 16}
set side_arm_y 12.0
set south_arm_x 11.25
set top_edge 32.0
set com_bias_y 24.5
set keepout [expr {$line_half + $gap}]
set arms [list \
    1 [lindex $node 0] $side_arm_y 90v 10 \
    2 -$south_arm_x 0 h 9 \
    3 $south_arm_x 0 0 9 \
    4 [lindex $node 2] $side_arm_y 270 10]
foreach {index x y orientation output_width} $arms {
    array set h [arm_heights $output_width]
    set arm_end($index) $h(end)
}
set west_edge [expr {[lindex $node 0] + $arm_end(1)}]
set east_edge [expr {[lindex $node 2] - $arm_end(4)}]
set south_edge [expr {min($arm_end(2), $arm_end(3))}]

# ground plane on TopMetal2, cleared around the node, the common feed and each arm line
frame 0 0 0
rect m7 $west_edge $south_edge $east_edge $top_edge
lassign $node nx1 ny1 nx2 ny2
clear m7 [expr {$nx1 - $gap}] [expr {$ny1 - $gap}] [expr {$nx2 + $gap}] [expr {$ny2 + $gap}]
clear m7 -$keepout $ny2 $keepout $top_edge
foreach {index x y orientation output_width} $arms {
    frame $x $y $orientation
    clear m7 -$keepout $arm_end($index) $keepout 0
}

# The plane keeps to bands along the arms: a wider piece would need slits (Slt.c).
frame 0 0 0
set band [expr {$keepout + $plane_band}]
set corner_x [expr {-$south_arm_x - $band}]
set corner_y [expr {$side_arm_y - $band}]
clear m7 $west_edge $south_edge $corner_x $corner_y
clear m7 [expr {-$corner_x}] $south_edge $east_edge $corner_y

# common node and feed
frame 0 0 0
rect m7 {*}$node
rect m7 -$line_half $ny2 $line_half $top_edge

# arms
foreach {index x y orientation output_width} $arms {
    frame $x $y $orientation
    arm $output_width
}

# common node bias resistor under the feed, with ground stacks on both sides and a bridge
frame 0 0 0
lassign [resistor bias_res 0 $com_bias_y] upper lower
rect m2 -0.18 [expr {$ny2 + 0.6}] 0.18 $lower
stack -1.2 [expr {$ny2 + 0.6}] 1.2 [expr {$ny2 + 3.0}] 2 7
rect m2 -11.0 [expr {$upper - 0.185}] 0.18 [expr {$upper + 0.185}]
rect m1 -11.0 [expr {$com_bias_y - 0.15}] -1.2 [expr {$com_bias_y + 0.15}]
stack -13.0 [expr {$com_bias_y - 1.0}] -10.0 [expr {$top_edge - 0.5}] 1 7
stack 10.0 [expr {$com_bias_y - 1.0}] 13.0 [expr {$top_edge - 0.5}] 1 7
stack -13.0 29.8 13.0 [expr {$top_edge - 0.5}] 3 5

# pins
frame 0 0 0
pin com m7 -$line_half [expr {$top_edge - 1.0}] $line_half $top_edge
pin vss m7 [expr {$keepout + 1.0}] [expr {$top_edge - 1.0}] [expr {$keepout + 5.0}] $top_edge
foreach {index x y orientation output_width} $arms {
    frame $x $y $orientation
    set end $arm_end($index)
    pin rf$index m7 -$line_half $end $line_half [expr {$end + 1.0}]
    foreach role {ser shi sho} {
        set column $gate_column($role)
        pin g_$role$index m2 [expr {$column - 0.25}] $end [expr {$column + 0.25}] [expr {$end + 0.5}]
    }
    foreach side {-1 1} {
        rect m7 [expr {$side * ($keepout + 1.0)}] $end [expr {$side * ($keepout + 3.0)}] [expr {$end + 1.0}]
        label vss c m7
    }
}

select top cell
puts "sp4t_core: [box values]"
gds write $gds_out
quit -noprompt
