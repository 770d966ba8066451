Band 0 reaches too little above mid tap at the slow corner
==========================================================

With starving mirrors of 8 times the diodes and 60 % of the mid-tap current copied from the bias, the osc bench at the slow corner gave reach_high_pct = 13.4 against the 18 % the band search needs, while the ring current still rose by 41 % between ctrl = 0.85 V and 1.25 V.
At 1.71 V and 125 C the weak PMOS switches limit the edge rate at the top of band 0, so the frequency followed only a third of the current change.
The starving mirrors were cut to 6 times the diodes and the bias copy to about half the mid-tap current, which leaves f_high_ghz near 1.27 GHz at the slow corner, above the 1.15 GHz the drawn ring needs.
