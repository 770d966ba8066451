Corner crossings
================

The sign-off corners move process, supply, temperature and the passives together: ss runs at 1.71 V and 125 C with res and cap high, ff at 1.89 V and -40 C with res and cap low. A block can meet both and still fail where the specification's ranges (supply 1.8 V +- 5 %, -40 to 125 C) combine the other way. Each block's shortest bench is therefore run once at four crossings, outside CI.

Summary
-------

The table gives, for every block of the library and for the controller, the bench that covers it at the crossings, its latest crossing run and the verdict at each crossing. The runs of 2026-12-23 were made on the netlists of ca34848, and the pump bench's on those of 747f1a0, with the ring extracted from its drawing (``build/extracted/ring.spice``) and every other block as schematic. The controller is covered by the flow's timing views rather than by a simulation at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 12 12 22 13 13 13 14

   * - Block
     - Bench
     - Latest crossing run
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - bias
     - bias
     - 2026-12-23, schematic
     - pass
     - pass
     - pass
     - pass
   * - refrx
     - refrx
     - 2026-12-23, schematic
     - pass
     - pass
     - pass
     - pass
   * - pfd
     - pump
     - 2026-12-23, schematic, bench with 10 ps phase steps
     - pass
     - pass
     - pass
     - pass
   * - pump
     - pump
     - 2026-12-23, schematic, bench with 10 ps phase steps
     - pass
     - pass
     - pass
     - pass
   * - lpf
     - ladder
     - 2026-12-23, schematic
     - pass
     - pass
     - pass
     - pass
   * - ladder
     - ladder
     - 2026-12-23, schematic
     - pass
     - pass
     - pass
     - pass
   * - ring
     - osc, drift
     - 2026-12-23, extracted
     - pass, pass
     - pass, pass
     - pass, pass
     - osc pass with short points run again; drift pass
   * - prescaler
     - divider
     - 2026-12-23, schematic, driven by the extracted ring
     - pass
     - pass
     - pass
     - pass
   * - counter
     - divider
     - 2026-12-23, schematic, driven by the extracted ring
     - pass
     - pass
     - pass
     - pass
   * - dcc
     - dcc
     - 2026-12-23, schematic
     - pass
     - pass
     - pass
     - pass
   * - clkbuf
     - dcc
     - 2026-12-23, schematic
     - pass
     - pass
     - pass
     - pass
   * - controller
     - flow, slow, fast and slow cold views
     - sign-off run of 747f1a0, routed layout
     - pass
     - pass
     - pass
     - pass

The osc bench's error at ff_rc_high is the bench's own. Its period guess below the mid tap is too high for the drawn ring when fast, cold and with the passives high, so the run of band 5 at 0.45 V held too few periods. The same bench with the drift bench's guess put in from a wrapper passed there. The bench now runs a point whose record holds too few cycles once more at twice the length, and with that it passed at ff_rc_high, six points run again (note on the osc bench run too short at the fast and cold crossing).

The flow times the routed controller at three views of the standard cells: slow (ss, 100 C, 1.60 V), fast (ff, -40 C, 1.95 V) and slow cold (ss, -40 C, 1.60 V). In the sign-off run of 747f1a0 the worst setup slack is 0.615, 1.802 and 0.072 ns, the worst hold slack 0.631, 0.209 and 0.511 ns, and the least slack of the paths between ref_clk and fb 3.254, 4.232 and 2.773 ns, with no route violation. Every view's supply lies outside the crossings' range, below it for the slow views and above it for the fast view. The slow cold view stands for setup at ss_cold, the slow view for setup at ff_hot, ss_rc_low and ff_rc_high, and the fast view for hold at all four. The PDK holds no view at 125 C, so ff_hot and ss_rc_low rest on the 100 C view.

Crossings
---------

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

