Verilog-A model of the switch core
==================================

The model stands in for ``sp4t_core`` in runs too long for the transistors. Each arm is one
instance of ``sp4t_arm`` (``model/sp4t_arm.va``), which carries its series device, inner shunt
and output shunt as admittances that follow their gates, the junctions of the series device at
both ends, the arm's wiring and its throw bias resistor, and an RC for each gate. The core puts
four arms at ``com`` with the common node's own wiring capacitance and bias resistor. OpenVAF
compiles the module into ``build/model/sp4t_arm.osdi`` (``make model``, also part of
``make netlists``), and ``signoff/waspfourthrow.toml`` loads it through ``[spice] osdi`` into
every simulation of the whole switch.

Equations
---------

Each gate is driven from its control input through a resistor and charges a capacitor to vss,
so its step response has the fitted time constant:

.. math::

   I_{g \to gate} = \frac{V_g - V_{gate}}{R_{gate}}, \qquad
   I_{gate \to vss} = \frac{d}{dt}\left(\frac{\tau}{R_{gate}} V_{gate}\right)

The gate voltage sets the share of the on state, which follows a MOS channel: exponential below
the threshold and linear above it, zero at 0 V and one at the supply:

.. math::

   F(v) = \ln\left(1 + e^{(v - V_t)/n}\right), \qquad
   s = \frac{F(V_{gate}) - F(0)}{F(V_{dd}) - F(0)}

Every element then runs from its off value to its on value, ``x = x_off + (x_on - x_off) s``.
The series device sits between ``com`` and ``rf`` as a pi network of three elements (the
through element and one junction at each end), and each shunt is one element from ``rf`` to
vss. Each element is a conductance and a capacitance in parallel with a substrate branch, a
capacitance behind a resistance:

.. math::

   Y = G + j\omega C + \frac{j\omega C_{sub}}{1 + j\omega R_{sub} C_{sub}}

with ``G = 1/R_on`` for the channel of an on device. In the time domain the branch has a node
of its own that holds the voltage across its capacitance:

.. math::

   V = V_{sub} + \tau \frac{dV_{sub}}{dt}, \qquad \tau = R_{sub} C_{sub}, \qquad
   I = G V + \frac{d}{dt}\left(C V\right) + \frac{d}{dt}\left(C_{sub} V_{sub}\right)

The model interpolates ``C_sub`` and ``tau`` between the states, so the branch stays defined
where a capacitance is zero. The capacitances are written as charges, ``ddt(C V)``, so that
charge is kept while a gate moves. The wiring between ``com`` and the throw, the line's
capacitance to ground and the throw's bias resistor are fixed elements of the arm.

We avoid ``transition``, ``cross``, ``timer``, ``idtmod`` and ``absdelay``, because OpenVAF
compiles them and then gets them wrong. The gate's delay is the RC above.

The fit
-------

The model bench (``model``, a command bench of ``signoff/waspfourthrow.toml``) runs
``scripts/model_fit.tcl`` once at each corner. It reads the core from the netlist that signoff
supplies, which is the merged extraction, and builds its block simulations from the very lines
of that netlist, so that the drawn devices and their wiring count.

Each device is recognised by its gate resistor, which leads to one of the core's control pins
(``g_ser3`` names the series device of arm 3), and must sit where that role puts it. A device is
copied into a block with its gate resistor and every capacitor of the netlist at its gate or
its control pin, and its gate is driven by an output of its own of an ``sp4t_driver``. Every
other capacitor is carried as follows:

.. list-table::
   :header-rows: 1

   * - Capacitor between
     - Carried as
   * - ``com`` and a throw
     - the arm's ``coupling_capacitance``
   * - a throw and anything else
     - the arm's ``line_capacitance``
   * - ``com`` and anything else
     - the common node's capacitance
   * - two throws
     - none: the fit stops, because the model has no element for it
   * - control pins and ground among themselves
     - dropped, as they never reach the RF path

The extraction that the fit reads has no floating node left, since the rhigh bodies are folded
onto their resistors (``layout/README.md``). A floating piece of wire, tied to ground by Magic
through 1e15 ohm, would be taken as ground. Any element other than the kit's ``sg13_lv_nmos``
and ``rhigh``, its capacitors and such ties stops the fit.

Four kinds of block simulation are run at the corner:

