Pump bench time step
====================

The first version of the pump bench took 10 minutes at tt because the time step of each transient was 5 ps, and ngspice also takes the step as the largest step when none is given. Raising the step to 200 ps made it 1 minute but moved the charge per cycle at code 1 by up to 9 % of a quarter cycle's charge, because the 330 ps overlap pulses were crossed in one or two steps. The bench now uses a 50 ps largest step in the phase runs and 200 ps in the held-current runs, one settling cycle and one counted cycle, and takes about 2.3 minutes of CPU a corner with results within 0.3 % of the fine-step run.

The 50 ps step is not enough at code 1 at the fast and hot crossing, where the phase runs read 10.01 % against 7.57 % with a 10 ps step, because the trapezoidal rule leaves the switch edges ringing in the current of the ideal source on ctrl (note on the pump's gain error when fast and hot).

The phase runs now hold their largest step to 10 ps, which takes the bench at tt from about 2 to about 4 CPU-minutes.
