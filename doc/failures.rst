Design failures
===============

Each failure met while building the switch, with its cause, the fix and the run that showed
it. Runs are ``signoff sim signoff/waspfourthrow.toml BENCH --corner tt`` unless stated.

Gate resistors 9% high
  Symptom: the driver bench measured 7.6 kOhm for the arms' rhigh gate resistor of
  w = 0.5 um, l = 2.26 um, drawn for 7 kOhm. Cause: the length was taken from 1360 ohm per
  square without the head resistance of the contacts. Fix: l = 2.06 um (7.0 kOhm), and the
  20 kOhm bias resistors at l = 6.4 um. Run: operating point sweep of the driver bench in
  its own run folder.

Selections of the sparam bench not applied
  Symptom: ``sparam`` stopped with "no assignment found" for every selection. Cause: the
  control section used ``alter`` with a value taken from a branch current vector that does
  not exist before the first analysis. Fix: each selection is a deck parameter, changed with
  ``alterparam`` and ``reset`` before each ``.sp`` run. Run: ``sparam``.

Probe names broken by the shell
  Symptom: the post script of ``p1db_schematic`` exited with a shell syntax error.
  Cause: column names such as ``v(vs)`` were passed unquoted through the shell. Fix: the
  names are quoted in the bench's ``post`` line. Run: ``p1db_schematic``.

IIP3 window on the tone spacing
  Symptom: the two-tone run of 10 ns gave no window to analyse. Cause: the analysis needs
  whole periods of the largest frequency that divides both tones (50 MHz for 4.95 and
  5.05 GHz), not of their 100 MHz spacing, or DC and even-order products leak into the
  bins. Fix: the deck runs 2 ns of settling and 20 ns of analysis. Run: ``iip3``.

A to b to a rejected by the schedule reader
  Symptom: ``function`` finished its transient, then the post script refused the
  schedule, because a select segment returned to the throw of the segment before it.
  Cause: the reader demanded a change of throw in every select segment. Fix: a select back
  to the same throw is legal, and its gate must still fall and rise within the segment; a
  select after a disable segment is still an error. Run: ``function``.

Switching bench CPU time
  Symptom: one ``switching`` run took about 13 minutes on a loaded machine, against 5 in
  the plan's budget. Cause: the sequencer's 674 transistors, stepped at the carrier's
  accuracy limit with ``reltol`` = 1e-4, cost about 11 ms a step. Fix: the ngspice default
  ``reltol`` with Gear integration, about 35% faster on a 20 ns trial of the same deck, and
  segments of seven clock cycles. Run: ``switching``, and the 20 ns trial in a scratch
  folder.

Verdict check too strict
  Symptom: ``.ci/run`` on a clean clone failed after ``signoff run`` ended in
  ``SIGNOFF OPEN``. Cause: the Makefile looked for the verdict alone on the last line,
  which also carries the run's summary, and it read the exit status of ``tee``, not of
  ``signoff``. Fix: the check takes the verdict word followed by its summary and reads
  ``signoff``'s own exit status. Run: ``.ci/run`` on a clean clone of main.

Switching bench CPU time, second round
  Symptom: with the arms on the RF card, one ``switching`` run took 10 minutes at tt and
  16 at ss_cold on one thread, and its ten runs were 130 of the 146 CPU-minutes of CI.
  Cause: the 10 GHz carrier held the step at 2.5 ps, about 61,000 time points of three
  Newton iterations each over 152 ns, and at ss_cold the default solver spent 38% of the
  run factoring. Letting the step grow past 10 ps at a 2.5 GHz carrier did not help,
  because the truncation check then rejected a third of the steps. Fix: a 2.5 GHz carrier
  with the step held at 10 ps, KLU, and enable one cycle earlier (148 ns). Settling at
  ss_cold and tt stayed within 0.1 ns of the 10 GHz run and break-before-make within
  0.14 ns. A run took 2.6 minutes at tt and 2.7 at ss_cold on the schematic. Run:
  ``switching`` at every corner, and 40 ns trials of the ss_cold deck in scratch folders.