1. **Admittances at 2 and 10 GHz.** Every device with its gate driven to the on level
   (driver input low) and to the off level (driver input high). A series device is driven from
   each end in turn, which gives its two-port admittance matrix and so its pi network. A shunt
   is a one-port from the throw. The bias resistors of ``com`` and of each throw are one-ports
   too, and are taken as a conductance and a capacitance at 10 GHz.
2. **Channel conductance.** Arm 1's series device with 10 mV across it and its gate swept from
   0 V to the supply. The threshold is where the tangent at the steepest point reaches zero, and
   the slope is taken between 200 mV and 100 mV below it.
3. **Gate resistance.** Each series gate resistor with 1 V across it.
4. **Gate steps.** All twelve gates through their drivers and gate resistors, turned on at 1 ns
   and off at 16 ns with 150 ps input edges, with the channel ends grounded. Each edge's time
   constant is its 10% to 90% time over ln 9, and the model takes the mean of the two edges.

Each device element is fitted to its two admittances exactly. With ``C = B / omega`` at each
frequency, a single pole moves capacitance into conductance, so the branch's time constant is
the drop in capacitance over the rise in conductance from 2 to 10 GHz:

.. math::

   \tau = \frac{C(2\,\mathrm{GHz}) - C(10\,\mathrm{GHz})}{G(10\,\mathrm{GHz}) - G(2\,\mathrm{GHz})}

``C_sub`` follows from the rise in conductance, and ``G`` and ``C`` are what remains at 10 GHz,
so the model still equals the extraction there. For example, the off junction of arm 1's
series device at ``com`` (tt) goes from 72.3 uS and 23.99 fF at 2 GHz to 559.9 uS and 19.23 fF
at 10 GHz, which gives a time constant of 9.76 ps (a corner near 16 GHz), 18.4 fF behind
530 ohm, and 44.3 uS with 5.86 fF beside it.

Every element of the model is non-negative, so that each state of the model is a network of
positive conductances and capacitances, which cannot give gain. The Verilog-A module declares
every element's parameter as non-negative, and the share of the on state is held within 0 to 1,
so that a gate below vss (as in the negative-bias mode) or above the supply cannot take an
element past its fitted values.

The series device's pi network does not fit that rule as it stands. Its through element comes
out with a negative branch (about -8 fF behind -1.2 kOhm) and a negative conductance of about
-20 uS in both states. The negative branch is the pi image of the body that the two junctions
share: two capacitances a and b to one conductance g to ground form a T, and the T's pi network
has a through element with a branch of -ab / (a + b) and ends with branches of a and b, all with
the time constant (a + b) / g. The fit therefore reads the T from the through element's
negative branch, splits it between the ends as their own branches stand, and takes its images
out of all three elements. The model keeps the T as a T, with a body node of its own, and what
is left of the through element is a conductance and a capacitance. Any negative conductance
left there goes into both ends, which keeps the input admittance of each end. What is left at
an end is fitted as before, and where that needs a negative element, the end is taken as a
conductance and a capacitance at 10 GHz alone.

The fit stops when an end, a shunt or what is left of the through element has a negative
capacitance at 10 GHz.

The bench then runs the ``.sp`` analysis of the insertion loss row (matching inductor at
``com``, the drivers, 50 ohm ports, 45 points from 1 to 12 GHz, four selections) twice, once on
the extracted core and once on the model. It prints the largest difference over the four
selections in loss at 2, 6 and 10 GHz (``loss_error_2ghz_db`` and so on, and
``insertion_loss_error_db`` at 10 GHz) and in isolation at 2, 6 and 10 GHz, the isolation of a
selection being its worst unselected throw. It then changes the throw from 2 to 1 at the
drivers' inputs, with the 2.5 GHz carrier of the ``switching`` bench, on both cores, and prints
each settling time to within 0.5 dB of the final level at ``rf1`` and their difference
(``settling_error_ns``). Last, it runs the model core alone with 50 ohm ports at ``com`` and
the four throws, each throw selected and every throw off, from 0.1 to 20 GHz in 200 points, and
prints the largest singular value of the S-matrix over all of them (``max_singular_value``),
which a passive network keeps at or below 1.

