Regulator reference filter at start-up
======================================

bias_bypass shorts the reference filter's resistor during start-up. The first switch was a PMOS of W 0.42 um, L 1 um with its well on vbg. Its VSG equals vbg, which the bandgap brings up slowly, so it hardly conducted, and in the start-up transient vref was still at 0.05 V after 3 us. vreg never rose, and the bench failed with the output still moving at the end of the record.

Fix
---

The PMOS is W 4 um, L 0.15 um, with its well still on vbg so that no supply ripple leaks into vref. An NMOS of W 2 um with its gate on bias_bypass carries the charge while vbg is low. With a 1.2 V source stepping with en, vreg now settles within 1 % in 182 ns at tt (settle_alone_ns).

Settling with the bandgap
-------------------------

With the bandgap cell in front (the reference cell of 2026-12-23), settle_ns is set by the bandgap, not by the regulator: vbg charges the filter capacitor through the bandgap's own output resistance and reaches 1 % in 5.2 to 7.4 us. The figure moved between 0.73 and 6.3 us at tt from run to run as that cell changed, so settle_alone_ns is printed beside it.
