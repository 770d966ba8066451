Ring bias current rises with temperature
========================================

At ss the drift bench gave ``drift_margin_v`` = -0.144 V.
The search at -40 C kept band 2 for 0.5 GHz at 4 % above the target, and at 125 C that band ran at 0.58 GHz even with ctrl at 0.45 V.
At the mid tap, band 0 ran 44 % faster at 125 C than at -40 C (0.719 and 1.036 GHz), against about 12 % with the ring fed by a fixed 40 uA.

Three parts add up.
The constant-gm current, of which half the ring current is a copy, rose by 47 % in the copy over the range at ss.
The V-to-I current rose by 20 %, because the threshold of xmvi falls while res_high_po rises by only 9 %.
The long summing diode added about 10 %, since its VGS rises with temperature faster than the short starving devices need for the same current.
The first cut of the ring, with a short diode, drifted by 30 % in band 0 and 40 % in band 8.

The degeneration resistor of the V-to-I is now N+ diffusion (about +26 % over the range), which cuts the V-to-I's rise to about 7 %.
The bias current is scaled before the filter by the ratio of a res_xhigh_po, which is flat over temperature in the kit's model, to an N+ diffusion resistor, which cuts the copy's rise to about 20 %.
Band 0 then drifts by 31 % and band 8 by 34 % at the mid tap, and the margin at ss is +0.047 V (drift bench at ss, schematic).

.. list-table::
   :header-rows: 1

   * - Change
     - Result at ss
   * - none (short diode, first cut of the ring)
     - band 0 +30 %, band 8 +40 % from -40 to 125 C at the mid tap
   * - long summing diode (noise repair)
     - band 0 +44 %, band 8 +52 %, ``drift_margin_v`` -0.144 V
   * - V-to-I degeneration of N+ diffusion
     - band 0 +36 %, band 8 +42 %
   * - bias copy scaled by res_xhigh_po over res_high_po
     - copy current +25 % (operating point only)
   * - bias copy scaled by res_xhigh_po over N+ diffusion
     - band 0 +29 %, band 8 +33 %, gain from ctrl 974 MHz/V at tt
   * - the same with the V-to-I resistor lengthened to 73 um
     - band 0 +31 %, band 8 +34 %, ``drift_margin_v`` +0.047 V, 915 MHz/V at tt

At ss and -40 C band 0 runs only 0.75 GHz at the mid tap and 1.11 GHz with ctrl at 1.25 V, so a search for 1.0 GHz keeps it 25 % low. The calibration judges band_fail from band 0's count at tap B, and the ladder's taps close in at the cold end (A 0.606 V, mid 0.800 V, B 0.989 V at ss and -40 C, against 0.579, 0.826 and 1.068 V in the model's fit at tt). Band 0 gives 0.955 GHz at tap B there, so a start at N = 31 or 32 still ends in band_fail, although the band reaches 1.0 GHz at 1.055 V. The drift bench counts such a case as a negative margin, the ctrl beyond tap B that the band would need on the line through the mid tap and tap B. That gives ``drift_margin_v`` = -0.041 V at ss (drift bench at ss, schematic, run build/bandfail/drift-ss), and the curve measured at -40 C puts the need at 1.055 V, 0.067 V beyond tap B. Band 0 at ss and -40 C must reach more than 1.0 GHz at tap B, by a faster ring or a wider tap spacing at the cold end.

The ring was sped up for this by halving the bank switches, which took most of the open bank's load off the ring nodes (see the note on the bank switches' load). Band 0 at ss and -40 C now gives 1.106 GHz at tap B, a count of 141.5 for N = 32, and ``drift_margin_v`` reads +0.054 V at ss (drift bench at ss, schematic, run build/ringw/final/drift-ss, 2026-12-22).