It prints every fitted parameter as a figure, with its unit in the name
(``arm1_series_on_resistance_ohm``), and two more for the sequencer's logic bench:
``series_gate_time_constant_ns`` and ``shunt_gate_time_constant_ns``, the slowest series gate
and the slowest shunt gate. A failed simulation, a missing result, an on conductance that is not
positive, a gate that never crosses 10% or 90%, or a threshold sweep without a rise stops the
bench with a non-zero exit.

``make model-parameters`` writes the fitted parameters at typical to
``model/parameters_tt.txt``, which is committed. ``tests/model_parameters.test`` fits the model
afresh at tt in ``make test`` and fails where a parameter differs from the committed one by more
than 0.1% (or 0.01 of its unit near zero), so that a changed cell cannot leave the file stale.

Because each block is a piece of the extracted netlist and the pieces add up to the whole, the
model at the fit frequencies is the extraction rearranged, and the error at 10 GHz stays below
0.001 dB. Between and around them the substrate branch carries it, as the record below shows.

Where the loss comes from
-------------------------

We swept the admittances of every device from 0.1 to 20 GHz (20 points a decade) with the fit's
own block deck at tt, on and off, once with the kit's RF card (``rfmode=1``, as the extraction
has it) and once with ``rfmode=0``. This was a scratch run on the tree of the model bench, and
the deck is not part of the project. Arm 1, off:

.. list-table::
   :header-rows: 1

   * - Element
     - 0.1 GHz
     - 1 GHz
     - 2.5 GHz
     - 10 GHz
     - 15.9 GHz
     - 10 GHz, ``rfmode=0``
   * - series junction at ``com``: conductance (uS), capacitance (fF)
     - 3.4, 43.0
     - 48.8, 25.9
     - 87.7, 23.6
     - 562, 19.2
     - 1015, 15.4
     - 46.3, 24.1
   * - series through element: conductance (uS), capacitance (fF)
     - -1.6, 0.7
     - -22.5, 8.6
     - -40.0, 9.7
     - -251, 11.7
     - -449, 13.4
     - -21.5, 9.8
   * - inner shunt: conductance (uS), capacitance (fF)
     - 2.0, 44.9
     - 26.8, 35.4
     - 48.7, 34.2
     - 319, 31.7
     - 581, 29.6
     - 25.0, 34.8
   * - throw bias resistor: conductance (uS)
     - 47.5
     - 47.5
     - 47.5
     - 47.6
     - 47.7
     - 47.6

Two mechanisms show. Below about 1 GHz each gate is held to its driver through the 7 kOhm
resistor, so the gate capacitance sits to ground and the element's capacitance is high. Above
that the gate floats, and the element settles at some tens of uS, a plateau that ``rfmode=0``
keeps up to 20 GHz. Above 2 GHz the RF card adds a loss that grows nearly as the square of
frequency, with a corner near 16 GHz. We put it down to the card's substrate network (the body
and junction resistances behind the junction and channel capacitances), although the card also
adds gate resistance and the two were not simulated apart. This second term carries almost all
of the loss at 10 GHz, and a conductance fixed at its 10 GHz value put more than ten times the
real loss at 1 GHz. The on devices show the same rise on top of their channel conductance, and
the bias resistors change by less than 0.3% over the band.

The substrate branch carries the second mechanism, and the first is the constant conductance
beside it. Fitted at 2 and 10 GHz, every element of arm 1 at tt stays within 8 uS of its swept
conductance from 0.8 to 9 GHz, 18 uS at 12.6 GHz and 75 uS at 17.8 GHz, where the element
itself has more than 1 mS. Below 0.8 GHz the model keeps the plateau where the gate path falls
away, so it overstates the conductance by up to 47 uS for an element and the capacitance by up
to 29 fF at 0.1 GHz. Both are small beside a 50 ohm port at those frequencies.

Fitted parameters
-----------------

