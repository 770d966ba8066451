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
     - Row ``divider_overspeed`` of the divider bench at every corner. The model case started at ctrl = vdd is not built yet.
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

Runs that cover the findings
----------------------------

Each run below is on the schematic with its wire loads.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Finding
     - Run
     - Result
   * - R3
     - Ladder bench (``python3 -m umbrack.benches.ladder --corner C``), the ladder holding ctrl into the whole filter with R bypassed, each tap from the previous one, to within 2 mV.
     - Mid to A, A to B and B to mid settle in 122, 175 and 109 ns at tt, 195, 212 and 156 ns at ss, and 72, 120 and 63 ns at ff, all within the 256 ns of 8 reference cycles.
   * - R4
     - The same bench, tap levels on the ladder.
     - A, mid and B are 0.601, 0.849 and 1.097 V at tt, 0.498, 0.809 and 1.120 V at ss, and 0.682, 0.890 and 1.097 V at ff, inside the 0.45 to 1.25 V window at every corner.
   * - R7
     - ``spice/ring.spice``.
     - The ring's bias gate is filtered inside the ring by 158 kOhm of res_high_po and 9.8 pF of MIM (about 103 kHz), with a transmission gate across the resistor on ``bias_bypass``.
   * - R8
     - Divider check for every N from 16 to 32 at 1.1 times the ring's frequency with ctrl = vdd in band 0, at tt, ss and ff (in the osc bench in the sign-off run of 2026-12-22, in the divider bench since).
     - In the sign-off run of 2026-12-22 every N from 16 to 32 divides exactly at 1.809 GHz at tt, 1.433 GHz at ss and 2.389 GHz at ff (1.1 times the ring at ctrl = vdd in band 0). By hand, N = 16, 17 and 31 still divide at 3.34, 2.47 and 4.23 GHz, and above that odd N read N + 1, the direction that would hang the loop (note on divider overspeed).
   * - R9
     - osc bench at ss and ff.
     - In the sign-off run of 2026-12-22, band 0 reaches 1.252 GHz at ss against the 1.15 GHz asked, and band 15 goes down to 0.269 GHz at ff against 0.45 GHz. At ss every band reaches at least 25.4 % below and 19.3 % above its frequency at ctrl = 0.85 V, and more at tt and ff. The extracted ring is not drawn yet.
   * - R10
     - Loop bench at tt, ss and ff, CPU time of the settling run.
     - The first locked run took 26.1 minutes of CPU at tt, but the sign-off run of 2026-12-22 took 36.1, 33.7 and 41.2 minutes at tt, ss and ff, and the bench at ff came within 3.3 minutes of its time-out. The loop bench now runs the plan's two-run form, and the full settling run stays as ``make loop-full`` (see the note on the loop's run time).
   * - R12
     - ctrl load bench (``python3 -m umbrack.bench ctrl_cap``) at tt, pump, ladder (buffer off), ring and top wire on ctrl.
     - 295 fF at ctrl = 0.85 V (315 fF at 0.45 V, 345 fF at 1.25 V). With the filter's own 63 fF, C2's MIM is 1.11 pF (23.43 um square) for 1.47 pF in all.

Second review of the plan
-------------------------

