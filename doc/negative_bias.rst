Negative-bias mode
==================

With ``nbias`` high, the gate drivers pull the gates of the off devices down to vneg, a rail at
-vdd/2 (-0.54 to -0.66 V) that the chip makes for itself. An off device's channel opens once its
drain swings about a threshold below its gate, and its gate floats on half of the swing behind
its 7 kOhm resistor, so holding the gate 0.6 V lower lets the off devices take about 1.2 V more
swing before they conduct. With ``nbias`` low, vneg is tied to vss and the switch is the
specified one: every row of the specification is run with ``nbias`` low.

.. code-block:: text

    nbias --> sp4t_bias_osc --phase, phase_b--> sp4t_bias_pump --> vneg (reservoir on chip)
                 ^ comparator: tap of an rhigh divider from vdd to vneg against vss
    sequencer --> 8 controls --> sp4t_driver: level shifters, 12 hv inverters from vdd to vneg

``nbias`` is asynchronous and static. It may change at any time, also while a throw is routed.

What the mode buys is bounded by the devices, not by compression. A negative gate bias does
nothing for the drain-source voltage of an off device, and the common node's swing puts 1.5 V,
the maximum that the sg13_lv model card gives, across each off series device at 12.2 to
12.8 dBm (13.5 dBm by the plan's estimate from the 50 ohm port, which leaves out the matching
inductor's step-up). The mode therefore quotes a rated input power beside its P1dB (DR20 in the design
review), and the power that a user may apply is the lower of the two.

Blocks
------

The text and the table of this section describe the oscillator and the pump as first built
(commits 352a65e and 55c21b8), and the driver, which is unchanged on main. The loop on main has a
ring of L = 1.0 um stages that clocks a sense latch behind a preamplifier, 1 pF flying
capacitors and a 64 pF reservoir, and is described under "Start-up, regulation and load" below.
On main ``bias_osc`` gives 115.2 MHz at ss_hot and ``bias_pump``, clocked at 8.6 ns, 94.7 uA at
ss_cold (``signoff sim signoff/waspfourthrow.toml BENCH --corner CORNER`` on commit ec353cb,
whose cells and benches are those of 6e66318, schematic).

``sp4t_bias_osc`` holds the loop. An rhigh divider of three equal units (about 610 kOhm each)
runs from vdd to vneg through an hv PMOS switch that opens while ``nbias`` is low, and its tap
sits one third of the way up from vneg, so the tap crosses vss when vneg = -vdd/2. A comparator
with a PMOS input pair (1 um by 2 um, body on the tail, 1.6 uA of tail current at tt) compares
the tap with vss, and a 50 fF MIM capacitor across the lower unit lets the tap follow a step of
vneg at once, which brings the comparator's answer to 17 ns at tt. Its output gates a ring of
long-channel inverters (L = 1.4 um) through a latch that opens only at the ring's rest state,
so the ring starts and stops between whole pulses and rests with ``phase`` low. No NMOS of the
oscillator touches vneg.

``sp4t_bias_pump`` is a cross-coupled negative pump. Its own lv buffers drive two 2.0 pF MIM
flying capacitors from ``phase`` and ``phase_b``. Each bottom plate has an lv PMOS clamp to vss
(10 um, n-well at vss) and an lv NMOS transfer device to vneg (10 um) in an isolated p-well
of its own, which two 1 um NMOS switch to the lower of the plate and vneg. An 87 um square MIM
reservoir gives 11.4 pF at typical. The tie switch is a 20 um hv NMOS from vneg to vss in a
p-well at vneg, about 224 ohm at tt, driven by an hv level shifter from ``nbias``.

``sp4t_driver`` keeps the specified input stage for each of its eight controls and adds two lv
stages and an hv level shifter from vss..vdd to vneg..vdd. Each side of the shifter has an hv
PMOS pull-up over an input-driven hv NMOS above a cross-coupled hv NMOS, so the input device,
with its gate at vss and its source at vneg, is all but off and the pull-up never fights a
latch that is fully on. The twelve output inverters are a 60 um hv PMOS and a 22 um hv NMOS
each, which give 394 ohm at ss_cold and 413 ohm at ss_hot with ``nbias`` low (the row asks for
500 ohm). The NMOS of each arm's drivers share one isolated p-well at vneg.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - Limit
   * - oscillator, free-running (MHz)
     - 92.9
     - 90.5
     - 63.8
     - 93.1
     - 134.6
     - at least 40
   * - comparator trip, vneg ramped (V)
     - -0.611
     - -0.552
     - -0.552
     - -0.668
     - -0.669
     - -vdd/2
   * - pump into -0.5 V at 40 MHz (uA)
     - 106.4
     - 85.9
     - 91.4
     - 115.0
     - 114.8
     - at least 40
   * - pump, open-circuit vneg (V)
     - -1.081
     - -1.005
     - -0.993
     - -1.149
     - -1.165
     -
   * - driver output resistance, ``nbias`` low (ohm)
     - 239
     - 394
     - 413
     - 185
     - 153
     - at most 500
   * - driver delay, worst output and edge (ns)
     - 0.80
     - 1.48
     - 1.48
     - 0.57
     - 0.46
     -

