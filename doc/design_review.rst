Design review
=============

The plan was reviewed before design by reviewers who had no part in it, and the design was reviewed again after each loop. Each finding below has its failing case, the fix that went into the design, and the test or run that covers it now. A finding that is not mended says so, and its item stands in ``signoff/pending``.

Figures named "sign-off run" are from ``.ci/run`` on a clean clone of c86ec7b with an empty HOME and nothing else on the machine (2026-12-23). In that run every bench simulates the ring's extraction and every other block as schematic, the model's figures come from the behavioural loop fitted at the corner, and the pytest cases named below ran and passed. Figures named "crossing run" are from ``python3 -m umbrack.crossings`` on 2026-12-23, on the netlists of ca34848 and for the pump bench on those of 747f1a0, as listed in ``doc/crossings.rst``, and "corner run" names a single bench at tt, ss or ff on that day.

The supply-regulated ring came after that run. Its findings (G1 to G5 of the plan's review, W11 of the drawn loop's review, and Q1 to Q7 of the review of the design as built) are in the last two sections, and their figures name their own runs, which were made on the schematic on 2026-12-23 and 2026-12-24.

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
     - Logic bench in the sign-off run (model, tt): cold starts at N = 16, 17, 24 and 32 keep bands 11, 10, 6 and 3, the nearest in the model's band table. The planted fault ``band_search_wrong_count`` gives 18 failed checks against at most 0.
   * - R2
     - With a ring 30 % slow and N = 24, the search keeps band 0 at 0.905 GHz and lock needs ctrl = 0.42 V, below the window.
     - high
     - Count the next slower band too and keep the nearer one. Every band reaches 18 % either way.
     - Osc bench in the sign-off run: every band reaches at least 38.09 % below and 26.30 % above its mid-tap frequency at tt, 30.98 and 19.69 % at ss, 45.00 and 34.19 % at ff. Model bench: every N from 16 to 32 ends with no band_fail and locks within 21.90, 22.03 and 21.78 us at tt, ss and ff. ``tests/test_logic_rtl.py::test_controller_with_behavioural_ring`` checks that the band kept is the nearest for each N (15 cases, 0 failures).
   * - R3
     - A tap of a current-fed string has tens of kOhm behind it, so ctrl is still 0.09 V when the search starts and dc comes out negative.
     - high
     - One unity-gain buffer drives ctrl from the chosen tap. During power-up and calibration it drives the node between R and C1 (W6).
     - Ladder settling into the whole filter (below), and row ``ladder_settle_cold``: 199.2 ns at ss, 1.71 V, -40 C (crossing bench in the sign-off run).
   * - R4
     - One unit current through R gives 0.11 V between taps and dc = 5.6, below the cal_fail threshold.
     - high
     - Taps at the mid tap +- 0.25 V at tt, spaced by a copy of the pump's unit current through res_high_po.
     - Ladder tap levels at three corners (below). Model bench in the sign-off run: dc 63 to 74, 58 to 76 and 70 to 81 at tt, ss and ff, no cal_fail. The logic bench's cal_fail case sets cal_fail at dc 1 and closes the loop at code 31.
   * - R5
     - fb sampled by the reference aliases, so in lock it counts 0.
     - high
     - A counter clocked by fb, started and stopped through two-flop synchronizers.
     - Logic bench reset test in the sign-off run: 0 unknown output bits with fb held low, held high and running. ``tests/test_logic_rtl.py::test_controller_with_behavioural_ring``: a dead fb ends in band_fail without hanging. Flow bench in the sign-off run (routed layout): setup slack 0.615, 1.802 and 0.072 ns, hold slack 0.631, 0.209 and 0.511 ns at the slow, fast and slow cold views, crossing slack 3.254, 4.232 and 2.773 ns, 0 route violations.
   * - R6
     - A window of 32 with a tolerance of 1 calls a loop locked that slips a cycle every 74 reference cycles, and busy never clears when lock never comes.
     - high
     - Running sum of count errors, a phase check on up and dn, and a timeout that sets lock_timeout.
     - Logic bench cases in the sign-off run (model, tt): a loop gaining a cycle every 74.0 reference cycles is never called locked and sets lock_timeout, a loop that never locks sets lock_timeout 260 cycles after close and restarts under auto_restart, and a 5-cycle reference jump sets lock_lost within 2 us and relocks.
   * - R7
     - About three quarters of the ring current is a copy of the bias, whose noise alone gives 12 to 17 ps.
     - high
     - The ring's bias gate is low-passed at about 100 kHz inside the ring block, with a bypass switch for start-up, and the mirrors after it are enlarged (V2).
     - Jitter bench in the sign-off run (model estimate, tt): the ring's bias path and mirrors give 9.870 ps of the 13.93 ps total, against 15 ps. The 12 ps stretch goal is missed.
   * - R8
     - If ctrl runs high and the divider drops cycles at the ring's top, fb reads slow and the loop never recovers.
     - high
     - The divider divides correctly up to the ring's frequency at ctrl = vdd in band 0, with 10 % margin.
     - Row ``divider_overspeed`` in the sign-off run: every N from 16 to 32 divides exactly at 2.380, 1.836 and 3.153 GHz at tt, ss and ff. Model bench: the loop closed from ctrl = vdd at N = 32 stays within 100 ps from 6.26, 6.29 and 4.88 us on.
   * - R9
     - An extracted ring runs at 0.45 to 0.8 of its bare schematic, so a ring that just reaches 1.0 GHz in schematic misses after layout.
     - high
     - Honest wire loads in the schematic, then the drawn ring's extraction in every bench.
     - Osc bench on the extraction in the sign-off run: band 0 reaches 1.603 GHz at ss, and band 15 goes down to 0.217 GHz at ff. ``signoff/ring.toml``: ring_top 2.057, 1.604 and 2.675 GHz at tt, ss and ff.
   * - R10
     - 450 devices for 5 us at 1 GHz take 20 to 60 minutes a corner, and a run-time switch to the two-run form wastes the first 30.
     - medium
     - The loop's CPU time at tt was measured when it first locked, and the bench's form was chosen once (the two-run form).
     - Loop bench in the sign-off run: 12.13, 11.59 and 13.68 CPU-minutes at tt, ss and ff (``cpu_minutes``), of which the transistor runs take 6.92, 6.44 and 7.90.
   * - R11
     - Writing 40 while locked at N = 24 is refused yet restarts the sequence.
     - medium
     - Only an accepted write that changes N restarts.
     - Logic bench case ``divide`` in the sign-off run (model, tt): a write of 40 while locked at N = 24 sets n_error, which clears on read, locked holds and no output moves. The accepted write of 32 restarts the sequence, which locks 21.83 us after the restart.
   * - R12
     - 50 pF with 1.1 pF is a ratio of 45, not 35, and the margin at the slow corner was 55 degrees.
     - medium
     - C2 totals 1.47 pF with the measured ctrl parasitics.
     - Model fit in the sign-off run (tt): R 12.512 kOhm, C1 51.19 pF, C2 with its loads 1.466 pF. Row ``phase_margin``: 59.54, 57.01 and 59.43 degrees at tt, ss and ff, with the measured charge slope and the ring's control pole.

