Filter bypass switch open near 1 V when slow and cold
=====================================================

At the slow and cold crossing (ss, 1.71 V, -40 C) the ladder bench settles from tap A to tap B in 600 ns and from tap B back to the mid tap in 314 ns, against its 256 ns limit of 8 reference cycles. Mid to A takes 174 ns. The buffer brings ctrl within 20 mV of tap B in 75 ns, and the last 12 mV then creep away with a time constant that grows from 150 to 360 ns.

The creep is C1 charging through the bypass switch. With cal asserted, the switch's nfet sees 0.71 V of gate drive at ctrl = 1.0 V and the pfet 1.0 V, and at ss and -40 C neither is above its threshold. The pair measures 1.7 kOhm at ctrl = 0.85 V, 12.5 kOhm at 0.95 V, 7.2 kOhm at 1.0 V and 570 ohm at 1.15 V (operating point, 10 mV across the pair), so near tap B (1.008 V at this crossing) C1 sees R and the switch in parallel, about 6 kOhm, or 300 ns with 51 pF. At ss and 125 C with the passives low the same pair is under 370 ohm everywhere, and at ff and 125 C under 180 ohm.

The calibration count starts 8 cycles after the tap step and lasts 128 cycles, so a tail of about 4 mV at its start that decays with 300 ns moves the mean ctrl over the count by about 0.3 mV, under 0.2 % of the 197 mV tap spacing at this crossing. The miss costs little bandwidth accuracy, yet it is a miss of the ladder's settling limit. A switch that conducts across the whole window at ss and -40 C needs more gate drive than the supply gives both devices in mid-window, for example a pfet gate pulled below ground by a small charge pump, or a switch split across two lengths of R. The case stands in ``signoff/pending`` until the filter is mended.
