The osc bench ran into its time-out
===================================

The first whole run of ``.ci/run`` with the two-run loop bench (clean clone, 2026-12-22) ended in SIGNOFF FAIL, because the osc bench had not finished at ss and ff after its 20 minutes, and finished at tt with 1 s to spare. At tt the 81-point ring sweep took 9.2 minutes and the divider check 10.5. Eight benches shared the eight cores, with a ninth simulation (a shortened run of the full settling form) beside them, and every simulation ran about 1.6 to 2 times slower than alone: the loop bench's short transistor run took 9.6 to 13.5 minutes of CPU against 6.2 to 7.5 in a run of three.

The divider check is now a bench of its own (``divider``), which measures the ring's frequency with ctrl at vdd in band 0 at the corner and checks every N from 16 to 32 at 1.1 times that. Row ``divider_overspeed`` reads it from there. The osc bench keeps the ring sweep, the gain and the duty cycle.
