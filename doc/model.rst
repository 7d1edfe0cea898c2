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

Every element then runs from its off value to its on value, ``x = x_off + (x_on - x_off) s``,
and carries a conductance in parallel with a capacitance. The series device sits between
``com`` and ``rf`` as a pi network, and each shunt is one admittance from ``rf`` to vss:

.. math::

   I_{com \to rf} = G_{ser}(s) V + \frac{d}{dt}\left(C_{ser}(s) V\right)

with ``G = 1/R_on`` in the on state. The capacitances are written as charges, ``ddt(C V)``, so
that charge is kept while a gate moves. The wiring between ``com`` and the throw, the line's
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
   * - control pins, floating pieces and ground among themselves
     - dropped, as they never reach the RF path

A floating piece of wire (tied to ground by Magic through 1e15 ohm) is taken as ground, which
overstates its coupling by a few percent of some tens of aF. Any element other than the kit's
``sg13_lv_nmos`` and ``rhigh``, its capacitors and those ties stops the fit.

Four kinds of block simulation are run at the corner:

1. **Admittances at 10 GHz.** Every device with its gate driven to the on level (driver input
   low) and to the off level (driver input high). A series device is driven from each end in
   turn, which gives its two-port admittance matrix and so its pi network. A shunt is a one-port
   from the throw. The bias resistors of ``com`` and of each throw are one-ports too. Each
   admittance ``G + jB`` becomes a conductance ``G`` and a capacitance ``B / (2 pi 10 GHz)``.
2. **Channel conductance.** Arm 1's series device with 10 mV across it and its gate swept from
   0 V to the supply. The threshold is where the tangent at the steepest point reaches zero, and
   the slope is taken between 200 mV and 100 mV below it.
3. **Gate resistance.** Each series gate resistor with 1 V across it.
4. **Gate steps.** All twelve gates through their drivers and gate resistors, turned on at 1 ns
   and off at 16 ns with 150 ps input edges, with the channel ends grounded. Each edge's time
   constant is its 10% to 90% time over ln 9, and the model takes the mean of the two edges.

The bench then runs the ``.sp`` analysis of the insertion loss row (matching inductor at
``com``, the drivers, 50 ohm ports, 45 points from 1 to 12 GHz, four selections) twice, once on
the extracted core and once on the model, and prints the largest difference in loss at 10 GHz
over the four selections as ``insertion_loss_error_db``. It prints every fitted parameter as a
figure, with its unit in the name (``arm1_series_on_resistance_ohm``), and two more for the
sequencer's logic bench: ``series_gate_time_constant_ns`` and ``shunt_gate_time_constant_ns``,
the slowest series gate and the slowest shunt gate. A failed simulation, a missing result, an
on conductance that is not positive, a gate that never crosses 10% or 90%, or a threshold sweep
without a rise stops the bench with a non-zero exit.

``make model-parameters`` writes the fitted parameters at typical to
``model/parameters_tt.txt``, which is committed.

Because each block is a piece of the extracted netlist and the pieces add up to the whole, the
model at the fit frequency is the extraction rearranged, and the error at 10 GHz stays below
0.001 dB. Away from 10 GHz it grows, as the record below shows.

Fitted parameters
-----------------

Arm 1 at each corner of the lock, from the record run on commit 7ba4396, whose fit is the model
bench's. Arm 4 is equal to
arm 1 within 0.1%, and arms 2 and 3 differ only in their 72 um output shunt (shown) and their
line capacitance (34.59 fF). The wiring capacitances come from the netlist and so do not change
with the corner.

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
   * - series on resistance (ohm)
     - 8.60
     - 11.80
     - 9.71
     - 8.94
     - 6.98
   * - series on capacitance (fF)
     - 14.3
     - 14.3
     - 14.1
     - 14.6
     - 14.5
   * - series off conductance (uS)
     - -250
     - -289
     - -256
     - -246
     - -217
   * - series off capacitance (fF)
     - 11.67
     - 11.85
     - 11.68
     - 11.70
     - 11.69
   * - series junction at com, off: conductance (uS), capacitance (fF)
     - 560, 19.2
     - 649, 20.2
     - 573, 19.5
     - 554, 19.0
     - 483, 18.2
   * - series junction at the throw, off: conductance (uS), capacitance (fF)
     - 471, 16.2
     - 544, 16.9
     - 482, 16.4
     - 467, 16.0
     - 409, 15.4
   * - inner shunt on resistance (ohm)
     - 8.31
     - 11.36
     - 9.36
     - 8.64
     - 6.75
   * - inner shunt off: conductance (uS), capacitance (fF)
     - 318, 31.7
     - 370, 32.9
     - 326, 32.0
     - 316, 31.5
     - 274, 30.7
   * - output shunt on resistance, 80 um (ohm)
     - 7.44
     - 10.15
     - 8.34
     - 7.75
     - 6.05
   * - output shunt off, 80 um: conductance (uS), capacitance (fF)
     - 350, 35.0
     - 408, 36.3
     - 360, 35.4
     - 347, 34.8
     - 300, 33.9
   * - output shunt on resistance, 72 um (ohm)
     - 8.31
     - 11.36
     - 9.36
     - 8.64
     - 6.75
   * - coupling capacitance, com to throw (fF)
     - 11.45
     - 11.45
     - 11.45
     - 11.45
     - 11.45
   * - line capacitance, arm 1 (fF)
     - 36.09
     - 36.09
     - 36.09
     - 36.09
     - 36.09
   * - throw bias: conductance (uS), capacitance (fF)
     - 47.6, 0.35
     - 43.7, 0.35
     - 32.9, 0.35
     - 72.2, 0.35
     - 54.3, 0.35
   * - common node capacitance (fF)
     - 20.46
     - 20.46
     - 20.46
     - 20.45
     - 20.45
   * - common bias resistance (kOhm)
     - 21.0
     - 22.9
     - 30.4
     - 13.8
     - 18.4