Function bench at 500 MHz
  Symptom: a trial of ``function`` at a 500 MHz carrier with a 50 ps step took 241 s
  against 340 s, but read the selected throw at -1.77 and -1.86 dB against the expected
  -1.0 dB in the enable-pulse and a-to-b-to-a segments. Cause: the final window of five
  carrier periods reached back into the settling of those short segments. Fix: none, the
  bench keeps its 1 GHz carrier. Run: ``function`` at tt in a scratch configuration.

Idle measure past the end of the data
  Symptom: ``idle`` reported its gate state at 200 ns as a failed measure once the stop
  time came from the sequence file. Cause: the stop time, printed to ngspice with ten
  digits, fell one rounding step below the 200 ns of the measure. Fix: the run stops
  0.1 ns after the end of the sequence. Run: ``idle``.

Drain to source wiring of the drawn devices
  Symptom: the first drawn core gave 40.9 dB of core isolation at ss_hot and 10.2 dB of
  return loss at tt for the whole switch. Cause: the kit's generator puts Via1 and Metal2
  along the whole of every drain and source strip, and Metal2 beside Metal1 doubled the
  drain to source wiring capacitance (2.5 against 1.4 fF a finger gap), which adds to an
  off series device's coupling and loads the common node through every off arm. Fix: Via1
  and Metal2 on the outer half of each strip only, joined by Metal3 combs, which took the
  common node to throw coupling from 21.3 to 11.5 fF an arm. Run: ``core_sparam`` at
  ss_hot and ``sparam`` at tt on the extraction.

RF card simulated finger by finger
  Symptom: the extracted core gave the schematic's loss at 10 GHz (1.58 against 1.59 dB at
  tt), although the layout adds 454 fF of wiring, and ``p1db`` took 321 s against 32 s.
  Cause: Magic extracts each finger as a device of its own, and the kit's RF card then
  applies its one- and two-finger corrections to each of the 96 fingers. Fix:
  ``scripts/merge_fingers.tcl`` joins the fingers of each device again (ng = 8, junction
  areas and perimeters summed per node), and both configurations name that netlist as the
  extraction. Loss came to 1.90 dB at tt and ``p1db`` to 65 s. Run: ``sparam`` at tt and
  ss_hot and ``p1db`` at tt, on both netlists.

Extraction that returns our own netlist
  Symptom: with ``extracted`` set in the core's configuration, ``signoff extract`` of that
  configuration wrote the merged netlist back instead of Magic's, and failed on a clean
  clone where the merged file did not exist yet. Cause: signoff takes the project's own
  extraction wherever that key is set. Fix: Magic's netlist comes from
  ``layout/magic_extraction.toml``, a configuration of the same cell without the key.
  Run: ``make extracted`` on a clean build folder.

Probes into the extracted core
  Symptom: ``switching`` on the extracted core stopped after 944 s with "no such vector
  xdut.xcore.xarm1.gate_ser". Cause: signoff renames a probe into the flat extracted
  netlist (``xcore.xarm1.gate_ser`` to ``xcore.xarm1_gate_ser``) only where the core is
  instantiated at the top of the deck, and these decks reached it through the top-level
  subcircuit. Fix: the whole-circuit decks include the top level's body flat
  (``build/benches/waspfourthrow_flat.inc``, made from ``cells/waspfourthrow.spice``).
  Run: a probe trial deck with the core at the top, in a subcircuit and in an include, then
  ``idle`` and ``switching`` at tt.

Space beside a wide Metal1 line
  Symptom: our own layout rule script stopped ``make test`` with a Metal1 space of 0.21 um
  against the 0.22 um beside wide lines, at two places between rf2 and rf3, while the
  kit's DRC in ``signoff`` passed the core. Cause: the tie ring of the throw bias resistor
  (0.4 um wide, a 2.7 um run) came within 0.21 um of the guard ring strip of the 72 um
  output shunt. The 80 um shunts of rf1 and rf4 leave 0.71 um there. Fix: the bias
  resistor sits 0.05 um higher, which leaves 0.26 um. Run: ``.ci/run`` on a clean clone,
  then ``make layout-rules`` and ``signoff run signoff/sp4t_core.toml``.

