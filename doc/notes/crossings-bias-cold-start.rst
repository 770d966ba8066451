Bias stuck at a low current when cold
=====================================

At the slow and cold crossing (ss, 1.71 V, -40 C) the constant-gm reference did not start when en rose. The bias bench (``python3 -m umbrack.crossings --block bias --crossing ss_cold``) ended with 0.36 uA on the pump output and 1.44 uA on the ring output. The copy of the reference that starts from an enabled operating point in the same bench gave 8.4 uA, so the core had a second stable state and the transient found it. The bench's own check passed, because it times the start-up to 90 % of whatever current the run ends with.

Cause
-----

The start-up device xsk ran from gp to gn. In the stuck state the start-up node ns stayed at 1.69 V, so xsk stayed on and held gp at gn (both 0.61 V). The core then carried the current at which a pfet diode and an nfet diode in series share the supply. With both thresholds high at -40 C that current is a fraction of a microamp, and gn at 0.61 V is too low for xsn to pull ns down against the start-up pull-up xsp. The start-up never let go. In the running state gn is 0.76 V and gp 0.48 V.

Short transients of the reference alone, with its consumer diodes, showed the same state outside the crossings (current 18 us after en):

.. list-table::
   :header-rows: 1

   * - Process, supply, temperature
     - Pump output
   * - ss, 1.71 V, -40 C
     - 0.37 uA
   * - ss, 1.71 V, 0 C
     - 1.36 uA
   * - ss, 1.89 V, -40 C
     - 3.66 uA
   * - tt, 1.8 V, -40 C
     - 1.74 uA
   * - tt, 1.71 V, -40 C
     - 0.54 uA
   * - ff, 1.71 V, -40 C
     - 0.79 uA
   * - tt, 1.71 V, 27 C
     - 9.81 uA
   * - ff, 1.89 V, -40 C
     - 8.18 uA

The sign-off corners did not show the fault, because ss is hot and ff is at 1.89 V.

Fix
---

xsk now sinks gp to ground instead of to gn (w 0.42, l 1). It pulls current through the pfet mirror into the nfet diode, which raises gn until xsn pulls ns down and turns xsk off. It can no longer tie the two diodes in series, so the low state is gone. Length 1 rather than 0.5 keeps the first kick small.

With its source at ground, xsk turns off only once ns falls below its own threshold rather than below gn plus a threshold, so xsn had to grow from w 1 to w 2. At ff, 1.89 V, -40 C with the resistor high the old xsn left ns at 1.25 V in the running state. The old xsk then stayed on but did no harm, because gp and gn sit within 10 mV of each other there. With the new xsk and the old xsn, ns stayed at 0.67 V and xsk leaked enough to raise the pump output from 6.95 to 7.83 uA. With xsn at w 2, ns sits at 15 to 40 mV in the running state at every case below, and the pull-up's current (about 1.4 uA at tt) is the same as before.

Transients of the reference alone with its consumer diodes, against a copy enabled from the start. The pump output is read 4 us after en, and the start-up is timed to 90 % of the enabled copy's current:

.. list-table::
   :header-rows: 1

   * - Process, supply, temperature, passives
     - From en
     - Enabled copy
     - Start-up
   * - ss, 1.71 V, -40 C
     - 8.37 uA
     - 8.37 uA
     - 22 ns
   * - tt, 1.71 V, -40 C
     - 8.05 uA
     - 8.05 uA
     - 19 ns
   * - ff, 1.71 V, -40 C
     - 7.73 uA
     - 7.73 uA
     - 16 ns
   * - tt, 1.8 V, -40 C
     - 8.30 uA
     - 8.29 uA
     - 16 ns
   * - tt, 1.8 V, 27 C
     - 10.07 uA
     - 10.07 uA
     - 18 ns
   * - ss, 1.71 V, 125 C, high
     - 10.60 uA
     - 10.60 uA
     - 25 ns
   * - ff, 1.89 V, -40 C, low
     - 10.04 uA
     - 10.04 uA
     - 12 ns
   * - ff, 1.89 V, -40 C, high
     - 6.95 uA
     - 6.95 uA
     - 12 ns
   * - ff, 1.71 V, 125 C
     - 11.43 uA
     - 11.43 uA
     - 19 ns

The bias bench at ss_cold now gives 8.37 uA on the pump output and 33.4 uA on the ring output, with a 22 ns start-up. At tt, ss and ff it gives 10.07, 10.60 and 10.04 uA, against 10.07, 10.60 and 10.04 uA before the change, with start-ups of 18, 25 and 12 ns. The output currents are those of the enabled copy, so ``signoff/pending`` no longer needs to hold this case.
