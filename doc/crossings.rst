Corner crossings
================

The sign-off corners move process, supply, temperature and the passives together: ss runs at 1.71 V and 125 C with res and cap high, ff at 1.89 V and -40 C with res and cap low. A block can meet both and still fail where the specification's ranges (supply 1.8 V +- 5 %, -40 to 125 C) combine the other way. Each block's shortest bench is therefore run once at four crossings, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 14 40

   * - Crossing
     - Process
     - Supply
     - Temperature
     - res, cap
     - Case
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - typical
     - slow and cold
   * - ff_hot
     - ff
     - 1.71 V
     - 125 C
     - typical
     - fast and hot at low supply
   * - ss_rc_low
     - ss
     - 1.71 V
     - 125 C
     - low
     - slow transistors against low passives
   * - ff_rc_high
     - ff
     - 1.89 V
     - -40 C
     - high
     - fast transistors against high passives

Running the crossings
---------------------

You run every bench at every crossing with ``make crossings``, or a part of them with::

   python3 -m umbrack.crossings --block bias --crossing ss_cold

``--block`` and ``--crossing`` may be repeated. A block selects the bench that covers it, so ``--block pfd`` runs the pump bench. ``--drift`` adds the drift bench to the ring, and ``--table`` prints the verdicts of the kept runs as the table below without running anything.

Every run has its own folder, ``build/crossings/CROSSING/BENCH``. The script writes the kit's model header for the crossing there (``header.spice``, in the form that the sign-off corners use) and starts the bench with ``SIGNOFF_HEADER``, ``SIGNOFF_DIR``, ``SIGNOFF_VDD`` and ``SIGNOFF_TEMP`` pointing at it. The corner's name is the process (ss or ff), because the osc and divider benches size their runs from a speed guess keyed on that name. The folder keeps the decks, the ngspice logs, the bench's output (``bench.out``, ``bench.err``) and ``run.json`` with the exit status and CPU time. After a run the script checks that every deck in the folder includes the crossing's header. A bench that stops with an error, a deck without the header and a judged figure that was not printed each count as a failure.

Limits
------

A figure is judged against its row of the specification where one exists, and otherwise against the block's design target or the bench's own limit. A bench that prints ``fail:`` lines judges itself, and those lines are its misses.

