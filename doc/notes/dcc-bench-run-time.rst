Corrector bench spends its time away from the balance point
===========================================================

In the sign-off run of the first loop the corrector bench took about 3.4 CPU-minutes a run, and 44 of the run's 116 CPU-minutes over its three corners and ten mismatch samples.
Each of its four cases started from the operating point, where vctl sits at the supply rail, and ran for 2.2 us at 50 time steps a cycle.
The loop was within 0.5 % of its final duty cycle after 0.33 to 0.87 us at the three corners, so more than half of every run was spent on a loop that had long settled.
A mismatch sample also saved the supply current and measured power and edges, which no sample row judges.

Coarser time steps were tried first, on the 1 GHz, 40 % case at tt for 1.4 us.
At 25 steps a cycle clk_p read 50.171 % against 50.296 % at 50 steps, and at 10 steps a cycle the cycles scattered by 0.76 % rms, so the bench keeps 50 steps a cycle.
KLU took no less CPU than the default sparse solver on this circuit.

The bench now runs one transient for each frequency, and steps the input duty cycle once inside it.
The first segment starts from the operating point and holds the start-up, and the second starts from the first one's balance point, so only one case in each run slews vctl from the rail.
The 40 % case at 0.5 GHz is the slowest to settle (its duty cycle at ss is still 0.09 % off at 1.2 us, with a time constant of about 200 ns), so it takes the first segment of its run, where vctl has least far to go.

.. list-table:: Segments of the corrector bench
   :header-rows: 1

   * - Run
     - First segment
     - Second segment
   * - 1 GHz
     - 40 % for 1.0 us
     - 60 % for 0.7 us
   * - 0.5 GHz
     - 40 % for 1.5 us
     - 60 % for 0.9 us

Every segment is judged over its last 200 ns, as before.
It counts as settled when every cycle after its settling time stays within 0.5 % of the window mean and the means of the window's two halves differ by at most 0.1 %.
A segment that is not settled is judged by its worst cycle in the window, and an output that stops toggling by its level, so that a broken loop still gives a figure.
A mismatch sample (SIGNOFF_SEED set) saves no supply current and prints only duty_error_pct.

A first version judged the 1 GHz segments over their last 100 cycles (100 ns).
Mismatch sample 2 then read 0.526 % against 0.558 %, because its 1 GHz outputs wander by about 0.1 % over a few hundred nanoseconds while vctl stays within 0.2 mV.
The window went back to 200 ns at both frequencies, and the 1 GHz run's second segment to 0.7 us.

The figures below are from the dcc bench on the schematic, run by ``signoff sim`` on one core over the three corners and the ten mismatch samples at tt (2026-12-22), once before the change and once after.
Both ran on a shared, loaded machine, so their CPU times are higher than on idle cores.
Points are the time points that ngspice wrote, which do not depend on the load.

.. list-table:: Corrector bench before and after
   :header-rows: 1

   * - Run
     - duty_error_pct before
     - duty_error_pct after
     - Points before
     - Points after
   * - tt
     - 0.474
     - 0.474
     - 438847
     - 193678
   * - ss
     - 1.021
     - 1.027
     - 422867
     - 187141
   * - ff
     - 0.813
     - 0.813
     - 437781
     - 194413
   * - tt, ten samples
     - 0.190 to 0.835
     - 0.190 to 0.835
     - 425162 to 434748
     - 189300 to 192483

The whole run took 75.2 CPU-minutes before and 35.9 after, about 5.8 and 2.8 CPU-minutes a run on the loaded machine.
Sample by sample the figures agree within 0.02 % (sample 2, 0.539 % against 0.558 %), and ss moved by 0.006 %.
In the earlier runs the means of successive 200 ns windows from 1.2 to 2.2 us spread by up to 0.043 %, so both differences are inside the settled noise.
Every segment of the new run was settled, with window drifts from -0.035 to +0.041 %.
