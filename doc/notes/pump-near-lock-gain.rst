Pump charge slope near lock
===========================

The gain calibration sets the pump code from the held current, so the charge that the detector and pump deliver per second of phase error near lock must equal that current. With the first detector it did not. At tt and code 15, with the transistor loop filter as load and fb 20 ps early and late, the charge per cycle was -0.376 and +1.391 fC at a 5 ps largest step, a slope of 1.58 times the 27.9 uA held current, and 1.38 times at +-100 ps. The loop's unity-gain frequency rose by the same factor. The pump bench did not show it, because its 50 ps step and its +-5 degree points (+-444 ps) average the excess away.

The figure near_lock_gain of the pump bench now reads it. It is the charge step between fb 20 ps late and 20 ps early at code 16, with ctrl held at 0.85 V and a 5 ps largest step, divided by 40 ps and by the mean of the held up and down currents.

Cause
-----

Two effects multiply. Most of the excess came from the detector. A probe deck of the detector alone, with 15 fF on each output, gave these edge times at tt (the switch gates cross half supply):

.. list-table::
   :header-rows: 1

   * - fb shift
     - up switch on for
     - down switch on for
     - difference
   * - -20 ps
     - 235.5 ps
     - 264.8 ps
     - -29.3 ps
   * - +20 ps
     - 266.7 ps
     - 236.8 ps
     - +29.9 ps
   * - -100 ps
     - 216.7 ps
     - 343.2 ps
     - -126.5 ps
   * - +100 ps
     - 349.8 ps
     - 219.4 ps
     - +130.4 ps

The width difference grew 1.48 times as fast as the phase near lock and 1.28 times at +-100 ps. The starts of the pulses tracked the phase, but the ends did not. The NAND3 gate that sets ub (and db) pulled its output down slowly, because its series n devices were weak and ra rose slowly. The reset, which fires about 100 ps after the late edge, therefore found the late side's ub still at 0.2 to 0.3 V and its stack nodes partly charged, so the late side let go about 25 ps sooner than the early side, whose output had settled. The sooner release of the late side lengthens the difference of the pulses, and it fades over about 100 ps of phase, so the error was largest near lock.

The rest came from the pump. With up steered into the dummy, the up bank's source node (pu) sits at 1.054 V. While the two up switches change over, both are briefly off and pu rises by about 20 mV. The node carries the drains of all 31 up units and relaxes through the switch with a time constant of about 0.5 ns, longer than the pulse, so the up current into ctrl stays at about 33 uA instead of 27.9 uA to the end of the pulse. Each extra picosecond of pulse width therefore brought about 1.15 times the held current on the up side and 1.1 times on the down side.

First rebuild
-------------

A first rebuild of the detector removed both causes. It was then replaced by the detector described in the note on the detector and pump linear near lock, which is in ``spice/pfd.spice`` and has the same three parts with other sizes.

- The reset is taken from ub and db (an inverter on each and a NAND2 that drives rstd) instead of a NAND4 on the latch nodes. It fires only once the late side's ub or db has fallen, so both sides let go from a settled state. The NAND3 series n devices are 3.36 um (eight times the inverter) so that the output falls well before the reset, and the pull-up on the reset input is 2.52 um to keep the release fast under that load.
- Each steering pair is driven make-before-break. An isolation inverter takes the output stages' load off ub (and db). Behind it, a NAND (up side) or NOR (down side) of the signal and its copy delayed by two inverter stages lets the switch into ctrl turn on at once and off late, and the switch into the dummy turn on late and off at once. Both switches of a pair conduct for 20 to 100 ps at each changeover, so pu and pd never float.
- The reset path is two stages shorter than before, which is also what shortens the time after a late edge in which an edge is lost (note on the detector reset pulse).

In the probe deck (detector and pump at code 16, ctrl held at 0.85 V) the width difference of the switch pulses grew 1.02 to 1.03 times as fast as the phase at every corner.

Attempts
--------

Every attempt was run in the probe deck above (fb +-20 ps, 5 ps largest step) and, where named, in the pump bench (``python3 -m umbrack.bench pump``, schematic). The time in which an edge is lost was swept at ss in 12.5 ps steps, with the pump at code 16 as load. In that deck the detector before this change lost an edge up to 0.800 ns and caught it at 0.8125 ns.

