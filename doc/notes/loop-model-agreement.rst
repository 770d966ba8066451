Model agreement on the gain-sensitive probe
===========================================

With the probe that reads a loop-gain error (note on the probe's gain sensitivity), the model and the transistor loop no longer agree within the specification's 20 % of a step at tt. The former probe read 9.8 % on the same loop (run folder build/run/model/loop-tt-before), because it could not see the difference.

Cause
-----

The first detector and pump were far from linear near lock. At tt, code 16, the charge per cycle rose by 79 uA a second of phase error between 60 and 40 ps early, and by 43 to 51 uA above the lock point (note on the pump's charge near lock). The model carries one slope, taken 20 ps either side of the lock point, and the probe drives fb - ref from the lock point to about 40 ps above it, where the transistors give less. The transistor probe's own fit read 1.57 times the held current where the model took 1.79 (code 13).

The transistor loop also keeps moving after the probe. Over cycles 8 to 13 it puts -0.10 to -0.19 fC into the filter every cycle and holds fb - ref about 4 ps below its zero-charge offset, so the ring's own frequency still drifts while the probe runs. The model has no such drift.

Attempts
--------

.. list-table:: model_error_pct at tt, extracted ring
   :header-rows: 1

   * - change
     - model_error_pct
     - run folder (build/run/model/)
   * - 20 ps steps, charge deck with ideal edges, steady offset current
     - 52.8 %
     - loop-tt
   * - the same, offset charge with the edges
     - 54.5 %
     - loop-tt, comparison rerun alone
   * - 50 ps steps, so that the drift weighs less
     - 70.1 %
     - loop-tt-s50
   * - 20 ps steps, charge deck with the loop's edges
     - 71.7 %
     - loop-tt-edges
   * - detector made linear near lock, G = 740
     - 250.3 %
     - final-loop-tt, first run
   * - the model's offset charge less the skew of its own detector's delays (376 ps dn, 418 ps up)
     - 120.3 %
     - final-loop-tt, comparison rerun alone
   * - the model's offset set by hand so that it settles where the transistors do (not kept)
     - 54.1 %
     - final-loop-tt, comparison rerun alone

With the linear detector the charge slopes agree (1.051 of the held current from the transistor probe, 1.030 in the model), but the model settles about 20 ps later than the transistors, and with that taken out by hand it still corrects 5 to 8 ps more per cycle than they do in cycles 2 to 6. Neither is explained yet.

Larger steps make it worse, because fb - ref then reaches further from the lock point, where the slope differs more. The row stays unmet, and it is listed in ``signoff/pending`` with its best figure.
