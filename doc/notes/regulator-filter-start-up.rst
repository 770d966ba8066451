Regulator reference filter at start-up
======================================

bias_bypass first shorted the reference filter's resistor during start-up. The first switch was a PMOS of W 0.42 um, L 1 um with its well on vbg. Its VSG equals vbg, which the bandgap brings up slowly, so it hardly conducted, and in the start-up transient vref was still at 0.05 V after 3 us. vreg never rose, and the bench failed with the output still moving at the end of the record.

Fix
---

The PMOS became W 4 um, L 0.15 um, with its well still on vbg so that no supply ripple leaks into vref, and an NMOS of W 2 um with its gate on bias_bypass carried the charge while vbg was low. With a 1.2 V source stepping with en, vreg then settled within 1 % in 182 ns at tt (settle_alone_ns). Both switches now connect the start-up buffer below to the filter, the PMOS at W 10 um.

Settling with the bandgap
-------------------------

With the bandgap cell in front (the reference cell of 2026-12-23), settle_ns was set by the bandgap, not by the regulator. The switches shorted vbg onto the 22 pF filter, so vbg charged it through the bandgap's own output resistance of about 66 kOhm and reached 1 % in 5.2 to 7.4 us, against the 1.02 us of power-up (note on the bandgap output and the regulator's filter).

The filter is now charged by a start-up buffer inside the regulator. While bias_bypass is high, an NMOS-input follower (W 40 L 1 pair, low-threshold W 100 L 2 mirror, 100 uA tail from nb) drives the filter node through the old switches, and vbg sees only the follower's gate. When bias_bypass falls, the switches open first, and one inverter later (bbd) the tail turns off and xfh holds the follower's output at vbg, so that the open switches have no voltage across them. The follower's offset then sits on vref and decays through the filter's 2.3 MOhm.

Two versions came before the design, each a regulator bench run at tt.

.. list-table::
   :header-rows: 1

   * - version
     - run
     - settle_ns
     - filter_offset_mv
     - release_step_mv
   * - pair W 20 L 1, mirror W 20 L 1, 200 uA tail
     - build/run/reg/buf1-tt
     - 308
     - -4.94
     - 
   * - pair W 40 L 1, mirror W 100 L 2, 100 uA tail, feedback from vref
     - build/run/reg/seq1-tt
     - 372
     - -0.66
     - 2.80
   * - the same with feedback from the follower's own output (design)
     - build/run/reg/final-tt
     - 420
     - -0.66
     - 0.91

In the first version the mirror's diode sat 0.28 V below the output at tt and 0.35 V at ss, and the mirror's output conductance gave -4.9 mV at tt and -9.5 mV at ss (operating points in build/run/reg/scratch). A wider, longer mirror at half the current moved the diode to within 0.1 V of the output. The second version took its feedback from vref, behind the switches. Once they opened, the follower ran open loop, its output rose by 0.28 V before the tail turned off, and vref stepped by 2 mV as bias_bypass fell (release_step_mv). With the feedback taken at the follower's own output the loop stays closed until the tail turns off, and the step is 0.91 mV. The follower's turn-off still lifts vbg by about 0.27 V for some 50 ns (probe transient in build/run/reg/seq2-tt), which the 2.3 MOhm resistor keeps from vref, so settle_vbg_ns is taken before the release.

Regulator bench, schematic, runs in build/run/reg/final-<corner>:

========================  ======  ======  ======
figure                    tt      ss      ff
========================  ======  ======  ======
settle_ns                 420     516     377
settle_alone_ns           374     422     334
settle_vbg_ns             388     461     275
filter_offset_mv          -0.66   -0.99   -0.00
release_step_mv           0.91    0.93    0.91
========================  ======  ======  ======

settle_alone_ns rose from 182 ns to 374 ns at tt, because the follower slews 22 pF at 100 uA rather than through a direct short. The offsets are systematic only, because the bench runs no mismatch samples.
