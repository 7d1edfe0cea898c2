waspfourthrow: SP4T band-select switch on SG13G2
================================================

waspfourthrow routes a common RF port ``rfc`` to one of four throws ``rf1`` to ``rf4``, chosen
by a 2-bit select, and grounds the three other throws through shunt devices. It carries its own
gate drivers and a break-before-make sequencer, runs from one 1.2 V supply with no external
negative rail and no DC blocking capacitors, and draws well under 1 uA with the clock stopped.
A negative-bias mode, chosen by ``nbias``, makes a rail of -vdd/2 on chip and holds the off
gates on it, which raises the compression point where the junctions allow. It is
built on IHP SG13G2 with bulk ``sg13_lv_nmos`` devices and follows the high-isolation SP4T of
Cardoso's thesis ("Design of High-Isolation and Wideband RF Switches in SiGe BiCMOS Technology
for Radar Applications", section 2.3).

Features:

* 1.7 to 2.3 dB insertion loss at 10 GHz over process, supply and temperature
* at least 42.6 dB isolation at 10 GHz and 47.1 dB at 6 GHz (extracted core, no substrate
  coupling)
* input P1dB of 9.2 dBm or more at 5 GHz, IIP3 of 18.7 dBm or more
* select and enable to settled path in 19.2 ns or less, break-before-make by construction
* asynchronous ``sel`` and ``en``, each through a two-stage synchroniser
* core of 145 by 88 um

Block diagram
-------------

.. code-block:: text

               +---------+   com   +--------------------------- sp4t_core ----+
    rfc o------| lmatch  |---------+--[ser1]------+--- line --+---------------o rf1
               | 0.4 nH  |         |            [shi1]       [sho1]
               | Q = 12  |         +--[ser2]-- ... arm 2 ... ------------------o rf2
               +---------+         +--[ser3]-- ... arm 3 ... ------------------o rf3
                                   +--[ser4]-- ... arm 4 ... ------------------o rf4
                                        ^ each gate through its own 7 kOhm rhigh resistor
    sel[1:0] en clk --> sp4t_sequencer --> 8 controls --> sp4t_driver (level shifters, 12 inverters)
                                                                ^ pull-downs on vneg
    nbias --> sp4t_bias_osc --> sp4t_bias_pump --> vneg: vss with nbias low, -vdd/2 with nbias high

Each arm is a series device from ``com`` to its throw, an inner shunt beside the series device
and an output shunt at the throw edge of the core. The two shunts of a throw are driven
together. Every gate is fed through a 7 kOhm rhigh resistor, so at RF it floats on its own
capacitance. That keeps an on device on at large swing and lets an off device take about twice
its threshold before it conducts. The matching inductor sits outside the core and is carried as
0.4 nH with a series loss for Q = 12 at 10 GHz, because the kit has no inductor model.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - ``rfc``
     - RF
     - common port, 50 ohm, through the matching inductor, 0 V DC
   * - ``rf1`` .. ``rf4``
     - RF
     - throws, 50 ohm, 0 V DC, held there by a 20 kOhm resistor to ``vss`` inside the core
   * - ``sel0``, ``sel1``
     - input
     - throw select, ``sel`` = 0 selects ``rf1``, asynchronous to ``clk``
   * - ``en``
     - input
     - enable, asynchronous. Low turns every series device off and every shunt on at once
   * - ``clk``
     - input
     - sequencer clock, 250 MHz
   * - ``nbias``
     - input
     - 1 selects the negative-bias mode, asynchronous and static. It may change at any time,
       also while a throw is routed
   * - ``vdd``
     - supply
     - 1.2 V
   * - ``vss``
     - ground
     - substrate and RF ground, also the return of every shunt

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - supply ``vdd``
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - clock frequency
     -
     - 250
     - 250
     - MHz
   * - control input levels
     - ``vss``
     -
     - ``vdd``
     - V
   * - RF port impedance
     -
     - 50
     -
     - ohm

The RF ports sit at 0 V DC and need no blocking capacitor. The control inputs are CMOS levels.
All figures below assume that the ports' ground and ``vss`` are one node (see Ground).