These are the cell benches ``bias_osc``, ``bias_pump`` and ``driver_resistance``, each run as
``signoff sim signoff/waspfourthrow.toml BENCH --corner CORNER`` on its block's first commit
(352a65e, 55c21b8 and 8120798), on the schematics. The trip point is read on a slow ramp of
vneg and lies 10 to 13 mV below the DC trip, by the comparator's delay.

Substrate rule
--------------

vneg never reaches an n+ diffusion in the p-substrate. Such a junction would be forward-biased
by 0.6 V, would clamp vneg near -0.5 V at 85 C, and would inject electrons into the substrate
beside the RF devices. Every NMOS whose drain or source can go below vss therefore sits in the
kit's isolated p-well (``isolbox``: a p-well over a deep n-well tied to vdd, itself in the
substrate at vss): the pump's two transfer devices, each in a well of its own switched to the
lower of its two terminals, the pump's tie switch and its level shifter in a well at vneg, and
each arm's NMOS of the driver in a well at vneg. The oscillator puts only its divider resistor
and a MIM capacitor on vneg, so it needs no isolated well. The PMOS of the pump sit in n-wells at
vss, so their p+ regions can follow the flying capacitors below vss without a forward junction.

Device limits
-------------

The limits come from the kit's model cards (``libs.tech/ngspice/models``):

.. list-table::
   :header-rows: 1

   * - Devices
     - Limit
     - Source
   * - sg13_lv, drain-source
     - 1.5 V
     - the header of ``sg13g2_moslv_parm.lib`` (maximum drain-source voltage)
   * - sg13_lv, every terminal pair
     - 1.6 V
     - its overvoltage block (``SWSOA``): VGS, VGD, VGB, VDS, VDB and VSB
   * - sg13_hv, gate-source, gate-drain and drain-source
     - 3.0 V
     - the overvoltage block of ``sg13g2_moshv_parm.lib``
   * - sg13_hv, drain-body and source-body
     - 3.0 V, taken over the card's 1.6 V
     - the same card rates its device for 3.3 V from drain to source with the body at the
       source, which puts 3.3 V from drain to body, so we read its 1.6 V drain-body figure as
       a leftover of the lv card and hold the hv devices to 3.0 V for every pair

An hv NMOS in a p-well at vneg with its drain at vdd sees vdd - vneg, 1.98 V at ff_cold, from
drain to body, and the drivers' devices see up to 2.3 V while they switch. That is within 3.0 V
and over the card's 1.6 V, for the reason above.

Compression and rated power
---------------------------

``p1db_nbias_schematic`` is ``p1db_schematic`` with ``nbias`` high and the pump started from its
settled level (``.ic`` on vneg at -vdd/2, held by the operating point), and ``p1db_nbias`` the
same on the extracted core. The ``stress`` bench sweeps the available power from 9 to 17 dBm in
both modes, takes the peak of every terminal pair of the 12 arm devices and the 78 hv devices
from the node voltages, and interpolates the rating per pair between the last level within the
limits and the first past them. At the rating it reruns the level with ``.param SWSOA=1`` and
sorts the card's own 'has exceeded' lines: those of the operating-point search and those past
what the waves show are the solver's trial points, and each kind that remains is explained in
the bench's output (the hv devices' drain-body at vdd - vneg, and the selected series device's
gate-body).

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB, ``nbias`` high
     - Rated, ``nbias`` high
     - Rated, ``nbias`` low
     - Set by, ``nbias`` high
     - Junction current at the rating, high and low
   * - tt
     - 15.1 dBm (14.3 extracted)
     - 12.8 dBm
     - 14.5 dBm
     - ``xarm2.xmser`` drain-source
     - 1.52 and 1.10 mA
   * - ss_cold
     - 14.3 dBm
     - 12.3 dBm
     - 13.2 dBm
     - ``xarm2.xmser`` drain-source
     - 1.17 and 0.83 mA
   * - ss_hot
     - 12.9 dBm
     - 12.2 dBm
     - 13.6 dBm
     - ``xarm2.xmser`` drain-source
     - 1.58 and 1.38 mA
   * - ff_hot
     - 15.5 dBm
     - 12.3 dBm
     - 15.7 dBm
     - ``xarm2.xmser`` gate-drain
     - 1.52 and 1.46 mA
   * - ff_cold
     - 16.8 dBm
     - 12.6 dBm
     - 15.0 dBm
     - ``xarm2.xmser`` gate-drain
     - 1.24 and 0.77 mA

