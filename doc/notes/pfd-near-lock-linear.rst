Detector and pump linear near lock
==================================

The detector now gives the pump a charge slope near lock within 3 % of the held current at every corner. Three changes made it so.

The reset is taken from ub and db through two small inverters and a NAND2 that drives rstd, in place of the NAND4 on the latch nodes and its two buffers. The NAND4 input that arrived last carried the Miller charge of the switching reset gate, so the late side set more slowly than the early side, by 2 to 5 ps at ff. The NAND2's weak series n set the overlap pulse and its strong p end the reset one stage after ub and db rise, so the latches re-arm sooner.

The NAND3 gates have series n of 2.52 um and a reset pull-up of 2.52 um, so the late side's output reaches ground before the reset lets go and both sides are released together. An inverter on each of ub and db takes the output stages' load off the latch.

Each steering pair is driven make-before-break. The output gates hold back the second edge of each pair through a two-inverter delay, so the steering switch turns on before its dummy turns off and the dummy turns on before the switch turns off. The up bank's source node no longer rises by about 20 mV at the changeover.

Results
-------

Pump bench, schematic, run outside signoff with ``python3 -m umbrack.bench pump``:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - near_lock_gain (before)
     - 1.030 (1.632)
     - 1.027
     - 1.028
   * - gain_error_pct
     - 4.83
     - 7.17
     - 4.78
   * - small_phase_gain
     - 0.98
     - 0.98
     - 1.00
   * - mismatch_pct
     - 0.46
     - 0.41
     - 0.41
   * - reset_pulse_ps
     - 237
     - 340
     - 190
   * - lock_charge_fc
     - 0.11
     - 1.42
     - 1.13

The largest gain error is now at code 1 and 5 degrees, where a constant charge of about 1 fC a cycle weighs most. The 10-sample mismatch run was not made with this detector, but the held currents that it reads do not pass through the detector.

Blind time
----------

A probe deck with the pump at code 16 as load put the next reference edge at set times after a late feedback edge, in 25 ps steps, at ss. The first detector lost the edge up to 0.800 ns and caught it at 0.825 ns in this deck. The new detector loses it up to 0.700 ns and catches it at 0.725 ns, so it just misses the 0.7 ns aimed for.

Attempts
--------

All figures are from the probe deck (detector and pump, code 16, ctrl at 0.85 V, +-20 ps), which reads the bench's near_lock_gain to within 0.001.

.. list-table::
   :header-rows: 1

   * - change
     - tt
     - ss
     - ff
     - edge lost at ss up to
   * - cross-coupled NOR output gates on the switch gates
     - 3.12
     -
     -
     -
   * - delayed-edge output gates, first NAND3
     - 1.22
     - 1.22
     -
     - 0.750 ns
   * - the same, NAND3 series n 2.52 um, reset pull-up 2.52 um
     - 1.09
     - 1.04
     - 1.14
     - 0.725 ns
   * - the same, NAND4 series n 0.84 um, faster reset buffers
     - 1.01
     - 0.99
     - 1.07
     - over 0.800 ns
   * - reset from ub and db, NAND2 series n 1.0 um
     - 1.047
     - 1.034
     - 1.073
     - 0.675 ns
   * - reset from ub and db, NAND2 series n 0.6 um
     - 1.013
     - 1.006
     - 1.027
     - 0.800 ns
   * - reset from ub and db, series n 1.0 um, stronger output inverters (kept)
     - 1.030
     - 1.027
     - 1.028
     - 0.700 ns

Stronger reset pull-ups in the NAND3 alone shortened the pulse and the blind time but left the output stages unsettled at the end of the pulse, with slopes of 1.4 to 1.9 at ss. Cross-coupled output gates lengthen every short pulse that ends before the latch has settled, which is why they were dropped.
