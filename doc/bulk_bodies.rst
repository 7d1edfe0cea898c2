Bulk bodies in place of triple-well devices
===========================================

Every device of the switch core has its body tied to the substrate. The SP4T that the switch
carries over (Cardoso, "Design of High-Isolation and Wideband RF Switches in SiGe BiCMOS
Technology for Radar Applications", section 2.2) used triple-well series devices, with the body
of each device taken out through a large resistor so that it floats at RF. This note says why
we dropped that, and what it costs in P1dB.

Why the bodies are at the substrate
-----------------------------------

A triple-well nMOS sits in a p-well over a deep n-well, and the deep n-well must be biased
above the substrate. On SG13G2 we draw the core with the kit's Magic generators, which give
``sg13_lv_nmos`` with its body tied to the substrate through its own tie ring, and the kit's RF
card (``rfmode=1``) models the substrate network of exactly that device. A triple-well device
would need an isolated-well layout, its own extraction and an RF model of the p-well and
deep n-well junctions, none of which we have. It would also add a well bias pin to the IP.

Keeping bulk devices costs two things, in principle. The drain and source junctions load the
path through the lossy substrate, which adds insertion loss, and a node that swings below
about -0.7 V forward-biases its junctions to the substrate, which clamps the negative half of
the signal.

What the floated bodies change
------------------------------

``make bulk`` runs ``p1db_schematic`` twice at tt and at ff_hot: once with the arms as drawn,
and once with every body of the twelve devices taken to ground through its own 20 kOhm rhigh
resistor, which is how the thesis floats its bodies. ``scripts/float_bodies.tcl`` makes the
floated copies of the arm netlists. Both decks carry the same estimated wire loads. The
figures below are from that run on commit 4755689 (schematic arms, 5 GHz, rf1 selected).

.. list-table::
   :header-rows: 1

   * - corner
     - bodies at the substrate
     - bodies floated through 20 kOhm
     - difference
   * - tt, input P1dB
     - 11.07 dBm
     - 11.37 dBm
     - +0.30 dB
   * - ff_hot, input P1dB
     - 9.22 dBm
     - 9.44 dBm
     - +0.22 dB
   * - tt, small-signal loss at 5 GHz
     - 1.15 dB
     - 1.00 dB
     - -0.15 dB
   * - ff_hot, small-signal loss at 5 GHz
     - 1.21 dB
     - 1.09 dB
     - -0.13 dB

So floating the bodies would buy about 0.2 to 0.3 dB of P1dB and about 0.15 dB of loss at
5 GHz. The floated case is kind to the triple-well device, because it leaves out the p-well to
deep n-well junction, whose capacitance would tie each body back to an AC ground.

The gain in P1dB is small because the junctions are not what limits it. The device currents
at compression (``make currents``, DR8 and DR15 in ``doc/design_review.rst``) show that at
9 dBm and ff_hot the channels of the off devices carry 5.9 mA of the diverted current and
their junctions 0.08 mA, about 1%. The off devices have floating gates, so each gate follows
about half of the swing, and an off channel opens once its drain swings to about twice its
threshold below the gate. The three off series devices at ``com`` open first, then the off
shunts of the selected throw. A floated body only removes the junction path, which at
compression is the smaller one. At 14 dBm, well past compression, the junctions carry 4.4 mA
against 18.2 mA in the channels, so there the bodies begin to matter, and that is where a
triple-well device would have the edge.

What a negative gate bias would recover
---------------------------------------

A negative bias on the gates of the off devices, the later addition that the specification
names, works on the larger of the two paths. An off channel opens when its drain falls about
a threshold below its gate. With the gate held at -V below ground at DC, the swing that opens
it grows by about 2V, because the floating gate still follows half of the swing. With
thresholds near 0.4 V at ff_hot, a gate bias of -0.6 V would more than double the swing that
the off series devices at ``com`` and the off shunts of the selected throw can take. That is an
estimate from the mechanism, not a run.

It would not recover the junction clamp. The RF nodes stay at 0 V DC and the bodies at the
substrate, so a negative peak below about -0.7 V still forward-biases the drain and source
junctions of every device on the selected path and on ``com``, whatever the gates do. Once the
channels are held off, that one-sided clamp becomes the limit, and DR15 saw it begin at ff_hot
from about 10 dBm (``rf1`` held near -0.70 V). Lifting it needs the RF nodes biased above the
substrate, or bodies that float as in the thesis, or both. A negative gate bias also does
nothing for the on devices, whose loss and linearity are set by their gate overdrive at
``vdd``, and it needs a negative supply on chip, with its start-up and ripple to show.

What the mode measured
----------------------

The negative-bias mode (``doc/negative_bias.rst``) has since been built with vneg at -vdd/2. On
the schematic arms it gives an input P1dB of 15.1 dBm at tt, 15.5 dBm at ff_hot, 16.8 dBm at
ff_cold and 14.3 dBm at ss_cold, and 14.3 dBm at tt on the extracted core (``signoff sim
signoff/waspfourthrow.toml p1db_nbias_schematic`` and ``p1db_nbias`` on the tree of commit
90aa629, ss_cold on that of 91dcdc5). At ss_hot it gives only 12.9 dBm. There the off
channels carry nothing at 13 dBm, so the bias does its part, but the junctions carry 1.9 mA at
each off series device and about 0.9 mA at each shunt of ``rf1``, and bias forced to -0.7 or
-0.9 V moved the figure by 0.1 dB. That is the one-sided junction clamp predicted above, which
the mode cannot lift. Above compression the devices' voltages bind first: the rated input of the
mode, where the off series devices reach 1.5 V from drain to source, is 12.2 to 12.8 dBm.

