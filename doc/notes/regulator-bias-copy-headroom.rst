Regulator bias copy out of saturation
=====================================

The regulator takes 20 uA from the constant-gm reference at ib into a PMOS diode, copies it 1:1 through an enable switch into the NMOS diode nb, and mirrors nb 25:1 into the error amplifier's tail. In the first cut the diode and its copy were W 4 um, L 1 um and the switch W 1 um. The diode then needed a VSG of 1.37 V, and the switch dropped 0.7 V, so the copy xbm sat in triode with 0.26 V across it. Its current followed vdd, nb moved by 0.5 V per volt of supply, and the tail current moved with it. The rejection from vdd to vreg was 25.5 dB at tt (2 mA load, scratch AC run in build/run/regulator/scratch).

Fix
---

The diode and its copy are W 20 um, L 1 um (1 uA/um), the switch xbs is W 8 um, and the nb diode is W 4 um with the tail at W 100 um. A first widening (W 8 um, switch W 4 um) raised the rejection at tt to 32.8 dB in the scratch run, but left nb moving by 0.52 V per volt at ss. At ss (1.71 V, 125 C) nb now moves by 4 mV per volt of supply, against 0.52 V before, and the current injected into vreg by the supply fell from 4.4 to 2.6 mS (vreg held by a source, 100 kHz). The rejection at ss rose from 33.0 to 39.8 dB with the other changes of that run (the pass device's copy switch, below).

The same run showed that xdw, the switch in the drain of the pass device's diode xdd, sat in saturation at W 20 um. With its gate on vdd it acted as a cascode and moved dd by 0.62 V per volt of supply. At W 60 um it stays in triode, and dd follows the gate within 2 %.
