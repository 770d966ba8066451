Model agreement on the gain-sensitive probe
===========================================

The loop bench runs the loop model through the same reference edges as the transistor probe (four 20 ps steps, then held, see the note on the probe's gain sensitivity) and reports the largest cycle-by-cycle difference of fb - ref as a share of the step (``model_error_pct``, at most 20 %). The former +-100 ps probe read 9.8 % on the same loop (run folder build/run/model/loop-tt-before), because it could not see a gain error. With the gain-sensitive probe the sign-off run of ca34848 read 122.9, 28.6 and 61.6 % at tt, ss and ff on the extracted ring.

Cause
-----

Two faults added up, and a comparison of the charge per cycle, fb - ref and the ring's frequency cycle by cycle in one run folder (build/run/model/final-loop-tt) separated them.

The model's pump lost charge across the bridge's ramps. Its own zero-charge offset in the comparison deck lay near -1 ps, while its fit and the transistors put it at -20.2 ps at tt. The model started the probe 20 ps below its own lock point, put -0.39 fC into the first cycle where the transistors put -0.001 fC, and corrected in the wrong direction for one cycle. The note on the model pump's edge steps gives the cause and the fix. The charge slopes, the filter and the ring's gain were not the cause. With the pump fixed, the model's charge per cycle lay within 0.1 fC of the transistors' at the same fb - ref.

The model's oscillator was also off the transistor ring by tens of ppm. It is scaled to the open-loop run, where ctrl floats by up to 0.4 mV (450 ppm) and the corrector still settles, and the transistor ring's frequency at a given ctrl varies by about 70 ppm from one deck to the next (tt, trimmed ctrl 0.81309 V in both runs, +40 ppm in build/run/model/final-loop-tt and -36 ppm in build/run/loop/loop-tt against the same model). In the run of ca34848's probe the transistor ring also ran about 200 ppm fast over the first 100 ns, while the corrector's integrator swung from 1.158 to 1.192 V and back to 1.143 V, and the probe's first moves fell within that time. 55 ppm moves the model by 1.8 ps a cycle.

Fix
---

* The pump model lags up and dn by 10 ps, so that the step is cut at every edge, and the bench checks the model's own zero-charge offset against the fit (within 2 ps).
* The transistor run holds the reference in lock for six cycles before the probe (``LEAD_CYCLES``). The model's oscillator is scaled to the transistor ring's frequency and mean ctrl over the last four of them (``model_ring_scale_ppm``), which is where the spur is taken.
* The model starts 2 ns before the probe's cycle 0 with ctrl and the filter's mid node at the transistor run's values there, rather than both at the trimmed ctrl.

The probe itself, its steps and its 14 compared cycles are unchanged, and the linear-loop cases in ``tests/test_loop.py`` still read a gain error of 1.25 above 20 %. The lead costs six reference cycles of the transistor deck, 1.4 times the transistor run's simulated time. The bench took 9.9, 9.5 and 9.9 minutes of CPU at tt, ss and ff against 7.0 at tt for build/run/model/final-loop-tt, but the decks that did not change ran 1.2 to 1.4 times slower in these runs, so the bench itself costs about 1.2 times what it did.

Attempts
--------

.. list-table:: model_error_pct at tt, extracted ring
   :header-rows: 1

   * - change
     - model_error_pct
     - run folder (build/run/)
   * - 20 ps steps, charge deck with ideal edges, steady offset current
     - 52.8 %
     - model/loop-tt
   * - the same, offset charge with the edges
     - 54.5 %
     - model/loop-tt, comparison rerun alone
   * - 50 ps steps, so that the drift weighs less
     - 70.1 %
     - model/loop-tt-s50
   * - 20 ps steps, charge deck with the loop's edges
     - 71.7 %
     - model/loop-tt-edges
   * - detector made linear near lock, G = 740
     - 250.3 %
     - model/final-loop-tt, first run
   * - the model's offset charge less the skew of its own detector's delays (376 ps dn, 418 ps up)
     - 120.3 %
     - model/final-loop-tt, comparison rerun alone
   * - the model's offset set by hand so that it settles where the transistors do (not kept)
     - 54.1 %
     - model/final-loop-tt, comparison rerun alone
   * - the pump model's step held to 10 ps while up or dn is on (replaced by the lag, which costs steps only at the edges)
     - 53.8 %
     - loop/cmp0, comparison deck of model/final-loop-tt rerun alone
   * - the same, the model ring 55 or 100 kHz faster by hand (not kept)
     - 33.7 %, 26.0 %
     - loop/cmp0
   * - pump model with the 10 ps lag on up and dn
     - 43.2 %
     - loop/cmp0
   * - the same, model ring scaled to the transistor ring over cycles 9 to 12 (+44 ppm) and started from the transistor filter
     - 31.4 %
     - loop/cmp1
   * - the same, six lead cycles in lock before the probe, ring scaled over the last four (-35.7 ppm)
     - 13.4 %
     - loop/loop-tt, whole bench

Results
-------

.. list-table:: Loop bench on the extracted ring, 2026-12-23 (run folders build/run/loop/final-tt, -ss, -ff)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - model_error_pct (%)
     - 13.4
     - 11.8
     - 25.7
   * - model ring scaled by (ppm)
     - -35.7
     - -40.1
     - -94.0
   * - model's own zero-charge offset, against the fit (ps)
     - -19.56, -19.86
     - -27.97, -28.18
     - -12.40, -12.94
   * - charge slope, transistor probe and model, against the held current
     - 1.042, 1.024
     - 0.875, 1.001
     - 1.122, 1.024

The row is met at tt and ss and still missed at ff, where the model runs 2 to 5 ps later than the transistors from the first move on. At ff the transistor run's net charge per cycle scatters from -0.05 to +0.26 fC in the lead cycles while fb - ref stays between -15.6 and -6.5 ps, and the ring's frequency against the model's at the same ctrl moves from -112 to -61 ppm over the window, so the scale taken over the window lies 10 to 25 ppm below that of the probe's first cycles. The transistor probe's charge slope also lies 10 % above the model's at ff. Neither has been traced further.
