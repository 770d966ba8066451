Band drift with the supply ends
===============================

The drift bench now chooses the band at one end of temperature and supply and finds the ctrl that the target needs at the opposite end of both.
It runs both pairings of the ends, -40 C at 1.71 V with 125 C at 1.89 V and -40 C at 1.89 V with 125 C at 1.71 V, each in both directions.
The row still reads ``drift_margin_v``, the least margin of the twelve cases, and the bench prints the least margin of each direction beside it.

Cost
----

The mid-tap frequency of every band is taken at all four ends, and each case reuses the mid-tap point of its band at the lock end.
A case then needs only the window end on its target's side and the refined point, and the reach of bands 0 and 15 is taken only at an end whose search kept one of them.
Both forms ran one after the other on one copy of the cells (ring on vreg, schematic, tt).

.. list-table::
   :header-rows: 1

   * - Bench
     - Ring points
     - CPU-seconds
     - Run
   * - temperature ends at the corner's supply
     - 55
     - 178.4
     - build/run/ports/drift-present-tt
   * - temperature and supply ends
     - 83
     - 237.8
     - build/run/ports/drift-new-tt

The new form costs 1.33 times the old one.

Result at tt
------------

On the ring on vreg the row fails at tt with ``drift_margin_v`` = -0.3374 V, and the old form gives -0.1408 V on the same cells (drift bench at tt, schematic, runs above).

.. list-table::
   :header-rows: 1

   * - Search end
     - Lock end
     - Least margin (V)
   * - -40 C, 1.71 V
     - 125 C, 1.89 V
     - -0.2595
   * - 125 C, 1.89 V
     - -40 C, 1.71 V
     - -0.3374
   * - -40 C, 1.89 V
     - 125 C, 1.71 V
     - +0.1228
   * - 125 C, 1.71 V
     - -40 C, 1.89 V
     - -0.0439

Three effects add up in the pairing that joins cold with low supply.
The ring on vreg drifts strongly with temperature. Band 0 runs 1.616 GHz at the mid tap at -40 C and 2.329 GHz at 125 C at 1.8 V, 44 % apart, and vreg itself rises from 1.398 V to 1.439 V over that range at 1.71 V.
The ladder's taps follow vdd, while the V-to-I takes ctrl against ground. At -40 C the mid tap is 0.823 V at 1.71 V and 0.900 V at 1.89 V, so the search at the high supply keeps a slower band than the ring needs at the low supply.
The ring also runs faster at the high supply at a fixed ctrl, although vreg moves by only 7 mV at -40 C and 13 mV at 125 C over the supply range. Extending the bench's measured segments to a common ctrl, band 5 is an estimated 15 % faster at 1.89 V than at 1.71 V at -40 C and 0.823 V, and about 4 % faster at 125 C and 0.886 V.

On a later copy of the ring and the regulator the row reads -0.2192 V at tt and -0.1981 V at ss, and the new form took 232.8 and 242.2 CPU-seconds (drift bench, schematic, runs build/run/ports/drift2-new-tt and build/run/ports/drift2-new-ss). The old form took 177.2 CPU-seconds at ss on the same copy and read -0.1977 V (run build/run/ports/drift2-present-ss), so there the new form costs 1.37 times as much.
On the first copy the bench stopped at ss, because band 0 at -40 C and 1.89 V gave no edges. The operating point of that point put vbg at -0.394 V and vreg at 0.835 V (run build/run/ports/drift-new-ss), and the later regulator gives 1.198 V and 1.404 V there.

Fix
---

The ring's stage switches and first output inverter moved to pfet_01v8_lvt, which took most of the temperature drift out of band 0 on 1.40 V (note on the ring on vreg), and the bias block's ring output was cascoded, which took the ring's quasi-static vdd path from 55.5 to 3.32 MHz/V (note on the bias block's ring output and the supply).
The ladder's taps still follow vdd, and the margin now covers them.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``drift_margin_v`` (V)
     - Run
   * - tt
     - +0.1836
     - drift bench, schematic, build/run/ringd/final/drift-tt
   * - ss
     - +0.1642
     - drift bench, extracted ring on vreg, corner run of 2026-12-24
   * - ff
     - +0.1815
     - drift bench, schematic, build/run/ringd/final/drift-ff