The on-state junctions differ from the off-state ones by 1 to 4% and are in
``model/parameters_tt.txt``. The series device's off conductance is negative: at 10 GHz its gate
path (gate-source and gate-drain capacitance through a lossy gate) puts more loss into the two
shunt elements of the pi than the device has, and the series element takes it back. The three
elements together are passive. The gate time constants are about a third of the 2.2 ns budget
of the architecture, because the gate capacitance seen through the 7 kOhm resistor is about
75 fF rather than the 160 fF that was budgeted.

Agreement with the extraction
-----------------------------

The specification asks for the model's insertion loss at 10 GHz within 0.3 dB of the extracted
core's. Each run below is ``signoff sim signoff/waspfourthrow.toml model --corner CORNER``,
two at a time on one thread each. The worst selection is throw 1 (and 4) at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted loss
     - Model loss
     - Error, worst selection
     - Run time
   * - tt
     - 1.9017 dB
     - 1.9019 dB
     - 0.00013 dB
     - 6.0 s
   * - ss_hot
     - 2.2714 dB
     - 2.2716 dB
     - 0.00017 dB
     - 6.2 s
   * - ss_cold
     - 2.0013 dB
     - 2.0012 dB
     - 0.00004 dB
     - 6.1 s
   * - ff_hot
     - 1.9307 dB
     - 1.9305 dB
     - 0.00014 dB
     - 7.8 s
   * - ff_cold
     - 1.6716 dB
     - 1.6717 dB
     - 0.00006 dB
     - 7.0 s

At tt the extracted figure equals that of the ``sparam`` bench (1.9017 dB).

Long record
-----------

``make model-record`` runs the bench ``model_record`` of ``studies/waspfourthrow.toml`` at the
five corners of the lock and the five crossings of the ranges, with the parameters fitted at
each. It runs the same ``.sp`` analysis from 0.1 to 20 GHz in 200 points on the model and on the
extracted core and prints the largest difference in loss over the four selections in each
band. It was run once on 2026-12-24, on commit 7ba4396, two runs at a time. All ten runs
finished, in 41 s for the whole record, and no run failed.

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

Only the 10 GHz column is within 0.3 dB everywhere. The model overstates the loss below
10 GHz, because every loss term is a conductance fixed at its 10 GHz value. Summed from the
table at tt, ``com`` and the selected throw carry about 3.4 mS of junction, off-state and bias
conductance (against 20 mS for a 50 ohm port) at every frequency. We put the error down to the
substrate network behind those terms, whose loss falls with frequency in the transistors, but
that was not simulated separately. A record over a band should use the model only near 10 GHz
until the loss terms are made series RC elements, which is not done yet.

What the model leaves out
-------------------------

- Substrate coupling between arms, and any coupling between throws. The extraction has none
  either, so both flatter isolation.
- Frequency dependence beyond one capacitance and one conductance per element (see the record).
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
reruns ``model_insertion_loss`` at every corner. The tt figures below are from a copy of the
project with the patch applied and rebuilt with ``make netlists extracted``. Those of the other
corners are from a copy with the same one-line edit made by hand, from which the patch was
taken.

.. list-table::
   :header-rows: 1

   * - Corner
     - insertion_loss_error_db
     - arm3_series_on_resistance_ohm
     - arm3_series_off_conductance_us
     - arm3_series_gate_time_constant_ns
   * - tt, clean
     - 0.0001
     - 8.60
     - -250
     - 0.53
   * - tt
     - 0.69
     - 12.91
     - 10274
     - 2.10
   * - ss_hot
     - 0.94
     - 19.51
     - -29
     - 2.20
   * - ss_cold
     - 0.47
     - 14.02
     - -19
     - 2.51
   * - ff_hot
     - 0.92
     - 14.11
     - 20976
     - 1.86
   * - ff_cold
     - 2.43
     - 10.13
     - 11953
     - 1.95

The model row misses at every corner, because the model takes its fitted values to hold at the
rails and interpolates between them at the gate's real level. On the same copy ``sparam``
misses its loss row at tt (4.00 dB) and its isolation rows (30.9 dB at 10 GHz), but meets every
row at ss_hot, where the fitted off conductance of arm 3 (-29 uS) shows its off gate much nearer
ground than at tt.
