Divider bench run time
======================

The divider bench took 356 CPU-seconds at tt on 2026-12-22, and about 25 CPU-minutes over the three corners of that day's sign-off runs.
It ran each N in its own transient from the operating point, so it paid 17 operating points (each found only by dynamic gmin stepping) and 17 times the 48 start-up cycles.
Its clock was a pulse source at 50 steps a cycle, and the four breakpoints of every cycle raised the time points to about 62 a cycle.

The bench now runs every N in one transient.
The ratio bits are PWL sources that change at the start of each N's slot.
The first N starts from the operating point with the 48 start-up cycles as before.
The counter loads P at its terminal count and reads s near the end of a period, so the period that runs across a change can mix the two ratios.
Each later slot therefore waits 8 clock cycles, then up to one period of the larger ratio plus one cycle, and then holds 3 whole periods.
Only periods that start after the 8 cycles and end before the next change are counted, and the last 3 of them must equal N, as before.
The run is 1844 clock cycles long, against 2108 cycles in 17 runs.
In the bench runs of 2026-12-22 on the schematic it took 105, 87 and 115 CPU-seconds at tt, ss and ff (5.1 CPU-minutes in all), and every N divided exactly at 2.09, 1.61 and 2.81 GHz.

The time step is 15 steps a cycle.
The overspeed failures of the divider were used to check it, because they are the behaviour closest to the limit that the row judges.
Every count in the table below was the same at 50 steps a cycle and at 15 (at ss also at 12).

.. list-table:: Counts past the divider's limit at 50 and 15 steps a cycle
   :header-rows: 1

   * - Corner
     - Clock (GHz)
     - N = 17
     - N = 31
   * - ss
     - 2.3 and 2.45
     - 17
     - 31
   * - ss
     - 2.5
     - 18
     - 32
   * - ss
     - 2.55
     - 14
     - 28
   * - ss
     - 2.6
     - 21
     - 21
   * - ff
     - 4.2
     -
     - 31
   * - ff
     - 4.35
     -
     - 28

The clock at the driver's gate is now a behavioural source, a tanh of a sine that crosses vdd/2 with the slope of the former 0.2-period ramp and swings to within 0.08 V of the rails.
It sets no breakpoints, which halved the time points (3584 against 7388 for N = 17 and 31 at ss).
The driver inverter still shapes the edge that the prescaler sees.
With this source the ss counts at 2.45 and 2.5 GHz and the ff counts at 4.2 and 4.35 GHz were the same as in the table.
Fewer steps do not pay: at tt, 12, 15 and 25 steps a cycle took 27.6, 26.4 and 34.6 CPU-seconds for the same three ratios, because a coarser step needs more Newton iterations on the TSPC edges.