Control
-------

.. list-table::
   :header-rows: 1

   * - ``en``
     - ``sel1 sel0``
     - Routed throw
     - Series devices on
     - Shunts on
   * - 0
     - any
     - none
     - none
     - all four throws
   * - 1
     - 00
     - ``rf1``
     - ``ser1``
     - throws 2, 3, 4
   * - 1
     - 01
     - ``rf2``
     - ``ser2``
     - throws 1, 3, 4
   * - 1
     - 10
     - ``rf3``
     - ``ser3``
     - throws 1, 2, 4
   * - 1
     - 11
     - ``rf4``
     - ``ser4``
     - throws 1, 2, 3

``sel`` and ``en`` each pass a two-stage synchroniser and one more sample register. On every
clock edge the sequencer recomputes all eight controls from the two latest samples. A throw's
series device is on only while both ``sel`` samples select it and both ``en`` samples are high.
Its shunts are off while ``en`` is high and either ``sel`` sample selects it. A change of throw
therefore runs in two phases one clock apart, and at most one series device can be on. A code
torn by skew between the two ``sel`` bits lasts one sample and never turns a series device on.

.. code-block:: text

    clk        _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
                 E0  E1  E2  E3  E4
    sel        ==X= a ==X===== b ================
                  ^ edge just after E0 (worst phase)
    sel_now    ========== a ====X===== b ========   after E2
    ser_a      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________   off at E3
    shunts b   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________   off at E3
    ser_b      _______________________/‾‾‾‾‾‾‾‾‾   on at E4
    shunts a   _______________________/‾‾‾‾‾‾‾‾‾   on at E4
    rf b       ~~~~~~~~~~~~~~~~~~~~~~~~~~/~~~~~~~   within 0.5 dB of final by 19.2 ns

Enabling runs the same two phases from the all-off state: the shunts of the selected throw
turn off on the third edge after ``en`` rises and its series device on the fourth. ``en`` low
clears the enable path and the eight output registers at once, with or without a clock, so the
switch is isolated whenever ``en`` is low.

Power-up
~~~~~~~~

Hold ``en`` low while the supply comes up, and drive ``sel`` to a valid code for at least one
rising clock edge before ``en`` rises. The ``sel`` registers and the output registers have no
reset of their own, so with ``en`` high at power-up their random states could turn more than one
series device on until the fourth clock edge. Within the protocol ``en`` may be low for any
number of clock edges, or for less than one, and the clock may stop while ``en`` is low. The
reset test of the ``logic`` bench starts every register unknown and counts every unknown output
under the protocol, and also prints what happens outside it (``en`` high at power-up, ``en``
rising before the first clock edge, ``sel`` first valid as ``en`` rises).

Electrical characteristics
--------------------------

Minimum, typical and maximum are over the five corners of the specification: tt (1.2 V, 27 C),
slow process at 1.08 V with worst-case passives at 85 and -40 C (ss_hot, ss_cold), and fast
process at 1.32 V with best-case passives at 85 and -40 C (ff_hot, ff_cold). Typical is tt. The
corner of each extreme is named. Unless a row says otherwise, ``rfc`` is driven from 50 ohm and
every throw is loaded with 50 ohm, and loss and isolation are the worst of the four selections.

