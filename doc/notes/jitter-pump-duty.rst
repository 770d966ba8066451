Pump noise in lock and the bias block's peaking
===============================================

In lock the pump conducts only for the detector's reset pulse, under 1 % of each reference cycle at tt. The first form of the budget split the pump's .noise into the kit's flicker part and the rest, and weighted the rest by the duty as white noise. That gave 5.6 ps for the pump, with a peak of -93 dBc/Hz at 4 MHz (budget on the .noise runs in build/jitterw/dev, tt, schematic, with the reset pulse taken as 350 ps).

The peak comes from the constant-gm bias block, whose noise on ib_pump peaks near 4 MHz (xbias.xn1 alone 49 pA/rtHz there against 0.6 pA/rtHz at 100 kHz), and the pump copies it to ctrl. That noise is slow against the 31.25 MHz reference, so a 1 % pulse train passes duty squared of its power, not duty. Only a floor that stays flat far above the reference folds down from every harmonic and carries duty in all.

The budget now takes the pump's whole .noise density times the duty squared, and the density at the top of the sweep (100 MHz, above the bias loop and the flicker corner) as the floor, times the duty less its square. The pump then gives 1.15 ps on the same runs, and 0.95 ps in the jitter bench at tt with the measured 254 ps pulse (build/jitterw/sim, 2026-12-23). The bias block's peaking is still there, and the ring's 100 kHz bias filter lies between it and the ring.
