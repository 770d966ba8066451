Duty adjust runs out of range on mismatch samples
=================================================

On the ten fixed-seed mismatch samples at tt the corrector bench gave duty errors up to 3.3 % (sample 3) and 2.0 % (sample 2), both in the 0.5 GHz case with a 40 % input.
In both samples vctl had gone to the integrator's upper rail (1.72 and 1.68 V), so the loop was open and the integrator offset played no part.

Holding vctl from a source showed the cause.
Without mismatch the clk_p duty cycle from a 40 % input at 0.5 GHz reached 50 % at vctl = 1.2 V and flattened out at 56.5 % above 1.4 V, because the pfet V-to-I device is off there and the feet run on their 2 uA floor alone.
The upward reserve was only 6.5 %.
In sample 3 the whole curve sat about 8 % lower and never passed 46.8 %.
The DC bias showed the pull-down reference (xmdn, 0.5/0.15 um) about 45 mV above its nominal gate voltage at the same current.
This one device is shared by all three feet, so its offset shifted every stage the same way (each starved stage added 1.3 % without mismatch and about 0.2 % in sample 3).

The pull-down reference is now 1/0.3 um.
Four times the area halves its threshold spread, and the longer channel also moves the transfer curve so that the 50 % input balance sits near 0.9 V with at least 20 % of reserve above it.
The change was checked on the sample 3 deck first (0.35 %, vctl 1.13 V) and then on all ten samples at tt.

The figures below are from the dcc bench on the schematic, at the three corners and on the ten mismatch samples at tt.

.. list-table:: Corrector bench after the change
   :header-rows: 1

   * - Run
     - duty_error_pct
     - settle_ns
     - power_mw
   * - tt, ten mismatch samples
     - 0.19 to 0.835
     - 499 to 792
     - 1.537 to 1.542
   * - tt
     - 0.474
     - 597
     - 1.538
   * - ss
     - 1.021
     - 868
     - 1.406
   * - ff
     - 0.813
     - 506
     - 1.702