Arm 1 at each corner of the lock, from ``signoff sim signoff/waspfourthrow.toml model --corner
CORNER`` on the tree of the commit that made the model passive. Arm 4 is equal to arm 1 within
0.1%, and arms 2 and 3 differ only in their 72 um output shunt (shown) and their line
capacitance (34.56 fF). The wiring capacitances come from the
netlist and so do not change with the corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - threshold voltage (V)
     - 0.504
     - 0.518
     - 0.600
     - 0.401
     - 0.487
   * - subthreshold slope (mV per e-fold)
     - 39.7
     - 42.3
     - 29.5
     - 46.7
     - 33.4
   * - gate resistance (kOhm)
     - 6.99
     - 7.57
     - 10.08
     - 4.65
     - 6.19
   * - series gate time constant (ns)
     - 0.528
     - 0.548
     - 0.721
     - 0.375
     - 0.492
   * - inner shunt gate time constant (ns)
     - 0.541
     - 0.561
     - 0.738
     - 0.384
     - 0.504
   * - output shunt gate time constant, 80 um (ns)
     - 0.594
     - 0.616
     - 0.810
     - 0.422
     - 0.554
   * - series on: resistance (ohm), capacitance (fF)
     - 8.59, 12.04
     - 11.76, 11.44
     - 9.68, 11.78
     - 8.92, 12.18
     - 6.97, 12.65
   * - series off: conductance (uS), capacitance (fF)
     - 0.0, 9.37
     - 0.0, 8.98
     - 0.0, 9.36
     - 0.0, 9.24
     - 0.0, 9.81
   * - series body, off: capacitance at com and at the throw (fF), conductance (mS)
     - 17.78, 14.93, 3.27
     - 20.45, 17.10, 3.53
     - 18.97, 15.96, 3.64
     - 16.31, 13.65, 2.68
     - 15.13, 12.75, 2.87
   * - series body, on: capacitance at com and at the throw (fF), conductance (mS)
     - 17.94, 15.16, 3.38
     - 20.58, 17.35, 3.63
     - 19.17, 16.29, 3.75
     - 16.36, 13.79, 2.75
     - 15.42, 13.10, 3.02
   * - series junction at com, off: conductance (uS), capacitance (fF)
     - 23.7, 2.09
     - 21.4, 1.89
     - 17.1, 3.06
     - 45.5, 8.05
     - 36.8, 7.22
   * - series junction at com, off, substrate branch: capacitance (fF), resistance (ohm)
     - 4.40, 165
     - 4.15, 232
     - 2.55, 545
     - 0.00, 0
     - 0.00, 0
   * - series junction at the throw, off: conductance (uS), capacitance (fF)
     - 28.1, 5.49
     - 28.6, 5.10
     - 23.6, 4.74
     - 26.5, 4.87
     - 28.9, 6.14
   * - series junction at the throw, off, substrate branch: capacitance (fF), resistance (ohm)
     - 0.00, 0
     - 0.00, 0
     - 0.00, 0
     - 1.97, 644
     - 0.00, 0
   * - inner shunt on resistance (ohm)
     - 8.33
     - 11.41
     - 9.39
     - 8.66
     - 6.76
   * - inner shunt off: conductance (uS), capacitance (fF)
     - 24.2, 23.92
     - 22.0, 24.18
     - 17.5, 23.52
     - 35.2, 24.77
     - 27.4, 24.00
   * - inner shunt off, substrate branch: capacitance (fF), resistance (ohm)
     - 10.61, 898
     - 12.22, 830
     - 11.34, 811
     - 9.69, 1093
     - 9.01, 1027
   * - output shunt on resistance, 80 um (ohm)
     - 7.45
     - 10.19
     - 8.37
     - 7.76
     - 6.06
   * - output shunt off, 80 um: conductance (uS), capacitance (fF)
     - 24.7, 26.19
     - 22.4, 26.53
     - 17.8, 25.82
     - 36.5, 27.04
     - 28.0, 26.23
   * - output shunt off, 80 um, substrate branch: capacitance (fF), resistance (ohm)
     - 11.88, 785
     - 13.64, 733
     - 12.65, 719
     - 10.88, 936
     - 10.14, 883
   * - output shunt on resistance, 72 um (ohm)
     - 8.33
     - 11.41
     - 9.39
     - 8.66
     - 6.76
   * - coupling capacitance, com to throw (fF)
     - 11.45
     - 11.45
     - 11.45
     - 11.45
     - 11.45
   * - line capacitance, arm 1 (fF)
     - 36.05
     - 36.05
     - 36.05
     - 36.05
     - 36.05
   * - throw bias: conductance (uS), capacitance (fF)
     - 47.6, 0.35
     - 43.7, 0.35
     - 32.9, 0.35
     - 72.2, 0.35
     - 54.3, 0.35
   * - common node capacitance (fF)
     - 20.42
     - 20.42
     - 20.42
     - 20.42
     - 20.42
   * - common bias resistance (kOhm)
     - 21.0
     - 22.9
     - 30.4
     - 13.8
     - 18.4

