Bias stuck at a low current when cold
=====================================

At the slow and cold crossing (ss, 1.71 V, -40 C) the constant-gm reference does not start when en rises. The bias bench (``python3 -m umbrack.crossings --block bias --crossing ss_cold``) ends with 0.36 uA on the pump output and 1.44 uA on the ring output, against 10.6 and 42.3 uA at the ss corner. The bench's own check passes, because it times the start-up to 90 % of whatever current the run ends with. The copy of the reference that starts from an enabled operating point in the same bench gives 8.4 uA, so the core has a second stable state and the transient finds it.

In that state the start-up node ns stays at 1.69 V, so xsk stays on and holds gp at gn (both 0.61 V). The core then carries the current at which a pfet diode and an nfet diode in series share the supply. With both thresholds high at -40 C, that current is a fraction of a microamp, and gn at 0.61 V is too low for xsn to pull ns down against the start-up pull-up. The start-up never lets go. In the running state gn is 0.76 V and gp 0.48 V.

Short transients of the reference alone, with its consumer diodes, show the same state outside the crossings (current 18 us after en):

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

The start-up must release only once the core carries its running current at every process with the supply at 1.71 V and the temperature at -40 C, for example with a release device that senses a copy of the core current rather than the gate voltage gn, or a start-up device that cannot hold gp at gn. The sign-off corners do not show the fault, because ss is hot and ff is at 1.89 V. Until the reference is mended the case stands in ``signoff/pending``, and the crossing table in ``doc/crossings.rst`` holds the run.
