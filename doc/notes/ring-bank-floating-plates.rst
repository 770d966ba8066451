Floating bank plates make the ring drift
========================================

With the bias gate and ctrl both held, the ring in band 0 at ss (bias, ring, prescaler and corrector, ctrl = 0.786 V) ran at 1.0019 GHz at 0.1 us and was still rising at 1.0139 GHz at 1.9 us. In the transistor loop this drift looked like a frequency ramp, which a type-II loop follows with a standing phase error, so the loop read 130 ps late at tt and 226 ps at ss after 2.2 us and did not meet the lock rule.

An open bank switch leaves its MIM plate floating on the switch's junction. The ring node swings the plate below ground through the MIM, the junction conducts on each swing, and the plate's level creeps for microseconds. The operating point starts every plate at the level of a ring that does not run.

A keeper of about 100 kOhm (res_xhigh_po, 0.35 by 17.5 um) now ties each plate to vss. It sets the plate's level within tens of nanoseconds and is about four times the impedance of the unit plate at 1 GHz. With the keepers the same run held 1.0198 GHz from 0.1 to 0.7 us within 10 kHz (one-off runs of the ring with its loads at ss, schematic).