The on-state junctions and the substrate branches of the on devices are in
``model/parameters_tt.txt``. The series body is nearly the same in both states, 18 and 15 fF to a
body with about 300 ohm to ground, and it carries most of each junction's loss at 10 GHz. What is
left at the ends is small, and where its own two-frequency fit needs a negative element it is
kept at 10 GHz alone, which the bench prints as a ``bounded:`` line (two of the four junction
elements of each arm at tt). The series device's through element keeps no conductance: the 20 uS or so that
its fit leaves negative go into both ends. The gate time constants are
about a third of the 2.2 ns budget of the architecture, because the gate capacitance seen
through the 7 kOhm resistor is about 75 fF rather than the 160 fF that was budgeted.

Agreement with the extraction
-----------------------------

The specification asks for the model's insertion loss at 10 GHz within 0.3 dB of the extracted
core's, and the project's own rows ask for loss within 0.3 dB at 2 and 6 GHz, isolation within
1 dB at 2, 6 and 10 GHz, settling within 0.5 ns and a largest singular value of at most 1. Each
run below is ``signoff sim signoff/waspfourthrow.toml model --corner CORNER`` on the tree of the
commit that made the model passive, one thread a run. A run took 12.7 s at tt. Loss is that of
throw 1 at 10 GHz, and the errors are the worst of the four selections.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loss at 10 GHz, extracted and model
     - Loss error at 2, 6 and 10 GHz
     - Isolation error at 2, 6 and 10 GHz
     - Settling, extracted and model
     - Largest singular value
   * - tt
     - 1.9015 and 1.9016 dB
     - 0.003, 0.011 and 0.0001 dB
     - 0.07, 0.08 and 0.02 dB
     - 1.15 and 1.10 ns
     - 0.9859
   * - ss_hot
     - 2.2712 and 2.2713 dB
     - 0.007, 0.013 and 0.0001 dB
     - 0.07, 0.08 and 0.02 dB
     - 1.30 and 1.30 ns
     - 0.9871
   * - ss_cold
     - 2.0011 and 2.0010 dB
     - 0.002, 0.006 and 0.0001 dB
     - 0.04, 0.05 and 0.02 dB
     - 1.65 and 1.65 ns
     - 0.9899
   * - ff_hot
     - 1.9304 and 1.9303 dB
     - 0.010, 0.025 and 0.0002 dB
     - 0.10, 0.15 and 0.03 dB
     - 1.10 and 1.05 ns
     - 0.9749
   * - ff_cold
     - 1.6714 and 1.6714 dB
     - 0.009, 0.016 and 0.0000 dB
     - 0.08, 0.10 and 0.02 dB
     - 1.10 and 1.10 ns
     - 0.9802

At every corner the largest singular value lies at 0.1 GHz, where the selected path has least
loss. These runs had the drivers of twelve lv inverters. With the level-shifted drivers of the
negative-bias mode, the CI run of commit b3745cb gave the same loss and isolation within 0.01 dB
and a largest singular value of 0.975 to 0.990, but the model settled 0.05 to 0.7 ns later than
the transistors (2.95 against 3.65 ns at ss_cold, 1.85 against 1.9 ns at tt). Its gate time
constant was fitted to the 10% to 90% slope of an edge that starts after the shifters' delay
and rises more slowly at first. Each gate's time constant is now the first moment (Elmore
delay) of its response to a step at the driver's output pin, and the logic bench takes each
arm's delay from the control input. On commit d4cdfa6 the model settles within 0 to 0.1 ns of
the transistors over the corners, and its gates' final levels agree within 0.1 to 22.3 mV
(row ``model_gate_levels``, at most 50 mV), from ``model`` at every corner. The settling times resolve to 50 ps, the step between the carrier periods that the
measure starts. Before the model was made passive, its loss at 10 GHz agreed with the
extraction to 0.0002 dB at every corner (commit 6dfd239), and its isolation and settling were
not compared. A first passive fit that dropped the series device's negative branch, with no body
T, raised the loss error at 10 GHz to 0.15 to 0.20 dB over the corners (a run of each corner on
the same tree), because the through element's negative conductance then went missing from the
load of every off arm at ``com``.

