Sign-off over its CPU budget with the extracted ring
====================================================

With the ring simulated from its extraction, the clean-clone sign-off of 102705a took 200.2 CPU-minutes, and that of 95b2389 took 184.8, against the 180 that a 2-core CI allows. The first of the two runs shared the machine with other simulations for part of its time, which cost it about 5 %.

The extraction makes every deck that holds the ring slower. Each drawn finger is a transistor of its own, so the first doubled drawing put 115 transistors where the schematic has 52, and each resistor segment brings its own pair of junction diodes. A deck of the ring alone with its prescaler and corrector loads took 10.1 s on the extraction against 6.6 s on the schematic (ring bench deck at tt, one thread, quiet machine, 2026-12-23). Its parasitic capacitors cost only about 4 % of that. In the whole-core decks of the loop bench the extraction costs about 13 %, and the doubled ring about 10 % more than the first cut. The loop bench took 20 to 22 CPU-minutes a corner, against 17 to 19 before.

Two changes were made:

- The bias devices are drawn in fewer fingers (97 transistors), which took about 6 % off the ring deck (note on the ring drawn at twice the first sizes).
- The ring points of the osc and drift benches measure 6 and 4 ring cycles in place of 8 and 6, the model's ring points 4 in place of 5, the loop bench's preset points run 40 ns in place of 60 ns, and its first open-loop run 50 ns in place of 60 ns. On the extraction the drift bench then read +0.0692 and +0.2699 V at ss and ff, where it read +0.0695 and +0.2700 V before (2026-12-23, build/xw/q-drift-ss and q-drift-ff).

The sign-off of 0745bf7 then took 194.7 CPU-minutes, still over. Its decks ran 6 to 10 % slower than the same decks in the run before (the jitter bench, unchanged, took 8.64 CPU-minutes against 8.18), so the machine's speed moves by about that much from run to run, and the cuts above are smaller than that spread.

A larger cut is still needed. In the decks that hold the ring alone, the whole corrector switches at the ring's rate as its load. Its input inverter and the first stage that it drives, as the load in place of the whole corrector, took the ring bench deck at tt from 10.4 to 8.5 s (a trial deck, 2026-12-23), and those decks take about a third of the sign-off. The controller's flow adds about 7 CPU-minutes, so its bench stays out of the sign-off until there is room for it.
