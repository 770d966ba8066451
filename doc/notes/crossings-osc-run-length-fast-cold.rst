Osc bench run too short at the fast and cold crossing
=====================================================

At the ff_rc_high crossing (ff, 1.89 V, -40 C, passives high) the osc bench on the extracted ring stopped with "band 5 at ctrl 0.45 V gave no clean oscillation: duty cycle needs 2 whole periods, the record holds 1" (``python3 -m umbrack.crossings --bench osc``, 2026-12-23, run folder ``build/crossings-review/ff_rc_high/osc``, 1.36 CPU-minutes). The ring itself oscillates there. The other three crossings passed in the same run.

Cause
-----

Each ring point runs for ten stretched periods of a guess, and the guess for ff takes the ring 1.3 times as fast as at tt and falls by 0.75 plus 0.025 per band of its mid-tap frequency a volt below 0.85 V. For band 5 at 0.45 V it gives 0.637 GHz. In the waveform of that run the ring runs at 0.392 GHz there (a 2.55 ns period), 0.486 of its 0.808 GHz at the mid tap, so the 20.4 ns record held too few periods after its settling part. The guess is wrong in two ways at this crossing: the bank's capacitors are high, so the mid tap runs about 18 % below the ff guess, and the drawn ring runs at 0.4 to 0.55 of its mid-tap frequency at 0.45 V when cold, as the drift bench found (note on the drift bench's run length).

The ring points were shortened in 0745bf7, after the last crossing run of the osc bench on the doubled ring, which passed at ff_rc_high with the longer points. The sign-off corners do not show it, because ff has its passives low.

Fix
---

A guess that errs low would lengthen every point at every corner. The bench now runs a point whose record holds too few cycles once more, in a deck of its own at twice the length, and a point that fails twice still stops the bench, so a ring that does not oscillate is never passed.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Run (2026-12-23, extracted ring)
     - Verdict
     - Figures
   * - osc bench as it was
     - error
     - none, band 5 at 0.45 V stopped the bench
   * - osc bench with the drift bench's guess below the mid tap put in from a wrapper (``build/crossings-review/ff_rc_high/osc_guess``, 1.54 CPU-minutes)
     - pass
     - f_low_ghz 0.1718, f_high_ghz 2.485, overlap_pct 80.34, ring duty 49.57 to 51.06 %, reach_low_pct 43.18, reach_high_pct 33.95, kvco_per_v 1.325
   * - osc bench with the second run of short points (``build/crossings-mine/ff_rc_high/osc``, 2.2 CPU-minutes, six points run again)
     - pass
     - f_low_ghz 0.1718, f_high_ghz 2.485, overlap_pct 79.92, ring duty 49.57 to 51.06 %, reach_low_pct 42.77, reach_high_pct 33.95, kvco_per_v 1.325
