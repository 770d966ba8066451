Ladder buffer gain too low with short output devices
====================================================

The first buffer had its push-pull output at L 0.15 um (pfet) and L 0.5 um (nfet). In the ladder bench at tt, ctrl settled at 0.626 V for tap A (0.601 V) and 1.064 V for tap B (1.097 V), so the spacing seen on ctrl was 12 % short. The output conductance of the short devices held the loop gain near 10. The output devices and their diodes were moved to L 0.5 um (pfet) and L 1 um (nfet), which brought the spacing error on ctrl to about 1 % and left a common offset near -20 mV, which the count difference between the taps cancels.