Return loss after extraction
  Symptom: return loss at the common port fell from 20.8 dB on the schematic to 13.6 dB on
  the extracted core at tt, still above the 10 dB of the specification. Cause: the drawn
  core adds 86 fF at the common node and 58 to 60 fF at each throw, which the 0.4 nH
  inductor was not tuned for. Fix: none. Retuning the inductor to 0.3, 0.35, 0.45 and
  0.5 nH (its series loss scaled for Q = 12) gave 12.9 to 13.6 dB, no better than 0.4 nH,
  so it stays. Run: ``sparam`` at tt, ss_hot and ff_cold on the merged extraction, one run
  for each inductor value, in a scratch configuration.

Flow's power grid too wide for the core
  Symptom: the sequencer's first flow run stopped at the floorplan's power grid with
  PDN-0185, "insufficient width (50.88 um) to add straps on layer TopMetal1". Cause: the
  platform's grid puts its TopMetal1 and TopMetal2 straps 75.6 um apart from 13.6 um in,
  which needs a core about 54 um wide, and 40% utilisation gave 51 um. Fix:
  ``CORE_UTILIZATION = 30`` (a 58.6 um core in a 94.3 um die). Run: ``make flow`` in a
  trial folder under ``build/flow``.

Flow configuration with an empty folder
  Symptom: the flow stopped before synthesis with no rule to make ``//rtl/sp4t_sequencer.sv``.
  Cause: the flow reads ``flow/config.mk`` before it sets ``DESIGN_DIR``, so a ``:=`` on that
  variable expanded to nothing. Fix: the configuration finds its folder from
  ``DESIGN_CONFIG``. Run: the same trial.

Unknown outputs with ``en`` high at power-up
  Symptom: the reset test counted 28 unknown output samples when ``en`` was high from
  power-up, the last after the third clock edge. With ``en`` rising before the first clock
  edge, or with ``sel`` first valid as ``en`` rises, three shunt controls were unknown for one
  cycle after the third edge, with every series device off. Cause: the ``sel`` registers
  and the output registers have no reset, and ``en`` clears the output registers only while
  it is low, so they hold their power-up states until the samples have passed through.
  Fix: the power-up protocol in the datasheet (``en`` low as the supply comes up, and ``sel``
  valid for at least one rising clock edge before ``en`` rises), which the reset test
  checks. The three cases outside it stay in the test as printed notes. The RTL is
  unchanged, because no decode without a reset input can make power-up with ``en`` high
  safe. Run: ``logic``.

Analog operator in an analog function
  Symptom: OpenVAF refused ``model/sp4t_arm.va``. Cause: ``limexp`` is an analog operator,
  which Verilog-A allows only in the analog block, not in an analog function. Fix: the on
  share uses a softplus written with ``exp`` and an overflow guard. Run: ``make model``.

Braces in a control-section sweep
  Symptom: the model bench's threshold sweep stopped with "Bad syntax" on
  ``dc vgate 0 {vdd} 0.01``. Cause: ngspice does not evaluate braces in ``.control``. Fix: the
  fit script writes the corner's supply into the deck as a number. Run: ``model``.

Data file name read as a variable
  Symptom: "selection.dat: no such variable" in the model bench. Cause: in
  ``wrdata loss_$selection.dat`` ngspice takes ``$selection.dat`` as the variable's name. Fix:
  ``loss_{$selection}.dat``. Run: ``model``.

Two block copies on one driver output
  Symptom: found by reading the model bench's first admittance deck, before any figure. The two
  copies of each series device, driven from either end, shared one driver output, so their
  gates coupled through its output resistance (about 2% of the off current, an estimate, not
  simulated). Fix: a driver output for each copy, as every gate has in the core. Run: ``model``.

Model loss away from 10 GHz
  Symptom: the model's loss was up to 0.75 dB off the extracted core's below 2 GHz and 0.31 to
  0.64 dB off in the other bands, while it agreed to 0.0002 dB at 10 GHz. Cause: every loss
  term was a conductance fixed at its 10 GHz value, while the RF card's substrate loss falls
  nearly as the square of frequency, so the model put more than ten times the real loss at
  1 GHz. Fix: each element carries a substrate branch (a capacitance behind a resistance)
  fitted at 2 and 10 GHz, which leaves every band within 0.17 dB. Run: ``make model-record`` on
  commit 7ba4396 (before) and 972fc8a (after).

Fit data files without names
  Symptom: the model bench's reader found no header of vector names in its first data file.
  Cause: ``wrdata`` writes no names unless ``wr_vecnames`` is set. Fix: every deck of the fit
  sets ``wr_vecnames`` and ``wr_singlescale``. Run: ``model``.

