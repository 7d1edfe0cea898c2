Design review
=============

The plan was reviewed against the specification before any design work, by hand analysis
from the kit's model files. Each fault found is listed below with the case that showed it,
the fix that the plan now carries and the test or run that covers it. Where the covering
test is not built yet, the table says so and names the stage that brings it.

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
       ``rtl/sp4t_sequencer_tb.sv`` from random register states. The Icarus bench runs in
       ``make test``; its sign-off rows (``logic_bench``, ``logic_reset``) come with the
       logic stage and are pending.
   * - DR2
     - medium
     - ``sel`` sampled by one flop tears a 01 to 10 change into 11 or 00 for a sample and
       turns a wrong series device on for a cycle.
     - Two-stage synchroniser on both ``sel`` bits and on ``en``. A torn code lasts one
       sample and can never turn a series device on.
     - ``function`` bench with select edges 0.05 ns after and before a clock edge; the Icarus
       bench sweeps the select edge across the period with bit skew. The flow's SDC comes
       with the flow stage.
   * - DR3
     - medium
     - Enable settling came to 24.3 to 24.9 ns at ss_cold with 10 kOhm gate resistors and an
       extra register edge, and a bench with a kind input phase would hide up to 4 ns.
     - Outputs load the decode directly, 7 kOhm gate resistors, control edges placed 0.2 ns
       after a clock edge.
     - ``switching`` at every corner (rows ``select_settling`` and ``enable_settling``).
   * - DR4
     - medium
     - Shunts of about the series width give 35 to 37 dB at ss_hot once extracted, and miss
       the 6 GHz stretch.
     - Shunts about twice the series width (70 um series, 72 um inner shunt, 72 or 80 um
       output shunt), eight fingers each.
     - ``sparam`` at every corner on the schematic. The extracted core comes with the layout
       stage.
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
     - The limit is an off device with a floating gate turning on when its drain swings
       below about 1.85 Vt, worst at ff_hot.
     - ``p1db_schematic`` at every corner. The comparison run of the bulk-body document comes
       with that document.
   * - DR9
     - low
     - The plan said a floating gate halves an off device's coupling, and some budget lines
       disagreed with each other.
     - Text and budgets corrected.
     - Reading of the corrected plan only; no run.

One statement of the plan was found loose while building the logic. A torn ``sel`` code can
turn the shunts of a third throw off for up to two clock edges, not one, because the torn
sample takes part in two consecutive sample pairs. It still never turns a series device on,
and the Icarus bench allows the two edges.
