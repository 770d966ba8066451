Bypass switch too resistive in mid-window
=========================================

The first bypass switch (nfet 8 um, pfet 16 um) measured 558 ohm at ctrl = 0.85 V and 1.12 kOhm at 1.05 V at the typical corner. In the middle of the control window both channels have little overdrive, and the body effect raises both thresholds further. The switch was widened to 24 um and 48 um, which gives 190 ohm at 0.85 V and 382 ohm at 1.05 V at tt, 321 ohm worst at ss and 392 ohm worst at ff. With 51 pF this is a time constant of 20 ns against the ladder's 8 reference cycles. The figures come from the conductance between ctrl and vss at 100 MHz with cal at 0 and at 1, at ctrl = 0.45 to 1.25 V in 0.2 V steps.

The switch was later removed, because at ss, 1.71 V and -40 C it still measured 12.5 kOhm near ctrl = 0.95 V (note on the filter bypass switch when slow and cold).
