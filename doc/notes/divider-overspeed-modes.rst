Divider ratio above its maximum frequency
=========================================

Above its maximum frequency the divider does not fail in one direction. At the
typical corner at 3.375 GHz the counter loses states (N = 16 gives 12, N = 17
gives 14), so fb runs fast. At the slow corner at 2.5 GHz every odd N gives
N + 1 (17 gives 18, 31 gives 32) while even N stays exact. At the fast corner at
4.28 to 4.37 GHz N = 31 gives 17.

The odd-N error at the slow corner is the harmful one, because a slow fb makes
the pump raise ctrl further and the loop cannot pull itself back. A probe of
N = 17 at 2.5 GHz shows the swallow flag mc high for two prescaler cycles
instead of one, so two cycles are swallowed. There the decode of the count of 2
(zt) pulses twice in each fb period and settles about 1.7 clock periods after
the counter clock edge, against two or three periods of the prescaler output.
The even ratios do not use mc and stay exact.

No change was made, because every corner divides correctly well above the
estimated top frequency of the ring plus 10 %. Keep the margin in mind if the
count decode or the counter clock buffer grows, and rerun the divider check at
1.1 times the ring's top frequency after any such change.

The figures come from a bisection on N = 16, 17 and 31 with the divider bench
(``python3 -m umbrack.bench divider --f-ghz F --n 16 17 31``) at each corner.