A second reading of the plan and the specification gave four cases. Each was taken to the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 48

   * - #
     - Case
     - Outcome
     - What was done
   * - S1
     - The band search starts while the ring's 100 kHz bias filter is still charging, so a cold start at ff and N = 16 counts band 8 short and ends with band_fail.
     - not built yet
     - The ring has a port ``bias_bypass`` that shorts the filter resistor. The controller must hold it from enable until the bias has settled and before the first count, and the cold-start model must include the filter, its switch and the bias start-up. Both parts are not built yet, and the case stands in ``signoff/pending`` (``bias-filter-settling``). The loop bench holds the bypass closed in its open-loop run, so that the filter follows the running ring within tens of nanoseconds, and starts its short transistor runs with the bypass open and the filter node at the level it measured. The settling run on the oscillator model has no ring bias filter.
   * - S2
     - A band chosen at one end of the temperature range loses lock at the other, because the ring current follows the constant-gm current.
     - still open
     - At tt, band 4 at ctrl = 0.85 V runs at 0.722 GHz at -40 C, 0.772 GHz at 27 C and 0.809 GHz at 125 C, a rise of 12 % from cold to hot. With K_vco / f of 0.66 per volt at ss, a band left 15 % fast by the search needs ctrl 0.23 V below the mid tap, and a further 12 % takes ctrl below the 0.45 V window. The case needs the model with a drift row, and stands in ``signoff/pending`` (``band-drift-temperature``).
   * - S3
     - The transistor divider is only run at N = 32, so a late mc that turns N = 17 into 16, or a miscount at overspeed, passes every row.
     - fixed
     - The divider bench runs prescaler and counter for every N from 16 to 32 at 1.1 times the ring's frequency with ctrl = vdd in band 0, at every corner, and checks the exact ratio (row ``divider_overspeed``). The check first ran inside the osc bench and became a bench of its own for run time (note on the osc bench's time-out).
   * - S4
     - Nothing measures the ring's own duty cycle, which a one-sided starved ring can push to 61 %, outside the corrector's 40 to 60 % input range.
     - fixed
     - The osc bench measures the ring's output duty cycle at the points nearest 0.5 and 1.0 GHz at every corner (rows ``ring_duty_low`` and ``ring_duty_high``).

Review of the first-cut changes
-------------------------------

The first-cut design changed the plan in seven places: the oscillator gain (the V-to-I carries about half of the ring current, so K_vco is about 0.9 f per volt), the ladder's mid tap (a res_high_po divider of vdd, with only the A to B spacing a copy of the pump's reference), the corrector's integrator (clk_p against clk_n), the counter's P = 16 (a 4-bit count that wraps, so p4 drives no device), the ring's bias filter bypass, the detector's reset delay (gate delays only), and the loop bench's presets. These were read against the specification by a reviewer with no part in them, who worked the cases below at the typical corner with three short runs (the osc bench, ``.noise`` of the ring's bias path, and a linear loop model with the sampling delay).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - D1
     - At ss the reset pulse is 430 ps and the detector is blind for at least 0.89 ns, so a phase error of 350 degrees loses an edge and the charge per cycle is that of about 40 degrees, an error of 89 % against the 10 % of detector_gain.
     - high
     - Starve the reset delay from a constant-gm current so that it tracks the corners, with a blind time under 0.7 ns at ss.
     - Open. The pump bench shows it at ss, and the row stands in ``signoff/pending``.
   * - D2
     - The unfiltered summing mirror of the ring (W 1.25 um, L 0.3 um) carries 94 % of the bias path's noise, about 400 nV/rtHz referred to ctrl at 1 MHz, which integrates to 50 to 65 ps rms at 945 MHz/V. These are estimates from ``.noise`` at the DC point.
     - high
     - Give the summing mirror and the V-to-I mirror 50 to 100 times the gate area, keep their pole above ten times f_ugb, and give them their own lines in the jitter budget.
     - Open. The jitter bench is not built yet and stands in ``signoff/pending``.
   * - D3
     - With K_vco doubled, the plan's 1.6 mV ripple gives -30.9 dBc at ff (1112 MHz/V), above the -32 dBc limit.
     - medium
     - Hold the ripple under 1.4 mV at ff, with its leakage and injection shares budgeted apart.
     - The loop bench measures the spur and its narrowband-FM prediction at every corner.
   * - D4
     - With G at 460 and dc of 47 to 79 at tt, the pump code is 6 to 10, and rounding alone is worth up to 7.7 % of bandwidth against the 3 % line.
     - medium
     - Halve the pump's unit current to 1.85 uA and double G to about 920, which brings the codes back to 12 to 20.
     - Open, for the logic and the model. The pump keeps 3.7 uA a unit in this cut.
   * - D5
     - A preset code of 16 x 450 MHz/V over K_vco leaves out the I_cp R factor that calibration removes, so the transistor runs at ss and ff had 25 % too much or too little pump current.
     - medium
     - Preset as calibration would, from the band's frequencies at the corner's own ladder taps.
     - Fixed. The loop bench measures the ladder taps on ctrl, takes dc from the chosen band at taps A and B over 128 reference cycles, and sets the code to the nearest of 460 / dc.
   * - D6
     - Nothing drives ``bias_bypass`` yet, and releasing it early keeps the ring more than 1 % slow for about 7 us. The comment on the bypass PMOS had its reason reversed.
     - low
     - Drive it from the logic from enable until close, and correct the comment.
     - Comment corrected. The logic's output is part of S1, not built yet.

