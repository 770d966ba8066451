Filter bypass switch open near 1 V when slow and cold
=====================================================

The filter had a CMOS switch across R, closed while cal is high, so that the ladder's buffer could hold ctrl and C1 together. At the slow and cold crossing (ss, 1.71 V, -40 C) the ladder bench settled from tap A to tap B in 669 ns and from tap B back to the mid tap in 420 ns, against the 256 ns of 8 reference cycles before the count. Mid to A took 167 ns.

The creep was C1 charging through the switch. With cal asserted, the switch's nfet sees 0.71 V of gate drive at ctrl = 1.0 V and the pfet 1.0 V, and at ss and -40 C neither is above its threshold. The pair measured 1.7 kOhm at ctrl = 0.85 V, 12.5 kOhm at 0.95 V, 7.2 kOhm at 1.0 V and 570 ohm at 1.15 V (operating point, 10 mV across the pair), so near tap B (1.008 V at this crossing) C1 saw R and the switch in parallel, about 6 kOhm, or 300 ns with 51 pF. A switch that conducts across the whole window at ss and -40 C needs more gate drive than the supply gives both devices in mid-window.

Fix
---

The switch is removed, so no switch stands in the signal path. The node between R and C1 is now a port of the filter (``ctrl_mid`` in the top netlist), and the ladder's buffer drives it and senses it. While cal is high, loop_en is low and the pump is off, so no current flows in R and ctrl follows the buffer within R times C2, about 18 ns. While cal is low, the buffer's output devices are off and the port only leaks (``ctrl_leak_na`` below).

ctrl lost the switch's junctions and the buffer's output devices, so the ctrl_cap bench measures the pump, the drawn ring and the top wire alone (138.5 fF at ctrl = 0.85 V, tt, against 324 fF with the ladder). C2's MIM went from 23.12 to 25.08 um a side, which gives 1.469 pF in all on ctrl at tt (filter fit of the model, 1.496 and 1.501 pF at 0.45 and 1.25 V).

The ladder bench at every crossing and sign-off corner gave the following (schematic filter, ladder and bias, 2026-12-23). Settling is taken on ctrl, to within 2 mV of each tap.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 20 22

   * - Corner
     - Mid to A
     - A to B
     - B to mid
     - ctrl on A, B
     - ``ctrl_leak_na``
   * - ss_cold
     - 166 ns
     - 186 ns
     - 199 ns
     - 0.629, 1.025 V
     - 0.000
   * - ff_hot
     - 153 ns
     - 169 ns
     - 125 ns
     - 0.488, 1.082 V
     - 1.13
   * - ss_rc_low
     - 132 ns
     - 135 ns
     - 97 ns
     - 0.481, 1.156 V
     - 0.40
   * - ff_rc_high
     - 140 ns
     - 189 ns
     - 132 ns
     - 0.687, 1.067 V
     - 0.000
   * - tt
     - 134 ns
     - 160 ns
     - 114 ns
     - 0.607, 1.097 V
     - 0.007
   * - ss
     - 204 ns
     - 217 ns
     - 159 ns
     - 0.509, 1.122 V
     - 0.40
   * - ff
     - 89 ns
     - 116 ns
     - 81 ns
     - 0.677, 1.088 V
     - 0.000

The model's ladder is now fitted from the buffer's step into the filter's mid node, and the model filter has no switch. At tt the fit gives 2.64 mS and 379 uA, and the model settles on ctrl in 143, 178 and 142 ns where the transistors take 135, 161 and 115 ns.

The crossing bench (``python3 -m umbrack.bench crossing``) repeats the ladder's steps at the slow and cold crossing in every sign-off run and prints ``ladder_settle_ns``, the longest of the three steps (199.2 ns in the sign-off run of ca34848). The ladder bench at the four crossings gave the same figures again on 2026-12-23. The model bench at tt locked every N within 21.9 us after the change, with bandwidths of 1.68 to 1.82 MHz and at least 60.2 degrees of margin.
