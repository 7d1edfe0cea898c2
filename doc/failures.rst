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