The source column says what was simulated: *extracted* is the drawn core after Magic's
capacitance extraction, with the matching inductor, drivers and sequencer as schematics;
*schematic* is the arm schematics with estimated wire loads; *model* is the Verilog-A model.
Figures marked CI are from the ``signoff run`` of both configurations that ``.ci/run`` made on a
clean clone of commit b3745cb, with the level-shifted drivers and the generator at ``nbias``
low. Extraction carries capacitance but no substrate coupling, so every isolation figure
flatters the silicon.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source, run
   * - insertion loss at 10 GHz
     - 1.67 (ff_cold)
     - 1.90
     - 2.27 (ss_hot)
     - dB
     - extracted, CI ``sparam``
   * - isolation at 10 GHz, selected path to each other throw (no substrate coupling)
     - 42.6 (ss_hot)
     - 45.4
     - 47.0 (ff_cold)
     - dB
     - extracted, CI ``sparam``
   * - isolation at 6 GHz (no substrate coupling)
     - 47.1 (ss_hot)
     - 49.7
     - 51.4 (ff_cold)
     - dB
     - extracted, CI ``sparam``
   * - isolation at 10 GHz, core alone without the inductor (no substrate coupling)
     - 42.8 (ss_hot)
     - 45.5
     - 47.3 (ff_cold)
     - dB
     - extracted, CI ``core_sparam``
   * - return loss at ``rfc``, 2 to 10 GHz
     - 13.6 (tt)
     - 13.6
     - 13.9 (ss_hot)
     - dB
     - extracted, CI ``sparam``
   * - input P1dB at 5 GHz
     - 9.2 (ff_hot)
     - 11.1
     - 12.1 (ss_cold)
     - dBm
     - schematic, CI ``p1db_schematic``
   * - input P1dB at 5 GHz, tt only
     -
     - 10.8
     -
     - dBm
     - extracted, CI ``p1db``
   * - input IP3 at 5 GHz (two tones 100 MHz apart)
     - 18.7 (ff_hot)
     - 23.2
     - 24.5 (ss_cold)
     - dBm
     - extracted, CI ``iip3``
   * - select edge to selected path within 0.5 dB of final
     - 17.2 (ff_hot)
     - 17.6
     - 19.2 (ss_cold)
     - ns
     - extracted, CI ``switching``
   * - ``en`` rising to selected path within 0.5 dB of final
     - 17.2 (ff_hot)
     - 17.6
     - 19.2 (ss_cold)
     - ns
     - extracted, CI ``switching``
   * - break-before-make, old series gate below 0.4 V to new one above it, 5 mismatch samples
       at tt
     - 3.69
     -
     - 3.86
     - ns
     - extracted, CI ``switching``
   * - wrong routes and overlapping series devices
     - 0
     -
     - 0
     -
     - extracted, CI ``switching`` at every corner and ``function`` at tt
   * - supply current, clock stopped, ``en`` high, tt
     -
     - 0.81
     -
     - uA
     - extracted, CI ``idle``
   * - supply current, clock stopped, ``en`` low, tt
     -
     - 0.45
     -
     - uA
     - extracted, CI ``idle``

The settling figures move in steps of 0.4 ns, one period of the 2.5 GHz carrier that the
settling measurement reads. The select and enable figures include the synchroniser, so they
hold for an input edge just after a clock edge, the slowest phase. The P1dB of the schematic
carries estimated wire loads. On the extracted core at tt it is 0.3 dB lower.

Negative-bias mode
------------------

With ``nbias`` high, the chip makes a rail of -vdd/2 (vneg) with its own oscillator, charge
pump and 64 pF reservoir, and the gate drivers pull the off gates down to it. The oscillator
runs from its own ring, never from ``clk``, and only while vneg lies above its target. With
``nbias`` low, vneg is tied to ``vss`` and every figure above holds. ``doc/negative_bias.rst``
describes the blocks and gives every figure with its run.

.. list-table::
   :header-rows: 1

   * - Parameter, ``nbias`` high
     - Worst corner
     - Value
     - Note
   * - input P1dB at 5 GHz, schematic arms
     - ss_hot
     - 12.9 dBm
     - 15.1 dBm at tt, 14.3 dBm at tt on the extracted core
   * - rated input power at 5 GHz
     - ss_hot
     - 12.2 dBm
     - 12.8 dBm at tt
   * - vneg, settled, after power-up or after ``nbias`` rises
     - ff_cold
     - -0.672 V
     - -0.608 V at tt, -0.536 V at ss_hot, within -0.7 to -0.5 V
   * - vneg within 10% of final after ``nbias`` rises
     - ss_cold
     - 0.35 us
     - 0.24 us at tt, 0.36 us after power-up at ss_cold and ss_hot
   * - supply current, clock stopped, tt
     - ``en`` high
     - 8.6 uA
     - 7.9 uA with ``en`` low

