Bandgap amplifier headroom and offset
=====================================

The first amplifier was a single stage with a pfet_01v8 input pair whose output drove the mirror gate vg. With a threshold near 1.0 V at tt the pair left its tail about 30 mV of drain voltage, the tail carried 1 uA instead of the 4.5 uA of its mirror copy, and the output slewed so slowly that vbg sat at 1.69 V after 3 us (transient at tt, 27 C).

A low-threshold pair (pfet_01v8_lvt) fixed the headroom, but a single stage still put vg, near 1.1 V at 125 C, above the tail node of the pair. The pair then ran in triode with 0.23 V across it, and the amplifier held va and vb 30 mV apart, which moved vbg to 1.45 V (operating point at tt, 125 C).

The amplifier now has two stages. The first drives o1, which is loaded like the diode node da, and the second is four copies of the first stage's nfet load, sinking the current of two pfet diodes on vg. o1 therefore balances at the voltage of da at every corner, and the input offset is under 0.1 mV. The dominant pole is a 1.8 pF MIM capacitor on o1 in series with 20 kOhm, whose zero sits on the pole of vg's mirror gates. The loop has 81 to 98 degrees of margin at 1.5 to 3.8 MHz over tt, ss and ff at -40 and 125 C (AC runs with the loop broken at the sinks' gates).
