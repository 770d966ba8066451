Loop settles slowly from a preset taken on another deck
=======================================================

The first transistor loop at tt locked, but its phase error was still drifting at the end of the 2.8 us run: -268 ps at cycle 24, -98 ps at cycle 48 and -58 ps at cycle 72 after the pump was turned on, so the static phase error read -72 ps.

The preset ctrl (0.805 V) came from a deck that held only bias, ring, prescaler and corrector, while the whole core settled at 0.795 V. The 10 mV difference is a frequency error of about 9 MHz, and a type-II loop removes a frequency error through the filter zero, whose time constant R C1 is 0.6 us. The tail was that frequency error, not the 1 ns step.

The loop bench now runs the whole deck once with the pump off, measures the feedback frequency and moves ctrl by the error over the measured gain before it aligns the reference. Run: loop bench at tt, first lock (band 1, pump code 16, schematic).