Long record
-----------

``make model-record`` runs the bench ``model_record`` of ``studies/waspfourthrow.toml`` at the
five corners of the lock and the five crossings of the ranges, with the parameters fitted at
each. Beside all that the ``model`` bench prints, it runs the same ``.sp`` analysis from 0.1 to
20 GHz in 200 points on the model and on the extracted core and prints the largest difference
in loss over the four selections in each band. Return loss over the band has not been compared
with the extraction.

The passive model was recorded on the tree of the commit that made it passive, two runs at a
time. All ten runs finished, in 65 s for the whole record, and no run failed. Every band is
within 0.3 dB at every corner and crossing. The largest error is 0.18 dB from 12 to 20 GHz at
ff_hot and ff_low_hot, where the single pole fitted at 2 and 10 GHz starts to fall short of the
substrate loss. Below 2 GHz the error stays under 0.09 dB, from the gate path's plateau that the
model keeps down to 0.1 GHz. At every corner and crossing the isolation agrees within 0.15 dB at
2, 6 and 10 GHz, the settling within 0.1 ns, and the largest singular value lies between 0.975
and 0.990.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.1 to 2 GHz
     - 2 to 6 GHz
     - 6 to 12 GHz
     - 12 to 20 GHz
     - at 10 GHz
   * - tt
     - 0.05 dB
     - 0.01 dB
     - 0.02 dB
     - 0.08 dB
     - 0.0001 dB
   * - ss_hot
     - 0.05 dB
     - 0.01 dB
     - 0.01 dB
     - 0.07 dB
     - 0.0001 dB
   * - ss_cold
     - 0.03 dB
     - 0.01 dB
     - 0.01 dB
     - 0.04 dB
     - 0.0001 dB
   * - ff_hot
     - 0.08 dB
     - 0.02 dB
     - 0.03 dB
     - 0.18 dB
     - 0.0002 dB
   * - ff_cold
     - 0.06 dB
     - 0.02 dB
     - 0.02 dB
     - 0.13 dB
     - 0.0000 dB
   * - ff_low_hot
     - 0.08 dB
     - 0.02 dB
     - 0.03 dB
     - 0.18 dB
     - 0.0001 dB
   * - ss_bcs_hot
     - 0.08 dB
     - 0.03 dB
     - 0.03 dB
     - 0.15 dB
     - 0.0001 dB
   * - ss_bcs_cold
     - 0.06 dB
     - 0.01 dB
     - 0.02 dB
     - 0.10 dB
     - 0.0001 dB
   * - ff_wcs_hot
     - 0.05 dB
     - 0.01 dB
     - 0.01 dB
     - 0.08 dB
     - 0.0001 dB
   * - ff_wcs_cold
     - 0.03 dB
     - 0.01 dB
     - 0.01 dB
     - 0.05 dB
     - 0.0001 dB

The model with substrate branches before it was made passive (commit 972fc8a) gave the same
bands within 0.01 dB, with 0.17 dB as its largest error.

Before the substrate branches, every element was a conductance and a capacitance fixed at
their 10 GHz values. That model was recorded once on 2026-12-24, on commit 7ba4396, in 41 s
for the ten runs, none failed, and only the 10 GHz column was within 0.3 dB everywhere. It
overstated the loss below 10 GHz by up to 0.75 dB, because the substrate loss that it held at
its 10 GHz value falls nearly as the square of frequency (see the sweep above).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.1 to 2 GHz
     - 2 to 6 GHz
     - 6 to 12 GHz
     - 12 to 20 GHz
     - at 10 GHz
   * - tt
     - 0.61 dB
     - 0.53 dB
     - 0.31 dB
     - 0.29 dB
     - 0.0001 dB
   * - ss_hot
     - 0.72 dB
     - 0.64 dB
     - 0.37 dB
     - 0.30 dB
     - 0.0002 dB
   * - ss_cold
     - 0.63 dB
     - 0.56 dB
     - 0.33 dB
     - 0.29 dB
     - 0.0000 dB
   * - ff_hot
     - 0.61 dB
     - 0.50 dB
     - 0.30 dB
     - 0.30 dB
     - 0.0001 dB
   * - ff_cold
     - 0.52 dB
     - 0.44 dB
     - 0.27 dB
     - 0.29 dB
     - 0.0001 dB
   * - ff_low_hot
     - 0.62 dB
     - 0.51 dB
     - 0.30 dB
     - 0.31 dB
     - 0.0002 dB
   * - ss_bcs_hot
     - 0.75 dB
     - 0.64 dB
     - 0.36 dB
     - 0.30 dB
     - 0.0002 dB
   * - ss_bcs_cold
     - 0.65 dB
     - 0.56 dB
     - 0.33 dB
     - 0.29 dB
     - 0.0001 dB
   * - ff_wcs_hot
     - 0.58 dB
     - 0.50 dB
     - 0.30 dB
     - 0.30 dB
     - 0.0001 dB
   * - ff_wcs_cold
     - 0.50 dB
     - 0.44 dB
     - 0.27 dB
     - 0.29 dB
     - 0.0000 dB

