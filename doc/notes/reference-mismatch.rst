Bandgap output under device mismatch
====================================

The reference bench now draws 20 mismatch samples at the corner's own supply and temperature, with seed 1. Each sample is a copy of the cell in one deck, so that every device gets its own draw from the kit's mismatch model, and the bench prints the largest departure from the cell without mismatch (vbg_mismatch_mv) and the largest deviation from 1.2 V (vbg_mismatch_pct). The samples add 8 to 11 CPU-seconds to each run of the bench.

The cell misses its target of 1.2 V within 3 % by a wide margin.

Reference bench, schematic, runs in build/run/reg/reference-<corner>:

=========================  ======  ======  ======
figure                     tt      ss      ff
=========================  ======  ======  ======
vbg_mismatch_mv            88.82   88.94   85.94
vbg_mismatch_pct           7.450   7.262   7.204
standard deviation, mV     46.4    45.5    46.2
=========================  ======  ======  ======

Cause
-----

The amplifier's input offset adds to the 54 mV of the 1:8 pair's VBE difference, and the pair xpa and xpb (W 8 L 2) carries most of it. With the pair at W 32 L 8 the standard deviation of the same 20 draws fell from 45 to 22 mV at tt, while nfet loads of W 8 L 16 or a mirror of W 32 L 16 left it at 39 to 47 mV (scratch transients with mismatch at tt, 27 C, in build/run/reg/mm).

The pair at W 32 L 8 was then run in the reference bench. It was not kept, because the core settles later and its loop margin with sixteen times the gate area on va and vb has not been measured.

=========================  ==============  ==============
figure                     tt              ss
=========================  ==============  ==============
vbg_mismatch_mv            42.28           40.50
vbg_mismatch_pct           3.472           3.856
standard deviation, mV     22.8            21.8
settle_ns                  500.1           686.1
run                        refpair1-tt     refpair1-ss
=========================  ==============  ==============

The runs are in build/run/reg. The settling times compare with 334.3 and 562.0 ns for the present pair.

Fix
---

None yet. A larger pair needs the core's loop and start-up measured and tuned again at every corner, and even at W 32 L 8 the worst sample lies outside 3 %, so the mirror and the resistors need their share of the area as well.
