Pump code resolution
====================

The gain calibration sets the pump code to the nearest of G / dc, and the pump current is the code times the unit. With a 1.85 uA unit and G = 740 the model bench in the sign-off run of ca34848 set codes 10 to 12, 10 to 13 and 9 to 11 at tt, ss and ff. Half a code was then up to 5.6 % of the pump current, and of the loop bandwidth with it, against the 3 % that the bandwidth budget gives the code. The unit is now 0.925 uA and G is 1480, so the codes are 18 to 26 and half a code is at most 2.8 %.

Design
------

The unit devices keep their size (7 by 5.6 um up, 3 by 8 um down), because their area sets the match. The reference into the six diode-connected down units is halved instead: xmnb is 15 um wide and gives 5.55 uA. The units now run at gm/ID 11.6 (up) and 12.7 (down), against 9.0 and 9.4 before, so they need less headroom above ctrl.

Everything else that vgn biases was widened to keep its current. The amplifier tails (xa1nt, xa2nt) are 4 um wide for 2.5 uA, and the buffer floor (xa2b) is 32.4 um wide for 20 uA. The buffer's sinks are copies of the down bank and follow it at 1.25 times its current without change.

The replica now has eight up and eight down units, so it keeps 7.4 uA. In the first attempt four units carried 3.7 uA, and the amplifier's margin fell from 70.5 to 51.7 degrees at tt, because the pole at vgp follows the replica's gm. With eight units 1/gm is 11.5 kOhm, still well under the 33 kOhm nulling resistor.

The steering switches are half as wide (2 um p, 1 um n), so they drop the same voltage at half the current. This was needed for the detector gain row. The charge that the switches inject at each edge does not scale with the pump current, so with the former switches the error at code 1 doubled in proportion to the smaller charge (see the attempts below).

Results
-------

Pump bench on the schematic pump and detector, local runs outside signoff. The pump bench divides the match by a 1.85 uA unit (UNIT in umbrack/benches/pump.py) and printed half the mismatch figures below. UNIT, PUMP_UNIT in the loop bench and PUMP_UNIT_NA in the ladder bench must follow the unit.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - gain_error_pct
     - 6.34 (was 4.83)
     - 5.91 (was 7.17)
     - 2.12 (was 4.78)
   * - mismatch_pct, 0.925 uA unit
     - 0.52 (was 0.46)
     - 0.47 (was 0.41)
     - 0.50 (was 0.41)
   * - near_lock_gain
     - 1.028 (was 1.030)
     - 1.007 (was 1.027)
     - 1.033 (was 1.028)
   * - amp_phase_margin_deg
     - 80.0 (was 70.5)
     - 86.1 (was 76.7)
     - 74.7 (was 65.5)
   * - amp_peaking_db
     - 1.82
     - 2.62
     - 0.98
   * - buffer_phase_margin_deg
     - 70.6 (was 72.1)
     - 69.3 (was 70.8)
     - 71.6 (was 72.8)
   * - power_uw
     - 180.4 (was 249.8)
     - 173.3
     - 188.5

The amplifier peaks at code 1 with ctrl at 0.85 V, where the larger replica gm moves the crossover up toward the pole that the resistor forms at rep. Its margin there is above 100 degrees, and code 1 is no longer reached by calibration.

Ten mismatch samples at tt, with the kit's mismatch switched on and ngspice seeds 1 to 10 in a model header of the bench's own form, gave 1.48 % on average and 2.18 % at worst against the specification's 5 %. The same seeds give 1.39 % and 2.04 % for the former pump, which are the sign-off run's figures.

Model bench on the extracted ring, local runs outside signoff:

.. list-table::
   :header-rows: 1

   * - corner
     - codes
     - bandwidth (MHz)
     - least phase margin (degrees)
     - longest lock (us)
   * - tt
     - 20 to 23
     - 1.343 to 1.490
     - 59.54
     - 21.90
   * - ss
     - 19 to 26
     - 1.366 to 1.523
     - 57.01
     - 22.03
   * - ff
     - 18 to 21
     - 1.364 to 1.452
     - 59.43
     - 21.78

The sign-off run of ca34848 gave 1.359 to 1.498, 1.349 to 1.551 and 1.350 to 1.454 MHz, 59.67, 56.82 and 59.46 degrees, and 21.90, 22.03 and 21.90 us.

The planted fault pump_unit_mirror draws twelve diode units on the 5.55 uA reference, which halves the pump current. The model bench at tt with it applied gave 0.711 to 0.785 MHz, below the specification's 1.0 MHz, with codes 20 to 23. The ladder's hold leakage was 0.0067 nA at tt, far below a hundredth of the new unit. The loop, jitter, logic, flow, crossing and ctrl_cap benches were not run.

Attempts
--------

Pump bench at tt, local runs on scratch copies of the tree.

.. list-table::
   :header-rows: 1

   * - change
     - gain_error_pct
     - amp_phase_margin_deg
   * - reference halved, tails and floor widened, four replica units, former switches
     - 10.28 (code 1, 30 degrees)
     - 51.7
   * - and eight replica units, switches half as wide (kept)
     - 6.60, then 6.34 with the replica's wire loads
     - 80.1