Automatic task arguments in a forked process
  Symptom: while building the switch model of the logic bench, a ``fork ... join_none``
  inside an automatic task read the arguments of the next call in Icarus 13. Fix: each gate's
  threshold crossing is a delayed nonblocking assignment of a counter, which a newer control
  edge cancels. Run: ``make sequencer-sim``.

Body resistors written as plain resistors
  Symptom: found by reading the first floated arm netlist of ``make bulk``, before any run. The
  body resistors came out as ``RMser_body ... rhigh``, which ngspice would take as a plain
  resistor, while ``rhigh`` is the kit's subcircuit. Fix: ``scripts/float_bodies.tcl`` names
  them ``XRbody_...``, and its test checks the name. Run: ``make bulk``.

Datasheet switching plot on the extracted core
  Symptom: ``make plots`` stopped at the switching table with no column
  ``v(xcore.xarm1.gate_ser)``. Cause: in the extracted core the gate net is
  ``xarm1_gate_ser``, and signoff renames the probe to that. Fix: ``scripts/plots.tcl`` takes
  either name, with a test for each. Run: ``make plots``.

Rhigh body capacitance as an integer
  Symptom: ``scripts/resistor_bodies.tcl`` stopped on the first extraction with "expected
  integer but got 1.231e-17". Cause: ``dict incr`` adds integers only. Fix: the couplings are
  summed with ``expr``. Run: ``make extracted``.

Passive model without the series body
  Symptom: the first passive fit, which dropped the series device's negative branch, put the
  model's loss at 10 GHz 0.15 to 0.20 dB above the extraction's over the corners, against
  0.0002 dB before. Cause: the through element's negative conductance went missing from the
  load of each off arm at ``com``. Fix: the series body is kept as a T with a node of its own,
  which brought the error back to 0.0002 dB. Run: ``model`` at every corner.

Settling measure on unsorted windows
  Symptom: the model's first settling comparison read 11.95 ns on both cores, most of the
  record. Cause: the final amplitude was taken over four windows listed last to first, and
  the Fourier projection takes sorted windows only. Fix: the windows run first to last, and
  ``tests/model_fit.test`` has known steps. An earlier try also stopped on a last window
  that ended one rounding step past the data. Run: ``model``.

Clock tree loads in the routed netlist
  Symptom: ``scripts/verilog_to_spice.tcl`` refused the flow's routed netlist: pin Y of
  ``clkload0`` is not connected. Cause: the clock tree adds inverters as dummy loads with
  their outputs open. Fix: ``-open Y`` gives such an output a node of its own, and an open
  input still fails. Run: ``make routed``.

Operating point of the pump alone
  Symptom: with ideal clocks and no oscillator, the pump's operating point put vneg at
  -1.6 V with 10 mA through the tie switch and the p-wells at -3.6 V. Cause: the isolated
  wells have no DC path but their junctions, whose model leaves them nearly undefined. Fix:
  the pump's bench starts with ``uic``, and every deck with the whole generator checks vneg
  at its start. With the oscillator attached and ``nbias`` low the operating point is right.
  Run: ``bias_pump``, and an operating point of the generator in a scratch deck.

Operating point of the mode at ss_cold
  Symptom: ``p1db_nbias_schematic`` at ss_cold failed gmin and source stepping at every
  level, fell back to a transient operating point of several minutes each, and lost the
  initial condition on vneg (-0.78 V instead of -0.54 V). Cause: at -40 C the junctions of
  the isolated wells carry almost no current, so the wells float in the operating point.
  Fix: the mode's decks set ``rshunt=1e12``, with which dynamic gmin stepping converges in
  18 s and vneg holds at -0.54 V. Run: ``p1db_nbias_schematic --corner ss_cold``.

Spur record without a burst
  Symptom: the first ``nbias_spurs`` at tt gave -121.8 dBm from a slow ramp of vneg. Cause:
  in skip mode with the switch at rest the pump runs one burst every few microseconds, and
  the 1.31 us record held none. Fix: the script counts the pump's clock edges in the record
  and fails without one. Run: ``nbias_spurs``.

