Run time of the transistor loop
===============================

The loop bench's settling run simulates the whole transistor deck (about 570 devices, 11 blocks) with a 20 ps step limit, which is 50 steps of the 1 GHz output. Its first locked run at tt (2.8 us, the pump turned on at 0.25 us, 146 249 time points) took 26.1 minutes of CPU, or about 10.7 ms a time point, with three other simulations running on the machine.

The plan's rule is to keep the full settling run when a corner takes 30 minutes or less, and to change for good to the two-run form otherwise. At 26.1 minutes the full settling run was chosen, and the loop bench runs it at every corner. The choice is made here, once, and never by a timer at run time.

The margin is small. Later runs of the same deck took 33 to 37 minutes of CPU with four to eight simulations sharing the machine, so the figure depends on the load as well as on the deck. The bench prints the CPU time of its settling run as ``cpu_minutes``, and a run that approaches 30 minutes on an unloaded machine reopens the choice. Each corner also spends about 10 minutes of CPU on its presets and its open-loop run.

In the sign-off run of 2026-12-22, with the other benches running beside it, the settling run took 36.1 minutes of CPU at tt and 33.7 at ss. That is over the 30-minute line, so the next change to the loop bench must first measure it on an unloaded machine and settle the choice of form again.
