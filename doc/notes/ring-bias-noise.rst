Ring bias path noise from the summing mirror
============================================

With the ring still at the mid tap in band 3 at tt, .noise on the starving gates (``v(vbn, vbp)``) referred to ctrl gave 322 nV/rtHz at 1 MHz, or -74.6 dBc/Hz at 817 MHz/V for a free-running ring (``ring_noise`` at tt, schematic).
The summing diode xmsum and its copy xmpm into the PMOS diode, both 1.25 by 0.3 um, carried 76 % and 20 % of it, nearly all flicker noise.
Nothing filters these two devices, because they sit after the bias filter and carry the ctrl signal, so their gate-referred noise lands on the starving gates directly.

xmsum and xmpm are now 6 by 5 um, 80 times the gate area.
A long diode no longer matches the short starving devices, and its lower gm/ID raised the gain from ctrl by 21 % at the same VGS (8 by 4 um, 992 MHz/V at tt).
At 6 by 5 um the diode runs near 1.12 V, where the ring's gain from ctrl is close to the old one, and the starving widths were set again for the stage current at that level (NMOS 4.4 um, PMOS 25 um).
xmpm then had its drain only at its saturation voltage, so the PMOS diode was widened to 4.5 um, which lifts vbp to about 0.6 V.
The V-to-I pair went from 16 by 0.5 um to 64 by 1 um, as far as the pole at nvi allows, and the bias copy and its diode to L 1.

With these sizes and the temperature repair of the bias copy (see the note on the bias current and temperature) the same run gives 70 nV/rtHz, or -86.9 dBc/Hz at the 915 MHz/V that the osc bench now measures at tt.
What is left is mostly thermal noise of the mirror chain (xmsum 40, xmvm 30, xmvd 30, xmcopy 24 nV/rtHz), which larger gates do not remove.
The transfer from ctrl to the starving gates falls by 3 dB at 47 MHz (216 MHz before), well above ten times the loop's unity-gain frequency.
