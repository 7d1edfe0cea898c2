Crossings
=========

The locked corners pair slow transistors with the low supply and worst-case passives, and fast
transistors with the high supply and best-case passives. The specification's ranges allow other
pairings, so each block's shortest bench was also run once at five crossings of those ranges.
The benches are ``sparam`` (core, inductor and drivers), ``p1db_schematic`` (the arms on the
schematic) and ``switching`` (the whole circuit, with the sequencer and drivers). Every figure
below is from ``make crossings`` on commit 7ece17a, with the core extracted where the bench
instantiates it (``sparam`` and ``switching``) and the arms on the schematic in
``p1db_schematic``. Mismatch samples were left out (``--samples 0``). Isolation is from the
extraction, which carries no substrate coupling and so flatters it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_low_hot
     - ff
     - 1.08 V
     - 85 C
     - best case
   * - ss_bcs_hot
     - ss
     - 1.08 V
     - 85 C
     - best case
   * - ss_bcs_cold
     - ss
     - 1.08 V
     - -40 C
     - best case
   * - ff_wcs_hot
     - ff
     - 1.32 V
     - 85 C
     - worst case
   * - ff_wcs_cold
     - ff
     - 1.32 V
     - -40 C
     - worst case

Results
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Loss at 10 GHz (dB)
     - Isolation at 10 GHz (dB)
     - Isolation at 6 GHz (dB)
     - Return loss (dB)
     - P1dB (dBm)
     - Select settling (ns)
     - Enable settling (ns)
     - Route errors
     - Break-before-make (ns)
   * - ff_low_hot
     - 2.08
     - 43.3
     - 47.7
     - 14.3
     - 8.97
     - 16.8
     - 16.8
     - 0
     - 3.74
   * - ss_bcs_hot
     - 2.31
     - 42.7
     - 47.2
     - 13.9
     - 10.55
     - 17.2
     - 17.2
     - 0
     - 3.78
   * - ss_bcs_cold
     - 2.03
     - 44.4
     - 48.8
     - 13.8
     - 12.06
     - 17.2
     - 17.2
     - 0
     - 3.57
   * - ff_wcs_hot
     - 1.89
     - 45.0
     - 49.3
     - 13.9
     - 9.20
     - 16.8
     - 16.8
     - 0
     - 3.46
   * - ff_wcs_cold
     - 1.64
     - 47.0
     - 51.4
     - 13.7
     - 11.13
     - 16.8
     - 16.8
     - 0
     - 3.29
   * - limit
     - 3.5 at most
     - 35 at least
     - 45 at least (stretch)
     - 10 at least
     - 0 at least
     - 25 at most
     - 25 at most
     - 0
     - 0 at least

Every block works and every row is met at every crossing. Two crossings are worse than the
locked corners, as the review of the first cut expected. Slow transistors with best-case
resistors at 85 C give 2.31 dB of loss against 2.27 dB at ss_hot. The passives are the only
difference, and we take the lower rhigh of the best case to tie the gates more tightly to the
drivers at RF, so that the on device's gate capacitance loads the path a little more. Fast
transistors at 1.08 V and 85 C give 8.97 dBm of P1dB against 9.22 dBm at ff_hot, with the on
device's gate 0.24 V lower. Neither mechanism was traced further, and neither figure comes near
its limit, so neither crossing is kept as a row of its own. The
settling figures move in steps of 0.4 ns, one period of the 2.5 GHz carrier that the settling
measurement reads.
