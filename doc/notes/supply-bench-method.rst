Supply bench, the path around the regulator
============================================

The supply bench combined the regulator's AC response H(f) from vdd to vreg with two quasi-static ring gains, K_vreg and K_vdd, and took the sensitivity as abs(K_vreg H(f) + K_vdd).
A transient with a 10 mV peak tone on vdd at 1.5 MHz checks that product, and it must agree within 25 %.
On the bias block before its cascode the check missed by -94.7 % at tt and +1272 % at ff, and on the cascoded bias block by +30.8 % at tt (runs build/run/supply/final-tt, final-ff and final2-tt, schematic ring).

Cause
-----

Most of the ring's vdd gain passes the bias network, and that path is not flat.
The ring's frequency follows the summing node vbn, which the V-to-I and the filtered bias copy both feed and which vbp follows through xmpm and xmpd.
The 100 kHz bias filter and the bias block's ib_ring, which couples more to vdd at MHz, shape vbn's response to vdd.
A quasi-static K_vdd therefore held neither its size nor its phase at 1.5 MHz.

Method
------

The bench now takes the path around the regulator as K_vdd(f) = K_vco T(f) / S + K_direct.
T(f) is vbn's AC response to vdd with the ring's vreg held by an ideal source, so that this path stays apart from the regulator's.
S is vbn's DC slope against ctrl, and K_vco the ring's gain from ctrl at the lock point from the bench's own transients.
K_direct is what remains of the quasi-static K_vdd once the share through vbn at DC is taken out, K_vdd - K_vco T(0) / S, and covers the paths that do not pass vbn, such as the second output inverter and the bank gates.
The sensitivity is abs(K_vreg H(f) + K_vdd(f)), added as complex numbers.

The rejection deck holds, beside the two regulators, a ring in each mode on an ideal vreg at its lock point, with its own bias block and the bias filter in use.
A second ring in each mode sits on a still vdd with the AC on its ctrl, which gives S from the same sweep.
The sweep starts at 10 Hz, far below the filter's corner, so T(0) and S are read at its first point.
Four operating points for the slopes had cost about 25 s more at tt on the schematic ring, because every op of the ring needs gmin stepping (run supply2/dev2-tt against supply2/paths2-tt).

The tone run now carries a second 10 mV tone at 10 MHz, the top of the judged band, where the path through vbn is largest.
Both tones are fitted together over one period of the 1.5 MHz tone.

Attempts
--------

.. list-table:: Tone check against the product, schematic ring, tt
   :header-rows: 1

   * - method
     - predicted at 1.5 MHz (kHz)
     - measured (kHz)
     - check at 1.5 MHz
     - check at 10 MHz
     - run
   * - quasi-static K_vdd
     - 50.74
     - 66.36
     - +30.8 %
     - not run
     - supply/final2-tt
   * - path through vbn
     - 70.92
     - 70.86
     - -0.1 %
     - +14.4 %
     - supply2/dev2-tt

The path through vbn alone closed the check, so no further node (vbp, pbf, or vreg's reach into vbn through xmvk and xmtk) was added.
vbn moves by 0.62 mV/V with vdd at DC, 1.39 mV/V at +59 degrees at 1.5 MHz and 7.4 mV/V at +78 degrees at 10 MHz, against 0.174 V/V from ctrl (run supply2/paths2-tt, schematic ring, tt).
The response rises by about 20 dB a decade above 1 MHz.

Result
------

With the path through vbn the sensitivity peaks at the top of the band.
At tt on the schematic ring it is 33.46 MHz/V at 10 MHz against the row's 7 MHz/V, with K_vreg 694.77 MHz/V, K_vdd -9.031 MHz/V and K_direct -11.995 MHz/V (run supply2/dev2-tt).
The tone at 10 MHz measured 382.65 kHz, 14.4 % above the product, so the transistors confirm the failure.
The ring and the bias block must keep vbn still against vdd at MHz for the row to pass.

An AC run of the same deck on the extracted ring at tt shows where the path starts (run supply2/diag).
The ring's bias input ib follows vdd at DC to within 0.03 %, and at 10 MHz it falls 5.5 % of the ripple short of it, as the bias block's ib_ring couples more to vdd there.
The cascode sources nvc and ncc follow ib, and tgate in the tempering network moves by 0.19 V/V at 10 MHz against 0.003 V/V at DC.
pbf and nvi follow vdd to within 0.6 % at every frequency up to 10 MHz, so the filtered copy's gate and the V-to-I's mirror gate are not the entry.
Holding ib to vdd at MHz, in the bias block or with a capacitor beside the ring's bias diode, is the lead for the fix.
The bench's figures on the extracted ring are in the table below.

.. list-table:: Supply bench on the extracted ring, runs build/run/supply2/final-<corner>
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - sensitivity_mhz_per_v, all at 10 MHz
     - 44.57
     - 34.05
     - 36.88
   * - tone_jitter_ps, a model estimate
     - 11.88
     - 16.21
     - 12.77
   * - sensitivity_mhz_per_v_bypass
     - 91.73
     - 307.11
     - 187.39
   * - tone_jitter_ps_bypass
     - 116.60
     - 380.86
     - 205.35
   * - tone_check_pct at 1.5 MHz
     - -10.18
     - -5.45
     - -11.28
   * - tone_check_high_pct at 10 MHz
     - +18.63
     - +13.51
     - +16.45
   * - k_vreg_mhz_per_v
     - 630.28
     - 747.90
     - 584.45
   * - k_vdd_mhz_per_v, quasi-static
     - -2.327
     - +3.931
     - -3.127
   * - k_direct_mhz_per_v
     - -5.747
     - +0.371
     - -5.968
   * - CPU (min)
     - 4.25
     - 4.19
     - 5.41

Both checks pass at every corner, and the sensitivity row fails at every corner.
The bench's CPU is over its 3 minute budget on the extracted ring.
By the decks' log times the tone run took 81 s at tt and 87 s at ss, the gain deck 42 s and 40 s, and the rejection deck with its four rings 37 s and 33 s, against about 4 s for the regulators alone.

Gain deck at ss
---------------

The gain deck at ss stalled once in trap steps near 1e-17 s at 6.81 ns, vreg 1.4288 V, band 2 and ctrl 0.899 V, on the bias block before its cascode (run supply/final-ss).
The same point on the present bias block ran through at ss in 40 ns, both with n1 started at vdd / 2 and at half of vreg (runs in build/run/supply2/stall).
The ring decks now run again with gear integration when trap stops on a time step that is too small.
