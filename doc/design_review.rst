Design review
=============

The plan was reviewed against the specification before any design work, by hand analysis
from the kit's model files. Each fault found is listed below with the case that showed it,
the fix that the plan now carries and the test or run that covers it. Every covering test
and run is built and runs in CI or as the make target named. DR16 to DR20 come from a later
review of the plan's negative-bias mode, and DR21 to DR25 from a review of the landed switch,
its layout and its model. DR26 to DR33 come from a review of the negative-bias mode as built,
and DR34 to DR38 from a review of the revised regulation plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - A binary state decoded into the outputs, cleared to 00 by ``en`` low, never connects
       rf1 when enabled with ``sel`` = 0, keeps random power-up states, and lets a select on
       the next cycle collide with the last change.
     - No sequencing state. Every control is recomputed on every edge from the two latest
       synchronised samples of ``sel`` and ``en``.
     - ``function`` bench (power-up with enable high, enable on each select including 0,
       enable pulse mid-change, consecutive selects, a to b to a) and the Icarus bench
       ``rtl/sp4t_sequencer_tb.sv`` from random register states, around a behavioural model
       of the switch, and the reset test ``rtl/sp4t_sequencer_reset_tb.sv``. Both run in the
       ``logic`` bench of sign-off (rows ``logic_bench`` and ``logic_reset``).
   * - DR2
     - medium
     - ``sel`` sampled by one flop tears a 01 to 10 change into 11 or 00 for a sample and
       turns a wrong series device on for a cycle.
     - Two-stage synchroniser on both ``sel`` bits and on ``en``. A torn code lasts one
       sample and can never turn a series device on.
     - ``function`` bench with select edges 0.05 ns after and before a clock edge; the Icarus
       bench sweeps the select edge across the period with bit skew. The flow's SDC
       (``flow/sp4t_sequencer.sdc``) declares both inputs asynchronous, and ``flow`` times it.
   * - DR3
     - medium
     - Enable settling came to 24.3 to 24.9 ns at ss_cold with 10 kOhm gate resistors and an
       extra register edge, and a bench with a kind input phase would hide up to 4 ns.
     - Outputs load the decode directly, 7 kOhm gate resistors, control edges placed 0.2 ns
       after a clock edge.
     - ``switching`` at every corner (rows ``select_settling`` and ``enable_settling``). The
       ``model`` bench measures the gate time constants through driver and resistor at every
       corner: 0.38 to 0.81 ns, against the 2.2 ns budgeted, because the gate capacitance seen
       through 7 kOhm is about 75 fF, not 160 fF (``doc/model.rst``).
   * - DR4
     - medium
     - Shunts of about the series width give 35 to 37 dB at ss_hot once extracted, and miss
       the 6 GHz stretch.
     - Shunts about twice the series width were planned. The arms hold 70 um series, 72 um
       inner shunt and 72 or 80 um output shunts, and DR14 explains why these sizes stand.
     - ``sparam`` at every corner on the extracted core, and ``core_sparam`` in the core's own
       configuration.
   * - DR5
     - medium
     - A dead path reads about 0 ns of settling, a failed ``meas`` keeps its last value, and a
       P1dB sweep that stops short prints nothing.
     - Settling counts only on the expected route, every ``meas`` failure voids the run, and
       the P1dB sweep fails when it finds no compression.
     - tcltest cases in ``tests/measure_settle.test`` and ``tests/measure_p1db.test``: a
       path that never turns on, a wrong throw, two gates on at once, a sweep with no
       compression, and missing or garbled wave files.
   * - DR6
     - medium
     - One P1dB deck shared by both P1dB rows would judge the extracted core under the
       schematic row's name.
     - ``p1db_schematic`` joins the four arm cells itself and never instantiates
       ``sp4t_core``.
     - ``p1db_schematic`` at every corner. The proof that it stays on the schematic comes
       with the drawn core.
   * - DR7
     - medium
     - With about 700 PSP devices a 10 GHz carrier limits the step, and a long ``function``
       run at 10 GHz would take 13 to 27 minutes.
     - ``function`` at a 1 GHz carrier, ``switching`` short, planted faults on short benches.
     - Run times measured in CI and recorded in the README.
   * - DR8
     - low
     - The plan put the P1dB limit at the junctions to the substrate, which carry well under
       1 uA at that swing.
     - The limit is the channel of the off devices with floating gates, which open when
       their node swings to about twice their threshold, worst at ff_hot. The three off series
       devices at ``com`` open first, then the off shunts of the selected throw, and the
       junctions carry about 1% of the diverted current at compression (DR15).
     - ``p1db_schematic`` at every corner, ``make currents``, and ``make bulk``, whose bodies
       floated through 20 kOhm gain only 0.2 to 0.3 dB of P1dB (``doc/bulk_bodies.rst``).
   * - DR9
     - low
     - The plan said a floating gate halves an off device's coupling, and some budget lines
       disagreed with each other.
     - Text and budgets corrected.
     - Reading of the corrected plan only; no run.

