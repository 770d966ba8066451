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
     - Logic bench (model, tt): cold starts at N = 16, 17, 24 and 32 keep bands 9, 8, 4 and 1, the nearest in the model's band table. The planted band-search fault gives failures above 0 (26 of 12 cases on a patched copy).
   * - R2
     - With a ring 30 % slow and N = 24, the search keeps band 0 at 0.905 GHz and lock needs ctrl = 0.42 V, below the window.
     - high
     - Count the next slower band too and keep the nearer one; every band reaches 18 % either way.
     - Band reach in the osc bench (``reach_low_pct``, ``reach_high_pct``). Model bench cold starts for every N from 16 to 32 end with no band_fail at tt, ss and ff and lock within 21.90 us at tt, ss and ff (sign-off run of da6bac6, model).
   * - R3
     - A tap of a current-fed string has tens of kOhm behind it, so ctrl is still 0.09 V when the search starts and dc comes out negative.
     - high
     - One unity-gain buffer drives ctrl from the chosen tap, and a switch bypasses R during power-up and calibration.
     - Ladder settling transient into the whole filter (see below).
   * - R4
     - One unit current through R gives 0.11 V between taps and dc = 5.6, below the cal_fail threshold.
     - high
     - Taps at mid +- 0.25 V at tt, dc about 29 (22 to 41 over the corners), G about 460.
     - Ladder tap voltages at three corners (see below). Model bench: dc 55 to 78 over the corners, pump codes 12 to 17 with G = 920, no cal_fail.
   * - R5
     - fb sampled by the reference aliases, so in lock it counts 0.
     - high
     - A counter clocked by fb, started and stopped through two-flop synchronizers.
     - Reset test (unknown_outputs 0 with fb held low, held high and running) and the controller's Icarus testbench, in which a dead fb reads 0 and ends in band_fail without hanging. The flow is built (``make flow``) and met its five rows in its own run through signoff sim (setup slack 0.663 and 1.800 ns, hold slack 0.667 and 0.210 ns at the slow and fast corners, no route violation, 2026-12-23, routed layout), but its bench is not in the sign-off yet, for the CPU budget.
   * - R6
     - A window of 32 with a tolerance of 1 calls a loop locked that slips a cycle every 74 reference cycles, and busy never clears when lock never comes.
     - high
     - Running sum of count errors, a phase check on up and dn, and a timeout that sets lock_timeout.
     - Logic bench cases (model, tt): a loop slipping a cycle every 73.5 reference cycles is never called locked and ends in lock_timeout, a loop that never locks restarts under auto_restart, and a 5-cycle reference jump sets lock_lost and relocks. Lock needs three clean windows (note on the slipping loop).
   * - R7
     - About three quarters of the ring current is a copy of the bias, whose noise alone gives 12 to 17 ps.
     - high
     - The ring's bias gate is low-passed at about 100 kHz inside the ring block, with a bypass switch for start-up.
     - The filter is in ``spice/ring.spice`` (see below), with the mirrors after it enlarged (V2). Jitter bench at tt in the sign-off run of bc8b96c (schematic, model estimate): the ring's bias path and mirrors give 9.78 ps of the 15.37 ps total. On the extracted ring at twice the first size, sign-off run of 0745bf7: 8.69 of 12.53 ps.
   * - R8
     - If ctrl runs high and the divider drops cycles at the ring's top, fb reads slow and the loop never recovers.
     - high
     - The divider divides correctly up to the ring's frequency at ctrl = vdd in band 0, with 10 % margin.
     - Row ``divider_overspeed`` of the divider bench at every corner. The model bench closes the loop from ctrl = vdd at N = 32 and reaches 100 ps in 5.46, 6.13 and 4.37 us at tt, ss and ff (model bench runs of 2026-12-22).
   * - R9
     - An extracted ring runs at 0.45 to 0.8 of its bare schematic, so a ring that just reaches 1.0 GHz in schematic misses after layout.
     - high
     - Honest wire loads, and a schematic reach of 1.15 GHz at ss and 0.45 GHz at ff.
     - osc bench at ss and ff (see below), and the ring bench on the drawn ring's extraction.
   * - R10
     - 450 devices for 5 us at 1 GHz take 20 to 60 minutes a corner, and a run-time switch to the two-run form wastes the first 30.
     - medium
     - Measure the loop's CPU time at tt when it first locks and choose the bench's form once.
     - The loop bench's log (``cpu_minutes``) and the note on the loop's run time.
   * - R11
     - Writing 40 while locked at N = 24 is refused yet restarts the sequence.
     - medium
     - Only an accepted write that changes N restarts.
     - Logic bench case (model, tt): a write of 40 while locked at N = 24 sets n_error once, which clears on read, and locked holds; the accepted change to 32 relocks 22.09 us after the write.
   * - R12
     - 50 pF with 1.1 pF is a ratio of 45, not 35, and the margin at the slow corner was 55 degrees.
     - medium
     - C2 totals 1.47 pF with the measured ctrl parasitics, and f_ugb is 1.55 MHz nominal.
     - C2 trim against the measured ctrl parasitics (see below). Model bench pm_min 59.96, 58.02 and 60.26 degrees at tt, ss and ff (sign-off run of da6bac6).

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
     - In the sign-off run of da6bac6 every N from 16 to 32 divides exactly at 2.090 GHz at tt, 1.609 GHz at ss and 2.813 GHz at ff (1.1 times the ring at ctrl = vdd in band 0, with the bank switches halved). By hand, N = 16, 17 and 31 still divide at 3.34, 2.47 and 4.23 GHz, and above that odd N read N + 1, the direction that would hang the loop (note on divider overspeed).
   * - R9
     - osc bench at ss and ff.
     - In the sign-off run of da6bac6, band 0 reaches 1.407 GHz at ss against the 1.15 GHz asked, and band 15 goes down to 0.229 GHz at ff against 0.45 GHz. At ss every band reaches at least 27.97 % below and 19.29 % above its frequency at ctrl = 0.85 V, and at least 25.10 % below and 23.97 % above at tt and ff. The drawn ring alone reaches 1.560, 1.228 and 2.019 GHz in band 0 at tt, ss (125 C) and ff (-40 C) in the sign-off run of bc8b96c (extracted layout), 0.84 to 0.87 of the schematic.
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
     - fixed
     - The controller holds ``bias_bypass`` from enable until the loop closes. The model carries the ring's bias filter as a state: with the bypass forced low from enable the ring runs at 0.60, 0.63 and 0.61 of its speed at the first band count at tt, ss and ff, and the logic bench's case at ff and N = 16 ends in band 8 with band_fail, where the controller's own bypass keeps band 14 and goes on. The loop bench holds the bypass closed in its open-loop run, so that the filter follows the running ring within tens of nanoseconds, and starts its short transistor runs with the bypass open and the filter node at the level it measured.
   * - S2
     - A band chosen at one end of the temperature range loses lock at the other, because the ring current follows the constant-gm current.
     - fixed
     - At tt, band 4 at ctrl = 0.85 V runs at 0.722 GHz at -40 C, 0.772 GHz at 27 C and 0.809 GHz at 125 C, a rise of 12 % from cold to hot. With K_vco / f of 0.66 per volt at ss, a band left 15 % fast by the search needs ctrl 0.23 V below the mid tap, and a further 12 % takes ctrl below the 0.45 V window. The ring's bias copy now falls with temperature through a res_xhigh_po over N+ diffusion scaler, and the drift bench holds the ctrl that 0.5, 0.75 and 1.0 GHz need at the other temperature end to the window (row ``drift_margin``, V6). With band_fail judged from the tap counts (E2), the bench first read -0.041 V at ss, because band 0 reached only 0.955 GHz at tap B at -40 C. The bank's switches are now half as wide, so band 0 gives 1.106 GHz there, and the sign-off run of da6bac6 reads +0.189, +0.054 and +0.317 V at tt, ss and ff (note on the bank switches' load).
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
     - See V3. detector_gain is met at every corner; the blind time at ss stays above 0.7 ns (``pfd-blind-time``).
   * - D2
     - The unfiltered summing mirror of the ring (W 1.25 um, L 0.3 um) carries 94 % of the bias path's noise, about 400 nV/rtHz referred to ctrl at 1 MHz, which integrates to 50 to 65 ps rms at 945 MHz/V. These are estimates from ``.noise`` at the DC point.
     - high
     - Give the summing mirror and the V-to-I mirror 50 to 100 times the gate area, keep their pole above ten times f_ugb, and give them their own lines in the jitter budget.
     - See V2. The jitter bench is not built yet and stands in ``signoff/pending``.
   * - D3
     - With K_vco doubled, the plan's 1.6 mV ripple gives -30.9 dBc at ff (1112 MHz/V), above the -32 dBc limit.
     - medium
     - Hold the ripple under 1.4 mV at ff, with its leakage and injection shares budgeted apart.
     - The loop bench measures the spur and its narrowband-FM prediction at every corner.
   * - D4
     - With G at 460 and dc of 47 to 79 at tt, the pump code is 6 to 10, and rounding alone is worth up to 7.7 % of bandwidth against the 3 % line.
     - medium
     - Halve the pump's unit current to 1.85 uA and double G to about 920, which brings the codes back to 12 to 20.
     - Fixed (see V5).
   * - D5
     - A preset code of 16 x 450 MHz/V over K_vco leaves out the I_cp R factor that calibration removes, so the transistor runs at ss and ff had 25 % too much or too little pump current.
     - medium
     - Preset as calibration would, from the band's frequencies at the corner's own ladder taps.
     - Fixed. The loop bench measures the ladder taps on ctrl, takes dc from the chosen band at taps A and B over 128 reference cycles, and sets the code to the nearest of 460 / dc.
   * - D6
     - Nothing drives ``bias_bypass`` yet, and releasing it early keeps the ring more than 1 % slow for about 7 us. The comment on the bypass PMOS had its reason reversed.
     - low
     - Drive it from the logic from enable until close, and correct the comment.
     - Fixed. The controller drives it from enable until close (S1).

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
     - Fixed. The locked description of the lock rows names both runs. The loop bench prints ``model_error_pct``, the largest cycle-by-cycle difference of fb - ref between the model and the transistor probe driven by the same reference edges, as a share of the 100 ps probe step (V8).


Review of the first loop
------------------------

The first loop was read as a designer would at a design review. Each finding below has its fix and the test or run that covers it. Every run is on the schematic with its wire loads unless it says model, and every run is of 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The ss spur of -43.13 dBc was the leakage of a carrier 214 ppm slow over four unsettled cycles. A clean carrier that far off read -43 dBc in a rectangular FFT.
     - high
     - ``measure.spur_dbc`` fits the carrier's phase from the edge times, moves the carrier onto its bin and applies a Hann window. The loop bench takes spur, ripple and power from the last four whole cycles of the probe and prints the window's carrier offset and drift beside the spur.
     - pytest: clean carriers 214 and 500 ppm off read -77 to -87 dBc (the old code read -36 to -43), and phase-modulated carriers read J1/J0 within 0.5 dB at 0, +-214 and +-500 ppm. Sign-off run of 2026-12-22 (loop bench): -69.0, -52.9 and -67.2 dBc at tt, ss and ff, with the ss window drifting by -170 ppm. Since the probe starts settled (E3), the sign-off run of da6bac6 reads -67.96, -86.55 and -70.27 dBc, with the window drifting by +99, +125 and +60 ppm as the loop recovers from the probe's moves (``loop-spur-settled``).
   * - V2
     - The ring's summing mirror (1.25 by 0.3 um) carried 94 % of the bias path's noise.
     - high
     - Summing mirror 6 by 5 um (80 times the gate area), V-to-I pair 64 by 1 um, bias copy at L 1. The transfer from ctrl to the starving gates is -3 dB at 46.6 MHz, above ten times f_ugb.
     - ``python3 -m umbrack.benches.ring_noise --corner tt`` (.noise at the DC point): 322 nV/rtHz referred to ctrl at 1 MHz before, 69.7 after, about -74.6 and -86.9 dBc/Hz free-running at 1 MHz. Jitter bench at tt in the sign-off run of bc8b96c (model estimate): bias path 9.78 ps and V-to-I 8.20 ps, with the summing diode xmsum the largest single device (note on the jitter budget).
   * - V3
     - The 430 ps reset pulse at ss blinded the detector for 0.89 ns, so at 350 degrees the charge was that of about 40 degrees.
     - high
     - The reset has no delay element. A strong pull-down inverter and a driver-sized inverter release it, for a pulse of 268, 310 and 229 ps at tt, ss and ff.
     - Pump bench: detector_gain 1.45, 3.89 and 2.39 % at tt, ss and ff, and the charge step across +-5 degrees (small_phase_gain) 1.10, 1.16 and 1.07, so there is no dead zone at ff. An edge is still lost up to 0.75 to 0.80 ns at ss against the 0.7 ns aimed for (``pfd-blind-time``, four attempts recorded).
   * - V4
     - ``make loop`` on a fresh clone stopped at once, because the run folder was relative.
     - high
     - ``umbrack.spice`` resolves the run folder and signoff's header and netlist paths.
     - ``tests/test_spice.py`` runs a deck from a relative folder (it failed with the same message before the fix). ``make loop`` on a fresh clone with an empty HOME ended with exit 0 after 21.7 CPU-minutes, locked.
   * - V5
     - With a 3.7 uA unit and G = 460 the calibrated code was 6 to 10.
     - medium
     - Unit 1.85 uA and G = 920. The reference side of the unit mirror has six diode units, and the unit devices are larger for matching.
     - Model bench: codes 12 to 17 over N = 16 to 32 at tt, ss and ff. Pump mismatch samples: mean 1.50 %, worst 2.21 % (was 1.9 and 4.51 %).
   * - V6
     - A band chosen at one temperature end can need a ctrl outside the window at the other, and no row held it.
     - medium
     - The drift bench and the row ``drift_margin``. The ring's bias copy is scaled by a res_xhigh_po over N+ diffusion ratio, and the V-to-I degeneration is N+ diffusion.
     - Drift bench: +0.198, +0.047 and +0.296 V at tt, ss and ff before band_fail was judged from the tap counts, -0.041 V at ss after it (E2). With the bank switches halved, +0.189, +0.054 and +0.317 V (sign-off run of da6bac6).
   * - V7
     - 116 CPU-minutes for five benches, with the model, logic bench and faults to come, against a 2-core CI.
     - medium
     - A mismatch sample runs only what its row judges. The corrector bench runs two stepped transients instead of four runs from the rail.
     - Pump bench 13.1 CPU-minutes for three corners and ten samples (was 21). Corrector bench 35.9 against 75.2 CPU-minutes on the same loaded machine. The whole run took 211.8 and 195.2 CPU-minutes in the first two clean-clone runs. After the cuts listed under the third loop below, the sign-off run of da6bac6 took 176.3 CPU-minutes with the tests, as ``.ci/run`` printed.
   * - V8
     - Two behavioural oscillators and the swap runner.
     - low
     - One model: ``model/ring.va`` with the XSPICE divider and detector, the fitted pump, filter and ladder, and the controller co-simulated in Icarus. The old oscillator, behavioural deck and swap runner are deleted.
     - The model bench, the logic bench and the loop bench's settling run and comparison all use it. Model bench in the sign-off run of 2026-12-22 (model): bw 1.66 to 1.79, 1.60 to 1.84 and 1.65 to 1.76 MHz, phase margin at least 60.2, 57.8 and 60.3 degrees at tt, ss and ff. N = 16 at ss had not locked by the end of its run there, because the model ring lost a cycle (F1 below). In the sign-off run of da6bac6 every cold start locks within 21.90 us at tt, ss and ff, with bw 1.62 to 1.82, 1.64 to 1.82 and 1.64 to 1.78 MHz and phase margin at least 59.96, 58.02 and 60.26 degrees.

Review of the second loop's changes
-----------------------------------

The second loop changed the detector's reset path, the pump unit and G, the ring's bias mirrors, V-to-I resistor and temperature scaler, and the corrector bench, and added the controller and the behavioural model. A reviewer with no part in them read them against the specification, ran five short decks (the detector and pump into the transistor filter near lock at tt and ff, with 50 ps and 5 ps largest steps) and a linear loop calculation with the sampling delay, and worked the other cases from the RTL and the bench logs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - E1
     - Near lock the detector and pump deliver 1.58 times the held current per second of phase error (tt, code 15, +-20 ps, 5 ps step), and 1.38 times at +-100 ps. Calibration assumes the held current, so the transistor loop's bandwidth lies above the calibrated one.
     - high
     - Most of the excess is the detector's slow NAND3 set, the rest the pump's source node recovering for 0.5 ns after each changeover. Wider NAND3 gates brought it to 1.18 but lengthened the reset pulse to 410 ps at ss.
     - Open (``pump-near-lock-gain``). The pump bench prints ``near_lock_gain``. The model takes the held currents, which agree best with the transistor probe (7.9 % at tt), and its bandwidth rows are met.
   * - E2
     - At ss, -40 C and 1.71 V band 0 counts 24 to 25.6 at the mid tap for N = 30 to 32, so band_fail stopped a start that the ring could lock at ctrl 1.055 V.
     - high
     - band_fail is judged from the tap counts: band 0 fails only when it counts under 128 at tap B, band 15 only when it counts over 128 at tap A. The drift bench counts such a start as negative margin.
     - Fixed. The logic bench's band0_reach case locks (model, tt). At ss and -40 C tap B falls to 0.989 V, where band 0 gave 0.955 GHz, so N = 31 and 32 ended in band_fail. With the bank switches halved band 0 gives 1.106 GHz there, a count of 141.5 at N = 32 (drift bench at ss, 2026-12-22), and the sign-off run of da6bac6 reads drift_margin_v +0.054 V at ss.
   * - E3
     - In the loop bench at ss, fb - ref stays at -120 to -150 ps after the probe's moves instead of returning to the zero-charge offset, with the ring drifting.
     - high
     - The in-lock bound of the probe is half a ring period, so the ss run reads locked = 1, with a static phase error of 48.3 ps. The drift's source is not found.
     - Fixed (F2 and F3 below). model_error_pct read 10.4, 30.6 and 993 % at tt, ss and ff in the first sign-off run, and 6.05, 13.19 and 9.91 % in the sign-off run of da6bac6. The spur window still drifts as the loop recovers from the probe (``loop-spur-settled``).
   * - E4
     - The model's charge fit at a 50 ps largest step is not monotonic at ff.
     - medium
     - The model takes the held currents and an offset current, not the fitted slope.
     - Model bench rows at three corners.
   * - E5
     - The model's ring fit at ff stopped with a point that gave no oscillation.
     - medium
     - The fit starts its ring points as the osc bench does.
     - Model bench at ff, which now runs (lock within 21.9 us).
   * - E6
     - The recorded runs on a loaded machine added to about 220 CPU-minutes.
     - medium
     - The logic bench fits only the ladder and ring at ff, and the benches were measured again.
     - The CPU total that ``.ci/run`` prints.
   * - E7
     - At ss an edge within 0.75 to 0.80 ns of a late one is lost, against the 0.7 ns aimed for.
     - low
     - None for the rows.
     - Listed (``pfd-blind-time``).

The reviewer found these to hold: calibration with an ideal pump (1.55 MHz and 62.0 degrees at tt, 1.46 to 1.61 MHz with 60.8 to 62.2 degrees at ss over N = 16, 24 and 32), the band search's bit rule and neighbour pairing, a dead fb timing out after 20 cycles, a write of N during calibration, enable dropped mid-sequence, the three-window lock detector against a loop slipping every 74 cycles, the model's lock times against 25 us in the runs it read (a later sign-off run had N = 16 at ss not locked by the end of its run, F1), the absence of a dead zone at ff, and the static phase error at tt and ss.

Crossings
---------

Each block's shortest bench ran once at the four crossings outside CI (``doc/crossings.rst``). 28 of the 32 runs passed at first, and the four misses were all at ss, 1.71 V and -40 C. The constant-gm reference stuck at 0.36 uA, because its start-up device held gp at gn. The start-up now pulls gp to ground, and the reference starts within 26 ns at every crossing and at tt, ss and ff with its running current unchanged (bias bench). Two stand in ``signoff/pending`` with their notes: the filter's bypass switch is 12.5 kOhm near 0.95 V, and the corrector passes one cycle in ten at 1 GHz. The drift margin with typical passives read -0.019 V and reads +0.0049 V with the bank switches halved, while band 0's reach above its mid tap fell to 17.2 % at ss with res and cap low and 17.8 % at ff, 1.71 V and 125 C, against the 18 % budget (listed, ``crossing-osc-band0-reach-hot``). Band 0 runs at 1.28 GHz or more at the mid tap there, so the search never keeps it for a target in the output range.

Findings of the third loop
--------------------------

The third loop mended the open rows of the second review. None of its changes alters the architecture: the controller's sequence, lock rule and timings are as before. Every run is of 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Run or test
   * - F1
     - At ss and N = 16 the model's cold start locked at 20.96 us and then slipped a ring cycle at 25.1 us. The deck's 1 ns step limit equals the locked ring's half period, so edge-landing steps ended within a millivolt of the bridge threshold and the bridge missed an edge.
     - A step of the model ring that ends less than 1 ps past an edge is followed by a short step to 2 ps past it (note on the model ring's step limit).
     - Model bench in the sign-off run of da6bac6: every N from 16 to 32 locks within 21.90 us at tt, ss and ff.
   * - F2
     - The comparison's model started 10 ps before a falling edge with its output high, and its first time step passed the fall, so the divider count was one short and the model's edges came one ring cycle (992 ps) late at ff.
     - The comparison checks the model's first fb edge against the transistor run's, corrects the count by whole ring cycles and the phase by what is left, and fails unless the edges meet within 1 ps (note on the comparison's start count).
     - ``tests/test_loop.py``. Loop bench at ff: 9.91 % in the sign-off run of da6bac6.
   * - F3
     - At ss the probe began 330 ppm slow at the trimmed ctrl, at zero offset where the loop settles near -41 ps, and with the corrector's integrator at the rail, which moved the ring and the supply current inside the spur window.
     - The open-loop run gets one reference edge and trims on the quadratic at the ctrl it ran at, a second open-loop run trims again, the probe starts at the pump's zero-charge offset, and the corrector starts at vdd/2 (note on the probe's settled start).
     - Loop bench in the sign-off run of da6bac6: model_error_pct 6.05, 13.19 and 9.91 %, net charge over the spur window -0.20 to +0.17 fC.
   * - F4
     - Even with every bit open the bank was about a third of each ring node's capacitance, through the open switches' drain junctions and gate overlap, so band 0 at ss and -40 C gave 0.955 GHz at tap B.
     - Bank switches half as wide (0.5 to 4 um), about 3 kOhm on the unit plate (note on the bank switches' load).
     - Drift bench at ss: 1.106 GHz at tap B at -40 C. Sign-off run of da6bac6: drift_margin_v +0.054 V and f_high_ghz 1.407 at ss, every divider ratio exact at 1.609 GHz.
   * - F5
     - The first two clean-clone runs took 211.8 and 195.2 CPU-minutes.
     - The osc bench runs each band at the window's ends and the mid tap only, the divider bench runs every N in one transient, the corrector bench presets its control for each case, the model compiles its pump, ladder and bypass into Verilog-A and sizes its ring points from the period, the logic bench ends a case at a wrong band, and the loop bench's presets and settling run are shorter (notes on each bench's run time).
     - Sign-off run of da6bac6: 176.3 CPU-minutes with the tests. In bench runs before and after the cuts the corrector's duty errors moved by at most 0.001 %, the divider's verdicts not at all, and the model's ring points by at most 0.12 %.

Findings of the drawing and the jitter budget
---------------------------------------------

The ring is drawn by ``layout/ring.py`` and its jitter is budgeted by the jitter bench. None of the fixes below changes the architecture: the ring's power stays inside its 3 mW line of the power budget, and the ladder keeps its taps at the mid tap plus and minus the pump-matched spacing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Finding
     - Fix
     - Run or status
   * - G1
     - The model estimate of integrated jitter at tt was 15.37 ps against 15 ps. The ring's switches and starving devices (8.14 ps), its bias path and mirrors (9.78 ps) and the V-to-I (8.20 ps) were of one size.
     - The stages, banks and bias currents after the bias filter are twice the first cut, which halves the relative noise power of every ring current (note on the drawn ring's speed). Longer V-to-I devices alone gave 15.68 ps on copies with the extracted node wiring, and were not adopted.
     - Jitter bench at tt on the extracted ring: 12.53 ps (model estimate, sign-off run of 0745bf7).
   * - G2
     - The first drawing ran at 0.84 to 0.87 of the schematic. The wiring on the ring nodes was 16.6 to 18.8 fF against the 12 fF estimated, so band 0 at ss and -40 C no longer reached 1.0 GHz at tap B, and the drift bench read -0.048 V on the extraction.
     - The ring at twice the first cut, drawn again with the three node tracks spanning only their own links and no padding stubs (note on the ring drawn at twice the first sizes). The wiring's share of each node falls by about half.
     - Drift bench at ss on the extraction: band 0 reaches 1.243 GHz at tap B at -40 C (2026-12-23). Osc, divider, drift and loop rows on the extracted ring at tt, ss and ff in the sign-off run of 0745bf7.
   * - G3
     - The schematic's estimated wire loads are ideal capacitors, which lvs refuses, so the drawing could not be matched against the schematic that the other benches simulated.
     - The wire loads are gone from ``spice/ring.spice``, and the models configuration simulates the ring's extraction (``[[cell]]`` with ``parasitics = "c"``).
     - ``signoff/ring.toml`` in the sign-off run of 0745bf7: drc and lvs pass, and the planted missing via fails lvs.
   * - G4
     - On the doubled drawing the drift bench read -0.016 V at ss. Band 1, kept at -40 C for 0.75 GHz, needed ctrl at 0.434 V at 125 C, because the mid tap sat at 0.80 V at ss, well below the window's centre, and the ring runs about 35 % faster hot than cold there.
     - The mid tap moves from 0.47 to 0.49 of vdd (``xrm`` in ``spice/ladder.spice``), 0.84 V at ss and 0.88 V at tt. Taps A and B keep their spacing.
     - Drift bench at ss on the extraction: +0.062 V, with the hot and the cold end alike (2026-12-23). Sign-off run of 0745bf7: +0.149, +0.069, +0.270 V at tt, ss and ff. Ladder bench at the four crossings: ctrl on tap A stays 31 mV or more inside the window.
   * - G5
     - The jitter bench put ring devices into groups by their schematic names, and an extraction numbers its devices, so on the drawn ring the ring group came out empty and the bench stopped.
     - Devices are grouped by the nets that they and their series resistor segments touch, which gives the same groups on the schematic as the names did (note on the jitter bench on the extracted ring).
     - ``tests/test_jitter.py``: a cut-down drawn netlist with numbered devices and a segmented resistor, the schematic's own groups, and an unknown device and an unclosed subcircuit, which fail.
   * - G6
     - Outside the sign-off, the benches read ``spice/ring.spice``, which now has no wire loads, so ``make loop`` and ``make crossings`` would have simulated a ring with no wiring at all.
     - ``make extract`` draws the ring and extracts it with ``signoff extract``, every single-bench target and ``make crossings`` run it first, and the benches take ``build/extracted/ring.spice`` for the ring. A missing or stale extraction stops the bench.
     - ``tests/test_spice.py``: the extraction is taken, a stale or missing one fails, and ``UMBRACK_SCHEMATIC=1`` takes the schematic.
   * - G7
     - At the ff_rc_high crossing the drift bench stopped with "band 10 at -40.0 C and ctrl 0.450 V gave 5 rising edges, expected at least 6", because its run-length guess took the drawn ring to run at 0.78 of its mid-tap frequency at 0.45 V, where it runs at 0.4 to 0.55.
     - The guess's slope below the mid tap is steeper, with a floor at 0.3 of the mid-tap frequency (note on the drift bench's run length).
     - Drift bench at every crossing on the extracted ring (``doc/crossings.rst``), and at tt, ss and ff in the sign-off run of 0745bf7.
   * - G8
     - Each drawn finger is a transistor of its own in the extraction, so the first doubled drawing held 115 transistors where the schematic has 52, and every deck that holds the ring ran slower.
     - The bias devices are drawn in fewer fingers (97 transistors). The bank switches of bits 2 and 3 and the summing mirrors keep two fingers, because one finger cost band 0 speed and drift margin.
     - ``signoff run signoff/ring.toml`` on the new drawing: SIGNOFF PASS, f_high_ghz 2.057, 1.604 and 2.675 GHz (2026-12-23). Ring deck at tt: 10.0 s of CPU against 10.6 s (note on the ring drawn at twice the first sizes).
   * - G9
     - With the extracted ring the clean-clone sign-off took 200.2 CPU-minutes (102705a) and 184.8 (95b2389), against 180.
     - Fewer fingers (G8), and shorter ring points in the osc, drift and model benches and in the loop bench's preset and first open-loop run (note on the sign-off's CPU with the extracted ring). Not enough yet, and the controller's flow stays out of the sign-off for now.
     - Open (``ci-cpu-budget``). Sign-off run of 0745bf7: 194.7 CPU-minutes, with the same decks 6 to 10 % slower than in the run before.

Repairs of the drawn loop
-------------------------

The review of the loop with the drawn ring found W1 to W11. W1 to W10 were repaired as below, and W11 (band drift over supply) comes with the supply-regulated ring. Figures named "sign-off run" are from ``.ci/run`` on a clean clone of ca34848 with an empty HOME and nothing else on the machine (2026-12-23). The filter and ladder change and the corrector change alter the plan's blocks, so they were read again by a reviewer with no part in them, whose findings follow the table.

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
     - ``.ci/run`` on a fresh machine with none of them installed by hand (this session's machine came without gdstk, matplotlib and pytest).
   * - W2
     - Near lock the detector and pump delivered 1.57, 1.44 and 0.95 times the held current per unit phase at tt, ss and ff, and the bw and pm rows took the held current.
     - The reset is taken from ub and db through a NAND2, the NAND3 series n are 2.52 um, and every steering pair is driven make-before-break, so pu and pd never float (note on the detector and pump linear near lock). The model's pump and the bw and pm rows take the charge slope that the fit measures near lock at the corner, and G is 740 (note on the loop gain calibration).
     - Row ``pump_near_lock_gain`` (0.9 to 1.1 at every corner): 1.030, 1.027 and 1.028 at tt, ss and ff (pump bench, schematic). Model bench rows bw_low, bw_high and phase_margin in the sign-off run.
   * - W3
     - A model 1.4 times off in loop gain passed the 20 % agreement row.
     - The probe moves the reference by four 20 ps steps and holds it, and the comparison's first-edge count is the model's own start rule (``run.first_fb``).
     - ``tests/test_loop.py``: a simulated linear loop with the tt values reads 1.7 to 2.1 % at the same gain and 36 to 41 % at 1.25 and 0.8 times the gain. The row is missed on the transistors (``umbrack:spec:model_agreement`` in ``signoff/pending``, note on the model agreement).
   * - W4
     - At ss, 1.71 V, -40 C the corrector passed one pulse in ten at 1 GHz, because its edge references fell to 4 to 5 uA.
     - A degenerated pair with a copy of ib_dcc as tail steers the references, vctl against a divider at 0.63 of vdd, so their sum holds at 30 to 36 uA (note on the corrector at 1 GHz).
     - Row ``duty_cold`` in the crossing bench: 1.088 % (schematic). Corrector bench at every crossing (``doc/crossings.rst``) and the duty and duty_mismatch rows.
   * - W5
     - The replica amplifier peaked by 11.5 to 12.9 dB near 2.5 to 7.5 MHz.
     - A nulling resistor of about 33 kOhm in series with a 3 pF Miller capacitor (note on the pump amplifier's compensation).
     - Rows ``pump_amp_margin`` and ``pump_buffer_margin`` (at least 45 degrees at codes 1, 16, 31 and ctrl 0.45, 0.85, 1.25 V): 65.5 degrees or more at tt, ss and ff (pump bench, schematic).
   * - W6
     - The filter's bypass switch was 12.5 kOhm at the cold crossing, and the ladder settled from tap A to B in 669 ns of 256.
     - The switch is gone. The ladder's buffer drives the node between R and C1 while cal is high, ctrl follows through R, and C2 was trimmed again (note on the filter bypass switch when slow and cold).
     - Row ``ladder_settle_cold`` (at most 256 ns, longest of the three tap steps): 199 ns at ss, 1.71 V, -40 C (crossing bench, schematic). Ladder bench at every crossing.
   * - W7
     - The open-loop gain left out the ring's control pole.
     - The fit measures the pole from ctrl to the ring's current by an AC run at the corner, and the bw and pm rows include it (note on the ring's control pole).
     - Model bench: least pole over N 29.1, 20.0 and 39.6 MHz at tt, ss and ff, phase_margin met in the sign-off run.
   * - W8
     - The flow made ref_clk and fb asynchronous, so no crossing path had a bound, and fb was declared at 50 % duty.
     - No clock groups. Every path between the clocks has ``set_max_delay -ignore_clock_latency`` of one fb period (5.0 ns), fb is high for one prescaler cycle, and the flow note lists each untimed path (note on the flow's clock crossing).
     - ``tests/test_flow.py`` (a grouped, edge-timed or one-way crossing fails). The five flow rows in the sign-off run.
   * - W9
     - The CPU total was measured with other simulations on the machine.
     - The flow bench is in the sign-off, and ``.ci/run`` was run alone.
     - The total that ``.ci/run`` prints: 89.1 CPU-minutes on 8 cores with the flow (sign-off run of ca34848).
   * - W10
     - The ring's bias filter capacitor has pbf on its bottom plate, and the ring has no guard ring or decoupling.
     - Not mended yet. It is drawn again with the regulated ring on vreg, with pbf on the top plate, a guard ring and decoupling.
     - The regulated ring's drawing and ``signoff/ring.toml``.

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
     - Status
   * - H1
     - The comment on the corrector's tail device gave 20 uA, four times the diode. One 4 um device carries 1.13 (tt, ff) to 1.28 (ss, -40 C) times four 1 um copies.
     - low
     - The comment gives the measured ratio.
     - Fixed.
   * - H2
     - The cold settling figure took A to B and B to mid only. Mid to A takes 200.8 ns at ss, 1.71 V, -40 C with the passives high.
     - low
     - ``ladder_settle_ns`` is the longest of the three steps.
     - Fixed. ``tests/test_crossing_bench.py`` has a case in which mid to A is the worst.
   * - H3
     - With R and C high at the cold crossing the ladder settles in 200.8, 234.2 and 214.2 ns, 22 ns inside the 256 ns.
     - low
     - None. The row stays at the crossing as the crossings are defined, with typical passives.
     - Recorded here.
   * - H4
     - model/filter.va held no module and stayed only because model/ring.va included it.
     - low
     - Removed.
     - Fixed. The model bench compiles the ring.

The reviewer found these to hold: the ladder buffer's phase margin driving C1 and R with C2 (77 to 86 degrees at every tap and crossing, unity gain 4.8 to 13.9 MHz), the taps inside the window, ctrl at the mid tap within 361 ns of en at the cold crossing against 1024 ns, a step of at most 0.5 mV on the inner node and 0.05 mV on ctrl when cal falls, the buffer's leakage with cal low (at most 1.21 nA, 1.7 ps of static phase error at code 12), the model's wiring against the netlists, and for the corrector the duty at every corner, the cold crossing fed by the bias's own 7.79 uA (1.052 %), start-up from either rail, 36 and 64 % inputs corrected at ff and ff_hot, and the planted integrator fault.
