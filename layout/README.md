# sp4t_core layout

The switch core is drawn by `sp4t_core.tcl`, a Magic script that places the kit's own device
generators (`sg13g2::sg13_lv_rfnmos` and `sg13g2::rhigh`) and draws the wiring around them.
`make layout` runs it and writes `build/gds/sp4t_core.gds`. Magic leaves nSD and EXTBlock off
rhigh resistors, so `scripts/rhigh_layers.py` then adds both over each resistor as the kit's
rhigh PCell draws them. `make layout-png` renders `doc/sp4t_core_layout.png`.

## Floorplan

The four arms form a star around a common node of 30.5 by 16 um on TopMetal2. Arm 1 points west,
arms 2 and 3 point south side by side, arm 4 points east, and the common port leaves the node to
the north through an 8 um feed. No throw line runs beside the node or the feed. The core is
145 by 88 um.

Every arm is drawn by the same procedure in its own frame and then mirrored or turned into place,
so the four arms are alike down to the vias. Only the output shunt differs (80 um on arms 1 and 4,
72 um on arms 2 and 3), which makes arms 1 and 4 one micron longer. Along an arm, from the node:

| part | what is drawn |
|---|---|
| series device | 70 um, eight fingers, drains joined on Metal3 towards the node and stacked up into it |
| inner shunt | 72 um, directly below the series device, sharing its Metal3 bus with the series source |
| arm line | TopMetal2, 8 um wide, 5 um from ground on both sides |
| output shunt | 72 or 80 um under the line at the throw edge, drain bus stacked up into the line |
| throw bias resistor | 20 kOhm rhigh beside the output shunt, between its drain and source buses |
| gate resistors | three 7 kOhm rhigh, one beside each device, feeding Metal2 gate wires to the arm's end |

The arm line runs 43 um (arms 1 and 4) or 42 um (arms 2 and 3) from the series device's source
to the throw edge. The output shunt's drain is about 22 um down the line from the inner shunt's.

Inside the generator cells the drain and source strips carry Via1 and Metal2 only on their own
half of the finger, and Metal3 combs join them from there. With Via1 along the whole strip,
Metal2 beside Metal1 doubled the drain to source wiring capacitance (2.5 against 1.4 fF per
finger gap), which adds to an off series device's coupling and loads the common node through
every off arm.

## Ground

Every device and resistor sits inside its own substrate tie ring, which meets LU.b by a wide
margin. Each arm has a ground wall on both sides, stacked from Metal1 to TopMetal2, and both
shunts' sources cross under the line on Metal3 to both walls. The tie rings return to the walls
of their own arm, so each throw's output shunt and ties return to the ground beside that throw.
A TopMetal2 ground plane covers bands 16 um wide beside every line and the feed, and joins the
walls between the arms. The bands keep every TopMetal2 piece narrower than 30 um, so the plane
needs no slits (Slt.c). A Metal3 to Metal5 bridge under the feed joins the two grounds beside the
common port.

## Pins

| pin | layer | place |
|---|---|---|
| com | TopMetal2 | north edge, centre, vss on both sides |
| rf1, rf4 | TopMetal2 | west and east edges, vss on both sides |
| rf2, rf3 | TopMetal2 | south edge, vss on both sides |
| g_ser*N*, g_shi*N*, g_sho*N* | Metal2 | the arm's own edge, 10.5 to 13.5 um beside its throw, under the ground band |
| vss | TopMetal2 | several labelled pieces beside every RF pin, one net |

## Extraction

signoff extracts the layout flat, finger by finger, and writes each arm finger as
`sg13_lv_nmos ... w=8.75u l=0.13u pre_layout=0 rfmode=1` (9 um and 10 um for the shunt fingers).
`make extracted` takes that netlist from `magic_extraction.toml` and joins the fingers of each
device into one instance with ng = 8 (`scripts/merge_fingers.tcl`), which the sign-off
configurations simulate. The extraction carries capacitance only, with no substrate coupling,
so it flatters isolation.

Magic's capacitance extraction also gives the poly body of each of the 17 rhigh resistors
(12 gate resistors, 4 throw bias resistors and the common node's) a node of its own, which lies
on no net and which it ties to ground through a 1e15 ohm `Rfloat`. These were read at first as
floating metal. They are not drawn pieces: each body couples about 0.3 fF (gate resistors) or
1.1 fF (bias resistors) to vss, and a few hundredths of a femtofarad to each of its own
terminals and to the throw line beside it. The kit's `rhigh` subcircuit already models the
body's capacitance to its `bn` terminal, so `scripts/resistor_bodies.tcl` drops the body's
coupling to vss and splits each other coupling half onto each terminal of the resistor that owns
the body, and the netlist that the configurations simulate has no `Rfloat` left. A body that no
resistor or two resistors could own stops the make.
