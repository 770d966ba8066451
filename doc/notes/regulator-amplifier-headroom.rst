Regulator amplifier output headroom
===================================

The error amplifier is an NMOS pair with a PMOS mirror load, and its output o1 drives xdp, a PMOS whose source sits on vdd. In balance o1 sits one load VSG below vdd. With pfet_01v8 loads at L 0.5 um that VSG was 1.24 V, so o1 sat at 0.55 V at 2 mA and 0.42 V at 4 mA, on top of a 0.42 V tail. The output-side input device left saturation, the amplifier's gain collapsed near the largest load (vreg 1.343 V at 4 mA, tt), and o1 no longer followed vdd. Its error of 0.22 V per volt of supply moved xdp's current and gave 28.9 dB of rejection at tt.

Fix
---

The loads and xdp are pfet_01v8_lvt. o1 now sits near 1.09 V at 2 mA and 0.96 V at 4 mA (tt), vreg holds within 5 mV from 0.3 to 4 mA, and o1 follows vdd within 1.7 % at DC. The rejection at tt rose to 43.5 dB in the same run.

The output o1 follows vdd by design, so the input device's gate-drain capacitance couples the supply into vref. The filter capacitor on vref is held at 22 pF for that reason. At 5.6 pF the coupling alone limited the rejection to about 54 dB, and with a capacitor of 105 pF the rejection of that version rose by 3.7 dB (scratch AC runs at tt). A larger capacitor slows the start-up, because the bandgap's output resistance charges it while bias_bypass shorts the filter.