Absolute maximum ratings
------------------------

The rated input power is the highest available power at 5 GHz at which every arm device keeps
its peak gate-source, gate-drain and drain-source voltages within the 1.5 V of the sg13_lv
model card, and every hv device of the drivers and the generator within 3.0 V, taken from the
simulated node voltages with the matching inductor's step-up at ``com``. The power that a user
may apply is the lower of it and the P1dB. Figures from the ``stress`` bench at every corner,
schematic arms.

.. list-table::
   :header-rows: 1

   * - Mode
     - Rated input power
     - Set by
     - Junction forward current at the rating
     - P1dB, worst corner
     - Power that may be applied
   * - ``nbias`` low
     - 13.2 dBm (ss_cold) to 15.7 dBm (ff_hot)
     - an off series device, drain-source
     - 0.77 to 1.46 mA
     - 9.2 dBm (ff_hot)
     - 9.2 dBm
   * - ``nbias`` high
     - 12.2 dBm (ss_hot) to 12.8 dBm (tt)
     - an off series device, drain-source (gate-drain at the ff corners)
     - 1.17 to 1.58 mA
     - 12.9 dBm (ss_hot)
     - 12.2 dBm

At these ratings the selected series device sees 2.4 to 2.6 V from gate to body, over the
card's 1.6 V for that pair, in both modes. Its gate sits at ``vdd`` over a body at ``vss`` and
rides half of the swing. Its oxide sees gate to channel, which the rated pairs cover, but the
card's gate-body figure is not met above the input powers below, run in the specified mode with
``make gate-body`` (schematic arms). This is an open item of the datasheet.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input power at which the selected series device reaches 1.6 V gate-body, ``nbias`` low
   * - tt
     - 2.5 dBm
   * - ss_hot
     - 4.8 dBm
   * - ss_cold
     - 4.7 dBm
   * - ff_hot
     - -0.5 dBm
   * - ff_cold
     - -0.6 dBm

At the fast corners the gate sits at 1.32 V, so 0.3 V of swing already reaches 1.6 V. The
supply must stay within the operating range, 1.08 to 1.32 V.

Curves
------

Loss, return loss and isolation against frequency at tt, ss_hot and ff_cold (extracted core,
worst of the four selections, isolation without substrate coupling):

.. image:: sparam.png

Gain from ``rfc`` to ``rf1`` against available input power at 5 GHz (extracted core, tt):

.. image:: gain.png

The whole circuit at tt switching through enable and one transition into each throw (extracted
core, 2.5 GHz carrier). The upper plot is the four series gates, the lower one each throw's
transmission over each carrier period:

.. image:: switching.png

``make plots`` makes all three from the runs named in ``mk/plots.mk`` (``sparam_curves`` of
``studies/plots.toml`` at three corners, ``p1db`` and ``switching`` at tt), and
``scripts/plots.tcl`` and ``scripts/plots.gp`` draw them. ``make plot-tools`` installs gnuplot
from the distribution's packages. The curves in this document are from that run on commit
085dfad.

Ground
------

Every isolation figure assumes that the ports' ground and ``vss`` meet without a shared
inductance. Current of the selected path through a shared ground lifts ``vss``, and every throw
that is grounded through its shunts follows it. ``make ground`` shows what that costs at tt
on the extracted core (commit 7ece17a):

.. list-table::
   :header-rows: 1

   * - Shared ground inductance
     - Isolation at 10 GHz
     - Isolation at 6 GHz
     - Loss at 10 GHz
   * - 0
     - 45.4 dB
     - 49.7 dB
     - 1.90 dB
   * - 10 pH
     - 37.7 dB
     - 45.1 dB
     - 1.93 dB
   * - 25 pH
     - 30.9 dB
     - 39.2 dB
     - 1.98 dB
   * - 50 pH
     - 25.2 dB
     - 33.6 dB
     - 2.07 dB
   * - 100 pH
     - 19.5 dB
     - 27.8 dB
     - 2.30 dB

