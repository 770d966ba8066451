Probe that reads a loop-gain error
==================================

The loop bench compares the model with the transistors on one probe: the reference of the transistor run started in lock is moved, and the model is driven by the same reference edges. ``model_error_pct`` is the largest cycle-by-cycle difference of fb - ref between the two runs, as a share of the step.

The former probe moved the reference by +100, -100, -100 and +100 ps in cycles 1 to 4. Each move shows up at once in fb - ref in both runs, and the loop corrects only about a third of an error per cycle, so most of the response is the move itself. A loop-gain error changes little of it. The probe now steps the reference 20 ps earlier in each of cycles 1 to 4 and holds it there (``PROBE_STEP``, ``PROBE_RAMP``). fb - ref then builds up to about twice a step, most of it the loop's own lag, so the response scales with the loop's gain.

.. list-table:: A linear loop with the tt values (code 13, 24.2 uA held, R 12.5 kOhm, C1 51 pF, C2 1.5 pF, K_vco 1217 MHz/V, N = 32), the model's gain against the transistors'
   :header-rows: 1

   * - probe
     - charge slope against the held current
     - 1.25 times the gain
     - 0.8 times the gain
   * - +-100 ps, share of 100 ps
     - 1.0
     - 11.8 %
     - 9.0 %
   * - 20 ps steps, share of 20 ps
     - 1.0
     - 40.2 %
     - 40.9 %
   * - 20 ps steps, share of 20 ps
     - 1.6
     - 36.0 %
     - 39.7 %
   * - 20 ps steps, share of 20 ps
     - 2.4
     - 28.8 %
     - 32.3 %

The former probe read a gain error of 1.4 as 19.1 %, under the 20 % of the row. With the new probe the same gain with C2 7 % off reads under 2.1 %. The pytest cases in ``tests/test_loop.py`` run this linear loop.

The step is small so that fb - ref stays near the lock point, where the fit measures the charge slope (within 40 ps above it at tt). The probe leaves a phase step of 80 ps behind and no frequency step. The spur window therefore lies in six lead cycles held in lock ahead of the probe (note on the spur window).