The reviewer found these to hold: the loop's bandwidth and margin after calibration (1.55 MHz and 62 degrees, with the local gain within 0.95 to 1.06 of the tap chord over the lock range at tt), the ladder's taps inside the window at ss (0.478 and 1.10 V on ctrl), the corrector's choice of comparing clk_p with clk_n (a common stretch of 0.8 to 1.0 % at ss stays, where comparing one output with vdd/2 would leave the other twice as far off), the counter's 16-state wrap for P = 16, and the effect of the 430 ps pulse on the static phase error budget (43.5 ps against 100 ps).

Review of the loop bench's two-run form
---------------------------------------

The change to the two-run form was read against the specification and the plan by a reviewer with no part in it. The reviewer ran two decks at tt (the model settling deck to 300 ns, and bias, receiver, detector, pump, filter and ladder with pulse sources for ref and fb and a meter in the pump output) and worked the other cases by hand and with a behavioural loop calculation. The findings were made on the first version of the form, which moved the reference by 300 ps and enabled the pump 3 ns into the run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - L1
     - The pump's replica loop takes about seven cycles to recover when loop_en rises, with the up side nearly off, so the charge fit read a zero-charge offset of 130 ps where the pump gives about 1 ps.
     - high
     - Enable the pump from the operating point with the detector's latches idle.
     - Fixed (note on the pump enable kick). loop_en is high from the operating point and the latch nodes start idle by ``.ic``.
   * - L2
     - Spur, ripple and power were taken from the cycles right after the probe, while the loop was still recovering, which alone reads -32 to -33 dBc in an ideal loop.
     - high
     - Take them from quiet cycles in lock, and say that the spur is taken at the ring's output.
     - Fixed. Spur and ripple come from the first four cycles at zero offset and the power from the last four, once the corrector runs.
   * - L3
     - The model's first fb edge came 31 ns before the first reference edge, so the detector saw fb leading by 31 ns in every cycle and the model slipped cycles.
     - high
     - Start the divided clock low and put the first reference edge 1 ns ahead of its first edge.
     - Fixed (note on the model's first edge). The first offset read 994 to 997 ps at the three corners.
   * - L4
     - A slope that need only be positive passes a dead pump half the time and a pump at half current always.
     - medium
     - Require the slope within 30 % of the nominal pump current.
     - Changed. The slope must exceed half the nominal current. A pump at half current sits on that line, and the pump bench's detector_gain row holds the gain to 10 %.
   * - L5
     - Pump memory gave 0.049 and 0.020 fC/ps for the +300 and -300 ps cycles, so one line through them put the zero 125 ps off.
     - medium
     - Probe at 100 ps and fit the cycles around zero, and print the quiet cycles' mean offset beside the fit.
     - Fixed. The probe is 100 ps, every cycle enters the fit, and the mean offset of the first four cycles is printed.
   * - L6
     - The charge estimate from C1 and 1.47 pF matched the integrated pump current within 0.03 fC a cycle, MIM corners move the zero by under 0.1 ps, and the samples fall while the pump is idle.
     - low
     - None.
     - Holds.
   * - L7
     - A divider of 31 or 33 and a swapped pump or detector input give locked = 0 in the transistor run. The model run has its own wiring and cannot show them.
     - low
     - None.
     - Holds, by reasoning only.
   * - L8
     - The two-run form no longer shows acquisition on transistors, the 32-cycle window with its 50 ps spread, the bias filter with the loop closed, or the output at clk_p with the corrector settled, and model_error_pct has no transistor step response to compare with. The lock rows' description in the locked limits names a transistor loop settled in lock.
     - medium
     - Compare the model with the transistor run cycle by cycle, and name both runs in the lock verdict.
     - Open. ``make loop-full`` keeps the full settling run outside CI, the bench prints ``model_locked``, ``counts_right`` and ``corrects_right`` beside ``locked``, and the model comparison waits for the model (``signoff/pending``).