What the model leaves out
-------------------------

- Substrate coupling between arms, and any coupling between throws. The extraction has none
  either, so both flatter isolation.
- The gate path's pole below 1 GHz, where every element keeps its plateau conductance, and the
  substrate loss above about 16 GHz beyond a single pole (see the record).
- Nonlinearity other than the gate voltage's. The channel and the junctions are linear in the
  RF voltage, so P1dB, IIP3 and the clamp at the selected throw are not modelled.
- The gate's dependence on the channel's RF voltage. The on share follows the gate voltage to
  vss, which equals the gate-to-channel voltage only because every RF node sits at 0 V DC.
- Gate levels between the rails in a settled state. The fitted on and off values are those at
  the rails that the drivers give, so a gate that settles elsewhere is modelled only through the
  interpolation above.
- The nonlinear gate capacitance and the driver's own edge, which are folded into one time
  constant per gate. The model's transient gate response was not compared with the
  transistors'.
- Mismatch. The fit runs at one sample and takes the threshold from arm 1 for every arm.

Planted fault
-------------

``tests/faults/driver_ser3_pulldown_pmos_model.patch`` gives the pull-down of the series
inverter of throw 3 in ``cells/sp4t_driver.sch`` the pMOS model. Its body stays on vss, so the
series gate of throw 3 neither reaches the supply nor returns to ground. The ``[[fault]]`` entry
reruns ``model_insertion_loss`` at every corner.

With the substrate branches, the patch was applied to a plain copy of commit 972fc8a, which was
rebuilt with ``make netlists extracted`` and run with the model bench at tt and ss_hot (6.0 s
each). Both runs missed the row, and the fit placed every element. The other three corners were
not run with the substrate branches. Their rows below are from the model before them, on a
copy with the same one-line edit made by hand, from which the patch was taken.

.. list-table::
   :header-rows: 1

   * - Corner
     - insertion_loss_error_db
     - arm3_series_on_resistance_ohm
     - arm3_series_off_conductance_us
     - arm3_series_gate_time_constant_ns
   * - tt, clean
     - 0.0001
     - 8.59
     - -20
     - 0.53
   * - tt
     - 0.69
     - 12.87
     - 10516
     - 2.10
   * - ss_hot
     - 0.94
     - 19.41
     - 248
     - 2.20
   * - ss_cold, before the substrate branches
     - 0.47
     - 14.02
     - -19
     - 2.51
   * - ff_hot, before the substrate branches
     - 0.92
     - 14.11
     - 20976
     - 1.86
   * - ff_cold, before the substrate branches
     - 2.43
     - 10.13
     - 11953
     - 1.95

The model row misses, because the model takes its fitted values to hold at the rails and
interpolates between them at the gate's real level. The errors at tt and ss_hot equal those of
the model before the substrate branches to two decimals. The off conductance is now the
plateau beside the substrate branch rather than the total at 10 GHz, so it reads 248 uS at
ss_hot where it read -29 uS before. On the same copy ``sparam`` misses its loss row at tt
(4.00 dB) and its isolation rows (30.9 dB at 10 GHz), but meets every row at ss_hot, where the
off gate of arm 3 sits much nearer ground than at tt. ``sparam`` simulates transistors only, so
that run was not repeated.
