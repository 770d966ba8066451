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

Attempts
--------

NAND3 gates with series n devices of 2.52 um (six times the inverter) and pull-ups of 1.26 um let ub and db reach ground before the reset, so the release no longer depended on the time since the set. In the probe deck at tt the width difference then grew 1.11 times as fast as the phase at +-20 ps and 1.06 times at +-100 ps, and 1.11 times at +-20 ps at ss (was 1.72). This version was not kept, because the wider devices load ub and db and the overlap pulse grew to 328 ps at tt and 410 ps at ss (268 and 310 ps in the detector as it stands), which brings back the blind time at ss that the detector's fast reset release removed (note on the detector reset pulse). The detector therefore keeps its NAND3 sizes, and the near-lock excess stands in ``signoff/pending`` (``pump-near-lock-gain``).

Other attempts:

- Moving rstd to the top of the NAND3 stack, next to the output, made the width slope worse (1.65 at +-20 ps at tt).
- Series n of 1.89 um with 1.26 um pull-ups kept the pulse near its former length but left a width slope of 1.18 at +-20 ps (1.22 at ss), and 1.26 times the held current with the filter as load.
- Steering switches of twice the width (with the replica switches), on top of the wider NAND3 gates, left the charge slope unchanged (32.3 against 32.0 uA at tt, code 15, filter as load), because the wider switch adds as much capacitance at pu as it adds gain.

Results
-------

The probe deck (detector, pump and loop filter at tt and code 15, +-20 ps) gave 1.58 times the 27.9 uA that the dummy path carries between pulses with the detector as it stands, and 1.15 times with the wider NAND3 gates. The pump bench (signoff sim, schematic, with the wider NAND3 gates) read:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - near_lock_gain
     - 1.18
     - 1.21
     - 1.21
   * - gain_error_pct (detector as it stands)
     - 4.28 (1.45)
     - 6.33 (3.89)
     - 3.44 (2.39)
   * - small_phase_gain
     - 1.00
     - 1.02
     - 1.05
   * - reset_pulse_ps (detector as it stands)
     - 329 (268)
     - 410 (310)
     - 263 (229)

Note that lock_charge_fc comes from a run with a 50 ps step and reads -1.18 fC at tt, while the mean of the two 5 ps runs at +-20 ps is +0.74 fC (1.36 fC at ss and 0.50 fC at ff), so read the static phase error from the fine runs.

With the wider gates the larger gain error was at code 1 and 90 degrees at every corner, where the longer overlap pulse weighs most, and an excess of about 20 % remained from the pump's source-node recovery described above. With the detector as it stands the probe deck read 1.58, as above. The behavioural model takes the held currents, because its agreement with the transistor probe was best that way (note on the model's pump charge gain), so its bandwidth rows do not carry this excess. Setting the calibration constant G from the measured near_lock_gain needs the model to carry the same gain.
