Regulator loop margin, rejection and noise
==========================================

The regulator holds vreg at 1.40 V from vbg through a 1.2 / 1.4 divider. The error amplifier (NMOS pair, low-threshold PMOS mirror, 500 uA) drives a current chain into the pass gate: xdp on vdd, a 1:4 NMOS mirror on vss, and xdd, a PMOS diode on vdd that the pass device (W 1000 um, L 0.35 um) copies 10:1. Every node that sets a current is thus referred to the rail its device's source sits on, so the pass gate follows vdd through xdd and the chain adds no supply ripple of its own. The decoupling on vreg sets the dominant pole.

Below the loop's crossing the rejection is flat and equals the loop's transconductance over the current that the supply injects into vreg (the pass device's output conductance, xdp's and the sink's output conductances times their mirror gains, and o1's error in following vdd). The crossing is that transconductance over 2 pi C. For a given injection the rejection and the crossing therefore rise together, and the amplifier's output pole (near 80 MHz) sets how far the crossing may go. With 100 pF the crossing would sit near 600 MHz at 40 dB, so the decoupling is about 1 nF of thin-oxide MOS with 240 pF of MIM above it, in about 0.12 mm2, and the crossing lies at 36 to 63 MHz at 4 mA.

The first bench runs gave 4 to 20 degrees of margin at the largest load, and 27.6 dB of rejection at ss, where the pass device has only 0.31 V across it.

Measurement
-----------

umbrack/benches/regulator.py copies the regulator subcircuit from the netlist that the bench simulates and moves the gate on fb to a break node, closed through a 0 V source. A voltage and a current injection at every load (0.3, 1, 2 and 4 mA) give the loop gain by Middlebrook's double injection. The rejection comes from a second copy fed by a 1.2 V source, loaded by 2 mA, from 100 kHz to 10 MHz. The noise comes from .noise on vreg with the bandgap cell in front. Every copy takes ib from a bias block of its own on the copy's supply, as the core does.

The ring's supply at 1 GHz was measured from the osc bench's decks on the drawn ring at tt: 0.96 mA at 1.04 GHz (band 3, ctrl 0.85 V), 1.42 mA at 2.06 GHz (band 0, ctrl 1.25 V) and 0.48 mA at 0.20 GHz (band 15, ctrl 0.45 V), all on vdd. The bench loads the regulator with 2 mA at 1 GHz, because the ring on vreg runs faster and is to be drawn again.

Results
-------

Regulator bench, schematic regulator, bandgap and bias block, local runs in build/run/reg/final-<corner>:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - vreg_v
     - 1.402
     - 1.396
     - 1.398
   * - vbg_v (bandgap cell)
     - 1.201
     - 1.195
     - 1.197
   * - rejection_min_db
     - 43.04
     - 41.38
     - 43.64
   * - phase_margin_deg (least, at 4 mA)
     - 51.74
     - 59.11
     - 49.78
   * - noise_nv_rthz_1mhz
     - 12.52
     - 14.75
     - 10.99
   * - dropout_v (1.71 V, 4 mA)
     - 0.113
     - 0.085
     - 0.144
   * - power_mw (2 mA load)
     - 2.645
     - 2.392
     - 2.979
   * - settle_ns (with the bandgap)
     - 420
     - 516
     - 377
   * - settle_alone_ns (1.2 V source)
     - 374
     - 422
     - 334
   * - vreg_bypass_v (1.71 V, 4 mA)
     - 1.677
     - 1.675
     - 1.680

The rejection of 46 dB aimed for is missed at every corner (best 43.6 dB at ff), and the least rejection now lies at 100 kHz, where it is flat. The noise at ss lies within 0.25 nV/rtHz of the 15 nV/rtHz budget. The power is above the 2 mW of the budget, because the tail current was raised to 500 uA for the pair's thermal noise, and xdd takes a tenth of the load current on top of the pass device. The start-up buffer draws no current once bypass ends, and the filter on the bias copy draws none at all (notes on the regulator reference filter at start-up and on the regulator tail current from the bias block).

Attempts
--------

Each attempt is a bench run (or a scratch AC run where named) at the corner given, in build/run/regulator/regulator-<corner>, which every attempt overwrote. Rejection at 2 mA, margin least over the four loads.