Transfer from vneg in a false operating point
  Symptom: the AC transfer from vneg to the ports, taken through the generator with
  ``nbias`` high, ran from an operating point with vneg at +0.38 V. Cause: the pump's
  operating point with its clocks at rest is not the pumped state, and ``.nodeset`` did not
  move it. Fix: the bench takes the transfer on a second copy of the core and drivers whose
  rail sits on a unit AC source at -vdd/2, beside the generator's own circuit for the ripple.
  Run: ``nbias_spurs``.

Compression of the mode at ss_hot
  Symptom: ``p1db_nbias_schematic`` gave 12.9 dBm at ss_hot against at least 14, while tt
  gave 15.1, ff_hot 15.5 and ff_cold 16.8 dBm. Cause: at 13 dBm the off devices' channels
  carry nothing, so the negative bias works, but their junctions to the substrate carry
  1.9 mA each at the series devices on ``com`` and 0.9 mA at each shunt of ``rf1``, because
  at 85 C they forward-bias at a lower voltage. Trials with vneg forced to -0.7 and -0.9 V
  gave 13.0 and 13.1 dBm, so more bias does not help. Not fixed: the row stays pending.
  Run: ``p1db_nbias_schematic`` at every corner, and the device currents of a scratch copy
  of its ss_hot deck at 9 and 13 dBm.

Skip loop below its target
  Symptom: with the generator closed on the drivers, vneg settled 40 to 90 mV below -vdd/2
  (-0.668 V at tt, -0.746 V at ff_cold) with a ripple of 28 to 39 mV, and after power-up at
  ff_cold it sat at -0.94 V. Cause: each half period of the pump steps vneg by about 70 mV
  near -0.6 V, and the comparator answers in 17 ns, so one to two more steps land after the
  tap has crossed vss. Not fixed: ``nbias_vneg`` stays pending. Run: ``nbias_startup`` at tt
  and ff_cold.

Charge of a change of throw on vneg
  Symptom: the first cut of the level-shifted driver pushed about 2 pC into vneg for each
  change of throw (1 pC for the throw turned off and 1 pC for the one turned on), against the
  plan's 0.4 pC for three gates, so one change each 16 ns asks about 130 uA of a pump that
  gives 86 uA at ss_cold. Cause: the drains of the large hv output inverters, the shifters'
  nodes and their crossing current, which the plan's budget left out. Not fixed: a reservoir
  of 34 pF, and one of 22.7 pF with 4 pF flying capacitors, still left vneg outside its
  window (``nbias_load`` stays pending). Run: scratch copies of ``nbias_load`` without the
  core at tt and ss_cold.

Stiff junctions of the isolated wells
  Symptom: ``nbias_startup`` at ff_hot and ``nbias_load`` at tt stopped with "timestep too
  small" on a junction of an isolated well (the kit's ``dinner`` and ``dinrevh`` diodes of
  ``isolbox``), and whole-circuit decks with the extracted core stalled at femtosecond steps
  when the oscillator stopped. Cause: the kit's well junctions carry breakdown and leakage
  terms with emission coefficients of 30 to 100 and a breakdown knee of 0.1 V, which the
  solver cannot follow through a fast edge. Fix, in part: the start-up bench starts from rest
  with ``uic`` and edges of 5 ns on ``nbias``, which carried tt, ss_cold and ff_cold through.
  The other cases stay pending. Run: ``nbias_startup``, ``nbias_load``.

Model settling with the level-shifted drivers
  Symptom: ``model_settling`` read 0.7 ns at ss_cold and 0.4 ns at ss_hot and ff_hot in the CI
  run of b3745cb, against at most 0.5, where it had read 0 to 50 ps with the earlier drivers.
  Cause: the model's gate was one RC fitted to the 10% to 90% slope of the gate's step through
  the driver, and the shifters bend the start of that step. Fix: each gate's time constant is
  the first moment (Elmore delay) of its response to a step at the driver's output pin, so the
  RC carries the start of the edge as well as its slope, and the logic bench takes each arm's
  delay from the control input. Run: ``model`` at every corner before and after, which now settles within 0 to 0.1 ns
  of the transistors (``model_settling``).