Runs that cover the findings
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Finding
     - Run
     - Result
   * - R3
     - Ladder bench (``python3 -m umbrack.benches.ladder --corner C``, schematic), the ladder holding ctrl into the whole filter through the node between R and C1, each tap from the previous one, to within 2 mV. Corner runs of 2026-12-23.
     - Mid to A, A to B and B to mid settle in 134, 160 and 114 ns at tt, 204, 217 and 159 ns at ss, and 89, 116 and 81 ns at ff, all within the 256 ns of 8 reference cycles. At the four crossings the longest is 199.2 ns (ss_cold), so the ss corner, with its passives high and 125 C, is slower than the crossing that the row ``ladder_settle_cold`` keeps.
   * - R4
     - The same runs, tap levels on ctrl.
     - A, mid and B are 0.607, 0.856 and 1.097 V at tt, 0.509, 0.817 and 1.122 V at ss, and 0.677, 0.886 and 1.088 V at ff, inside the 0.45 to 1.25 V window at every corner.
   * - R7
     - ``spice/ring.spice``.
     - The ring's bias gate is filtered inside the ring by about 158 kOhm of res_high_po and 9.8 pF of MIM (about 103 kHz), with a transmission gate across the resistor on ``bias_bypass``. The model fit in the sign-off run measures the filter's time constant as 1.932 us at tt, and 79.2 ns with the bypass closed.
   * - R8
     - Divider bench at tt, ss and ff in the sign-off run.
     - Every N from 16 to 32 divides exactly at 1.1 times the ring's top frequency with ctrl = vdd in band 0 (2.164, 1.669 and 2.867 GHz on the extraction). By hand on the first schematic, N = 16, 17 and 31 still divided at 3.34, 2.47 and 4.23 GHz, and above that odd N read N + 1, the direction that would hang the loop (note on divider overspeed).
   * - R9
     - Osc bench at tt, ss and ff in the sign-off run, on the extraction.
     - Band 0 reaches 2.060, 1.603 and 2.681 GHz, and band 15 goes down to 0.204, 0.181 and 0.217 GHz, at tt, ss and ff. The least overlap of two adjacent bands is 72.87 % (ss).
   * - R10
     - Loop bench at tt, ss and ff in the sign-off run.
     - The first locked whole-loop run took 26.1 CPU-minutes at tt, and a later one 36.1 to 41.2 a corner, which is why the bench runs the two-run form and the full settling run stays as ``make loop-full`` (note on the loop's run time). The two-run form took 8.25, 7.64 and 9.15 CPU-minutes.
   * - R12
     - ctrl load bench (``python3 -m umbrack.bench ctrl_cap``) at tt, pump, drawn ring and top wire on ctrl. Corner run of 2026-12-23 on the extraction.
     - 142.7 fF at ctrl = 0.85 V (184.2 fF at 0.45 V, 199.8 fF at 1.25 V), against the 139 fF that C2's MIM (25.08 um square, about 1.26 pF) was trimmed to. The 3.7 fF difference is 0.25 % of the 1.47 pF, and the model fit in the sign-off run reads C2 with its loads as 1.466 pF.

Second review of the plan
-------------------------

A second reading of the plan and the specification gave four cases. Each was taken to the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 48

   * - #
     - Case
     - Outcome
     - Fix, and the run that covers it
   * - S1
     - The band search starts while the ring's 100 kHz bias filter is still charging, so a cold start at ff and N = 16 counts band 8 short and ends with band_fail.
     - fixed
     - The controller holds ``bias_bypass`` from enable until the loop closes, and the model carries the ring's bias filter as a state. Model bench in the sign-off run: with the bypass forced low from enable, the ring runs at 0.627, 0.647 and 0.655 of its speed at the first band count at tt, ss and ff. Logic bench case ``bias_bypass_ff`` (model, ff): with the controller's bypass the search keeps band 15, the nearest in the ff table, and with the bypass released at enable it keeps band 12. The loop bench holds the bypass closed in its open-loop run and starts its transistor probe with the bypass open and the filter node at the level it measured.
   * - S2
     - A band chosen at one end of the temperature range loses lock at the other, because the ring current follows the constant-gm current.
     - fixed
     - The ring's bias copy falls with temperature through a res_xhigh_po over N+ diffusion scaler, and the drift bench holds the ctrl that 0.5, 0.75 and 1.0 GHz need at the other temperature end to the window (row ``drift_margin``, V6). Sign-off run on the extraction: +0.149, +0.069 and +0.270 V at tt, ss and ff. The least is at ss, where band 0, kept at -40 C for 1.0 GHz, needs ctrl = 0.519 V at 125 C.
   * - S3
     - The transistor divider is only run at N = 32, so a late mc that turns N = 17 into 16, or a miscount at overspeed, passes every row.
     - fixed
     - The divider bench runs prescaler and counter for every N from 16 to 32 at 1.1 times the ring's top frequency in band 0, at every corner, and checks the exact ratio (row ``divider_overspeed``, see R8). ``tests/test_divider.py`` holds the ratio check (``test_judge_fails_a_stretched_period``, ``test_judge_fails_a_slot_without_edges``).
   * - S4
     - Nothing measures the ring's own duty cycle, which a one-sided starved ring can push to 61 %, outside the corrector's 40 to 60 % input range.
     - fixed
     - The osc bench measures the ring's duty cycle at the points nearest 0.5 and 1.0 GHz (rows ``ring_duty_low`` and ``ring_duty_high``). Sign-off run on the extraction: 49.47 to 50.92 % at tt, 49.96 to 52.24 % at ss, 49.70 to 50.95 % at ff.

Review of the first-cut changes
-------------------------------

The first-cut design changed the plan in seven places: the oscillator gain, the ladder's mid tap (a res_high_po divider of vdd, with only the A to B spacing a copy of the pump's reference), the corrector's integrator (clk_p against clk_n), the counter's P = 16 (a 4-bit count that wraps), the ring's bias filter bypass, the detector's reset delay, and the loop bench's presets. A reviewer with no part in them worked the cases below at tt with three short runs (the osc bench, ``.noise`` of the ring's bias path, and a linear loop model with the sampling delay).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Status and run
   * - D1
     - At ss the reset pulse is 430 ps and the detector is blind for at least 0.89 ns, so at 350 degrees an edge is lost and detector_gain is off by 89 %.
     - high
     - A reset that tracks the corners, blind under 0.7 ns at ss.
     - Fixed for the row (V3). Pump bench in the sign-off run: detector_gain 2.074, 4.497 and 0.756 % at tt, ss and ff, reset pulse 240, 341 and 192 ps. At the ff_hot crossing the gain error is 7.575 % (crossing run with the bench's 10 ps phase step, note on the pump's gain error when fast and hot). The blind time at ss stays above 0.7 ns (``pfd-blind-time``).
   * - D2
     - The unfiltered summing mirror of the ring (W 1.25 um, L 0.3 um) carried 94 % of the bias path's noise, which integrates to 50 to 65 ps.
     - high
     - Larger mirrors with their pole above ten times f_ugb, and their own line in the jitter budget (V2).
     - Fixed. Jitter bench in the sign-off run (model estimate, tt): bias path and mirrors 9.870 ps, V-to-I 7.188 ps, total 13.93 ps.
   * - D3
     - With K_vco doubled, the plan's 1.6 mV ripple gives -30.9 dBc at ff, above the -32 dBc limit.
     - medium
     - Hold the ripple under 1.4 mV at ff.
     - Fixed. Loop bench in the sign-off run: ripple 11.3, 21.5 and 36.3 uV, spur -77.42, -71.15 and -60.20 dBc, narrowband-FM prediction -73.16, -72.53 and -63.08 dBc at tt, ss and ff.
   * - D4
     - With G at 460 and dc of 47 to 79 at tt, the pump code is 6 to 10, and rounding alone is worth up to 7.7 % of bandwidth against the 3 % line.
     - medium
     - Halve the pump's unit current to 1.85 uA and double G. With G at 740 (W2) the codes fell to 9 to 13, so the unit was halved again to 0.925 uA and G doubled to 1480.
     - Fixed. Model bench in the sign-off run, with the 0.925 uA unit and G at 1480: codes 20 to 23, 19 to 26 and 18 to 21 at tt, ss and ff (18 to 26 in all), so half a code is at most 2.8 % of bandwidth, and bw 1.343 to 1.5225 MHz (note on the pump code's resolution). Before (sign-off run of ca34848, G at 740): codes 9 to 13, up to 5.6 %.
   * - D5
     - A preset code of 16 x 450 MHz/V over K_vco leaves out the I_cp R factor that calibration removes, so the transistor runs at ss and ff had 25 % too much or too little pump current.
     - medium
     - Preset as calibration would, from the band's frequencies at the corner's own ladder taps.
     - Fixed. Loop bench in the sign-off run: codes 21, 25 and 21 at tt, ss and ff from G / dc, and the charge slope at zero net charge is 1.01, 0.94 and 1.13 of the nominal pump current.
   * - D6
     - Nothing drove ``bias_bypass``, and releasing it early keeps the ring more than 1 % slow for about 7 us.
     - low
     - Drive it from the logic from enable until close, and correct the comment on the bypass PMOS.
     - Fixed (S1).

The reviewer found these to hold: the loop's bandwidth and margin after calibration, the ladder's taps inside the window at ss, the corrector's choice of comparing clk_p with clk_n, the counter's 16-state wrap for P = 16, and the effect of the 430 ps pulse on the static phase error budget. In the sign-off run the static phase error is 23.04, 24.02 and 24.94 ps at tt, ss and ff against 100 ps.

Review of the loop bench's two-run form
---------------------------------------

The change to the two-run form was read by a reviewer with no part in it, who ran two decks at tt and worked the other cases by hand. The findings were made on the first version of the form, which moved the reference by 300 ps and enabled the pump 3 ns into the run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Status and run
   * - L1
     - The pump's replica loop takes about seven cycles to recover when loop_en rises, so the charge fit read a zero-charge offset of 130 ps where the pump gives about 1 ps.
     - high
     - Enable the pump from the operating point with the detector's latches idle.
     - Fixed (note on the pump enable kick). Loop bench in the sign-off run: zero net charge at fb - ref = -23.04, -24.02 and -24.94 ps at tt, ss and ff, within 2.8 ps of the model fit's -22.1, -21.4 and -22.2 ps.
   * - L2
     - Spur, ripple and power were taken from the cycles right after the probe, while the loop was still recovering.
     - high
     - Take them from quiet cycles, at the ring's output.
     - Fixed. The loop bench takes them from the last four cycles of the probe at the ring's output (D3 for the figures). The window still drifts (``loop-spur-settled``, V1).
   * - L3
     - The model's first fb edge came 31 ns before the first reference edge, so the model slipped cycles.
     - high
     - Start the divided clock low and put the first reference edge ahead of its first edge.
     - Fixed (note on the model's first edge). ``tests/test_model.py::test_first_fb_delays_the_run_and_sets_the_start_count`` and ``test_first_fb_puts_a_ring_rise_on_the_trigger``.
   * - L4
     - A slope that need only be positive passes a dead pump half the time and a pump at half current always.
     - medium
     - Require the slope within 30 % of the nominal pump current.
     - Changed. The slope must exceed half the nominal current, and detector_gain holds the gain to 10 %. Loop bench in the sign-off run: ``corrects_right`` 1 at every corner with slopes of 1.01, 0.94 and 1.13. ``tests/test_measure.py::test_zero_charge_offset_reports_a_swapped_pump_as_negative_slope``.
   * - L5
     - Pump memory gave 0.049 and 0.020 fC/ps for the +300 and -300 ps cycles, so one line through them put the zero 125 ps off.
     - medium
     - A smaller probe, with every cycle in the fit.
     - Fixed. The probe now steps the reference by four 20 ps steps (W3), and every cycle enters the fit. ``tests/test_measure.py::test_zero_charge_offset_of_lagging_fb_is_not_halved_or_doubled``.
   * - L6
     - The charge estimate from C1 and 1.47 pF against the integrated pump current, the MIM corners, and the sample times.
     - low
     - None.
     - Holds. The charge fit's zero agrees with the loop bench's within 2.8 ps at every corner in the sign-off run (L1).
   * - L7
     - A divider of 31 or 33 and a swapped pump or detector input must give locked = 0 in the transistor run.
     - low
     - None.
     - Holds. Loop bench in the sign-off run: ``counts_right`` and ``corrects_right`` are 1 at every corner, and either would read 0 for a wrong count or a swapped sign.
   * - L8
     - The two-run form no longer shows acquisition on transistors, and model_error_pct had no transistor step response to compare with.
     - medium
     - Compare the model with the transistor run cycle by cycle, and name both runs in the lock verdict.
     - The locked description of the lock rows names both runs. Row ``model_agreement`` is met at tt and ss and missed at ff: 17.3, 9.6 and 26.7 % of a step at tt, ss and ff in the sign-off run, against 20 % (``umbrack:spec:model_agreement``, W3).

Review of the first loop
------------------------

The first loop was read as a designer would at a design review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The ss spur of -43.13 dBc was the leakage of a carrier 214 ppm slow over four unsettled cycles.
     - high
     - ``measure.spur_dbc`` fits the carrier's phase from the edge times, moves the carrier onto its bin and applies a Hann window. The loop bench prints the window's carrier offset and drift beside the spur.
     - ``tests/test_measure.py::test_spur_of_clean_carrier_off_its_bin`` (214 and 500 ppm off, below -60 dBc) and ``test_spur_of_pm_carrier_off_its_bin`` (J1/J0 within 0.5 dB). Loop bench in the sign-off run: -77.42, -71.15 and -60.20 dBc at tt, ss and ff, with the window drifting by +48, +18 and +64 ppm (``loop-spur-settled``).
   * - V2
     - The ring's summing mirror (1.25 by 0.3 um) carried 94 % of the bias path's noise.
     - high
     - Summing mirror 6 by 5 um, V-to-I pair 64 by 1 um, bias copy at L 1, and every current after the bias filter doubled with the drawn ring (P1).
     - ``python3 -m umbrack.benches.ring_noise --corner tt`` (``.noise`` at the DC point): 322 nV/rtHz referred to ctrl at 1 MHz on the first ring, and 50.69 nV/rtHz (-90.6 dBc/Hz free-running at 820 MHz/V) on the present schematic in a corner run of 2026-12-23, with xmsum still the largest share (32 %) and the control pole at 48.7 MHz. That bench names schematic devices, so it runs only with ``UMBRACK_SCHEMATIC=1``, and on the extraction it stops. Jitter bench in the sign-off run (model estimate, tt): bias path and mirrors 9.679 ps, V-to-I 7.108 ps, and the largest single device is the bias block's xn1 (4.448 ps).
   * - V3
     - The 430 ps reset pulse at ss blinded the detector for 0.89 ns.
     - high
     - No delay element in the reset, which comes from ub and db through a NAND2 (W2).
     - Pump bench in the sign-off run: detector_gain 2.074, 4.497 and 0.756 %, small_phase_gain 0.987, 0.995 and 0.992 at tt, ss and ff, so there is no dead zone. At the ss_cold crossing small_phase_gain is 0.987 (crossing run with the bench's 10 ps phase step). An edge within 0.700 ns of a late one is still lost at ss against the 0.7 ns aimed for (``pfd-blind-time``).
   * - V4
     - ``make loop`` on a fresh clone stopped at once, because the run folder was relative.
     - high
     - ``umbrack.spice`` resolves the run folder and signoff's header and netlist paths.
     - ``tests/test_spice.py::test_run_from_relative_folder_with_kit_header`` and ``test_run_from_relative_folder_with_signoff_files``, in the sign-off run. ``make loop`` itself was last run on a fresh clone on 2026-12-22 (exit 0, locked) and not since.
   * - V5
     - With a 3.7 uA unit and G = 460 the calibrated code was 6 to 10.
     - medium
     - Unit 1.85 uA, later 0.925 uA (D4). The reference side of the unit mirror has six diode units, and the unit devices are larger for matching.
     - Pump mismatch samples in the sign-off run, with the 0.925 uA unit: mean 1.48 %, worst 2.19 % against 5 %.
   * - V6
     - A band chosen at one temperature end can need a ctrl outside the window at the other, and no row held it.
     - medium
     - The drift bench and row ``drift_margin``, with the ring's bias copy scaled against temperature.
     - Drift bench in the sign-off run on the extraction: +0.149, +0.069 and +0.270 V at tt, ss and ff (S2).
   * - V7
     - 116 CPU-minutes for five benches, with more to come, against a 2-core CI.
     - medium
     - Lean mismatch samples, and faults aimed at short benches. The whole run within 180 CPU-minutes.
     - The total that ``.ci/run`` printed for the sign-off run: 121.8 CPU-minutes on 8 cores, flow included (W9).
   * - V8
     - Two behavioural oscillators and the swap runner.
     - low
     - One model: ``model/ring.va`` with the XSPICE divider and detector, the fitted pump, filter and ladder, and the controller in Icarus.
     - The model, logic and loop benches use it. Model bench in the sign-off run: bw 1.34 to 1.49, 1.37 to 1.52 and 1.36 to 1.45 MHz, phase margin at least 59.54, 57.01 and 59.43 degrees, and every cold start locks within 21.90, 22.03 and 21.78 us at tt, ss and ff.

Review of the second loop's changes
-----------------------------------

The second loop changed the detector's reset path, the pump unit and G, the ring's bias mirrors, V-to-I resistor and temperature scaler, and the corrector bench, and added the controller and the behavioural model. A reviewer with no part in them ran five short decks and a linear loop calculation, and worked the other cases from the RTL and the bench logs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Status and run
   * - E1
     - Near lock the detector and pump delivered 1.58 times the held current per second of phase error (tt, code 15, +-20 ps), so the transistor loop's bandwidth lay above the calibrated one.
     - high
     - The detector and pump were made linear near lock (W2).
     - Fixed. Row ``pump_near_lock_gain`` in the sign-off run: 1.028, 1.007 and 1.033 at tt, ss and ff, against 0.9 to 1.1.
   * - E2
     - At ss, -40 C and 1.71 V band 0 counted 24 to 25.6 at the mid tap for N = 30 to 32, so band_fail stopped a start that the ring could lock at ctrl 1.055 V.
     - high
     - band_fail is judged from the tap counts: band 0 fails only when it counts under 128 at tap B, band 15 only when it counts over 128 at tap A.
     - Fixed. Logic bench case ``band0_reach`` in the sign-off run: a ring at 0.463 of its speed keeps band 0 and locks at N = 32. ``tests/test_drift.py::test_band_fail_only_at_the_ends``. Drift bench at ss: +0.069 V.
   * - E3
     - In the loop bench at ss, fb - ref stayed at -120 to -150 ps after the probe's moves, with the ring drifting.
     - high
     - The comparison's start count and the probe's settled start (F2, F3).
     - Fixed for the drift. Loop bench in the sign-off run: the probe starts at -24.01, -23.43 and -22.12 ps after six lead cycles in lock, within 2.9 ps of the zero-charge offset, and ``transistor_in_lock`` is 1 at every corner. The model comparison is missed at ff (L8).
   * - E4
     - The model's charge fit at a 50 ps largest step was not monotonic at ff.
     - medium
     - The fit takes the charge slope over +-20 ps around its own lock point, and the rows take that slope (W2).
     - Model bench in the sign-off run: charge_ratio 0.999, 0.994 and 1.008 at tt, ss and ff. ``tests/test_model.py::test_charge_fit_with_falling_charge_or_no_lock_point_fails``.
   * - E5
     - The model's ring fit at ff stopped with a point that gave no oscillation.
     - medium
     - The fit starts its ring points as the osc bench does.
     - Model bench at ff in the sign-off run: 43 ring points, every N locks within 21.78 us.
   * - E6
     - The recorded runs on a loaded machine added to about 220 CPU-minutes.
     - medium
     - The logic bench fits only the ladder and ring at ff, and the benches were measured again alone.
     - 121.8 CPU-minutes for the sign-off run (W9). The logic bench took 5.54 CPU-minutes.
   * - E7
     - At ss an edge within 0.75 to 0.80 ns of a late one was lost, against the 0.7 ns aimed for.
     - low
     - None for the rows.
     - Listed (``pfd-blind-time``): lost at 0.700 ns and caught at 0.725 ns with the present detector.

The reviewer found these to hold: calibration with an ideal pump, the band search's bit rule and neighbour pairing, a dead fb timing out after 20 cycles, a write of N during calibration, enable dropped mid-sequence, the three-window lock detector against a loop slipping every 74 cycles, the model's lock times against 25 us, the absence of a dead zone at ff, and the static phase error at tt and ss.

Findings of the third loop
--------------------------

The third loop mended the open rows of the second review. None of its changes alters the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Run or test
   * - F1
     - At ss and N = 16 the model's cold start locked at 20.96 us and then slipped a ring cycle at 25.1 us, because an edge-landing step ended within a millivolt of the bridge threshold.
     - A step of the model ring that ends less than 1 ps past an edge is followed by a short step to 2 ps past it (note on the model ring's step limit).
     - Model bench in the sign-off run: every N from 16 to 32 locks within 21.90, 22.03 and 21.78 us at tt, ss and ff.
   * - F2
     - The comparison's model started 10 ps before a falling edge with its output high, so the divider count was one short and the model's edges came one ring cycle late at ff.
     - The comparison checks the model's first fb edge against the transistor run's and corrects the count by whole ring cycles (note on the comparison's start count).
     - ``tests/test_model.py::test_first_fb_delays_the_run_and_sets_the_start_count`` and ``test_first_fb_out_of_reach_fails``. Loop bench at ff in the sign-off run: ``model_locked`` 1.
   * - F3
     - At ss the probe began 330 ppm slow at the trimmed ctrl, at zero offset where the loop settles near -41 ps, and with the corrector's integrator at the rail.
     - Two open-loop trims on the quadratic, the probe started at the pump's zero-charge offset, and the corrector started at vdd/2 (note on the probe's settled start).
     - ``tests/test_loop.py::test_trim_solves_the_quadratic_at_the_target``. Loop bench in the sign-off run: probe starts within 2.9 ps of the zero-charge offset (E3), mean offset over the spur window +3.24, +3.93 and +4.95 ps from it.
   * - F4
     - Even with every bit open the bank was about a third of each ring node's capacitance, so band 0 at ss and -40 C gave 0.955 GHz at tap B.
     - Bank switches half as wide (0.5 to 4 um), about 3 kOhm on the unit plate (note on the bank switches' load).
     - Drift bench at ss in the sign-off run: band 0, kept at -40 C for 1.0 GHz, reaches it at 125 C with ctrl at 0.519 V, margin +0.069 V. Osc bench at ss: band 0 up to 1.603 GHz.
   * - F5
     - The first two clean-clone runs took 211.8 and 195.2 CPU-minutes.
     - Shorter ring points, the divider's every N in one transient, preset corrector cases, a compiled model, and shorter loop presets (notes on each bench's run time).
     - 121.8 CPU-minutes for the sign-off run (W9).

Findings of the drawing and the jitter budget
---------------------------------------------

The ring is drawn by ``layout/ring.py`` and its jitter is budgeted by the jitter bench. None of the fixes below changes the architecture. These rows were named G1 to G9 before, and are P1 to P9 now, because G1 to G5 name the review of the supply-regulated ring.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Finding
     - Fix
     - Run or test
   * - P1
     - The model estimate of integrated jitter at tt was 15.37 ps against 15 ps, with the ring's switches and starving devices, its bias path and mirrors, and the V-to-I of one size.
     - The stages, banks and bias currents after the bias filter are twice the first cut (note on the drawn ring's speed).
     - Jitter bench in the sign-off run (model estimate, tt, extraction): 13.93 ps, of which ring switches and starving devices 5.910, bias path and mirrors 9.870, V-to-I 7.188, filter resistor 2.962 and pump 1.082 ps. The 12 ps stretch goal is missed.
   * - P2
     - The first drawing ran at 0.84 to 0.87 of the schematic, because the wiring on the ring nodes was 16.6 to 18.8 fF against the 12 fF estimated.
     - The ring at twice the first cut, drawn again with the node tracks spanning only their own links (note on the ring drawn at twice the first sizes).
     - Osc, divider, drift and loop rows on the extraction in the sign-off run (R9, S2). ``signoff/ring.toml``: 1185 fF of wiring in all.
   * - P3
     - The schematic's wire loads are ideal capacitors, which lvs refuses.
     - The wire loads are gone from ``spice/ring.spice``, and the models configuration simulates the ring's extraction.
     - ``signoff/ring.toml`` in the sign-off run: no drc violation, lvs matches 73 devices and 10 ports, and the planted ``ring_missing_via`` fails lvs.
   * - P4
     - On the doubled drawing the drift bench read -0.016 V at ss, because the mid tap sat at 0.80 V there.
     - The mid tap moves from 0.47 to 0.49 of vdd (``xrm`` in ``spice/ladder.spice``).
     - Drift bench in the sign-off run: +0.149, +0.069 and +0.270 V. Ladder bench at the four crossings (crossing runs): ctrl on tap A at 0.481 V or more, 31 mV inside the window.
   * - P5
     - The jitter bench grouped ring devices by their schematic names, so on the extraction the ring group came out empty.
     - Devices are grouped by the nets that they and their resistor segments touch (note on the jitter bench on the extracted ring).
     - ``tests/test_jitter.py::test_drawn_ring_devices_grouped_by_net``, ``test_schematic_ring_groups_match_names``, ``test_unknown_ring_device_fails`` and ``test_ring_netlist_without_end_fails``. Jitter bench in the sign-off run names extracted devices (xring_lock.x41 4.397 ps).
   * - P6
     - Outside the sign-off the benches read ``spice/ring.spice``, which has no wire loads.
     - ``make extract`` draws and extracts the ring, the single-bench targets and ``make crossings`` run it first, and the benches take ``build/extracted/ring.spice``. A missing or stale extraction stops the bench.
     - ``tests/test_spice.py::test_drawn_cell_takes_its_extraction``, ``test_drawn_cell_fails_on_stale_extraction`` and ``test_drawn_cell_fails_without_extraction``. The crossing runs of the osc, drift and divider benches took the extraction.
   * - P7
     - At ff_rc_high the drift bench stopped, because its run-length guess took the drawn ring to run at 0.78 of its mid-tap frequency at 0.45 V, where it runs at 0.4 to 0.55.
     - A steeper guess below the mid tap, with a floor at 0.3 (note on the drift bench's run length).
     - Drift bench at the four crossings on the extraction (crossing runs): +0.066, +0.181, +0.088 and +0.215 V at ss_cold, ff_hot, ss_rc_low and ff_rc_high and at tt, ss and ff in the sign-off run.
   * - P8
     - Each drawn finger is a transistor of its own, so the first doubled drawing held 115 transistors where the schematic has 52.
     - The bias devices are drawn in fewer fingers (97 transistors).
     - ``signoff/ring.toml`` in the sign-off run: PASS, ring_top 2.057, 1.604 and 2.675 GHz at tt, ss and ff.
   * - P9
     - With the extracted ring the clean-clone sign-off took 200.2 and 184.8 CPU-minutes, against 180, and those runs shared the machine.
     - Fewer fingers (P8), shorter ring points and loop presets, and the whole run measured alone (W9).
     - Closed. 121.8 CPU-minutes for the sign-off run, flow included.

Repairs of the drawn loop
-------------------------

The review of the loop with the drawn ring found W1 to W11. W1 to W9 were repaired as below, W10 was repaired when the ring was drawn again on vreg, and W11 (band drift over supply) is covered with the supply-regulated ring. The filter and ladder change and the corrector change alter the plan's blocks, so they were read again by a reviewer with no part in them, whose findings follow the table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Run or test
   * - W1
     - ``.ci/run`` stopped on a fresh machine, because the jitter plot cases import matplotlib, which it did not install.
     - ``.ci/run`` installs matplotlib with pytest, numpy and gdstk.
     - The sign-off run, whose ``.ci/run`` installed them before ``make check`` ran the tests, ``tests/test_jitter.py::test_plot_from_a_run_folder`` among them.
   * - W2
     - Near lock the detector and pump delivered 1.57, 1.44 and 0.95 times the held current per unit phase at tt, ss and ff, and the bw and pm rows took the held current.
     - The reset is taken from ub and db through a NAND2, the NAND3 series n are 2.52 um, and every steering pair is driven make-before-break (note on the detector and pump linear near lock). The bw and pm rows take the charge slope that the fit measures near lock, and G is 740 (note on the loop gain calibration), later 1480 with the 0.925 uA unit (D4).
     - Row ``pump_near_lock_gain``: 1.028, 1.007 and 1.033 at tt, ss and ff (pump bench in the sign-off run). Model bench: bw_low 1.343, 1.366 and 1.364 MHz, bw_high 1.490, 1.5225 and 1.452 MHz, phase_margin 59.54, 57.01 and 59.43 degrees. ``tests/test_pump_bench.py::test_near_lock_gain_reads_an_excess_and_ignores_an_offset``.
   * - W3
     - A model 1.4 times off in loop gain passed the 20 % agreement row.
     - The probe moves the reference by four 20 ps steps and holds it, and the comparison's first-edge count is the model's own start rule (``run.first_fb``).
     - ``tests/test_loop.py::test_probe_reads_a_quarter_gain_error_above_the_limit`` and ``test_probe_reads_the_same_gain_under_five_percent``. On the transistors the row is met at tt and ss and missed at ff: 17.3, 9.6 and 26.7 % in the sign-off run (``umbrack:spec:model_agreement``, note on the model agreement).
   * - W4
     - At ss, 1.71 V, -40 C the corrector passed one pulse in ten at 1 GHz, because its edge references fell to 4 to 5 uA.
     - A degenerated pair with a copy of ib_dcc as tail steers the references (note on the corrector at 1 GHz).
     - Row ``duty_cold`` in the sign-off run: 1.088 %. Corrector bench at the four crossings (crossing runs): duty error 1.087, 0.307, 1.046 and 0.913 % at ss_cold, ff_hot, ss_rc_low and ff_rc_high.
   * - W5
     - The replica amplifier peaked by 11.5 to 12.9 dB near 2.5 to 7.5 MHz.
     - A nulling resistor of about 33 kOhm in series with a 3 pF Miller capacitor (note on the pump amplifier's compensation).
     - Rows ``pump_amp_margin`` and ``pump_buffer_margin`` in the sign-off run: 80.03, 86.14 and 74.66 degrees, and 70.60, 69.31 and 71.57 degrees at tt, ss and ff. ``tests/test_pump_amp.py::test_twice_the_gain_reads_a_smaller_margin``.
   * - W6
     - The filter's bypass switch was 12.5 kOhm at the cold crossing, and the ladder settled from tap A to B in 669 ns of 256.
     - The switch is gone. The ladder's buffer drives the node between R and C1 while cal is high (note on the filter bypass switch when slow and cold).
     - Row ``ladder_settle_cold`` in the sign-off run: 199.2 ns. Ladder bench at the four crossings (crossing runs): 199.2 ns or less. ``tests/test_crossing_bench.py::test_longest_of_three_steps_in_any_order``.
   * - W7
     - The open-loop gain left out the ring's control pole.
     - The fit measures the pole from ctrl to the ring's current by an AC run at the corner, and the bw and pm rows include it (note on the ring's control pole).
     - Model bench in the sign-off run: least pole over N 29.1, 20.0 and 39.6 MHz at tt, ss and ff, phase_margin met (W2). ``tests/test_model.py::test_control_pole_costs_its_own_phase_at_the_crossing``.
   * - W8
     - The flow made ref_clk and fb asynchronous, so no crossing path had a bound, and fb was declared at 50 % duty.
     - Every path between the clocks has ``set_max_delay -ignore_clock_latency`` of one fb period (5.0 ns), fb is high for one prescaler cycle, and the flow note lists each untimed path (note on the flow's clock crossing).
     - ``tests/test_flow.py::test_constraints_keep_the_clocks_in_one_group`` and ``test_least_crossing_slack_taken_from_either_direction``. Flow bench in the sign-off run: crossing slack 3.254, 4.232 and 2.773 ns at the slow, fast and slow cold views (R5).
   * - W9
     - The CPU total was measured with other simulations on the machine.
     - The flow bench is in the sign-off, and ``.ci/run`` was run alone.
     - 121.8 CPU-minutes on 8 cores, flow included, as ``.ci/run`` printed for the sign-off run.
   * - W10
     - The ring's bias filter capacitor has pbf on its bottom plate, and the ring has no guard ring or decoupling.
     - The ring is drawn again on vreg with pbf on the filter capacitor's top plate, a p+ ring on vss around the stages, the first inverter and the banks with an n+ ring on vdd outside it, and about 3.4 pF of MOS decoupling on each of vreg and vdd beside the stages (note on the ring drawn on the regulated rail).
     - ``signoff extract signoff/ring.toml ring`` on the drawing of 2026-12-23: pbf has 33.5 fF to vss, against 95.4 fF on the drawing that the crossing runs took. No sign-off run has checked the new drawing yet.

Review of the filter and corrector changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reviewer read the specification, the plan and both changes, and ran short decks on the schematic at tt, ss, ff, the four crossings, and ss at 1.71 V and -40 C with the passives high.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Status and run
   * - H1
     - The comment on the corrector's tail device gave 20 uA, four times the diode. One 4 um device carries 1.13 (tt, ff) to 1.28 (ss, -40 C) times four 1 um copies.
     - low
     - The comment gives the measured ratio.
     - Fixed. The corrector bench meets its rows at the four crossings (W4) and ``duty`` at tt, ss and ff in the sign-off run (0.573, 1.062 and 0.749 %).
   * - H2
     - The cold settling figure took A to B and B to mid only. Mid to A takes 200.8 ns at ss, 1.71 V, -40 C with the passives high.
     - low
     - ``ladder_settle_ns`` is the longest of the three steps.
     - Fixed. ``tests/test_crossing_bench.py::test_longest_of_three_steps_in_any_order``.
   * - H3
     - With R and C high at the cold crossing the ladder settles within about 22 ns of the 256 ns.
     - low
     - None. The row stays at the crossing as the crossings are defined, with typical passives.
     - Recorded. Ladder bench at ss, 1.71 V, -40 C with res and cap high (a crossing of its own, run of 2026-12-23, schematic): 200.8, 234.2 and 214.2 ns. The ss corner (125 C, passives high) gives 216.8 ns from A to B (R3).
   * - H4
     - model/filter.va held no module and stayed only because model/ring.va included it.
     - low
     - Removed.
     - Fixed. The model bench compiles the ring in the sign-off run.

The reviewer found these to hold: the ladder buffer's phase margin driving C1 and R with C2 (77 to 86 degrees at every tap and crossing), the taps inside the window, ctrl at the mid tap within 361 ns of en at the cold crossing against 1024 ns, a step of at most 0.5 mV on the inner node and 0.05 mV on ctrl when cal falls, the buffer's leakage with cal low (at most 1.21 nA), the model's wiring against the netlists, and for the corrector the duty at every corner, the cold crossing fed by the bias's own current, start-up from either rail, 36 and 64 % inputs corrected at ff and ff_hot, and the planted integrator fault (``dcc_integrator_swap``, caught by ``duty`` at 50 % in the sign-off run).

The supply-regulated ring
-------------------------

The ring's stages now run from vreg, which a low-dropout regulator holds at 1.40 V from a bandgap reference, and the controller's ``reg_bypass`` bit runs them from vdd instead. The plan of this change was reviewed before design (G1 to G5), and it carries W11 of the drawn loop's review. The change is built on the schematic and in the core, and the ring is drawn again on vreg. Its figures are from corner runs on the schematic (``UMBRACK_SCHEMATIC=1``) of 2026-12-23 and 2026-12-24, on the uncommitted netlists that follow 11c3dd0, except where the extracted ring is named. The sign-off run of c86ec7b predates the change.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Run or test
   * - G1
     - The pfet diode on vreg put its gate at 0.21 to 0.36 V, below the 0.49 V saturation voltage of the nfet mirror that feeds it, so at the top of the window the mirror passed only 55 to 65 % of the summing current.
     - The pfet diode xmpd and the starving pfets are pfet_01v8_lvt at L 0.35 um with their ratio kept, and the summing diode and xmpm are low-threshold nfets of 10 by 0.5 um, which also track the starving devices over temperature (note on the ring stages on the regulated rail).
     - Operating point at ss, 1.71 V, ctrl 1.25 V, vreg 1.40 V: xmpm 0.376 V above its saturation voltage against 0.1 V, and 0.317 V in the operating points of the review below. Osc bench: band 0 reaches 2.041, 1.562 and 2.656 GHz at tt, ss and ff. Ring bench on the extraction of the drawing on vreg: 1.499, 1.176 and 1.912 GHz at tt, ss and ff (corner runs of 2026-12-23), against 1.0 GHz.
   * - G2
     - A ring at 20 MHz/V and a regulator at 30 dB each met their drafted rows, while a 10 mV tone near the loop's bandwidth gave 18.7 and 20 ps.
     - Rows ``supply_sensitivity`` (at most 7 MHz/V from 100 kHz to 10 MHz, every corner), ``supply_jitter`` (at most 10 ps at tt) and ``supply_jitter_stretch`` (3 ps), judged by the supply bench, and at least 40 dB of rejection for the drawn regulator. The bench prints the same figures with ``reg_bypass`` set.
     - Supply bench on the extracted ring on vreg (corner runs of 2026-12-24): sensitivity 44.57, 34.05 and 36.88 MHz/V at tt, ss and ff, each largest at 10 MHz, and tone jitter 11.88 ps at tt (model estimate), so both rows are missed. The bench's tone transient agrees with its product within -11.28 to +18.63 % at 1.5 and 10 MHz at every corner (note on the supply bench's path around the regulator). Regulator bench: least rejection 43.04, 41.38 and 43.64 dB at tt, ss and ff.
   * - G3
     - The V-to-I's pfet mirror and the bias copy on vdd feed the summing diode, so their drain voltage follows vdd, and with channel-length modulation alone this path gives 10 to 100 MHz/V.
     - pfet cascodes xmvc and xmcc with their gates on ib, nfet cascodes xmtk and xmvk with their gates on vreg, the tempering resistors at 0.2 V, and xmtm at 15 by 4 um (note on the ring stages on the regulated rail).
     - Sensitivity deck at tt, band 4, ctrl 0.89 V, vreg held: K_vdd 280.3 MHz/V with cascodes on ib only, and 3.07 MHz/V for the final ring with an ideal ib, against 2 MHz/V. With the bias block's ``ib_ring`` the ring moves by 55.5 MHz/V, and the supply bench read +42.37 MHz/V at its lock point (Q1). With the bias block's outputs cascoded and its ring output held by an amplifier (note on the bias ring output that follows vdd), the deck reads 3.32 MHz/V with the bias block at tt (corner run of 2026-12-24), still above 2 MHz/V. The bias block's ring current follows vdd by 0.80, 7.84 and 42.3 %/V at 100 kHz, 1 MHz and 10 MHz (AC run at tt), and the supply bench reads the path around the regulator as the larger part of the sensitivity from about 1 MHz up (G2). Open.
   * - G4
     - A 50 uA amplifier puts the pass gate's pole near 12 MHz, below the regulator's crossing, and the loop is unstable.
     - A 500 uA error amplifier and a current-chain gate driver that the pass device copies 10:1, with about 1.2 nF of MIM and MOS decoupling, so the crossing lies at 36 to 63 MHz at 4 mA, below the amplifier's output pole near 80 MHz (note on the regulator loop margin).
     - Regulator bench: least phase margin 51.74, 59.11 and 49.78 degrees over loads of 0.3 to 4 mA, noise on vreg 12.52, 14.75 and 10.99 nV/rtHz at 1 MHz against 15, at tt, ss and ff. The bandgap and the regulator add 1.55 mW at the ring's current (Q6).
   * - G5
     - With the reference a low-passed fraction of vdd, a 5 % supply step after lock moved ctrl by 0.06 to 0.073 V at ss, against the 0.069 V drift margin.
     - A bandgap of pnp_05v5 (vbg 1.2 V), filtered at about 3 kHz by 2.3 MOhm and 22 pF and charged by a start-up follower while ``bias_bypass`` is high, with vreg at 1.40 V (notes on the regulator reference filter at start-up and on the bandgap output and the regulator's filter).
     - Regulator bench: vbg 1.201, 1.195 and 1.197 V, and vreg within 1 % 419.5, 516.2 and 377.1 ns after en at tt, ss and ff, within the 1.02 us of power-up. Reference bench: the worst of 20 seeded mismatch samples lies 7.45, 7.26 and 7.20 % from 1.2 V, against 3 % (note on the bandgap output under device mismatch, open). Drift row with the supply ends (W11).
   * - W11
     - The drift row took the temperature ends at the corner's own supply, while a 5 % supply change after lock moved a ring on vdd by about 0.06 to 0.07 V of ctrl at ss, against a margin of 0.069 V.
     - The ring's stages are on vreg, and the drift bench chooses the band at one end of temperature and supply and finds the ctrl at the opposite end of both, for both pairings and in both directions (note on band drift with the supply ends).
     - Row ``drift_margin`` on the schematic ring on vreg: +0.1836 V at tt and +0.1815 V at ff (drift bench, corner runs of 2026-12-23), and +0.1589 V at ss with the cascoded bias block (corner run of 2026-12-24), each least for the search at -40 C and 1.71 V with lock at 125 C and 1.89 V. Earlier copies of the ring read -0.2192 V at tt and -0.1981 V at ss (note on band drift with the supply ends). The drift bench costs 1.33 to 1.37 times its former CPU time.

Unless another run is named, the figures of the table come from corner runs of the ring's, the regulator's and the bandgap's benches on the schematic, recorded in the notes named beside each fix. The review of the change as built (Q1 to Q7) follows.

Review of the supply-regulated ring's design
--------------------------------------------

The supply-regulated ring was reviewed as built, before it lands: the bandgap, the regulator, the bias block's ``ib_reg`` output, the ring on vreg with its G1 and G3 devices, the core netlist, the controller's ``reg_bypass`` bit, and the regulator and supply benches with their notes. The cases were worked by hand and with short decks on the schematic (``UMBRACK_SCHEMATIC=1``), one at a time, on the uncommitted netlists of 2026-12-23 that follow 11c3dd0 (ring as of 23:28 UTC, regulator as of 22:52 UTC). "Supply bench" is ``python3 -m umbrack.bench supply`` at tt, and "regulator bench" is ``python3 -m umbrack.bench regulator`` at the corner named, both from the review's runs in build/run/review. "Operating point", "AC run" and "ring run" name the review's own decks, which hold the bias block and the ring with its prescaler and an inverter load, with vreg from an ideal source unless the regulator is named. Figures from the model of the loop are labelled so.

.. list-table::
   :header-rows: 1
   :widths: 5 65 10

   * - #
     - Finding
     - Severity
   * - Q1
     - The path from vdd around the regulator is 21 times its budget
     - high
   * - Q2
     - The supply bench's product misses the ring's bias filter, and its tone check fails
     - high
   * - Q3
     - vreg settled after the band search had begun
     - high
   * - Q4
     - The temperature scaler takes another operating point at ss
     - medium
   * - Q5
     - The ring on vreg runs slower than on vdd
     - medium
   * - Q6
     - The regulator's power counts the ring's own supply current
     - low
   * - Q7
     - The decoupling is sized for the loop's stability, and its area is in no budget
     - low

**Q1. The path around the regulator.** At the supply bench's lock point (band 4, ctrl 0.905 V, 1.0 GHz) the ring moves by +42.37 MHz/V of vdd with vreg held, against the 2 MHz/V of its budget. The cascodes of G3 now hold the V-to-I mirror (+0.94 %/V), the scaler's output and the copy, but the current that the copy passes already follows vdd. The bias block's ``ib_ring`` mirror has its drain on the ring's bias diode ``xmref``, one VSG below vdd, so its current rises by 27.8 %/V at tt and 26.3 %/V at ss, and the scaler and the copy pass it on (+29.0 %/V at the copy, which carries 38.5 of the 105.4 uA summing current). The summing current then moves by +11.2 %/V at tt (operating points at vdd +- 40 mV, ctrl 0.905 V). The fix is a cascode on the ``ib_ring`` output, or a reference for the ring that does not follow vdd, and then K_vdd measured at every corner. Open.

**Q2. The supply bench's method.** The bench multiplies the regulator's AC response by the quasi-static K_vreg and adds the quasi-static K_vdd with its sign. The sum with signs is right, and the tone jitter J = K a abs(S) / (2 pi f_m f_0) is applied at the ring's output with S = 1 / (1 + G) of the loop at N = 32, which is the right node and transfer for a frequency disturbance in the ring. K_vdd is not flat, however. Most of it passes the ring's bias filter (160 kOhm, 10 pF to vdd), whose 100 kHz corner holds the copy's VSG against faster ripple in lock, while the quasi-static points run with the filter bypassed. An AC run of the ring's bias node vbn against vdd (tt, ctrl 0.905 V) shows the filter's corner, and the tone check, which runs with the filter in, reads 24.53 kHz of peak deviation at 1.5 MHz where the product predicts 463.38 kHz (-94.7 %, supply bench), so the bench fails. Scaling the whole of K_vdd by vbn's response gives 31.9 MHz/V at 100 kHz and 8.4 MHz/V at 1.5 MHz, and a tone jitter of 18.0 ps at 0.19 MHz (model estimate, by hand on the bench's figures). That scaling overstates the transient by 3.4 times at 1.5 MHz, so it bounds the figure rather than gives it, but at 100 kHz the filter passes two thirds of the DC path and both supply rows fail until Q1 is mended. The fix is to take K_vdd's frequency response into the product, for example from an AC run of vbn and vbp against vdd with the filter in, and to judge the tone check's phase as well as its magnitude, since the bench fits the phase and discards it. The loop that the bench builds also leaves out the ring's control pole that the bandwidth and margin rows include (W7). Open.

**Q3. Start-up.** With the regulator of 27cd5d8 the reference filter is charged from vbg through the bandgap's 66 kOhm, and vreg is 0.82 V at the end of power-up (1.02 us after en), 1.25 V at 3 us and within 1 % only at 6.3 us (regulator bench's start-up deck at tt). A band search that counts each trial band at its window's mean vreg (ring runs at the mid tap, tt, on the ring as of 22:23 UTC) keeps band 8 at N = 16, whose settled mid-tap frequency is 0.6465 GHz, where the settled search keeps band 11 (0.5040 GHz), so lock needs ctrl near 0.66 V and the drift margin is gone. At N = 32 both searches keep band 4. The settling was not repeatable either: the same cells with a 3.18 kOhm load settled within 0.41 us after the bandgap overshot to 1.39 V. The regulator now charges the filter from a follower while ``bias_bypass`` is high, and vreg settles within 1 % in 419.5, 516.2 and 377.1 ns at tt, ss and ff and in 623.5 ns at ss, 1.71 V, -40 C (regulator bench), and the bench's ``check`` now fails a settling beyond 1000 ns. Mended in the working tree.

**Q4. The scaler at ss.** At ss the ring's operating point with ctrl at 0.85 or 1.25 V holds the temperature scaler's mirror ``xmtm`` at 0.40 uA instead of 11.5 uA, with ``xmto`` in triode (0.073 V against a saturation voltage of 0.502 V), and the bias copy carries 68.3 uA where it carries 42.9 uA with ctrl at 0.45 V (operating points, in either order of ctrl). The ring as of 23:10 UTC did not do this. It must be shown whether the running ring takes this state, because it moves the ring's current by about a fifth and the scaler then no longer tracks temperature. Open.

**Q5. The ring's frequency on vreg.** The plan and the datasheet expect the ring on vreg to run about 20 % faster at the same current. It runs slower: band 4 at the mid tap runs 0.9582 GHz on vreg and 1.1010 GHz bypassed (+14.9 %, supply bench), and the bypassed search keeps band 5 where the regulated one keeps band 4. The restart on a ``reg_bypass`` write covers the change, since the search runs again (case in ``tests/logic/ctrl_tb.sv``). After the bypass is released, vreg falls from 1.795 to 1.396 V within 1 % in 0.671 us at a 0.44 mA load (deck at tt), inside the 1.02 us of power-up, and setting the bypass draws up to 38.2 mA from vdd for about 10 ns while the decoupling charges. The ring's duty cycle at 1 GHz is 51.2 to 52.2 % on vreg and 47.2 to 47.9 % bypassed (supply bench's ring points at tt). Fix: correct the plan and the datasheet, and check the ring's reach on the new drawing. Open for the documents.

**Q6. Regulator power.** The regulator bench reports 2.39 to 2.98 mW at ss, tt and ff as the supply power less the power delivered at vreg into its 2 mA load. That includes the drop of the load current across the pass device, which is part of the ring's own supply power. What the regulator and the bandgap add is 1.55 mW at the ring's 0.5 mA and 1.93 mW at 2 mA (operating points at tt), so the plan's 2 mW holds. With the loop's 4.00 mW from the sign-off run of c86ec7b the whole is about 5.6 mW against the specification's 24 mW. Fix: quote the regulator's power as what it adds at the ring's current, and let the loop bench's ``power_mw`` carry the row. Recorded.

**Q7. Decoupling.** vreg carries 1171 pF at 1.40 V (AC run at 1 MHz with the regulator off, tt), from 24 thin-oxide devices of 500 by 10 um (0.12 mm2) under 24 MIM plates of 70 by 70 um. That is about four times the ring's drawn area (0.028 mm2) and 4.6 times C1. Inside the row's band the rejection is the loop's transconductance over the current that vdd injects, flat at 44.6 dB at 100 kHz and 47.2 dB at 10 MHz at the ring's 0.6 mA (supply bench's AC run). The capacitance sets the crossing (36 to 63 MHz at 4 mA, note on the regulator loop margin) below the amplifier's output pole near 80 MHz, and above the crossing it gives the rejection alone, 52.0 dB at 100 MHz. With the plan's 100 pF and the same amplifier the crossing would move up twelve times, and holding it would cost about 21.6 dB of rejection in the band, so the plan's 100 pF and 110 MHz describe a faster amplifier than the one built. Fix: the plan's budgets take the capacitor's area. Recorded.

These were found to hold. The nfet mirror ``xmpm`` keeps 0.317 V above its saturation voltage at ss with ctrl at 1.25 V and vreg at 1.40 V, against the 0.1 V of G1, and the cascodes keep 0.118 V (``xmtk``) to 0.272 V (``xmvk``) at 1.71 V (operating points at ss). K_vreg is +694.3 MHz/V at the lock point (supply bench), close to the plan's f / vreg, so the vreg path alone gives 4.06 MHz/V and a tone jitter of 5.57 ps (model estimate, by hand on the bench's figures), which meets the 10 ps row and would need about 50 dB of rejection for the 3 ps stretch row. With the ring on vreg the calibration at tt keeps pump code 26 from a count difference of 56, and the model's loop has 1.234 MHz and 63.6 degrees at N = 32 (supply bench, model of the loop). The regulator's noise (12.52 nV/rtHz at 1 MHz, regulator bench at tt) through K_vreg and the loop's transfer adds about 1.9 ps in quadrature, so the jitter bench's 13.93 ps (sign-off run of c86ec7b, model estimate) would become about 14.05 ps against 15 ps, with the ring's own noise on vreg still to be measured. The least rejection at the bench's 2 mA is 43.04, 41.38 and 43.64 dB at tt, ss and ff, and 42.44 dB at ss, 1.71 V, -40 C, and the least margin 45.97 degrees (regulator bench). When ``bias_bypass`` falls, vreg steps by 0.91 mV (regulator bench at tt), which moves the ring by about 0.6 MHz. The controller's ``reg_bypass`` bit resets to 0, restarts the sequence only when it changes, and leaves en high, so the bandgap and the bias do not restart. The pass device keeps 0.085 V above saturation at 1.71 V and 4 mA at ss (regulator bench).

Crossings
---------

Every block's shortest bench ran at the four crossings outside CI (``doc/crossings.rst``). The first set of runs missed four times, all at ss, 1.71 V and -40 C: the bias reference stuck at 0.36 uA, the filter's bypass switch, the drift margin with typical passives, and the corrector at 1 GHz. Each was mended (the bias start-up, W6, F4 and P4, W4). In the crossing runs of 2026-12-23 every block passes at every crossing, after two bench fixes. The osc bench stopped at ff_rc_high because its run-length guess is too short for the drawn ring there, and it passed once it ran its short points again (note on the osc bench run too short at the fast and cold crossing). The pump bench on 747f1a0 read 10.01 % of detector gain error at ff_hot, at code 1, because its 50 ps phase step did not converge there, and with a 10 ps step it reads 7.575 % (note on the pump's gain error when fast and hot). The controller is timed at the flow's slow, fast and slow cold views, and the slow cold view covers ss at -40 C.
