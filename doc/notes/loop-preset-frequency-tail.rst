Loop settles slowly from a preset taken on another deck
=======================================================

The first transistor loop at tt locked, but its phase error was still drifting at the end of the 2.8 us run: -268 ps at cycle 24, -98 ps at cycle 48 and -58 ps at cycle 72 after the pump was turned on, so the static phase error read -72 ps.

The preset ctrl (0.805 V) came from a deck that held only bias, ring, prescaler and corrector, while the whole core settled at 0.795 V. The 10 mV difference is a frequency error of about 9 MHz, and a type-II loop removes a frequency error through the filter zero, whose time constant R C1 is 0.6 us. The tail was that frequency error, not the 1 ns step.

The loop bench now runs the whole deck once with the pump off, measures the feedback frequency and moves ctrl by the error over the measured gain before it aligns the reference. Run: loop bench at tt, first lock (band 1, pump code 16, schematic).

The trim alone did not remove the tail. Every run at tt still settled at ctrl = 0.795 V, below the trimmed value, and the open-loop feedback period was still shrinking by 5 to 8 ps a cycle at 0.6 us. The operating point holds the ring still, so its bias filter (158 kOhm and 9.8 pF, 1.55 us) starts at the level of a ring that does not run and creeps for microseconds to the level of the running one. Releasing the bypass switch later only moved the start of the same creep. The open-loop run now keeps the bypass closed, so the filter follows the running ring within tens of nanoseconds, and the settling run starts with the bypass open and the filter node set to the level measured in the open-loop run.

The tail then proved to come from the ring's bank plates, which drift for microseconds after the operating point (ring-bank-floating-plates). The plates now have keepers.