Global rshunt in the model bench
  Symptom: with ``.option rshunt=1e12`` in every deck of the model bench, the operating point of
  the admittance deck latched the pump with vneg at -21 mV and the model's isolation disagreed
  with the extraction by 1.4 dB. Cause: with the 1 TOhm shunts the operating-point search settled
  in a latched state of the generator instead of its idle one. Fix: only the settling deck, whose stuck-driver fault needs it, carries the option.
  Run: ``model`` at tt, before and after the change.

A planted driver fault that stopped the model bench
  Symptom: the faults check found no failure of ``model_insertion_loss`` for the pMOS pull-down
  of throw 3's series inverter, although four corners read 0.39 to 4.75 dB of error. Cause: at
  ss_cold the series gate of throw 3 never crossed its 10% level, the fit stopped with an error,
  and a row with an error is not a failure. Fix: the fault is aimed at ``isolation_10ghz``,
  which it drops to 33 dB at ff_hot. Run: the faults check of the CI run of b3745cb, and
  ``sparam`` at every corner on a patched copy.

Ratioed level shifter of the driver
  Symptom: the first shifter of the level-shifted driver, a plain ratioed latch, either failed
  to flip or took 3 to 5 ns. With the cross-coupled devices on top of the stack, one side's 2 V
  swing coupled into the other while it floated and put 2.7 V across a latch device at
  ff_cold. Cause: the pull-up fought a latch that was fully on. Fix: an input-driven hv NMOS
  above a cross-coupled one on each side, with its gate at vss and source at vneg, so it is all
  but off. Run: ``driver_resistance`` and scratch transients of the driver at ff_cold.

Comparator tail below vss
  Symptom: with ``nbias`` falling while vneg was still negative, the oscillator's comparator
  tail and its n-well drifted to -0.13 V. Cause: the tail floated once its bias was cut. Fix: a
  clamp holds the tail at vss while ``nbias`` is low. Run: scratch transients of the oscillator
  at ff_cold and ss_hot.

Interlocked driver that let two series gates overlap
  Symptom: a driver in which each output PMOS takes its gate from a vss..vdd NAND stage and
  only the output NMOS gates swing on vneg brought a change of throw to about 1.0 pC at tt and
  1.15 pC at ff_hot with the schematic arms (a copy of the load deck with vneg held by a
  source), but ``switching`` at ss_cold found five intervals with two series gates on, and the
  model bench's operating point failed at ss_cold. Cause: not traced. The driver's delay rose from
  1.48 to 3.65 ns at ss_cold, most of it in the sense and release path ahead of each output
  PMOS. Not fixed: the
  driver on main is the first cut, and ``charge_per_change`` stays pending. Run: ``switching``
  and ``model`` at ss_cold, ``driver_resistance`` at tt, ss_cold and ss_hot.

Load bench with the arms in its transient
  Symptom: ``nbias_load`` with the schematic arms on the drivers' outputs stopped with "timestep
  too small" on an arm gate node or ``com`` at tt under ``chgtol=1e-12``, with ``trtol=1``,
  with ``reltol=1e-4``, and with ``gmin=1e-11``, and ran past 30 minutes with ``reltol=1e-4``
  alone. Cause: not traced beyond the nodes that the solver names, the arms' rfmode=1 gate
  networks switching under a rail that moves. Fix, in part: the arms sit on the drivers'
  outputs through 1 TOhm links in the transient and 1 mOhm in the AC analysis, so they give
  the spur transfer but leave out the 0.5 pC of their gates from the load. Run: copies of
  ``nbias_load`` at tt, one setting each.

Operating point of the load bench with the arms on links
  Symptom: with the arms on the drivers' outputs through 1 TOhm links, ``nbias_load`` failed its
  transient operating point in every stepping method at tt, ss_cold and ff_hot, first with the
  arms' gates floating and then with each held at ground through 1 ohm. Fix: ``.option klu``,
  with which the operating point is found. Run: ``nbias_load`` at tt with and without the
  option.