The 35 dB isolation of the specification holds up to about 13 pH of shared inductance, far less
than one bond wire. The layout therefore puts a ground beside each RF pin and returns each
throw's output shunt to the ground beside that throw. The package or probe must bring each
port's ground to that pad pair, as ground-signal-ground pads do.

Crossings
---------

Outside the five corners, ``make crossings`` ran ``sparam``, ``p1db_schematic`` and
``switching`` at five crossings of the ranges (commit 7ece17a, ``doc/crossings.rst``). Every
row held. The worst figures there are 2.31 dB of loss (slow transistors with best-case
passives at 85 C) and 8.97 dBm of P1dB (fast transistors at 1.08 V and 85 C).

Layout
------

.. image:: sp4t_core_layout.png

The core is 145 by 88 um. Arm 1 points west, arms 2 and 3 south and arm 4 east, around a common
node that leaves north to the matching inductor. Lines are TopMetal2. In the CI run the kit's
DRC found no error and LVS matched. Two of the kit's rules are also measured by our own script
(``make layout-rules``) in the same run:

.. list-table::
   :header-rows: 1

   * - Rule
     - Measured
     - Limit
   * - every N+ area within a distance of a substrate tie (LU.b)
     - 2.66 um
     - at most 20 um
   * - space beside a wide Metal1 line
     - 0.26 um
     - at least 0.22 um
   * - space beside a wide Metal2 to Metal5 line
     - no such line
     - at least 0.24 um
   * - space where width and run pass 10 um
     - no such pair
     - at least 0.6 um
   * - space beside a wide TopMetal2 line
     - 18 um
     - at least 5 um

Logic
-----

The sequencer is ``rtl/sp4t_sequencer.sv``, synthesised to the kit's standard cells with 17
flip-flops. In the whole-circuit benches it runs as the kit's transistor netlists. Its own
figures come from the ``logic`` and ``flow`` benches of the CI run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
     - Source
   * - failed checks of the bench around the switch model
     - 0 of 36,909
     - 0
     - Icarus, ``logic``
   * - least break-before-make gap in that bench, over 3,723 transitions
     - 3.63 ns
     - above 0
     - Icarus with the model's gate time constants at tt
   * - unknown outputs in the reset test, from unknown registers
     - 0
     - 0
     - Icarus, ``logic``
   * - detailed-route DRC and antenna violations
     - 0
     - 0
     - OpenROAD flow, ``flow``
   * - worst setup slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, 5% derate
     - 0.120 ns (slow)
     - at least 0
     - OpenROAD flow, ``flow``
   * - worst hold slack, same corners
     - 0.119 ns (fast)
     - at least 0
     - OpenROAD flow, ``flow``

The flow routes 67 cells in a 94.3 um square die. Its constraints treat ``sel`` and ``en`` as
asynchronous (1 ns maximum delay into the first synchroniser stage, no hold check) and bound
every clock-to-output to 1 ns, so that the skew between the eight controls stays within a
quarter of the clock period. The setup figure is set by that output bound.

Model
-----

``model/sp4t_arm.va`` models one arm for runs too long for the transistors. It carries the
series device, both shunts and the junctions as admittances that follow their gates, and each
gate as an RC. The ``model`` bench fits its parameters to block simulations of the extracted
core at each corner and compares the model's loss at 10 GHz with the extracted core's in the
same run. Every element of the model is non-negative, so it is passive by construction, and
the largest singular value of its S-matrix from 0.1 to 20 GHz is at most 0.990. In the CI run
the worst difference in loss over the four selections and five corners is 0.0002 dB at 10 GHz
(against the 0.3 dB of the specification) and 0.025 dB at 2 and 6 GHz, and in isolation
0.16 dB. The model settles up to 0.7 ns later than the transistors (ss_cold), over the
project's own 0.5 ns. From 0.1 to 20 GHz the model's loss stayed within 0.18 dB of the
extracted core's at every corner and at the five crossings (``make model-record``, with the
drivers that came before the mode). The fitted gate time constants at tt are 0.58 ns (series)
and 0.66 ns (the slower shunt). ``doc/model.rst`` gives the equations, the
parameters at every corner and the record from 0.1 to 20 GHz.
