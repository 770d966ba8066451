The pump code missed setup at the slow cold view
================================================

The sequencer turns the tap count difference dc into the pump code round(740 / dc), clamped to 1 to 31. The first controller divided 2 x 740 + dc by 2 dc in one combinational block of eight restoring steps, from the ``difference`` register straight into ``pump``, within one 32 ns reference cycle. The flow times the routed design at its slow view (ss, 100 C, 1.60 V) and its fast view, where that path met setup with 0.668 ns to spare (sign-off run of ca34848). The supply may be 1.71 V at -40 C, however, and the kit has no view at 1.71 V. The nearest view outside the supply range that covers that crossing is ``sky130_fd_sc_hd__ss_n40C_1v60``, and at that view the same routed design missed setup by 2.877 ns on ``pump[0]`` and by 0.892 ns on ``pump[1]``. Cold low-supply cells are slower than hot ones at 1.60 V, so the slow view did not bound the division.

The division is now sequential. On the first of the eight close cycles the divider loads 2 x 740 + dc into its remainder and 2 dc x 32 into its trial divisor, and on each of the next six cycles it decides one quotient bit, from the bit worth 32 down to the bit worth 1, and halves the trial divisor. A set bit worth 32 means a quotient of 32 or more, which clamps to 31 anyway, so six steps are enough. The code is ready on the seventh close cycle, and the sequencer takes it at the end of the eighth, as before. The sequencer also waits for the divider's ready flag, so a longer division can never give a stale code. The close step still lasts 8 reference cycles and the start-up sequence of the datasheet is unchanged. Each step is a 16-bit compare and a 12-bit subtraction, with no timing exception.

``tests/logic/pump_code_tb.sv`` loads every value of the 11-bit input (-1024 to 1023), changes the input after the start, and checks the code and cal_fail against round(GAIN / dc) half up, clamped, and the ready flag against the seven edges that the close step allows. ``tests/test_logic_rtl.py`` compares the same table with the logic bench's own rule.

The flow bench now also times the routed design with ``sky130_fd_sc_hd__ss_n40C_1v60.lib`` alone, taken from the kit's Liberty folder rather than from a flow variable, and prints ``setup_slack_cold_ns``, ``hold_slack_cold_ns`` and ``crossing_slack_cold_ns``. A missing file fails the bench before the flow runs.

.. list-table:: Routed controller timing, in ns
   :header-rows: 1

   * - View
     - Setup slack before
     - Setup slack after
     - Hold slack before
     - Hold slack after
   * - slow (ss, 100 C, 1.60 V)
     - 0.668
     - 0.649
     - 0.648
     - 0.649
   * - fast (ff, -40 C, 1.95 V)
     - 1.788
     - 1.803
     - 0.211
     - 0.208
   * - slow cold (ss, -40 C, 1.60 V)
     - -2.877
     - 0.112
     - 0.523
     - 0.521

The figures before are from the flow bench of the sign-off run of ca34848 for the slow and fast views, and from its routed design timed with ``flow/timing.tcl`` at the slow cold view alone (build/run/cold/timing_cold.log, least crossing slack 1.868 ns). The figures after are from one flow bench run on the sequential divider (build/run/logic/flow), with 0 route violations and a least crossing slack of 3.491, 4.321 and 3.028 ns at the slow, fast and slow cold views.

After the change the worst reference-clock path at the slow cold view has 12.945 ns of slack (``detector.locked``). The divider's own registers have 19.215 ns and ``pump`` has 25.477 ns (an extra OpenSTA report on the same routed design, build/run/logic/divider_cold.log). The worst setup path of the whole design at the slow cold view is now the fb counter's increment against the 5.0 ns fb period, which the constraints take from the ring's top frequency at ff. Its slack is 0.112 ns, against 0.199 ns before the change, and the difference comes from placement alone. The ring does not run near 3.2 GHz at ss, so that path is timed against a pessimistic clock at this view.
