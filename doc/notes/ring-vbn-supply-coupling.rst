Ring: vdd reaching vbn above 1 MHz
==================================

Symptom
-------

The supply bench at tt on the schematic ring measured a regulated sensitivity of
33.46 MHz/V, peaking at 10 MHz, against at most 7 MHz/V (run build/run/hf/base-tt).
Its tone transient agreed, with 382.65 kHz of deviation for 10 mV of vdd at 10 MHz.

Cause
-----

nvi must follow vdd, and it does so by charging its capacitance to still nodes
through xmvd. Most of that capacitance is xmvk's drain junction and its gate
overlap to vreg, near 80 fF together. The charging current flows in xmvd, and
xmvm copies it one for one into vbn through xmvc. At 10 MHz this is about 6 uA
per volt of vdd, which an AC run with vbn held assigns to the xmvc branch for
86 % of vbn's ripple on the schematic and 62 % on the extracted ring, where the
wiring onto vbn adds another 25 % (run build/run/hf/diag, vreg ideal, band and
ctrl from the extracted ring's lock point).

Fix tried on a copy of the schematic
------------------------------------

A capacitor from nvc to vss draws the same current back as nvc follows vdd,
before the cascode passes it on. With 120 fF the schematic's vbn ripple at
10 MHz fell from 8.1 to 1.0 mV/V, and the extracted ring's from 8.2 to
2.0 mV/V in the same AC run. The supply bench at tt then gave 4.93 MHz/V and
a tone transient of 62.89 kHz at 10 MHz (run build/run/hf/cap-tt), and the osc
bench at tt was unchanged (run build/run/hf/cap-osc-tt).

The bench still fails its own cross-check, because the tone transient differs
from the product by -30.7 % at 1.5 MHz and +27.7 % at 10 MHz, beyond 25 %.

With the cascodes xmvc and xmcc in wells of their own and the capacitor at
80 fF, the bench gave 4.51 MHz/V and a tone transient of 54.73 kHz at 10 MHz,
and failed the same cross-check by +33.3 % at 10 MHz (run build/run/hf/wellcap-tt).

Neither change is in spice/ring.spice or in the drawing yet, and the supply rows stay open in signoff/pending until the drawn ring with the capacitor meets them at every corner and the bench's cross-check closes.
