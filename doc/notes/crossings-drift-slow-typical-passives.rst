Band drift at ss with typical passives
======================================

The drift bench takes the band that the search would keep at one temperature end and asks for the ctrl that the target needs at the other. At ss and 1.71 V with res and cap typical (the slow and cold crossing, whose own temperature the bench replaces by -40 and 125 C) it gives ``drift_margin_v`` = -0.019 V, against +0.047 V at the ss corner, where res and cap are high.

For 0.75 GHz the search at -40 C keeps band 0, which runs 0.802 GHz at the mid tap (6.9 % above the target), because band 1 runs 0.692 GHz and is further off. At 125 C band 0 runs 0.765 GHz with ctrl at 0.45 V, so the target needs 0.431 V, below the control window. Band 0 drifts by 28 % from -40 to 125 C at the mid tap, as at the ss corner, and at 125 C it reaches 25.6 % below its mid-tap frequency at 0.45 V, where the target lies 27 % below. The difference from the ss corner is where the target falls between bands. With the bank's capacitors typical the ring runs about 7 % faster, so 0.75 GHz falls between band 0 and band 1 and nearer band 0, where at the ss corner it falls on band 0 (0.749 GHz at the mid tap). The other five cases keep at least 0.078 V of margin.

The miss is 19 mV, and it comes from the constant-gm current's rise with temperature that the note on the ring's bias current describes. A little more reach below the mid tap at 125 C, or a little less drift in band 0, closes it. The case stands in ``signoff/pending`` until the ring is mended.

With the bank switches halved (see the note on the bank switches' load) the same crossing gives ``drift_margin_v`` = +0.0049 V (drift bench at ss, 1.71 V, typical passives, schematic, run build/ringw/crossing-ss_cold-drift, 2026-12-22). For 0.75 GHz the search at -40 C now keeps band 1, 5.5 % above the target at the mid tap (0.791 GHz, with band 2 at 0.686 GHz), and at 125 C band 1 gives 0.747 GHz at 0.45 V, so the target needs 0.455 V. The cause is the one described above. A band kept above the target at the cold end rises by about 30 % at the hot end, and its reach below the mid tap there is about 27 %. The case now passes, with under 5 mV to spare.

On the present drawn ring, with the mid tap at 0.49 of vdd, the same crossing gives +0.066 V (``python3 -m umbrack.crossings --bench drift``, extracted ring, 2026-12-23).
