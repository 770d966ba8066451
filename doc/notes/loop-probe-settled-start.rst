Transistor probe started away from its settled state
====================================================

In the sign-off run of 2026-12-22 the transistor probe at ss did not return to where it started. Over the spur window fb - ref stayed near -12 ps with about +1.3 fC of net charge every cycle, the carrier drifted by -170 ppm, and the static phase error read -42.5 ps. In an earlier run fb - ref stayed at -120 to -150 ps after the moves. model_error_pct read 30.6 % at ss. The ring's bias filter was not the cause, since its node held within 0.2 uV of its preset over the whole run. Three other parts of the start were each off.

The probe ran at a ctrl trimmed in one step from the open-loop run. That step followed the chord between two sweep points, and the open-loop run's reference edges let the idle pump push ctrl 0.2 mV above C1. The whole deck's gain also lies a few percent above that of the preset sweep. A pump-off run of the probe deck at the trimmed ctrl ran 330 ppm slow at ss, so the loop spent the whole probe charging C1 through the filter zero (R C1 = 0.61 us).

The probe placed the reference on fb, at zero offset, while the detector and pump settle at about -40 ps at ss. The corrector's integrator started at the rail, and the buffer only began to switch 205, 273 and 327 ns into the run at ff, tt and ss. At ss that fell in cycle 9, the first cycle of the spur window. It moved the ring by about 60 ppm and raised the supply current from 1.0 to 1.7 mA within the window that the power figure is taken from.

The bench now starts the probe from the settled state:

* The open-loop run gives the reference a single edge and trims on the quadratic through the preset sweep, scaled to the run at the mean ctrl that it ran at. A second open-loop run at the trimmed ctrl trims again. At ss the second run measured 130 ppm left after the first trim.
* The reference is placed so that fb - ref starts at the zero-charge offset of the detector and pump, which the model's pump fit measures at the corner before the probe. That was -32.7 ps at ss, against -40.8 ps from the probe itself.
* The corrector's integrator starts at vdd/2 in the first open-loop run, and every later run starts it where the run before it ended. The buffer then switches from the first nanoseconds of every run.

Loop bench at ss on the schematic, 2026-12-22 (run folder build/loopw/final-ss). Note that the ring's bank switches were narrowed between the two runs, so the loop now runs in band 1 at ss, not band 0.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - net charge per cycle, cycles 9 to 12 (fC)
     - +1.19 to +1.34
     - -0.20 to +0.04
   * - window's mean fb - ref from the zero-charge offset (ps)
     - +30.2
     - +1.3
   * - static phase error (ps)
     - 42.5
     - 40.8
   * - spur, nbfm prediction (dBc)
     - -52.9, -51.1
     - -86.6, -80.1
   * - model_error_pct (%)
     - 30.6
     - 13.2

The carrier still drifts by +125 ppm across the window. That drift is the loop's own recovery from the probe. fb - ref falls to -49 ps two cycles after the last move and comes back to -38 ps with net charges of -0.4 to 0 fC, and the model follows the same path within 8 ps. A later window would need more reference cycles in the run.

At tt and ff (run folders build/loopw/final-tt and -ff, same date) model_error_pct reads 6.0 and 9.9 %, the static phase error 19.5 and 16.1 ps, the spur -68.0 and -70.3 dBc, and the carrier drifts by +99 and +60 ppm across the window.
