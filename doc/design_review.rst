Design review
=============

The plan was reviewed before design by reviewers who had no part in it. Each finding below has a failing case that was worked through the plan's own numbers, a severity, the fix that went into the design, and the test or run that covers it. A finding whose test belongs to a part that is not built yet says so, and that part stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt and N = 32, band 8 runs at 0.45 GHz and its bit is kept when the ring is too slow, so the search ends in band 15 at 0.29 GHz and nothing locks.
     - high
     - Keep a trial bit when the fb count exceeds 32 (the ring is still too fast with that capacitor in).
     - Logic bench and the planted logic fault. Not built yet (logic).
   * - R2
     - With a ring 30 % slow and N = 24, the search keeps band 0 at 0.905 GHz and lock needs ctrl = 0.42 V, below the window.
     - high
     - Count the next slower band too and keep the nearer one; every band reaches 18 % either way.
     - Band reach in the osc bench (``reach_low_pct``, ``reach_high_pct``). Cold starts for every N belong to the model, not built yet.
   * - R3
     - A tap of a current-fed string has tens of kOhm behind it, so ctrl is still 0.09 V when the search starts and dc comes out negative.
     - high
     - One unity-gain buffer drives ctrl from the chosen tap, and a switch bypasses R during power-up and calibration.
     - Ladder settling transient into the whole filter (see below).
   * - R4
     - One unit current through R gives 0.11 V between taps and dc = 5.6, below the cal_fail threshold.
     - high
     - Taps at mid +- 0.25 V at tt, dc about 29 (22 to 41 over the corners), G about 460.
     - Ladder tap voltages at three corners (see below). The bw rows belong to the model, not built yet.
   * - R5
     - fb sampled by the reference aliases, so in lock it counts 0.
     - high
     - A counter clocked by fb, started and stopped through two-flop synchronizers.
     - Logic bench, reset test and flow. Not built yet (logic).
   * - R6
     - A window of 32 with a tolerance of 1 calls a loop locked that slips a cycle every 74 reference cycles, and busy never clears when lock never comes.
     - high
     - Running sum of count errors, a phase check on up and dn, and a timeout that sets lock_timeout.
     - Logic bench cases. Not built yet (logic).
   * - R7
     - About three quarters of the ring current is a copy of the bias, whose noise alone gives 12 to 17 ps.
     - high
     - The ring's bias gate is low-passed at about 100 kHz inside the ring block, with a bypass switch for start-up.
     - The filter is in ``spice/ring.spice`` (see below). The jitter bench that reports it by source is not built yet.
   * - R8
     - If ctrl runs high and the divider drops cycles at the ring's top, fb reads slow and the loop never recovers.
     - high
     - The divider divides correctly up to the ring's frequency at ctrl = vdd in band 0, with 10 % margin.
     - Row ``divider_overspeed`` of the osc bench at every corner. The model case started at ctrl = vdd is not built yet.
   * - R9
     - An extracted ring runs at 0.45 to 0.8 of its bare schematic, so a ring that just reaches 1.0 GHz in schematic misses after layout.
     - high
     - Honest wire loads, and a schematic reach of 1.15 GHz at ss and 0.45 GHz at ff.
     - osc bench at ss and ff (see below). The extracted ring is not drawn yet.
   * - R10
     - 450 devices for 5 us at 1 GHz take 20 to 60 minutes a corner, and a run-time switch to the two-run form wastes the first 30.
     - medium
     - Measure the loop's CPU time at tt when it first locks and choose the bench's form once.
     - The loop bench's log (``cpu_minutes``) and the note on the loop's run time.
   * - R11
     - Writing 40 while locked at N = 24 is refused yet restarts the sequence.
     - medium
     - Only an accepted write that changes N restarts.
     - Logic bench case. Not built yet (logic).
   * - R12
     - 50 pF with 1.1 pF is a ratio of 45, not 35, and the margin at the slow corner was 55 degrees.
     - medium
     - C2 totals 1.47 pF with the measured ctrl parasitics, and f_ugb is 1.55 MHz nominal.
     - C2 trim against the measured ctrl parasitics (see below). The phase_margin row belongs to the model, not built yet.