.. list-table::
   :header-rows: 1

   * - change
     - corner
     - rejection, dB
     - margin, degrees
     - noise, nV/rtHz
   * - first cut: pass W 400 L 0.15, about 50 pF, scratch AC
     - tt
     - 22.0
     - 
     - 
   * - pass W 800 L 0.35, scratch AC
     - tt
     - 25.5
     - 
     - 
   * - bias copy widened (note on the bias copy), scratch AC
     - tt
     - 32.8
     - 
     - 
   * - xdp W 10 L 0.5 into a 1:4 mirror, 200 pF MIM and 410 pF MOS
     - tt
     - 28.9
     - 19.9 (4 mA loop saturated)
     - 
   * - low-threshold loads (note on the amplifier headroom)
     - tt
     - 43.5
     - 4.0
     - 
   * - tail 400 uA, loads W 40, filter 22 pF
     - tt
     - 44.7
     - 16.6
     - 
   * - 15 + 15 decoupling units, pass W 700 L 0.25, 1 pF across the upper divider resistor
     - tt
     - 43.7
     - 50.1
     - 22.2
   * - pair W 90 L 2, divider units 1.34 kOhm, 6 pF across the upper resistor, filter 22 pF
     - tt
     - 42.1
     - 36.9
     - 13.35
   * - loads and xdp at L 0.35
     - tt
     - 35.7
     - 68.1
     - 14.8
   * - xdp alone at L 0.35
     - tt
     - 40.2
     - 43.3
     - 13.4
   * - 20 + 20 decoupling units
     - tt
     - 42.1
     - 46.4
     - 13.3
   * - the same
     - ss
     - 27.6
     - 51.1
     - 15.6
   * - bias copy at 1 uA/um, xdw W 60, pass W 1000 L 0.25
     - ss
     - 39.8
     - 50.0
     - 15.6
   * - pass L 0.35
     - ss
     - 41.5
     - 46.3
     - 15.33
   * - the same
     - tt
     - 43.3
     - 40.6
     - 13.1
   * - pair L 2.5, divider units 1 kOhm
     - ss
     - 40.8
     - 47.2
     - 15.54
   * - pair back to L 2
     - ss
     - 41.4
     - 46.7
     - 14.98
   * - 24 + 24 decoupling units
     - ff
     - 43.9
     - 45.6
     - 11.5
   * - the same, with the bandgap cell as it then stood
     - ss
     - 41.4
     - 52.7
     - 15.29
   * - tail 500 uA
     - ss
     - 41.5
     - 57.6
     - 15.18
   * - filter resistor 2.3 MOhm, 3 kHz (kept)
     - ss
     - 41.5
     - 57.6
     - 14.77

A cascode on the input pair, biased from two NMOS diodes, was tried in scratch AC runs at ss to stop o1's swing reaching vref. The diodes gave 1.05 V at 125 C, the pair left saturation and the loop's transconductance fell from 0.20 to 0.03 S, so the cascode was dropped. At ss the bandgap cell put 3.9 nV/rtHz on vreg at 1 MHz through the 6.5 kHz filter, which the 3 kHz filter halves.

Attempts on the rejection aim and the power
-------------------------------------------

Each attempt below is one regulator bench run at the corner given, with the design of the results above and one change, in the run folder named. None was kept, because each lowered the phase margin.

.. list-table::
   :header-rows: 1

   * - change
     - run
     - rejection, dB
     - margin, degrees
     - noise, nV/rtHz
     - power, mW
   * - none (the design)
     - build/run/reg/final-tt
     - 43.04
     - 51.74
     - 12.52
     - 2.645
   * - loads xld and xlo W 80 L 1
     - build/run/reg/aim1-tt
     - 49.14
     - 10.54
     - 11.76
     - 2.645
   * - xdp W 20 L 1
     - build/run/reg/aim2-tt
     - 44.44
     - 39.75
     - 12.46
     - 2.650
   * - xdn W 10 L 0.6 and xds W 40 L 0.6
     - build/run/reg/aim3-tt
     - 43.95
     - 48.42
     - 12.24
     - 2.650
   * - none (the design)
     - build/run/reg/final-ss
     - 41.38
     - 59.11
     - 14.75
     - 2.392
   * - tail W 80, 400 uA
     - build/run/reg/power1-ss
     - 41.30
     - 54.20
     - 14.83
     - 2.207

The longer loads doubled the amplifier's gain, which raised the rejection but moved the loop's crossing up and the amplifier's output pole down. The longer xdp and the longer driver mirror cut the current that the supply injects, and their larger gates lowered the poles of o1 and dn. A gain that falls again before the crossing would raise only the flat part. Near 10 MHz the rejection is 44.7 dB at tt and 43.4 dB at ss (scratch AC runs with an ideal ib in build/run/reg/scratch), and raising it to 46 dB needs more decoupling to hold the crossing where the amplifier's output pole allows it.