The script has no option for its run folder. The runs of 2026-12-23 kept theirs under ``build/crossings-review``, and the pump bench's runs on 747f1a0 under ``build/crossings-docs2``, with the module's ``RUN_ROOT`` set there from a ``python3 -c`` wrapper that then calls ``umbrack.crossings.main``.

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
     - under 9.25 nA (1 % of the pump's unit current)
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

Every figure below is from ``python3 -m umbrack.crossings --bench BENCH`` on 2026-12-23, one bench at one crossing at a time, with the ring extracted and every other block as schematic. The pump bench ran again on the netlists of 747f1a0, after the pump's unit current was halved to 0.925 uA, with ``--crossing`` given for each crossing in turn. Figures are named as the bench prints them, and the CPU time is that of the bench at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 10 12 62 16

   * - Bench
     - Crossing
     - Figures
     - Verdict
   * - bias
     - ss_cold
     - i_pump_ua 8.373, i_ring_ua 33.38, startup_ns 21.71, power_uw 131.8
     - pass
   * - bias
     - ff_hot
     - i_pump_ua 11.43, i_ring_ua 45.63, startup_ns 18.98, power_uw 178.3
     - pass
   * - bias
     - ss_rc_low
     - i_pump_ua 15.69, i_ring_ua 62.64, startup_ns 26.2, power_uw 244.6
     - pass
   * - bias
     - ff_rc_high
     - i_pump_ua 6.956, i_ring_ua 27.74, startup_ns 11.53, power_uw 122.2
     - pass
   * - refrx
     - ss_cold
     - duty_pct 50.2, delay_rise_ps 249.9, delay_fall_ps 312.8, out_low_v -0.036, out_high_v 1.762, power_uw 4.649
     - pass
   * - refrx
     - ff_hot
     - duty_pct 50.04, delay_rise_ps 219.2, delay_fall_ps 231.9, out_low_v -0.012, out_high_v 1.743, power_uw 5.984
     - pass
   * - refrx
     - ss_rc_low
     - duty_pct 50.04, delay_rise_ps 267.2, delay_fall_ps 281, out_low_v -0.019, out_high_v 1.749, power_uw 5.024
     - pass
   * - refrx
     - ff_rc_high
     - duty_pct 50.12, delay_rise_ps 180.2, delay_fall_ps 219.3, out_low_v -0.018, out_high_v 1.929, power_uw 6.263
     - pass
   * - pump
     - ss_cold
     - gain_error_pct 1.64, mismatch_pct 0.4666, small_phase_gain 0.9867, reset_pulse_ps 290.7
     - pass
   * - pump
     - ff_hot
     - gain_error_pct 7.575, mismatch_pct 0.6633, small_phase_gain 0.9982, reset_pulse_ps 245.1
     - pass
   * - pump
     - ss_rc_low
     - gain_error_pct 4.423, mismatch_pct 0.4858, small_phase_gain 0.9937, reset_pulse_ps 341.1
     - pass
   * - pump
     - ff_rc_high
     - gain_error_pct 0.745, mismatch_pct 0.5137, small_phase_gain 0.9941, reset_pulse_ps 192.2
     - pass
   * - ladder
     - ss_cold
     - ctrl 0.629, 1.025 and 0.830 V after the steps to A, B and mid, settling 166.2, 186 and 199.2 ns, spacing 197.7 and 198.1 mV
     - pass
   * - ladder
     - ff_hot
     - ctrl 0.488, 1.082 and 0.788 V, settling 152.5, 169.3 and 125.3 ns, spacing 300.9 and 299.2 mV, ctrl_leak_na 1.127
     - pass
   * - ladder
     - ss_rc_low
     - ctrl 0.481, 1.156 and 0.821 V, settling 132.3, 134.6 and 97.2 ns, spacing 341.8 and 342 mV, ctrl_leak_na 0.399
     - pass
   * - ladder
     - ff_rc_high
     - ctrl 0.687, 1.067 and 0.880 V, settling 139.9, 188.9 and 131.9 ns, spacing 193.8 and 191.2 mV
     - pass
   * - osc
     - ss_cold
     - f_low_ghz 0.1372, f_high_ghz 1.529, overlap_pct 88.03, ring duty 51.02 to 53.5 %, reach_low_pct 47.74, reach_high_pct 34.77, kvco_per_v 1.366
     - pass
   * - osc
     - ff_hot
     - f_low_ghz 0.231, f_high_ghz 2.242, overlap_pct 74.12, ring duty 48.04 to 49.59 %, reach_low_pct 33.85, reach_high_pct 19.04, kvco_per_v 0.948
     - pass
   * - osc
     - ss_rc_low
     - f_low_ghz 0.24, f_high_ghz 1.695, overlap_pct 79.86, ring duty 50.16 to 52.11 %, reach_low_pct 31.47, reach_high_pct 18.16, kvco_per_v 0.797
     - pass
   * - osc
     - ff_rc_high
     - none
     - error: band 5 at ctrl 0.45 V gave no clean oscillation (run too short)
   * - osc, longer run
     - ff_rc_high
     - f_low_ghz 0.1718, f_high_ghz 2.485, overlap_pct 80.34, ring duty 49.57 to 51.06 %, reach_low_pct 43.18, reach_high_pct 33.95, kvco_per_v 1.325
     - pass
   * - osc, short points run again
     - ff_rc_high
     - f_low_ghz 0.1718, f_high_ghz 2.485, overlap_pct 79.92, ring duty 49.57 to 51.06 %, reach_low_pct 42.77, reach_high_pct 33.95, kvco_per_v 1.325
     - pass
   * - drift
     - ss_cold, ff_hot, ss_rc_low, ff_rc_high
     - drift_margin_v 0.066, 0.1808, 0.0877 and 0.2148
     - pass
   * - divider
     - ss_cold, ff_hot, ss_rc_low, ff_rc_high
     - divider_ok 1 for every N from 16 to 32 at 1.726, 2.562, 1.925 and 2.936 GHz, 1.1 times the ring's top frequency with ctrl = vdd in band 0
     - pass
   * - dcc
     - ss_cold
     - duty_error_pct 1.087, settle_ns 361.9, edge_ps 67.6, power_mw 1.431
     - pass
   * - dcc
     - ff_hot
     - duty_error_pct 0.307, settle_ns 388.1, edge_ps 57, power_mw 1.514
     - pass
   * - dcc
     - ss_rc_low
     - duty_error_pct 1.046, settle_ns 300.3, edge_ps 64.8, power_mw 1.479
     - pass
   * - dcc
     - ff_rc_high
     - duty_error_pct 0.913, settle_ns 741.8, edge_ps 46.4, power_mw 1.768
     - pass

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 30

   * - Bench
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
     - CPU-minutes in all
   * - bias
     - 0.03
     - 0.03
     - 0.03
     - 0.02
     - 0.1
   * - refrx
     - 0.22
     - 0.20
     - 0.18
     - 0.19
     - 0.8
   * - pump
     - 2.13
     - 1.74
     - 2.11
     - 2.54
     - 8.5
   * - ladder
     - 0.32
     - 0.32
     - 0.31
     - 0.31
     - 1.3
   * - osc
     - 1.23
     - 1.24
     - 1.27
     - 1.36, then 1.54
     - 6.6
   * - drift
     - 1.33
     - 1.23
     - 1.39
     - 1.56
     - 5.5
   * - divider
     - 1.16
     - 1.10
     - 1.10
     - 1.11
     - 4.5
   * - dcc
     - 1.12
     - 0.75
     - 0.72
     - 1.30
     - 3.9

The 33 runs took 31.2 CPU-minutes in all. The runs before those of the pump on 747f1a0 were made partly while a loop bench ran on the same machine.

The bias, receiver, ladder and corrector figures are those of the runs before, to the printed digits, so those blocks have not changed since. The detector and pump figures above are from the pump bench with its phase runs held to a 10 ps step, on the netlists of 747f1a0 (2026-12-23, run folders build/crossings-final*/CROSSING/pump, 4.4 to 4.8 CPU-minutes a crossing). With the 50 ps step of 747f1a0 the bench read 10.01 % at ff_hot, at code 1 and a lag of 5 degrees, and a small-phase gain of 0.567 at ss_cold, both from an integration that had not converged at code 1 (note on the pump's gain error when fast and hot). The near-lock gain and the amplifier and buffer margins were not printed by these runs; with the 50 ps step they read 0.996 to 1.033 and at least 57.54 and 67.64 degrees, and the step does not enter those runs.

Some figures pass with little margin, and you should watch them when the blocks change:

- The least charge step across +-5 degrees (``small_phase_gain``) is 0.567 at ss_cold and code 1 against 0.5, where ca34848 gave 1.043.
- The replica amplifier peaks by 14.4 dB at ss_cold, code 1 and ctrl at 1.25 V, with a margin of 120.8 degrees. No row judges the peaking.
- Band 0's reach above its mid tap is 18.16 % at ss_rc_low and 19.04 % at ff_hot against 18 %. Both are band 0's, which runs at 1.43 and 1.88 GHz at the mid tap there, so the search never keeps it for a target in the output range.
- The ladder puts ctrl at 0.481 V on tap A at ss_rc_low and 0.488 V at ff_hot, 31 and 38 mV inside the control window.
- The drift margin is 0.066 V at ss_cold.
- The cold settling row (``ladder_settle_cold``) keeps ss_cold at 199.2 ns, but with the passives high at the same crossing the ladder settles from A to B in 234.2 ns (ladder bench at ss, 1.71 V, -40 C, res and cap high, 2026-12-23), and at the ss corner in 216.8 ns.
- The bias bench judges its start-up time against 90 % of the current that the run ends with. The crossings judge the output currents instead.

History
-------

The crossings were first run on 2026-12-22, on the schematic with estimated wire loads. 28 of the 32 runs passed, and the four misses were all at ss_cold. Each has its own note, and each was mended.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Blocks
     - Miss at ss_cold
     - Mend
   * - bias
     - The reference stuck at 0.36 uA on the pump output, because its start-up device held gp at gn (note on the bias stuck at a low current when cold).
     - The start-up device pulls gp to ground, and the release device is twice as wide. The bias bench then passed at every crossing, with the figures above.
   * - lpf, ladder
     - Tap A to B settled in 600 ns and B to mid in 314 ns against 256 ns, because the filter's bypass switch measured 12.5 kOhm near ctrl = 0.95 V (note on the filter bypass switch when slow and cold).
     - The switch is gone, and the ladder's buffer drives the node between R and C1 while cal is high. The ladder bench then passed at every crossing, and the row ``ladder_settle_cold`` keeps the case in the sign-off.
   * - ring
     - ``drift_margin_v`` = -0.019 V, because band 0, kept at -40 C for 0.75 GHz, needed ctrl = 0.431 V at 125 C (note on band drift at ss with typical passives).
     - The bank switches were halved (+0.0049 V), and the drawn ring at twice the first sizes with the mid tap at 0.49 of vdd gave +0.0643 V.
   * - dcc, clkbuf
     - At 1 GHz the outputs carried about one cycle in ten (duty error 49.08 %, edge 2.1 ns), because the duty-adjust stages' edge references fell to 4 to 5 uA (note on the corrector at 1 GHz).
     - The edge references are steered by a pair whose tail is a copy of ib_dcc. The row ``duty_cold`` keeps the case in the sign-off, and the corrector bench passed at every crossing.

The ring's benches ran again at every crossing after each change of the ring, always passing the divider. With the bank switches halved (2026-12-22, schematic) band 0's reach above its mid tap fell to 17.83 % at ff_hot and 17.18 % at ss_rc_low, against 18 %. The ring at twice the first sizes, drawn with its bias devices in more fingers than now (2026-12-23, extracted), met it again with 18.84 and 18.2 %, and every osc, drift and divider run passed. The drift bench at ff_rc_high first stopped on its run length there (note on the drift bench's run length). The present drawing, with fewer fingers, is the one in the results above.

The detector, pump and corrector benches also ran at every crossing on 2026-12-23 before the repairs of the drawn loop were committed. All eight runs passed, the pump with a gain error of 8.78 % at ff_hot, where the netlists of ca34848 gave 4.64 %. The corrector's figures were the same as now. The pump's unit current was then halved, and at ff_hot the pump bench read 10.01 % on 747f1a0 with its 50 ps phase step and 7.575 % with a 10 ps step.