.. list-table::
   :header-rows: 1

   * - change
     - near_lock_gain
     - other figures
     - kept
   * - NAND3 series n 2.52 um, pull-ups 1.26 um, NAND4 reset
     - 1.18 tt, 1.21 ss, 1.21 ff (bench)
     - overlap pulse 410 ps at ss, so the blind time returns
     - no
   * - NAND3 series n 1.89 um, pull-ups 1.26 um
     - 1.26 tt (probe with the loop filter)
     -
     - no
   * - steering switches of twice the width
     - unchanged (32.3 against 32.0 uA at tt)
     - pu capacitance grows as much as the gain
     - no
   * - make-before-break drives, NAND4 reset, NAND3 series n 1.26 to 2.52 um and reset pull-up 0.84 to 2.52 um
     - 1.06 to 1.89 tt (probe)
     - the best gain (1.06, 2.52 um n, 0.84 um pull-up) lost an edge up to 0.85 ns at ss; at 2.52 um pull-up, 1.08 to 1.12 and 0.725 ns
     - no
   * - reset from ub and db, minimum reset inverters, reset NAND2 of 1 and 2 um
     - 1.031 tt, 1.021 ss, 1.029 ff (bench)
     - gain error 6.17, 4.29, 4.58 %; small_phase_gain 0.81, 0.97, 0.89; edge lost up to 0.7375 ns at ss
     - no
   * - as above, reset inverters with 1 um n, reset NAND2 of 1.5 and 3 um, NAND3 reset pull-up 3.36 um
     - 1.045 tt, 1.041 ss, 1.092 ff (bench)
     - gain error 5.20, 7.76, 3.36 %; small_phase_gain 0.70 at ff; edge lost up to 0.6625 ns at ss
     - no, ff gain 1 % from the limit
   * - as above, NAND3 reset pull-up 2.94 um
     - 1.049 tt, 1.039 ss, 1.061 ff (bench)
     - small_phase_gain 0.40 at ff, code 1; edge lost up to 0.675 ns at ss
     - no, dead zone at ff
   * - as above, NAND3 reset pull-up 2.52 um
     - 1.040 tt, 1.035 ss, 1.063 ff (bench)
     - see Results; edge lost up to 0.700 ns at ss, caught at 0.7125 ns
     - yes

A faster release edge (a wider pull-up on the NAND3 reset input) shortens the blind time but also the overlap pulse, and at ff with code 1 the small-phase gain then falls. That is why this rebuild stopped at 2.52 um.

Results of the first rebuild
----------------------------

The pump bench (schematic, one run at each corner) read:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - near_lock_gain
     - 1.040
     - 1.035
     - 1.063
   * - gain_error_pct
     - 3.63
     - 4.27
     - 4.25
   * - small_phase_gain
     - 0.84
     - 0.96
     - 0.96
   * - mismatch_pct
     - 0.46
     - 0.41
     - 0.41
   * - reset_pulse_ps
     - 262
     - 348
     - 210
   * - lock_charge_fc
     - 1.48
     - 1.14
     - 0.51

The largest gain error was at code 1 at every corner, where a fixed charge of about 0.5 fC a cycle from the switch edges weighs most. The mean of the two 5 ps runs at +-20 ps (0.53 fC at tt, 0.67 fC at ss and 0.32 fC at ff) is the charge at lock, so read the static phase error from those runs rather than from lock_charge_fc, which uses a 50 ps step.

Note that small_phase_gain at code 1 is sensitive. The 5 degree step there is a charge of 0.8 fC, close to the charge from the switch edges, and the same sizes gave 0.75 and 0.96 at ff when only the junction areas of the reset inverter were rounded. Read its margin to 0.5 as thinner than the figure shows.

The kept detector has NAND3 series n of 2.52 um, a reset NAND2 with series n of 1.0 um and stronger output inverters. It brings the slope to 1.03 at every corner with a more robust small-phase gain (0.98 to 1.00), at the cost of a larger gain error at ss (7.17 %), and its figures are in the note on the detector and pump linear near lock.