The P1dB column is ``signoff sim signoff/waspfourthrow.toml p1db_nbias_schematic`` on the tree
of commit 90aa629 (ss_cold on that of 91dcdc5, after its operating point was mended), and the
rating columns are ``stress`` at the five corners on commit bf54782. In the specified mode the
rating lies above the P1dB at every corner, so compression binds there (9.2 dBm at ff_hot). In
the mode the rating binds, and it misses the 13 dBm that the plan asked for at every corner. The
plan estimated 13.5 dBm from the 50 ohm port, but the matching inductor steps ``com`` up to
1.75 V peak at 14 dBm. At the ff corners the off series device's gate-drain binds first, since
its gate sits 0.66 V lower. The power that may be applied still rises from 9.2 dBm to 12.2 dBm.

We tried three times at ss_hot to reach 13 dBm, each on a copy of ``stress``:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Rated, ``nbias`` high, ss_hot
   * - As built, 0.4 nH matching inductor
     - 12.2 dBm
   * - 0.3 nH matching inductor (return loss 12.9 dB at ss_hot in a copy of ``sparam``)
     - 12.2 dBm
   * - No matching inductor, its 2.09 ohm of loss kept (arm devices only, 11 to 15 dBm)
     - 12.3 dBm

The step-up of the inductor accounts for about 0.2 dB of the shortfall. Without it the off
series devices still reach 1.5 V drain-source at 12.3 dBm, where a matched 50 ohm node would
swing 1.30 V peak. The n+ junctions on ``com`` clamp its negative peaks near -0.7 V, so its
positive peaks grow faster than the drive. With the bodies at the substrate, as the
specification asks, only two series devices in a stack would split that voltage, a change of
the arms that the plan does not take. The row therefore stands in the pending list as out of
reach, with these three attempts and its best figure.

The P1dB misses 14 dBm at ss_hot, where the junctions to the substrate, not the channels, carry
the diverted current at 85 C. Its attempts were run on copies of the ss_hot deck of
``p1db_nbias_schematic``:

.. list-table::
   :header-rows: 1

   * - Attempt
     - P1dB at ss_hot
   * - As built, vneg at -vdd/2
     - 12.9 dBm
   * - vneg forced to -0.7 V and to -0.9 V in place of the generator (a trial, not a design)
     - 13.0 and 13.1 dBm
   * - Series devices of 56 um instead of 70 um, for less n+ junction on ``com``
     - 12.2 dBm

More bias does not help, because the channels already carry nothing at 13 dBm. A smaller
junction on ``com`` made it worse, and we did not trace which junction then took the current.
Each junction is set by the device that the arm needs, so the row is out of reach with the
bodies at the substrate and stands pending with its best figure.

The hv devices keep at least 1.0 V of margin to 3.0 V at the ratings, with the least at the
driver's series pull-down of throw 1 (2.0 V drain-source at the ff corners). The selected series
device's gate-body voltage reaches 2.4 to 2.6 V at the ratings of both modes, over the lv
card's 1.6 V for that pair. Its gate sits at vdd through its rhigh resistor and rides the swing
on an inverted channel, so its oxide sees gate to channel, which the rated pairs cover. The
card's figure is still not met. ``make gate-body`` runs the crossing in the specified mode on
the schematic arms: 2.5 dBm at tt, 4.8 at ss_hot, 4.7 at ss_cold, -0.5 at ff_hot and -0.6 dBm at
ff_cold, printed in the datasheet's absolute maximum ratings. This stays open.

Start-up, regulation and load
-----------------------------

