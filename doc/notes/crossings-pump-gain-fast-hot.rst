The pump's gain error when fast and hot
=======================================

The pump bench at the fast and hot crossing (ff, 1.71 V, 125 C, passives typical) gives a detector gain error of 10.01 % on the netlists of 747f1a0, against the specification's 10 %. The worst point is code 1 at a lag of 5 degrees, which the bench reads as 14.0 degrees. The same crossing gave 4.637 % on the netlists of ca34848, and every other crossing and every sign-off corner of 747f1a0 passes (2.115 % at ff).

The unit current was halved to 0.925 uA between the two runs, so that half a pump code moves the bandwidth by under 3 % (note on the pump code's resolution). A charge per cycle that does not scale with the code is read as twice as many degrees at code 1 as before. The calibration picks codes 18 to 26 at the sign-off corners, where such a charge is a few tenths of a degree, but the specification's row holds at every code that the bench runs.

Cause
-----

Most of the error at code 1 is not charge that the pump delivers. It comes from the trapezoidal integration of the bench's phase runs. Each edge of upb and dn couples into ctrl through the overlap capacitance of the steering switches xsu1 and xsd1. The gate drivers and the ideal source on ctrl form a loop whose time constant is far below the 50 ps largest step, and the trapezoidal rule leaves the current of that source ringing from step to step. Just after the start kick at zero phase, the ringing is about 9 uA peak at i(vctrl), of which 13 uA flow in xsu1 and 3.8 uA in xsd1, against a true current of a few tens of nA. The integral of the ringing does not cancel where the step size changes, so a few tenths of a femtocoulomb are added or taken at each breakpoint. The sum depends on the run's step history. The same code-1 deck run alone gives -0.58 fC at a lag of 5 degrees, and -1.18 fC when it follows the held-current runs, as in the bench.

The code-1 runs converge when the largest step is 10 ps, or with Gear integration at 50 ps. Both give the same charges to within 0.01 fC. The pump then delivers a lead offset of about 0.4 to 0.55 fC a cycle, and the worst point at code 1 is 7.6 % at a lead of 30 degrees. The offset is of the size expected from the dummy buffer, which sits 4.3 mV above ctrl at this crossing. The drain capacitance on pu and pd is charged to the buffer's level while a bank is steered into dummy, and it shares that charge with ctrl when the bank is switched over. The capacitance of pu and pd was not measured on its own.

.. list-table:: Charge at code 1 (fC), fast and hot crossing, ctrl at 0.85 V
   :header-rows: 1

   * - phase (degrees)
     - ideal
     - bench (trapezoidal, 50 ps)
     - trapezoidal, 10 ps
     - Gear, 50 ps
   * - -30
     - -2.52
     - -1.83
     - -2.11
     - -2.12
   * - -5
     - -0.42
     - -1.18
     - -0.10
     - -0.09
   * - 5
     - 0.42
     - 0.65
     - 0.84
     - 0.84
   * - 30
     - 2.52
     - 2.95
     - 3.10
     - 3.10
   * - 90
     - 7.57
     - 7.96
     - 8.12
     - 8.13

Attempts
--------

Code-1 part of the crossing bench's deck (held currents, then the twelve phase runs at code 1), run from ``build/run/pump2/diag`` on scratch copies of the pump.

.. list-table::
   :header-rows: 1

   * - change
     - charge at -5 and +5 degrees (fC)
     - worst code-1 error (bench integration)
   * - none (deck of the crossing run)
     - -1.18 and 0.65
     - 10.01 % at -5 degrees
   * - half-width devices on ctrl (p 1 um on up, n 0.5 um on dnb) to cancel the switch edges
     - -0.24 and 0.90
     - 20 % at -90 degrees

The cancelling devices have both ends on ctrl and return to the same state each cycle, so they cannot move any charge into ctrl. The change of about 1 fC they caused at every phase is the integration's error, which grew with the edge capacitance on ctrl. The pump was left as committed.

The whole crossing deck, with the largest step of every phase run at 10 ps and the same pump, gives 7.57 % at code 1 (lead of 30 degrees), 1.26 % at code 16 and 1.00 % at code 31. It took 255 CPU-seconds, against 104 for the deck at 50 ps.

Runs
----

The crossing run used ``umbrack.crossings`` with ``--bench pump --crossing ff_hot`` and ``RUN_ROOT`` set to ``build/crossings-docs2`` (1.74 CPU-minutes). It also gave a near-lock gain of 1.031, a mismatch of 0.6633 % and amplifier and buffer margins of 77.76 and 67.68 degrees. Its deck was run by ngspice from ``build/run/pump2/diag`` with the step or method changed in the copy. The bench at tt, ss and ff and the other three crossings were not rerun, because the pump is unchanged.

Fix
---

The pump bench's phase runs now hold their largest step to 10 ps. The pump is unchanged. On the bench so changed the ff_hot crossing reads 7.575 % (``build/crossings-final/ff_hot/pump``, 4.4 CPU-minutes), and the bench at tt reads 2.074 % where the 50 ps step gave 6.343 % (``build/run/final/pump-tt``, 2026-12-23). The other crossings and the sign-off corners take the step with the next sign-off run.
