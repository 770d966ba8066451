Oscillator gain twice the plan's value
======================================

The plan sized the loop for K_vco of about 0.45 f per volt (450 MHz/V at 1 GHz). The ring measures 945 MHz/V at 1 GHz at tt (band 1), 696 MHz/V at ss and 1112 MHz/V at ff in the osc bench, because its V-to-I carries about half of the mid-tap current so that each band keeps 18 % of reach at ss (ring-tuning-range).

With the nominal pump code of 16 the unity-gain frequency would be about 3.2 MHz, above the specification's 2.5 MHz. The gain calibration holds I_cp R K_vco / N at its nominal product, so it chooses a code of about 8 at tt. The transistor loop bench presets the code the same way, as the nearest integer to 16 times 450 MHz/V over the measured gain, until the logic runs the calibration itself. The coarser code step at low codes (about 6 % a step at code 8) has to be carried in the bandwidth budget.