``nbias_startup`` ramps the supply in 0.5 ns with ``nbias`` high, drops ``nbias`` at 2 us and
raises it again at 2.5 us, with the drivers and the generator (rf1 selected) and no core, and
changes the throw once after a rest to show the loop's step and overshoot. ``nbias_idle`` is the
``idle`` bench with ``nbias`` high from power-up and the pump started at -vdd/2. ``nbias_load``
changes the throw each 16 ns for 2 us at the drivers' inputs, in the sequencer's order, from the
settled pump, with the schematic arms on the drivers' outputs (RF ports on 50 ohm, no carrier).

The loop is a skip loop. A ring that starts only once the comparators are biased clocks a sense
latch, which decides at each cycle whether the pump strokes. The latch reads the divider's tap
through a continuous preamplifier (an 8 um2 pair with rhigh loads, gain 3 to 4), so its kickback
lands on the preamplifier's outputs and not on the tap, and a wake comparator on the same outputs
starts the ring. The pump has 1 pF flying capacitors and a 64 pF reservoir (the MIM and five
250 by 4 um lv PMOS with their gates at vneg), so a stroke moves vneg by at most 7.1 mV. With
``nbias`` low the ring's supply sits at vss and the pump's flying nodes and wells are tied to
vneg, which gives the generator a single state in the specified mode.

Figures from the clean clone's CI run of commit 6e66318 (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - Limit
   * - vneg within 10% of final after ``nbias`` rises (us)
     - 0.24
     - 0.35
     - 0.33
     - 0.19
     - 0.18
     - at most 5
   * - vneg within 10% of final after power-up (us)
     - 0.26
     - 0.36
     - 0.36
     - 0.21
     - 0.19
     - at most 5
   * - vneg settled after ``nbias`` rises (V)
     - -0.607
     - -0.556
     - -0.542
     - -0.654
     - -0.671
     - -0.7 to -0.5
   * - vneg settled after power-up (V)
     - -0.608
     - -0.545
     - -0.536
     - -0.661
     - -0.672
     - -0.7 to -0.5
   * - step of one change of throw (mV)
     - 23.4
     - 19.7
     - 20.7
     - 31.2
     - 27.8
     -
   * - overshoot after a change that follows a rest (mV)
     - 0.0
     - 0.0
     - 2.0
     - 15.7
     - 5.0
     - at most 20
   * - vneg under one change each 16 ns, highest and lowest (V)
     - -0.533 and -0.604
     - -0.466 and -0.538
     - -0.404 and -0.537
     - -0.570 and -0.666
     - -0.596 and -0.677
     - at most -0.5, at least -0.7
   * - charge into vneg per change, arms included (pC)
     - 2.16
     - 1.66
     - 1.68
     - 2.78
     - 2.68
     - at most 1.0
   * - largest pump tone at a port (dBm)
     - -90.3
     - -91.2
     - -90.9
     - -88.0
     - -87.0
     - at most -80

Five mismatch samples at tt settled between -0.617 and -0.605 V. With the clock stopped at tt
the mode draws 8.6 uA with ``en`` high, against 20 uA. With ``en`` low it draws 7.9 uA, from
``signoff sim signoff/waspfourthrow.toml nbias_idle --corner tt`` on commit ec353cb, which read
the same 8.6 uA with ``en`` high.

The window has 40 mV of room at each supply end. At 1.08 V vneg settles at -0.542 to -0.556 V,
and a change of throw lifts it by about 20 mV before the loop answers. At 1.32 V it settles at
-0.654 to -0.671 V, and the largest overshoot after a rest is 15.7 mV. Strokes move vneg
down by at most 7.1 mV. The preamplifier's offset at 3 sigma is about 5 mV on vneg (estimated
from the pair, the mismatch samples above cover it), and the divider's tolerance about 2 mV
(estimated, not run).

