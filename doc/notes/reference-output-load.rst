Bandgap output and the regulator's filter
=========================================

vbg is the drain of four mirror copies into r3, so its output resistance is r3, about 66 kOhm, and a capacitor on vbg sets a pole of 66 kOhm times its value. With the bench's 1 pF the output settles with the core. A load that is switched onto vbg at start-up is charged only through r3, and vbg then reaches 0.5 % of its final value 1.8 us after en with 5 pF and 7.6 us after en with 22 pF (transients at tt, 27 C, 1.8 V). The regulator's reference filter (22 pF, shorted onto vbg while bias_bypass is high) is such a load, so vbg cannot settle within the 1.02 us of power-up as long as that filter is charged from vbg.

A native (nfet_03v3_nvt) follower on top of a matched diode was tried as a stiff output. The diode lifted the drain of the output copy to 1.43 V at tt and 1.46 V at ss, 1.71 V, -40 C, so that copy lost saturation and the follower's offset varied from 10 to 31 mV over the corners. vbg then lay between 1.153 and 1.219 V (operating points at tt, 27 C and at ss and ff at -40 and 125 C), against 1.193 to 1.201 V without it, and the follower was removed. A buffer that can charge 22 pF in a few hundred nanoseconds needs tens of microamperes of bias or a stage that sources on demand, so the filter is better charged from a low-impedance node inside the regulator, or kept under about 1 pF on vbg.

Fix
---

The regulator now charges its filter from a start-up buffer of its own while bias_bypass is high, so vbg carries only the buffer's gate and its 5 fF of wire in the regulator bench (note on the regulator reference filter at start-up). In that bench vbg reaches 0.5 % of its final value 388, 461 and 275 ns after en at tt, ss and ff, and vreg reaches 1 % after 420, 516 and 377 ns (schematic, runs in build/run/reg/final-<corner>). The bandgap itself is unchanged.
