Model bench run time
====================

The model bench took about 19 CPU-minutes for its three corners in the sign-off run of 2026-12-22, and the planted pump fault reruns it at every corner. At ss the block fit took 2.5 minutes and the 17 cold starts 2.7. Within the fit, the ring's 43 points took 144 s of 213 s, the pump's charge near lock 25 s, the divider delay 18 s and the held pump currents 16 s. Loading the kit's models costs about 3 s a deck and each operating point of the pump decks about 0.8 s.

Three changes cut it:

- Each ring point now settles for 12 ns or three guessed periods, whichever is longer, and is measured over five guessed periods, with a largest step of a 75th of the guessed period between 40 and 100 ps. At ss the 43 frequencies moved by at most 0.12 % from the longer runs, which had also averaged in the last of the start-up drift. A largest step of 60 ps moved them by up to 1.3 % at tt, so 40 ps stays for the fast bands. The divider run ends after its second fb edge.
- The pump, the ladder's buffer and the filter's bypass switch were B-sources, and ngspice evaluated their expressions and derivatives by walking the parse tree at every iteration, which was about half of a cold start's CPU. They are now Verilog-A modules in ``model/pump.va``, ``model/ladder.va`` and ``model/filter.va``, compiled into the oscillator's library. A cold start at ss and N = 16 went from 8.6 to 5.6 s of CPU with the same band, code and ctrl within 2 mV.
- The oscillator's phasor may turn 0.2 radian a step instead of 0.1, and is not bounded at all while the bias is off, which before enable had cost about 10 % of a cold start's steps.

Most of what remains is set by the co-simulation. The d_cosim bridge hands control to Icarus at every accepted step, about 80000 in a 26 us cold start, which costs about 2 s of system time a run. About a fifth of the steps that ngspice tries are rejected, and neither trtol nor reltol changed their number.

On 2026-12-22, on a machine shared with other runs, the bench then took 4.38, 4.51 and 5.07 CPU-minutes at tt, ss and ff (user and system time), 14.0 for the three corners. Of the user time, the fit took 2.3, 2.1 and 2.6 minutes, and the 17 cold starts with the run from ctrl at vdd 1.4, 1.7 and 1.7.