The loop holds the window at rest and after single changes at every corner. Under one change
each 16 ns it does not at the slow corners: each change puts 1.66 to 2.78 pC into vneg through
the drivers (the arms' gates included), more than the pump returns in 16 ns, so vneg rises to
-0.404 V at ss_hot. ``charge_per_change`` and ``nbias_load_high`` stay pending until a driver that
spends less charge is on main.

``nbias_load`` measures the drivers' charge through a 0 V source between the generator's vneg
and the drivers' rail, integrated over each 16 ns slot, and prints the worst slot as
``charge_per_change_pc``. The arms are on the kit's rfmode=0 card, without the RF gate
resistance and substrate network, whose internal nodes made the operating point singular. The
deck steps at most 50 ps with the trapezoidal rule and 1 GOhm shunts: with longer steps or gear
it stopped with "timestep too small" where the ring's first edge after a rest fell inside one
step (Design failures, "Load bench stopped at the ring's first edge"). The spur figure takes the
ripple of the same record times the AC transfer from the drivers' rail to each port.

A driver in which each output PMOS takes its gate from a vss..vdd NAND stage, with shifters that
drive only the output NMOS, was reworked beside this with a ratioed sense stage and a 12 um hv
PMOS that pre-discharges each output to vss. On a copy of the load deck with vneg held by a
source it reads 1.00 pC at tt, 0.85 at ss_cold and ss_hot and 1.18 at ff_hot and ff_cold, with
``switching``, ``sparam`` and ``driver_resistance`` met at every corner and a delay of 1.89 ns at
ss_cold. Its ``model`` run took 1172 s at ss_cold, over the 12 minutes a run may take, so it is
not on main (commit be9bf48 on its own branch).

Settling and mode changes
-------------------------

``nbias_switching`` is the ``switching`` bench with ``nbias`` high from the start and the pump
started from its settled level, and ``nbias_modes`` runs a 1 GHz carrier through power-up with
``nbias`` high, ``nbias`` falling and rising under the route to ``rf1``, a change of throw 8 ns
after it rises (before the pump has begun) and another 64 ns after (while vneg ramps). The deck
then inverts ``nbias`` and runs again, which covers power-up with ``nbias`` low. Figures from
``signoff sim signoff/waspfourthrow.toml BENCH --corner CORNER`` on commit f8acbc2:

.. list-table::
   :header-rows: 1

   * - Corner
     - Select and enable settling
     - Wrong routes
     - Break-before-make
     - vneg during the sequence
     - Run time
   * - tt
     - 17.6 and 17.6 ns
     - 0, and 0 and 0 in ``nbias_modes``
     - 3.89 to 4.14 ns over the corners
     - -0.644 to -0.314 V
     - 3 min 44 s, and 9 min 8 s
   * - ss_cold
     - 18.8 and 18.8 ns
     - 0, and 0 and 0 in ``nbias_modes``
     -
     - -0.552 to -0.291 V
     - 15 min 33 s, and 11 min 31 s
   * - ss_hot
     - 18.4 and 18.4 ns
     - 0
     -
     - -0.571 to -0.252 V
     - 3 min 48 s
   * - ff_hot
     - 17.2 and 17.2 ns
     - 0
     -
     - -0.799 to -0.295 V
     - 22 min 57 s
   * - ff_cold
     - 17.2 and 17.2 ns
     - 0
     -
     - -0.855 to -0.344 V
     - 9 min 46 s

The settling holds with the hv drivers, within 1 ns of the specified mode's 18.0 ns at ss_cold,
and no series device that should be off turns on through any change of mode: the off series
gates stay below 0.13 V once the route is set. vneg, though, leaves its window after every
change of throw and overshoots at the ff corners (see above). In ``nbias_modes`` vneg rises to
+0.14 to +0.23 V for about 2 ns at power-up in both modes, before the tie switch or the pump
takes hold.

Spurs
-----

The spurs come from the load bench's record, taken under the fastest sequence, where the pump
runs most of the time: 2^15 points at 40 ps from 600 ns. The AC transfer from the drivers' rail
to every RF port is taken after the transient on the same deck, with the arms linked to the
drivers and a unit source on the rail (the common port at ``com``, without the matching
inductor). The script takes a Hann-windowed spectrum of the ripple, multiplies each line by the
interpolated transfer and prints the largest tone into 50 ohm up to 12 GHz, and it fails a
record whose pump edges do not span its middle half. On commit d4cdfa6 the only corner that runs
through, ss_hot, reads -80.9 dBm at ``rfc``, the sequence's own 62.6 MHz from 21 mV of ripple,
within -80 dBm by 0.9 dB. The separate spur bench and its second copy of the core are gone.

Planted fault
-------------

``tests/faults/pump_tie_shifter_inputs_swapped.patch`` swaps the two inputs of the level shifter
that drives the tie switch, a slip between the neighbouring labels ``nbias`` and ``nbias_b``. The
switch then ties vneg to vss while the pump runs, and the ``bias_pump`` bench (about 11 s a
corner) reads -1377 to -3725 uA in place of 86 to 115 uA, so ``pump_current`` fails at every
corner (a run on a patched copy of commit dbfc03d). A transfer device's p-well tied to vss, the
slip the plan names, was tried first: it only lifts the open-circuit vneg from -1.08 to -0.82 V
at tt and leaves the current into -0.5 V at 85 to 115 uA, so no short bench of the mode would
see it.