Operating points of the specified mode with the sensed loop
  Symptom: with the first cut of the sensed loop (clocked sense amplifier, 1 pF flying
  capacitors, 64 pF reservoir) in place, the operating point with ``nbias`` low failed in every
  stepping method on an isolated well of the drivers or the pump: ``sparam`` at tt and ff_hot
  and ``model`` at three corners stopped, and ``iip3`` at ss_cold. A ``.nodeset`` of vneg at
  ground mended the model at ss_cold alone, and KLU with it mended ``sparam`` at every corner
  but moved the model's failure to other corners. Cause: the wells' junctions carry almost no
  current, so the search has little to hold the nodes of the larger generator by. Not fixed:
  the specified rows must hold, so the loop on main is the earlier one, and the sensed loop
  waits for operating points that solve at every corner. Run: ``make signoff`` on the working
  tree with the sensed loop, and ``model`` and ``sparam`` at every corner with each remedy.
  Later fix: with ``nbias`` low the ring's supply sits at vss and the pump's flying nodes and
  wells are tied to vneg, and the decks that carry the generator take KLU, with which
  ``sparam``, ``model`` and ``iip3`` solve at every corner (commit f22d150).

Kickback of the loop's sense amplifier
  Symptom: vneg settled at -0.499 V at ss_cold, above its window, and the overshoot after a
  change of throw read 22.5 mV at tt against at most 20. Cause: on each ring cycle the sense
  amplifier's input pair kicks the divider's tap by about 50 mV, and the tap recovers only over
  the divider's time constant of about 0.6 us, so bursts stop early and the wake comparator
  waits for the tap. Not fixed: a preamplifier between the tap and the latch, a dummy that
  cancels the kick, or a tap of lower impedance are the next steps. Run: ``nbias_startup`` at
  every corner in ``make signoff`` on the working tree with the sensed loop.
  Later fix: a continuous preamplifier between the tap and the latch, and the tap's speed-up
  capacitor taken from the divider's top, which had left the tap off after power-up. vneg
  settles at -0.542 to -0.671 V with at most 15.7 mV of overshoot (CI run of commit 6e66318).

