Ring stages on the regulated rail
=================================

The ring's stages, their pfet starving devices, the pfet diode and the first output inverter moved from vdd to vreg (1.40 V from the regulator).
The bias, the V-to-I and the summing mirrors stay on vdd.
Every figure below is from the schematic (``UMBRACK_SCHEMATIC=1``), with run folders under build/run/ringd.
Operating points and the sensitivity deck hold vreg at 1.40 V from an ideal source and sink ib with an ideal 40 uA unless a row says otherwise.

Pfet diode on vreg starves its mirror
-------------------------------------

With only the rails moved, the osc bench at tt stopped in band 0 at ctrl = 1.25 V with no clean oscillation (run base-osc-tt).
At ss, 1.71 V and the top of the window the summing diode sat at 1.35 V, and the pfet diode, 1.08 V below vreg, left xmpm a drain of 0.32 V against a saturation voltage of 0.72 V.
xmpm then passed 82 of the 129 uA that the sum carried (operating point at ss, run dc).

The diode and the starving pfets are now pfet_01v8_lvt at L 0.35 um, their width ratio kept.
The summing diode and xmpm run near 0.75 V at the same point, so xmpm keeps 0.38 V above its saturation voltage.

Mirrors on vdd reach the ring around the regulator
--------------------------------------------------

The V-to-I mirror and the bias copy fed the summing diode from vdd with 0.36 V across each at ss, 1.71 V and the top of the window.
Cascodes with their gates on ib (xmvc, xmcc) need about 0.9 V from vdd to vbn, so the summing diode's VGS had to fall from 1.35 V to about 0.8 V there.

With the cascodes alone the ring still moved by 280 MHz/V with vdd (sensitivity deck at tt, band 4, ctrl 0.89 V, run sens/c1-tt).
The summing current rose by 54 %/V with vdd at the top of the window, and two paths carried it.
xmto in the tempering network had 0.05 V across it, in triode, so the copy followed pb, which follows vdd.
The drain of the V-to-I device followed vdd through its pfet diode.

Both now have nfet cascodes with their gates on vreg (xmtk, xmvk).
xmpb, xmcopy and the V-to-I pair are low-threshold pfets, which give those cascodes room, and xmtd and xmto are low-threshold nfets.
The tempering resistors carry 0.2 V instead of 0.4 V, with their ratio kept, so that xmtm stays saturated at 1.71 V, and xmtm is 15 by 4 um, the length whose current changed least with vdd.

.. list-table:: Ring sensitivity to vdd with vreg held, tt, band 4, ctrl 0.89 V
   :header-rows: 1

   * - Ring
     - ib
     - K_vdd (MHz/V)
     - run
   * - cascodes on ib only
     - ideal
     - 280.3
     - sens/c1-tt
   * - all four cascodes, tempering network reworked
     - ideal
     - 3.63
     - sens/c3-tt
   * - the same
     - bias block
     - 73.1
     - sens/c3-tt-bias
   * - final ring
     - ideal
     - 3.07
     - final/sens-tt
   * - final ring
     - bias block
     - 55.5
     - final/sens-tt-bias

What is left with an ideal ib is the channel-length modulation of xmtm (0.8 %/V of the copy at tt) and of the V-to-I cascode (0.3 %/V), and it is still above the 2 MHz/V that the path around the regulator is given.
With the bias block's own ib_ring the ring moves by 55 to 73 MHz/V, so most of that path now lies in the bias block.
The final ring's sensitivity to vreg is 691 MHz/V in the same run.

The lower VGS of the summing mirror also lowered the ring's gain from ctrl, to 0.900 per volt at tt against 1.059 for the ring on vdd (osc bench, runs c3-osc-tt and head-osc-tt).
The degeneration resistor xrvi went from 73 to 60 um and the copy was cut to about 40 % of the mid-tap current, which gave 1.041 per volt (run c4/osc-tt).

Summing mirror over temperature
-------------------------------