.. list-table::
   :header-rows: 1
   :widths: 12 14 26 20 28

   * - Bench
     - Blocks
     - Figure
     - Limit
     - Source
   * - bias
     - bias
     - ``i_pump_ua``, ``i_ring_ua``
     - 5 to 20 uA, 20 to 80 uA
     - half to twice the nominal 10 and 40 uA, which the pump code (1 to 31, 16 at nominal) can take up
   * - bias
     - bias
     - ``startup_ns``, ``power_uw``
     - under 500 ns, under 300 uW
     - the bench itself
   * - refrx
     - refrx
     - ``duty_pct``, ``out_low_v``, ``out_high_v``, ``power_uw``
     - 40 to 60 %, rails within 5 % of vdd, under 300 uW
     - the bench itself (the controller samples up and dn on the falling edge of ref, and the receiver's line of the power budget)
   * - ladder
     - lpf, ladder
     - ``ctrl_a_after_mid_v``, ``ctrl_b_after_a_v``, ``ctrl_mid_after_b_v``
     - 0.45 to 1.25 V
     - control window
   * - ladder
     - lpf, ladder
     - ``settle_mid_a_ns``, ``settle_a_b_ns``, ``settle_b_mid_ns``
     - at most 256 ns
     - 8 reference cycles before the count
   * - ladder
     - lpf, ladder
     - ``ctrl_leak_na``
     - under 18.5 nA (1 % of the pump's unit current)
     - the bench itself
   * - divider
     - prescaler, counter
     - ``divider_ok``
     - 1
     - divider overspeed row
   * - pump
     - pfd, pump
     - ``gain_error_pct``, ``mismatch_pct``
     - at most 10 %, at most 5 %
     - specification (detector gain, pump match)
   * - pump
     - pfd, pump
     - ``small_phase_gain``
     - at least 0.5
     - no dead zone: the charge step between +5 and -5 degrees is at least half of I_cp/2pi
   * - osc
     - ring
     - ``f_low_ghz``, ``f_high_ghz``, ``overlap_pct``
     - at most 0.5 GHz, at least 1.0 GHz, at least 10 %
     - specification
   * - osc
     - ring
     - ``ring_duty_min_pct``, ``ring_duty_max_pct``
     - 40 to 60 %
     - ring duty rows
   * - osc
     - ring
     - ``reach_low_pct``, ``reach_high_pct``
     - at least 18 %
     - band reach
   * - osc
     - ring
     - ``f_high_ghz`` at ss, ``f_low_ghz`` at ff
     - at least 1.15 GHz, at most 0.45 GHz
     - schematic margin for extraction
   * - drift
     - ring
     - ``drift_margin_v``
     - at least 0 V
     - drift row
   * - dcc
     - dcc, clkbuf
     - ``duty_error_pct``
     - at most 2 %
     - specification (duty cycle)
   * - dcc
     - dcc, clkbuf
     - ``settle_ns``, ``edge_ps``
     - at most 2000 ns, at most 100 ps
     - corrector settling and buffer edge targets

Results
-------

Every figure below is from the schematic with estimated wire loads, made by ``python3 -m umbrack.crossings`` on 2026-12-22. Each run's folder is ``build/crossings/CROSSING/BENCH`` (for example ``build/crossings/ss_cold/bias``). Figures are named as the bench prints them.

.. list-table::
   :header-rows: 1
   :widths: 12 9 11 52 16

   * - Blocks
     - Bench
     - Crossing
     - Figures
     - Verdict
   * - bias
     - bias
     - ss_cold
     - i_pump_ua 8.373, i_ring_ua 33.38, startup_ns 21.71, power_uw 131.8, i_pump_off_na 0.001093
     - pass
   * - bias
     - bias
     - ff_hot
     - i_pump_ua 11.43, i_ring_ua 45.63, startup_ns 18.98, power_uw 178.3, i_pump_off_na 0.1035
     - pass
   * - bias
     - bias
     - ss_rc_low
     - i_pump_ua 15.69, i_ring_ua 62.64, startup_ns 26.2, power_uw 244.6, i_pump_off_na 0.07364
     - pass
   * - bias
     - bias
     - ff_rc_high
     - i_pump_ua 6.956, i_ring_ua 27.74, startup_ns 11.53, power_uw 122.2, i_pump_off_na 0.001314
     - pass
   * - refrx
     - refrx
     - ss_cold
     - duty_pct 50.2, delay_rise_ps 249.9, delay_fall_ps 312.8, rise_ps 65.44, fall_ps 54.01, out_low_v -0.03604, out_high_v 1.762, power_uw 4.649
     - pass
   * - refrx
     - refrx
     - ff_hot
     - duty_pct 50.04, delay_rise_ps 219.2, delay_fall_ps 231.9, rise_ps 54.8, fall_ps 52.39, out_low_v -0.01178, out_high_v 1.743, power_uw 5.984
     - pass
   * - refrx
     - refrx
     - ss_rc_low
     - duty_pct 50.04, delay_rise_ps 267.2, delay_fall_ps 281, rise_ps 67.92, fall_ps 65.1, out_low_v -0.01856, out_high_v 1.749, power_uw 5.024
     - pass
   * - refrx
     - refrx
     - ff_rc_high
     - duty_pct 50.12, delay_rise_ps 180.2, delay_fall_ps 219.3, rise_ps 43.86, fall_ps 40.21, out_low_v -0.01823, out_high_v 1.929, power_uw 6.263
     - pass
   * - lpf, ladder
     - ladder
     - ss_cold
     - ctrl_a_after_mid_v 0.6001, ctrl_b_after_a_v 0.9968, ctrl_mid_after_b_v 0.8008, spacing_low_mv 197.1, spacing_high_mv 198.3, settle_mid_a_ns 174, settle_a_b_ns 599.8, settle_b_mid_ns 314.2, ctrl_leak_na 1.332e-06
     - miss: a to b settles in 600 ns (bench limit); b to mid settles in 314 ns (bench limit)
   * - lpf, ladder
     - ladder
     - ff_hot
     - ctrl_a_after_mid_v 0.4622, ctrl_b_after_a_v 1.055, ctrl_mid_after_b_v 0.7599, spacing_low_mv 300, spacing_high_mv 299.7, settle_mid_a_ns 137.7, settle_a_b_ns 149.9, settle_b_mid_ns 104.5, ctrl_leak_na 1.127
     - pass
   * - lpf, ladder
     - ladder
     - ss_rc_low
     - ctrl_a_after_mid_v 0.4561, ctrl_b_after_a_v 1.13, ctrl_mid_after_b_v 0.7935, spacing_low_mv 340.8, spacing_high_mv 342.8, settle_mid_a_ns 131.1, settle_a_b_ns 139.4, settle_b_mid_ns 107.4, ctrl_leak_na 0.3994
     - pass
   * - lpf, ladder
     - ladder
     - ff_rc_high
     - ctrl_a_after_mid_v 0.6547, ctrl_b_after_a_v 1.036, ctrl_mid_after_b_v 0.8479, spacing_low_mv 193.2, spacing_high_mv 191.4, settle_mid_a_ns 104.3, settle_a_b_ns 174.3, settle_b_mid_ns 96.1, ctrl_leak_na -0.0001623
     - pass
   * - prescaler, counter
     - divider
     - ss_cold
     - divider_ok 1, divider_f_ghz 1.311
     - pass
   * - prescaler, counter
     - divider
     - ff_hot
     - divider_ok 1, divider_f_ghz 2.002
     - pass
   * - prescaler, counter
     - divider
     - ss_rc_low
     - divider_ok 1, divider_f_ghz 1.472
     - pass
   * - prescaler, counter
     - divider
     - ff_rc_high
     - divider_ok 1, divider_f_ghz 2.302
     - pass
   * - pfd, pump
     - pump
     - ss_cold
     - gain_error_pct 1.671, mismatch_pct 0.5613, small_phase_gain 0.7948, reset_pulse_ps 377.1, i_cp_ua 29.43
     - pass
   * - pfd, pump
     - pump
     - ff_hot
     - gain_error_pct 3.418, mismatch_pct 0.5109, small_phase_gain 1.112, reset_pulse_ps 232.4, i_cp_ua 29.6
     - pass
   * - pfd, pump
     - pump
     - ss_rc_low
     - gain_error_pct 3.884, mismatch_pct 0.3995, small_phase_gain 1.157, reset_pulse_ps 309.6, i_cp_ua 29.57
     - pass
   * - pfd, pump
     - pump
     - ff_rc_high
     - gain_error_pct 2.625, mismatch_pct 1.741, small_phase_gain 1.07, reset_pulse_ps 228.7, i_cp_ua 29.67
     - pass
   * - ring
     - osc
     - ss_cold
     - f_low_ghz 0.129, f_high_ghz 1.16, overlap_pct 87.83, ring_duty_min_pct 50.1, ring_duty_max_pct 51.03, reach_low_pct 45.46, reach_high_pct 34.43, kvco_per_v 1.272, f_max_ghz 1.192
     - pass
   * - ring
     - osc
     - ff_hot
     - f_low_ghz 0.2204, f_high_ghz 1.744, overlap_pct 70.2, ring_duty_min_pct 45.63, ring_duty_max_pct 46.42, reach_low_pct 30.98, reach_high_pct 20.45, kvco_per_v 0.898, f_max_ghz 1.82
     - pass
   * - ring
     - osc
     - ss_rc_low
     - f_low_ghz 0.2338, f_high_ghz 1.296, overlap_pct 81.25, ring_duty_min_pct 50.08, ring_duty_max_pct 51.62, reach_low_pct 30.94, reach_high_pct 18.91, kvco_per_v 0.724, f_max_ghz 1.338
     - pass
   * - ring
     - osc
     - ff_rc_high
     - f_low_ghz 0.1651, f_high_ghz 1.951, overlap_pct 74.03, ring_duty_min_pct 48.35, ring_duty_max_pct 49.34, reach_low_pct 37.26, reach_high_pct 31.29, kvco_per_v 1.154, f_max_ghz 2.093
     - pass
   * - ring
     - drift
     - ss_cold
     - drift_margin_v -0.019
     - miss: drift_margin_v -0.019, at least 0 (drift_margin)
   * - ring
     - drift
     - ff_hot
     - drift_margin_v 0.1489
     - pass
   * - ring
     - drift
     - ss_rc_low
     - drift_margin_v 0.089
     - pass
   * - ring
     - drift
     - ff_rc_high
     - drift_margin_v 0.2862
     - pass
   * - dcc, clkbuf
     - dcc
     - ss_cold
     - duty_error_pct 49.08, settle_ns 1000, edge_ps 2106, power_mw 0.28
     - miss: duty_error_pct 49.08, at most 2 (specification, duty); edge_ps 2106, at most 100 (block target)
   * - dcc, clkbuf
     - dcc
     - ff_hot
     - duty_error_pct 1.499, settle_ns 916.6, edge_ps 57, power_mw 1.465
     - pass
   * - dcc, clkbuf
     - dcc
     - ss_rc_low
     - duty_error_pct 1.004, settle_ns 672.9, edge_ps 65.7, power_mw 1.415
     - pass
   * - dcc, clkbuf
     - dcc
     - ff_rc_high
     - duty_error_pct 0.732, settle_ns 732.7, edge_ps 46.3, power_mw 1.682
     - pass

The benches took 20.9, 18.9, 18.4 and 19.0 CPU-minutes at ss_cold, ff_hot, ss_rc_low and ff_rc_high, 77 in all. The divider bench is the longest (6.4 to 8.8 minutes a crossing) and the bias bench the shortest (2 s).

The receiver bench at the sign-off corners gives the same figures as at the crossings that share their transistors and supply, because the receiver holds no passives: rising delays of 217, 267 and 180 ps at tt, ss and ff, falling delays of 249, 281 and 219 ps, and a duty cycle of 50.0 to 50.1 %.

Misses
------

Four runs missed at the slow and cold crossing, and none at the other three. Each has its own design note. The bias and drift misses have been mended (below), and the other two stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 14 12 40 34

   * - Blocks
     - Crossing
     - Miss
     - Cause
   * - lpf, ladder
     - ss_cold
     - Tap A to B settles in 600 ns and B to mid in 314 ns, against 256 ns.
     - The filter's bypass switch measures 12.5 kOhm near ctrl = 0.95 V, so C1 charges through R. See the note on the filter bypass switch. Mended, see below.
   * - ring
     - ss_cold
     - ``drift_margin_v`` = -0.019 V: band 0, kept at -40 C for 0.75 GHz, needs ctrl = 0.431 V at 125 C. Mended, see below.
     - The bias current's rise with temperature, with the target falling near band 0. See the note on band drift at ss with typical passives.
   * - dcc, clkbuf
     - ss_cold
     - At 1 GHz the outputs carry about one cycle in ten (worst cycle 49.1 % from 50 %, edge 2.1 ns). 0.5 GHz settles within 0.53 %.
     - The duty-adjust stages' edge references fall to 4 to 5 uA at -40 C, and the starved nodes no longer swing within a half period. See the note on the corrector at 1 GHz. Mended, see below.

Some figures pass with little margin, and you should watch them when the blocks change:

- The detector's reset pulse is 377 ps at ss_cold against 310 ps at ss, and its gain across +-5 degrees falls to 0.79 of I_cp/2pi. The gain error at 350 degrees stays at 1.7 %.
- The ladder's buffer puts ctrl at 0.456 V on tap A at ss_rc_low and 0.462 V at ff_hot, 6 and 12 mV inside the control window.
- The ring's reach above the mid tap was 18.9 % at ss_rc_low, against 18 %, before the bank switches were halved (below).
- The bias gives 15.7 uA at ss_rc_low and 7.0 uA at ff_rc_high, inside the half to twice nominal that the pump code can take up.
- The ring's gain near 1 GHz is 1.27 f per volt at ss_cold, above the 0.71 to 1.20 of the sign-off corners. The ladder's tap spacing is smaller there (197 mV), so the calibration's count difference stays near that of tt.
- The bias bench judges its start-up time against 90 % of the current that the run ends with, so it passed the stuck reference at ss_cold. The crossings judge the output currents instead.

The bias reference's miss at ss_cold (0.36 uA on the pump output after en, because the start-up device held gp at gn) was mended: the start-up device now pulls gp to ground and the release device is twice as wide. The bias rows above are from the bias bench run again at every crossing on the mended reference, and the note on the bias stuck at a low current when cold has the runs.

Ring with the bank switches halved
----------------------------------

The bank's switches were then made half as wide, so that band 0 reaches 1.0 GHz at tap B when cold (note on the bank switches' load). The ring's benches ran again at every crossing on 2026-12-22 (schematic, ``crossings`` headers, one run a bench and crossing).

.. list-table::
   :header-rows: 1
   :widths: 10 14 60 16

   * - Bench
     - Crossing
     - Figures
     - Verdict
   * - osc
     - ss_cold
     - f_low_ghz 0.1293, f_high_ghz 1.3375, overlap_pct 84.48, ring duty 50.03 to 51.86 %, reach_low_pct 43.35, reach_high_pct 32.64, kvco_per_v 1.212
     - pass
   * - osc
     - ff_hot
     - f_low_ghz 0.2215, f_high_ghz 1.9886, overlap_pct 63.86, ring duty 47.15 to 48.66 %, reach_low_pct 23.34, reach_high_pct 17.83, kvco_per_v 0.894
     - miss: reach_high_pct 17.83, at least 18 (band reach)
   * - osc
     - ss_rc_low
     - f_low_ghz 0.2350, f_high_ghz 1.4949, overlap_pct 74.90, ring duty 49.59 to 51.19 %, reach_low_pct 27.43, reach_high_pct 17.18, kvco_per_v 0.719
     - miss: reach_high_pct 17.18, at least 18 (band reach)
   * - osc
     - ff_rc_high
     - f_low_ghz 0.1656, f_high_ghz 2.2215, overlap_pct 63.94, ring duty 48.25 to 49.06 %, reach_low_pct 29.61, reach_high_pct 27.80, kvco_per_v 1.221
     - pass
   * - drift
     - ss_cold
     - drift_margin_v 0.0049
     - pass
   * - divider
     - ff_hot
     - divider_ok 1 at 1.1 times 2.064 GHz
     - pass
   * - divider
     - ss_rc_low
     - divider_ok 1 at 1.1 times 1.540 GHz
     - pass

The two reach misses are band 0's, whose lighter nodes let the charge shared from the starving devices' drains weigh more. Band 0 runs at 1.28 GHz or more at the mid tap at both crossings, so the search never keeps it for a target of 1.0 GHz or less, and the miss stands in ``signoff/pending`` (``crossing-osc-band0-reach-hot``). The drift margin with typical passives is met by only 4.9 mV, and you should watch it when the ring changes.

Drawn ring at twice the first sizes
-----------------------------------

The ring was then doubled and drawn again, and the mid tap moved to 0.49 of vdd (notes on the drawn ring's speed and on the ring drawn at twice the first sizes). The benches that hold the ring or the ladder ran again at every crossing on 2026-12-23, with the ring extracted from its drawing (``make extract``) and every other block as schematic. That drawing had its bias devices in more fingers than the present one, which leaves the ring nodes' wiring as it was (note on the ring drawn at twice the first sizes). The drift bench sizes its runs with a steeper guess below the mid tap since this run, because at ff_rc_high its first run stopped with "band 10 at -40.0 C and ctrl 0.450 V gave 5 rising edges, expected at least 6". Its figures below are from the second run.

.. list-table::
   :header-rows: 1
   :widths: 10 14 60 16

   * - Bench
     - Crossing
     - Figures
     - Verdict
   * - osc
     - ss_cold
     - f_low_ghz 0.1379, f_high_ghz 1.528, overlap_pct 87.25, ring duty 50.71 to 53.11 %, reach_low_pct 46.2, reach_high_pct 34.83, kvco_per_v 1.346
     - pass
   * - osc
     - ff_hot
     - f_low_ghz 0.2255, f_high_ghz 2.227, overlap_pct 71.81, ring duty 47.45 to 48.94 %, reach_low_pct 31.18, reach_high_pct 18.84, kvco_per_v 0.947
     - pass
   * - osc
     - ss_rc_low
     - f_low_ghz 0.2368, f_high_ghz 1.686, overlap_pct 79.04, ring duty 49.77 to 51.79 %, reach_low_pct 30.64, reach_high_pct 18.2, kvco_per_v 0.794
     - pass
   * - osc
     - ff_rc_high
     - f_low_ghz 0.1701, f_high_ghz 2.485, overlap_pct 76.64, ring duty 49.01 to 50.18 %, reach_low_pct 39.58, reach_high_pct 32.27, kvco_per_v 1.295
     - pass
   * - drift
     - ss_cold, ff_hot, ss_rc_low, ff_rc_high
     - drift_margin_v 0.0643, 0.1927, 0.0839, 0.2598
     - pass
   * - divider
     - ss_cold, ff_hot, ss_rc_low, ff_rc_high
     - divider_ok 1 at 1.1 times 1.726, 2.547, 1.918 and 2.938 GHz
     - pass
   * - ladder
     - ss_cold
     - ctrl 0.629, 1.025 and 0.830 V on taps A, B and mid, spacing 198 mV, tap A to B settles in 669 ns, B to mid in 420 ns
     - miss: both against 256 ns
   * - ladder
     - ff_hot, ss_rc_low, ff_rc_high
     - ctrl on tap A 0.488, 0.481 and 0.687 V, on tap B 1.082, 1.156 and 1.067 V, settling at most 187 ns
     - pass

Band 0's reach above its mid tap now meets the 18 % at ff_hot and ss_rc_low, by 0.84 and 0.2 points, and ``crossing-osc-band0-reach-hot`` is gone from ``signoff/pending``. The higher mid tap moves ctrl on tap A to 31 mV or more inside the window at every crossing. The ladder's cold settling got longer with the higher taps (669 ns from A to B, where it was 600 ns), and it stays listed as ``crossing-lpf-switch-cold``.

Filter without the bypass switch
--------------------------------

The filter's bypass switch was then removed, and the ladder's buffer drives the node between R and C1 while cal is high (note on the filter bypass switch when slow and cold). C2 was trimmed again to 1.47 pF in all on ctrl. The ladder bench ran again at every crossing on 2026-12-23, with the schematic filter, ladder and bias.

.. list-table::
   :header-rows: 1
   :widths: 10 14 60 16

   * - Bench
     - Crossing
     - Figures
     - Verdict
   * - ladder
     - ss_cold
     - ctrl 0.629, 1.025 and 0.830 V on taps A, B and mid, settling 166, 186 and 199 ns
     - pass
   * - ladder
     - ff_hot
     - ctrl 0.488, 1.082 and 0.788 V on taps A, B and mid, settling 153, 169 and 125 ns, ctrl_leak_na 1.13
     - pass
   * - ladder
     - ss_rc_low
     - ctrl 0.481, 1.156 and 0.821 V on taps A, B and mid, settling 132, 135 and 97 ns, ctrl_leak_na 0.40
     - pass
   * - ladder
     - ff_rc_high
     - ctrl 0.687, 1.067 and 0.880 V on taps A, B and mid, settling 140, 189 and 132 ns
     - pass

The slow and cold case is kept as a row of every sign-off run by the crossing bench (``python3 -m umbrack.bench crossing``), which prints ``ladder_settle_ns``, the longer of A to B and B to mid at ss, 1.71 V and -40 C.

Corrector with steered edge references
--------------------------------------

The corrector's edge references were then taken from a differential pair whose tail is a copy of ib_dcc, with vctl on one gate and a resistor divider at 0.63 of vdd on the other, so that their sum follows the constant-gm current (note on the corrector at 1 GHz). At ss, 1.71 V and -40 C the references carry 19.7 and 14.7 uA at the 1 GHz balance, where they carried 4 to 5 uA each. The corrector and buffer ran at that crossing through ``duty_error_at`` of the corrector bench on 2026-12-23 (schematic, a ``crossings`` header): 1.088 % at 1.0 GHz and 0.663 % at 0.5 GHz, against 2 %. The same figure at 1.0 GHz is the locked row ``duty_cold`` of the ``crossing`` bench, which the sign-off runs. The other three crossings were not run again for the corrector.

Detector, pump and corrector after the repairs of the drawn loop
----------------------------------------------------------------

The detector's reset now comes from ub and db with make-before-break steering, the pump's replica amplifier has a nulling resistor, and the corrector has the steered edge references. The pump and corrector benches ran again at every crossing on 2026-12-23 (``python3 -m umbrack.crossings --bench dcc`` and ``--bench pump``, schematic), and all eight runs passed.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Crossing
     - pump
     - dcc
   * - ss_cold
     - gain error 1.93 %, mismatch 0.57 %, near_lock_gain 1.028, small_phase_gain 0.80, amplifier and buffer margins 74.6 and 78.8 degrees
     - duty error 1.087 %, settling 362 ns, edge 67.6 ps
   * - ff_hot
     - gain error 8.78 %, mismatch 0.54 %, near_lock_gain 1.056, small_phase_gain 1.03, margins 68.6 and 69.0 degrees
     - duty error 0.307 %, settling 388 ns, edge 57.0 ps
   * - ss_rc_low
     - gain error 4.15 %, mismatch 0.41 %, near_lock_gain 1.035, small_phase_gain 0.91, margins 60.2 and 69.2 degrees
     - duty error 1.046 %, settling 300 ns, edge 64.8 ps
   * - ff_rc_high
     - gain error 5.80 %, mismatch 0.43 %, near_lock_gain 1.064, small_phase_gain 0.88, margins 83.6 and 74.3 degrees
     - duty error 0.913 %, settling 742 ns, edge 46.4 ps

The detector's gain error at ff_hot (8.78 % against 10 %) has the least margin of these, and you should watch it when the detector changes.