Step collapse of the switched-off series device
  Symptom: ``nbias_switching`` at ff_hot took 23 minutes on one thread, with the step falling
  to about 1 fs once per carrier period from 70 ns on. Cause: the non-quasi-static internal
  states (the kit's rfmode=1) of the series device that has just turned off. ``reltol=1e-4``
  did not finish in 16.7 minutes and ``trtol=1`` was slower. Fix: ``.option chgtol=1e-12`` in
  ``nbias_switching`` and ``nbias_modes``, which took ff_hot to 297 s and changed no figure at
  tt. Run: ``nbias_switching`` at tt and ff_hot with each setting.


Stale model parameters after the gate fit changed
  Symptom: the first clean-clone CI run of this change stopped in the tcltest suite, where
  ``parameters-fresh`` found ``model/parameters_tt.txt`` out of step with a fresh fit at tt.
  Cause: the first-moment gate fit changes the gate time constants, and the committed file
  was not regenerated with it. Fix: ``make model-parameters``, committed with the fit. Run:
  ``.ci/run`` on clean clones of d4cdfa6 (failed) and d4318bf (passed).

Attempts of the out-of-reach rows given as text
  Symptom: in the CI run of d4318bf, sign-off printed ``p1db_nbias_schematic`` and
  ``rated_input_nbias`` as errors, "there is no file" for each attempt. Cause: ``out_of_reach``
  takes the paths of the attempts' records, and the configuration held their descriptions.
  Fix: each attempt is a record under ``signoff/attempts/``. Both rows stay in the pending list.
  Run: the CI run of d4318bf; the fix has not been through CI.

Load bench stopped at the ring's first edge
  Symptom: ``nbias_load`` stopped with "timestep too small" at tt, ss_cold, ff_hot and ff_cold,
  each time on the first isolated-well diode in the netlist (a driver's ``dinner`` or
  ``dinrevl``) and each time in the step where the ring's phase left 0 V after a rest. With
  the driver's wells taken out of a copy it stopped on the pump's well instead, so the diode
  named is only the first device of a solution that has gone astray. ``itl4=100``,
  ``reltol=1e-4``, ``cshunt=1e-15`` and ``uic`` each failed at some corner, and ``uic`` also
  starts vneg near 0 V because the reservoir's MOS capacitors take no initial condition.
  Cause: not traced past the ring's edge, which a step of 0.2 ns jumps in one point. Fix:
  steps of at most 50 ps, the trapezoidal rule (gear stopped where trap went on) and rshunt of
  1 GOhm, with the arms on rfmode=0 so that the operating point solves. Run: copies of the
  load deck with the interlocked driver and the sensed loop at every corner, one setting at
  a time.

Overlap at ss_cold from the operating point at zero supply
  Symptom: with the interlocked driver and the sensed loop's 64 pF reservoir, ``switching`` at
  ss_cold found five intervals with two series gates on between 19.7 and 21.3 ns. Cause: the
  bench solves its operating point with vdd at 0 V, where vneg has no DC path and comes out
  near -2.5 V. Below vss the shifters' enable NMOS conducts with its gate at 0 V, the off
  series gates float at 0.2 to 0.43 V, and the carrier lifts them over threshold until the tie
  switch has brought vneg back, which took over 20 ns with the larger reservoir. Fix, in part:
  with the reworked driver vneg recovered in about 7 ns and ``switching`` passed at every
  corner; a defined DC state of vneg at zero supply in the whole-circuit benches is still to
  come. Run: ``switching`` at ss_cold with probes on the shifters' nodes.

Model bench of the interlocked driver at ss_cold
  Symptom: the reworked interlocked driver (a ratioed sense stage and a 12 um hv PMOS that
  pre-discharges each output to vss) met every row of ``switching``, ``sparam``,
  ``driver_resistance`` and ``nbias_switching`` at the corners run, with 0.85 to 1.18 pC a
  change, but ``model`` took 1172 s at ss_cold, over the 12 minutes a run may take, and
  ``model_gate_levels`` at ff_cold printed a figure that sign-off did not read as mV. Cause:
  the pre-discharge PMOS rests at about 0 V gate to source on an off output, and its leakage
  with the arms' rfmode=1 devices shrinks the step of the settling deck. Not fixed: the
  driver stays on its branch, and ``charge_per_change`` stays pending. Run: ``model`` at
  every corner and a copy of the load deck with vneg held by a source.

Operating point of the core bench with the preamplified loop
  Symptom: with the sensed loop and its preamplifier on main, ``core_sparam`` of the core's own
  configuration failed its operating point at ss_cold and one more corner in the clean clone's
  CI run, although ``sparam`` passed at every corner. Cause: the deck instantiates the driver
  and the generator itself rather than through ``sparam_drive.inc``, so it missed the KLU
  option that the loop's other decks took. Fix: ``.option klu`` in ``core_sparam``, with which
  all five corners solve. Run: ``signoff sim signoff/sp4t_core.toml core_sparam`` at every
  corner on the CI clone.

P1dB operating point with the preamplified loop
  Symptom: in the clean clone's CI run of commit 6e66318 ``p1db_nbias_schematic`` gave no value
  at ff_hot and ff_cold ("Transient op failed") with the sensed loop and its preamplifier on
  main; tt, ss_cold and ss_hot read as before (15.1, 14.3 and 12.9 dBm). The row is out of
  reach and stays open, so the run passed, but the two corners are unmeasured. Cause: not
  traced; the deck takes KLU through ``rf1_selected.inc`` with ``nbias`` high. Not fixed. Run:
  the CI run of commit 6e66318.

Stall of the mode's switching bench at a 20 ps step
  Symptom: with the step raised from 10 to 20 ps to save CI time, ``nbias_switching`` at
  ss_cold stopped at a clock edge (130 ns) with "timestep too small" on the bench supply's
  current. ``itl4=40`` and ``rshunt=1e12`` did not help. Fix: ``.option abstol=1e-11`` in the
  deck (``trtol=1`` and ``gmin=1e-11`` also carried it, ``trtol=1`` at 275 s against 180 s).
  We could not show that it cures a cause rather than moving the trajectory, but the run is
  clean at every corner. Run: ``nbias_switching`` at ss_cold, one setting at a time.

Low-voltage sense device of the interlocked driver
  Symptom: a variant of the interlocked driver with an lv sense NMOS under an hv cascode and
  12 to 14 um output NMOS reached 0.98 pC a change and 1.5 to 1.9 ns, but the output gave 777 ohm
  at ss_hot against 500, and the lv sense device's gate-drain voltage reached 1.59 V at ff_hot
  against the card's 1.6 V. Fix: not taken; the branch keeps the hv sense stage. Run:
  ``driver_resistance`` at ss_hot and ``stress`` at ff_hot on the driver's branch.
