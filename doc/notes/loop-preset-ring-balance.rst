Loop presets and the ring's balance point
=========================================

The loop bench stopped in its band presets at tt with "preset point (6, 0.855706) gave no oscillation" (loop bench at tt, schematic, run build/run/ports/loop-live).
Bands 8 and 4 had run in the same deck before it.
In the operating point of band 6 all three ring nodes sat at 0.630 V, the balance point of the stages on vreg, and osc stayed at 0 V for the whole 40 ns.
The preset deck gave the ring no start, so it relied on the numerical noise of the first steps to leave that point.

The preset deck now holds n1 at half the supply for the operating point, as the oscillator and drift benches do, so that every band starts off its balance point.