Review of the first cut
-----------------------

The first cut, with every row met on the schematic, was reviewed by reading its netlists,
decks and waveforms and by runs on copies of its sign-off folders. Its findings follow, with
what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR10
     - high
     - The arm devices ran the kit's plain MOS card (``rfmode=0``), with no gate resistance and
       no substrate network. The RF card gave 1.99 dB of loss at 10 GHz against 1.43 dB, and
       45.3 dB of isolation against 47.1 dB, at ss_hot.
     - Every arm device uses the ``sg13_lv_rf_nmos`` symbol with ``rfmode=1``. Magic extracts
       each finger as its own device with ``rfmode=1``, and ``scripts/merge_fingers.tcl``
       joins the fingers of each device again (ng = 8) so that the RF card sees the device it
       was characterised for. The benches simulate that netlist.
     - Every ``sparam``, ``p1db``, ``iip3`` and ``switching`` row at every corner, on the
       extracted core, in the CI run. ``tests/merge_fingers.test`` for the merge.
   * - DR11
     - high
     - The core, the drivers and all five ports shared one ideal ground. A shared inductance
       between the chip ground and the ports' ground costs isolation fast.
     - The layout has a ground beside each RF pin, the output shunt and ties of each throw
       return to the ground beside that throw, and a continuous TopMetal2 ground runs between
       the arms. The README states the ground that the isolation figures assume.
     - ``make ground`` (``sparam`` at tt with 0 to 100 pH of shared ground inductance),
       recorded in the README. On the extracted core 35 dB at 10 GHz holds up to about 13 pH
       of shared inductance.
   * - DR12
     - medium
     - The crossings of the specification's ranges were not run. Slow transistors with
       best-case resistors at 85 C gave more loss than any corner of the lock, and fast
       transistors at 85 C and 1.08 V less P1dB than ff_hot.
     - ``make crossings`` runs ``sparam``, ``p1db_schematic`` and ``switching`` at five
       crossings. Every row holds at each of them, and none was kept as a row of its own.
     - ``doc/crossings.rst``
   * - DR13
     - medium
     - ``sparam`` folded each selection's measures into the worst without checking them, so
       a failed measure would repeat the previous selection's figures.
     - Every measure is checked and a missing one stops the run. Each selection's own
       figures are printed.
     - ``sparam``
   * - DR14
     - low
     - This table said that the shunts are twice the series width, while the arms hold
       70 um series and 72 or 80 um shunts.
     - The record follows the cells. The extracted core gives 42.7 dB at 10 GHz and
       47.1 dB at 6 GHz at ss_hot (no substrate coupling), against 35 and 45 dB, so the present sizes stand and
       keep the loss and the throw capacitance low. The 80 um output shunts of rf1 and rf4
       were sized for 150 um lines. The drawn lines are 42 to 43 um on every arm, and the
       wider shunt is worth 0.45 dB of isolation on those throws.
     - ``sparam`` and ``core_sparam`` on the extracted core at every corner.
   * - DR15
     - medium
     - At ff_hot, ``rf1`` clamps near -0.70 V from 10 dBm up, which DR8 did not explain.
     - The device currents at the negative peak settle it. At 9 dBm (the compression point at
       ff_hot) the channels of the off devices carry 5.9 mA: the three off series devices at
       ``com`` 1.52 mA each and the two off shunts of ``rf1`` 0.62 and 0.70 mA. Their junctions
       carry 0.08 mA, about 1%. Each floating gate follows about half of the swing (-0.37 V
       with ``com`` at -0.74 V), so an off channel opens at a swing of about twice its
       threshold. At 14 dBm the channels carry 18.2 mA and the junctions 4.4 mA, so the
       junctions join in only well past compression. DR8 names the right mechanism, and the
       off series devices at the common node come first.
     - ``make currents`` (``benches/p1db_currents.sp`` at tt and ff_hot, 9 and 14 dBm), and
       ``make bulk`` for what floating the bodies would change (``doc/bulk_bodies.rst``)
   * - DR16
     - high
     - Drivers that swing from vdd to vneg put up to 1.98 V (ff_cold) across their devices,
       over the 1.6 V that the sg13_lv card allows for every terminal pair.
     - The level shifters, the twelve output inverters, the pump's tie switch and its shifter
       and the divider switch of the oscillator are sg13_hv, with their NMOS in isolated
       p-wells (``isolbox``) at vneg. Their drain-body voltage of up to 1.98 V, 2.3 V while
       switching, is shown against 3.0 V, because the hv card's 1.6 V for drain-body
       contradicts its own 3.3 V drain-source rating with the body at the source.
     - ``stress`` (every hv device, both modes, every corner), and ``driver_resistance`` for
       the drive that the hv devices keep with ``nbias`` low
   * - DR17
     - high
     - A pump whose transfer devices are all PMOS cannot reach -0.6 V at ss_cold.
     - Cross-coupled pump with lv PMOS switches to vss and lv NMOS transfer devices to vneg,
       each in an isolated p-well switched to the lower of its two terminals.
     - ``bias_pump`` (row ``pump_current`` at every corner) and ``nbias_startup`` at every
       corner with the drivers as the load
   * - DR18
     - high
     - A 5 pF reservoir sized for one change lets vneg leave its window by the second change
       of a fast sequence.
     - Pump of at least 40 uA at ss_cold into -0.5 V, an oscillator of 40 MHz or more, a
       reservoir of at least 10 pF, and vneg held in its window under one change each 16 ns
       for 2 us. The drivers as drawn push about 2 pC into vneg per change, five times the
       plan's 0.4 pC (``doc/negative_bias.rst``).
     - ``nbias_load`` (rows ``nbias_load_high`` and ``nbias_load_low``) and ``nbias_switching``
       at every corner
   * - DR19
     - high
     - A free-running pump held by a shunt element would draw about 40 uA and drift 2 mV/K.
     - Skip mode: a comparator runs the oscillator only while the tap of an rhigh divider
       from vdd to vneg, one third of the way up, is above vss, so vneg settles at -vdd/2.
     - ``nbias_idle`` at tt from a transient, ``vneg_v`` of ``nbias_startup`` at every corner,
       and the loop's ripple in ``doc/negative_bias.rst``
   * - DR20
     - high
     - A negative gate bias does nothing for drain-source voltage, so the mode's P1dB would sit
       past the 1.5 V that the sg13_lv card gives for drain-source.
     - The mode quotes a rated input power, the highest input at which every arm device stays
       within 1.5 V and every hv device within 3.0 V from simulated node voltages, beside its
       P1dB, and the datasheet's absolute maximum ratings carry both modes.
     - ``stress`` at every corner (rows ``rated_input_nbias``), ``p1db_nbias_schematic`` and
       ``p1db_nbias``
   * - DR21
     - medium
     - The fitted model had negative elements. At tt the series device of arm 1 had an off
       conductance of -20.5 uS and a substrate branch of -8.2 fF behind -1.19 kOhm when on, so
       at some frequency or corner a negative branch could give gain and a simulation of the
       model could oscillate.
     - The model is passive by construction. Every element parameter of ``sp4t_arm`` is
       declared non-negative and the share of the on state is held within 0 to 1. The series
       device's negative branch is read as the pi image of the body that its junctions share and
       kept as a T with a body node of its own, and what is left of each element is fitted with
       non-negative values, at 10 GHz alone where the two-frequency fit would need a negative
       one. The largest singular value of the model core's S-matrix is 0.975 to 0.990 over the
       corners, at 0.1 GHz.
     - ``model`` at every corner, rows ``model_passivity`` (largest singular value from 0.1 to
       20 GHz, each throw selected and every throw off) and ``model_insertion_loss``, and the
       fit's known-answer tests in ``tests/model_fit.test``
   * - DR22
     - medium
     - The model was compared only with what it was fitted to, the extracted loss at 10 GHz.
       Its isolation, its loss at other frequencies and its gate time constant were never
       compared with the transistors.
     - The ``model`` bench prints model against extracted loss at 2 and 6 GHz, isolation at 2,
       6 and 10 GHz, and the settling of a change of throw on both cores. Over the corners the
       loss agrees within 0.025 dB and the isolation within 0.16 dB. The settling agreed within
       50 ps with the drivers of twelve lv inverters, and with the level-shifted drivers the
       model settles 0.05 to 0.7 ns later, over the 0.5 ns of its row at ss_cold, which stays
       open (``doc/model.rst``).
     - ``model`` at every corner, rows ``model_loss_2ghz``, ``model_loss_6ghz``,
       ``model_isolation_2ghz``, ``model_isolation_6ghz``, ``model_isolation_10ghz`` and
       ``model_settling``
   * - DR23
     - low
     - ``model/parameters_tt.txt`` is generated once and read by the logic bench, so a change
       in a circuit could leave it stale without notice.
     - A test fits the model afresh at tt and compares every parameter with the committed
       file, failing past 0.1% (or 0.01 of the unit near zero).
     - ``tests/model_parameters.test`` in ``make test``
   * - DR24
     - medium
     - The whole-circuit decks simulated a gate netlist from the project's own Yosys script,
       while the flow synthesised, buffered and routed another netlist that no deck ran.
     - ``make routed`` converts the flow's routed netlist (clock tree, buffers and ties
       included) to SPICE as ``sp4t_sequencer_routed``, and the ``function`` bench runs the whole
       circuit with it. The flow runs once in a CI run, in ``build/flow`` ahead of sign-off, and
       the ``flow`` bench times and reads that run.
     - ``function`` at tt on the routed netlist, and ``tests/verilog_to_spice.test`` for the
       conversion of the clock tree's dummy loads
   * - DR25
     - low
     - The extracted core held 17 nodes on no net, each tied off by Magic through 1e15 ohm,
       read as floating metal beside the gate resistors and the RF pins.
     - Traced in Magic's extraction: they are the poly bodies of the 17 rhigh resistors, not
       metal, each booked to a node of its own. The kit's rhigh subcircuit already models the
       body's capacitance to the substrate, so ``scripts/resistor_bodies.tcl`` drops that part
       and folds each other coupling (a few hundredths of a femtofarad) half onto each terminal.
       The extracted netlist now has no ``Rfloat`` element.
     - ``make extracted`` (17 bodies folded, 0 ``Rfloat`` left) and
       ``tests/resistor_bodies.test``
   * - DR26
     - high
     - One change of throw put 2.1 pC into vneg at tt (1.6 pC from the driver alone), so the
       fastest sequence asked 131 uA of a pump that gave 86 uA at ss_cold.
     - The load bench measures the drivers' charge through a 0 V source, with the arms' gates
       in the load, and prints it as ``charge_per_change_pc``: 1.66 to 2.78 pC over the corners in the CI run of commit 6e66318 with the first-cut
       driver on main. A driver whose output PMOS take their gates from the vss..vdd stages,
       with shifters for the NMOS gates alone, reached 0.85 to 1.18 pC over the corners after
       its rework, with ``switching`` met at every corner, but its ``model`` run took 1172 s at
       ss_cold, so it is not on main and the row stays pending (``doc/failures.rst``).
     - ``nbias_load`` at every corner (row ``charge_per_change``, at most 1.0 pC, through a
       0 V source between the generator's vneg and the driver's vneg pin) and
       ``driver_resistance`` at every corner (row ``driver_output_resistance``)
   * - DR27
     - high
     - The skip loop overshot by the pump's current times the comparator's 17 ns over 11.4 pF,
       about 150 mV plus a 70 mV stroke, and power-up left vneg at -1.08 V at ff_cold.
     - A skip loop with a clocked sense amplifier behind a continuous preamplifier (8 um2 a
       device), a wake comparator, a ring that starts only once the comparators are biased,
       1 pF flying capacitors and a 64 pF reservoir. With ``nbias`` low the ring's supply sits
       at vss and the pump's flying nodes and wells are tied to vneg. In the clean
       clone's CI run of commit 6e66318 it settled at -0.542 to -0.671 V after ``nbias``
       rises and -0.536 to -0.672 V after power-up, within 0.36 us, at every corner.
     - ``nbias_startup`` at every corner (rows ``nbias_vneg``, ``nbias_vneg_powerup`` and
       ``loop_overshoot``) and ``nbias_load``
   * - DR28
     - high
     - CI took 276 CPU-minutes, and ``nbias_startup``, ``nbias_load`` and the spur bench
       stopped with "timestep too small" at ff_hot or tt.
     - Each deck keeps the solver setting it needs with its reason: ``chgtol=1e-12`` in
       ``nbias_switching`` and ``nbias_modes`` (ff_hot from 1378 to 297 s), ``abstol=1e-11`` in
       ``nbias_switching`` at its 20 ps step, ``reltol=1e-4`` in ``nbias_startup``, KLU in
       the decks that carry the generator with ``nbias`` low, and in ``nbias_load`` steps of at
       most 50 ps, the trapezoidal rule and 1 GOhm shunts. Every bench of the mode now runs
       through at every corner.
     - The run time of ``.ci/run`` on a clean clone, by bench, in the README (row ``ci_time``
       of the pending list until both figures are met)
   * - DR29
     - medium
     - The spur record of 1.31 us held no burst of the pump, so the row could not be decided.
     - The spur record is the one that ``nbias_load`` takes under the fastest sequence, where
       the pump runs most of the time, and ``scripts/spurs.tcl`` fails a record whose pump
       edges do not span its middle half.
     - ``nbias_load`` at every corner (row ``nbias_spurs``) and ``tests/spurs.test`` (a record
       whose only edges lie in its first tenth)
   * - DR30
     - medium
     - ``nbias_load`` left out the arms, whose gates carry a quarter of each change's charge.
     - The schematic arms are in ``nbias_load`` with their RF ports on 50 ohm and no carrier,
       on the kit's rfmode=0 card, because the RF gate and substrate networks made the
       operating point singular. Their gates are in the transient and in the charge figure.
     - ``nbias_load`` at every corner
   * - DR31
     - medium
     - P1dB at ss_hot (12.9 dBm) and the rated input (12.2 dBm) of the mode are bound by the
       bulk bodies, and their attempts only moved vneg.
     - One attempt aimed at each cause: a 0.3 nH matching inductor and no inductor for the
       step-up at ``com`` (12.2 and 12.3 dBm), and 56 um series devices for less n+ junction on
       ``com`` (12.2 dBm). Both rows carry ``out_of_reach`` with three attempts and the analysis
       in ``doc/negative_bias.rst``. The selected series device's gate-body crossing of 1.6 V
       in the specified mode was run (2.5 dBm at tt, -0.6 dBm at ff_cold) and is printed in the
       datasheet's absolute maximum ratings.
     - ``p1db_nbias_schematic`` and ``stress`` at every corner, and ``make gate-body``
   * - DR32
     - low
     - The model's gate, one RC fitted to the 10% to 90% slope, settled 0.7 ns late at ss_cold
       behind the shifters' delay.
     - Each gate's time constant is the first moment of its response to the driver's output
       pin, and the logic bench's gate delay is taken from the control input, so the model
       carries the driver's delay. The settling deck gets ``rshunt`` only where a stuck
       driver needs it. ``scripts/model_fit.tcl`` stays at 1,312 lines: we did not shorten it.
     - ``model`` at every corner (row ``model_settling``) and ``tests/model_fit.test``
   * - DR33
     - medium
     - A planted driver fault stopped the model bench with an error, which is not a failure,
       so no planted fault moved a figure of the model.
     - A gate that never reaches its level is a measured disagreement: the model bench prints
       ``gate_level_error_mv`` (row ``model_gate_levels``, at most 50 mV), and the fault of
       throw 3's series pull-down is aimed at it again.
     - The faults check of ``signoff run`` (``driver_ser3_pulldown_pmos_model``)
   * - DR34
     - high
     - At 1.08 V a 25 pF reservoir, a 1.0 pC step and the comparator's 10 mV of offset at
       3 sigma on vneg reach -0.49 V, and a MOS capacitor at vneg over the substrate is in
       depletion.
     - The loop (DR27) has a reservoir of 64 pF (the MIM and 5,000 um2 of lv PMOS with the
       gate at vneg in an n-well at vss) and a preamplifier pair of 8 um2 a device. Five mismatch
       samples at tt settled at -0.605 to -0.617 V in the CI run of commit 6e66318.
     - ``nbias_load`` and ``nbias_startup`` at every corner, and ``nbias_startup`` over the
       mismatch samples at tt (row ``nbias_vneg_mismatch``)
   * - DR35
     - high
     - A loop with 2 pF flying capacitors moves vneg by 34 mV a stroke at ff_cold.
     - The loop strokes at most 7.1 mV from 1 pF flying capacitors into 64 pF. The overshoot after
       the first change following a rest read 0 to 15.7 mV over the corners (ff_hot) in the
       CI run of commit 6e66318.
     - ``nbias_startup`` at every corner (row ``loop_overshoot``)
   * - DR36
     - high
     - A two-step pull-down cannot bring a change to 1.0 pC, and its first device conducts
       from vss into every output held at vneg.
     - The interlocked driver was built with the output PMOS gates from the vss..vdd stages.
       After its rework it reads 0.85 to 1.18 pC over the corners (vneg held by a source) and
       meets ``switching`` everywhere, but it still misses 1.0 pC at ff_hot and ff_cold and its
       ``model`` run took 1172 s at ss_cold, so it is not on main (``doc/failures.rst``).
     - ``nbias_load`` (row ``charge_per_change``)
   * - DR37
     - medium
     - With every cure the run times still summed to about 138 CPU-minutes, and
       ``nbias_modes`` at ss_cold alone took 736 s.
     - P1dB and stress sweeps search 1 dB steps around compression or the rating from a
       small-signal level, ``nbias_modes`` runs as two decks, the solver stall of
       ``nbias_switching`` is gone, and the spur bench and its second copy of the core are
       gone: the spurs come from the load bench's record. ``switching`` and
       ``nbias_switching`` step at 20 ps, the mode and function decks at 50 ps, and
       ``function`` runs as two decks side by side. The README gives each bench's time from
       the clean clone's CI run.
     - The run time of ``.ci/run`` on a clean clone, by bench, in the README
   * - DR38
     - medium
     - A spur record started just above the trip holds one burst in its window's tail, and
       the script accepted a record with a single pump edge.
     - The record is taken under the fastest sequence, and ``scripts/spurs.tcl`` fails a record
       whose pump edges do not span its middle half.
     - ``nbias_load`` at every corner (row ``nbias_spurs``) and ``tests/spurs.test``

One statement of the plan was found loose while building the logic. A torn ``sel`` code can
turn the shunts of a third throw off for up to two clock edges, not one, because the torn
sample takes part in two consecutive sample pairs. It still never turns a series device on,
and the Icarus bench allows the two edges.

The reset test found a second one. The plan says that any register state is corrected within
two edges. That holds once the synchroniser carries valid samples, but from unknown registers
with ``en`` high the outputs stay unknown until the fourth clock edge, so random series
devices could be on together for that long at power-up. The RTL is unchanged, because no
decode without a reset input can prevent it, and the datasheet carries a power-up protocol
instead: ``en`` low while the supply comes up, and ``sel`` valid for at least one rising clock
edge before ``en`` rises. The reset test in ``logic`` checks the protocol and prints the three
cases outside it as notes.