At a VGS near 0.7 V a summing diode of 28 by 2.5 um no longer tracked the 0.3 um starving devices.
With a fixed current in the diode, the starving current rose by 52 % from -40 to 125 C at ss, and the drift bench at ss read -0.383 V (run c5/drift-ss).
The diode and xmpm are now 10 by 0.5 um of the same low-threshold type, for which the same rise is 10 %, about that of the ring on vdd.
Their gate area is a twelfth of what it was, so their flicker noise is higher.

Standard pfet switches on 1.40 V
--------------------------------

The drift bench at ss still read -0.198 V (run c6/drift-ss), because the ring ran much faster hot than cold.
Band 0 at ctrl = 0.82 V at ss rose by 49 % from -40 to 125 C with the bias block (34 % with an ideal ib), where the ring on vdd rose by 29 % (27 %) (sensitivity deck with the temperature stepped, runs c6/temp-ss-0, c6/temp-ss-1, head-temp-ss-0 and head-temp-ss-1).
A standard pfet switch with 1.40 V of gate drive is slow when cold.
The switches xmpi1 to xmpi3 are now pfet_01v8_lvt at L 0.35 um and the same width, and band 0 then rises by 2 % over the same range (1.310 and 1.336 GHz, run c8-temp-ss).

The drift bench then stopped at -40 C and 1.89 V, where osc stayed high in band 0 (run c8/drift-ss).
The ring nodes swung, but the first output inverter's standard pfet on vreg could not follow them at 1.45 GHz when cold.
xmop1 is now a low-threshold pfet at L 0.35 um.

Operating point at -40 C
------------------------

With xmtk at 20 um, every drift point at ss, -40 C and 1.71 V printed an overflow in the regulator's filter resistor (``out of range for ^`` in xreg.xrf2) during dynamic gmin stepping, and the bench stopped on it (run c4/drift-ss).
True gmin stepping then found the right operating point.
At 16 um the operating point converges without it.
The overflow lies on ngspice's path to the operating point and not in the circuit, so another change to the ring may bring it back.

Results
-------

Bench figures of the final ring (schematic, runs final/BENCH-CORNER):

.. list-table:: Ring on vreg, tt, ss and ff
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``f_low_ghz``
     - 0.2250
     - 0.2140
     - 0.2334
   * - ``f_high_ghz`` (osc)
     - 2.0406
     - 1.5616
     - 2.6558
   * - ``overlap_pct``
     - 66.64
     - 56.51
     - 67.51
   * - ``ring_duty_min_pct``, ``ring_duty_max_pct``
     - 48.47, 51.78
     - 50.61, 55.31
     - 47.41, 49.57
   * - ``kvco_per_v``
     - 0.939
     - 0.622
     - 1.301
   * - ``f_high_ghz`` (ring)
     - 2.0316
     - 1.5557
     - 2.6437
   * - ``drift_margin_v``
     - +0.1836
     - +0.1373
     - +0.1815

The gain from ctrl at tt is 11 % under the 1.059 per volt of the ring on vdd.
It fell from 1.041 per volt with the changes made after the degeneration was shortened, and the benches were not run again with a shorter xrvi.

At ss, 1.71 V and 125 C with ctrl at 1.25 V, the mirrors and cascodes keep these drain voltages above their saturation voltages (operating point, run final/headroom):

.. list-table:: Headroom at the top of the window, ss, 1.71 V
   :header-rows: 1

   * - Device
     - VDS (V)
     - above saturation (V)
   * - xmpm
     - 0.630
     - 0.376
   * - xmvm
     - 0.509
     - 0.307
   * - xmvc
     - 0.451
     - 0.230
   * - xmcopy
     - 0.497
     - 0.170
   * - xmcc
     - 0.462
     - 0.231
   * - xmvk
     - 0.382
     - 0.272
   * - xmtk
     - 0.326
     - 0.217
   * - xmto
     - 0.338
     - 0.127
