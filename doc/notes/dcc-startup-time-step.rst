Corrector start-up stops ngspice at ss
======================================

The first steered-reference corrector (pair of 8 by 0.5 um, 8 kOhm degeneration, 2 uA floors) stopped ngspice at ss in the bench's first case, which starts from the operating point with vctl at the rail.
The run ended at 129.4 ns with "Timestep too small" at node x, on an input breakpoint, just as the starved stages began to pass pulses again after swallowing them.
The old corrector runs through the same start-up without a stop.

The failure is a property of the circuit and not of chance.
With the input's 50 Ohm source resistor moved in steps of 0.01 Ohm, the ss start-up deck stopped in 7 of 8 runs, against 0 of 8 for the old corrector.
Larger wire loads on the new nodes did not help, and 40 fF on vbp and vbn only lowered the count to 2 of 8.
A larger iteration limit (itl4 of 30 and 100) did not help either, while gear integration or a tighter reltol passed at about 10 % more CPU.

The floors are now 3 uA (w = 0.63 um).
The start-up deck then passed 8 of 8 runs at each of tt, ss, ff and the ss_cold crossing, and at ss the outputs toggle again within 0.13 us of the start.
With 4 uA floors no pulse is lost at the rail either, but the adjust range shrinks, and the 0.5 GHz, 60 % case settled too slowly at ss.
The bench keeps trap integration.
