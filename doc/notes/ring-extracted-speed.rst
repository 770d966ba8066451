Drawn ring too slow for band 0 when cold
========================================

The drawn ring (layout/ring.py) extracts at 0.84 to 0.87 of the schematic.
Its wiring on the ring nodes is 16.6, 16.8 and 18.8 fF on n1, n2 and n3, where the schematic's ``cw_n1`` to ``cw_n3`` estimate 12 fF each.
On the extracted ring the drift bench reads -0.048 V at ss, because band 0 at ss and -40 C no longer reaches 1.0 GHz at tap B (1.106 GHz on the schematic), so the calibration sets band_fail for a start at N = 31 or 32.

None of the figures below come from a drawing.
They are from copies of the schematic in which ``cw_n1``, ``cw_n2`` and ``cw_n3`` were set to the extracted 16.6, 16.8 and 18.8 fF as a proxy of the drawing, and every other wire load kept its estimate.
The proxy reproduces the miss but not its full size, reading -0.033 V where the extraction reads -0.048 V.
The rest is most likely the coupling of the bank plates and of other nets to the ring nodes, which the extraction carries and the proxy leaves out.
A copy that only just meets the row on the proxy will therefore still miss it on the drawing.

Changes tried
-------------

Four changes were tried on the proxy, one at a time and then together:

- The V-to-I pair (xmvd, xmvm) at W 128 and L 2 um, and the bias copy (xmcopy) with its diode (xmpb) at W 15 and L 2 um, which keeps their W/L and currents. A second form has the pair at W 64 and L 2 um.
- The bank switches at 0.42 of the first cut (0.42, 0.84, 1.68 and 3.36 um) with their junction areas scaled.
- The first output inverter on n3 at half width (xmop1 0.75 um, xmon1 0.5 um), which takes roughly as much gate load off n3 as its extra wiring adds.
- Half the drain junction area on the starving devices (xmps1 to xmps3, xmns1 to xmns3), which lightens pt and nb.

The drift and osc figures are from the drift and osc benches, and the jitter figures are model estimates from the jitter bench (.noise and the ring's impulse sensitivity). All of them were run on the schematic with the proxy wiring on 2026-12-23, and the run folders in the tables are under build/, each with its bench output in a .log file of the same name beside it. The band 0 figure is the bench's reach at tap B at ss and -40 C. The first row is the schematic with its estimated wiring and is given for reference (drift in build/ringw/final/drift-ss, 2026-12-22, jitter in build/jitterw/sim, 2026-12-23).

.. list-table:: Proxy of the drawn ring, schematic with extracted ring-node wiring
   :header-rows: 1

   * - Copy
     - ``drift_margin_v`` at ss (V)
     - band 0 at tap B, ss, -40 C (GHz)
     - jitter at tt (ps), lock band
     - run folders
   * - schematic, estimated wiring (reference)
     - +0.054
     - 1.106
     - 15.37, band 2
     - ringw/final/drift-ss, jitterw/sim
   * - proxy
     - -0.033
     - 0.964
     - 15.39, band 1
     - explorew/drift-ss-proxy, explorew/runs/jitter-tt-proxy
   * - proxy, V-to-I pair and bias copy at L 2 um
     - -0.034
     - 0.962
     - 15.68, band 1
     - explorew/runs/drift-ss-vi, explorew/runs/jitter-tt-vi
   * - proxy, switches at 0.42 times
     - -0.010
     - 0.988
     - not run
     - explorew/runs/drift-ss-sw
   * - proxy, half-width inverter on n3
     - -0.023
     - 0.974
     - not run
     - explorew/runs/drift-ss-inv
   * - proxy, switches and inverter
     - -0.008
     - 0.999
     - 14.21, band 2
     - explorew/runs/drift-ss-swinv, explorew/runs/jitter-tt-swinv
   * - proxy, all three
     - -0.002
     - 0.997
     - 13.94, band 2
     - explorew/runs/drift-ss-all, explorew/runs/jitter-tt-all
   * - proxy, all three with the pair at W 64 um
     - -0.005
     - 0.995
     - 13.69, band 2
     - explorew/runs/drift-ss-allnarrow, explorew/runs/jitter-tt-allnarrow
   * - proxy, all three and half the starving drain junctions
     - -0.021
     - 0.976
     - not run
     - explorew/runs/drift-ss-alldrain

No copy meets the drift row, even on the proxy.
Switches and inverter together bring band 0 to 0.999 GHz at tap B, 3.7 % above the proxy. That still falls short of 1.0 GHz, and the drawing loses about 0.015 V of margin more than the proxy.
Lighter starving drains make band 0 slower, as the note on the bank switches' load found at the mid tap. The charge that pt and nb hold between edges helps each edge, so this change was dropped.

The jitter gain comes from the faster bands that the switches and the inverter give, not from the longer V-to-I pair.
With the faster bands the preset puts the loop in band 2 instead of band 1, where the share of the ring switches and starving devices falls from 8.2 to 6.7 ps.
The longer pair alone, with the W/L kept, gave 15.68 ps in band 1, so the 14.57 ps that .noise alone predicted is not borne out by the full bench.
The narrower pair (W 64 um, L 2 um) lowers the V-to-I share to 7.66 ps. It runs at a larger VGS, and its headroom at the top of the window at ss was not checked beyond the osc bench.

Rows of the oscillator
----------------------

The osc bench was run on the proxy and on the two leading copies at ss and ff (schematic with proxy wiring, 2026-12-23, run folders explorew/runs/osc-ss-COPY and osc-ff-COPY under build/, with COPY one of proxy, swinv, all and allnarrow).

.. list-table:: Osc bench on the proxy, ss and ff
   :header-rows: 1

   * - Copy
     - ``f_low_ghz``
     - ``f_high_ghz``
     - ``overlap_pct``
     - ``reach_low_pct``, ``reach_high_pct``
     - ``ring_duty_min_pct``, ``ring_duty_max_pct``
   * - proxy
     - 0.163, 0.217
     - 1.235, 2.087
     - 72.95, 79.33
     - 30.00 and 20.59, 35.91 and 29.78
     - 49.24 and 50.79, 48.51 and 48.81
   * - switches and inverter
     - 0.164, 0.219
     - 1.280, 2.156
     - 72.42, 78.37
     - 29.29 and 20.13, 34.02 and 29.00
     - 48.75 and 50.53, 48.73 and 49.08
   * - all three
     - 0.162, 0.216
     - 1.282, 2.157
     - 72.92, 78.45
     - 29.91 and 20.37, 34.21 and 29.11
     - 48.75 and 50.53, 48.78 and 49.08
   * - all three with the pair at W 64 um
     - 0.162, 0.216
     - 1.268, 2.131
     - 72.17, 78.01
     - 29.88 and 19.08, 34.17 and 27.60
     - 48.75 and 50.53, 48.78 and 49.08

Every copy keeps ``f_low_ghz`` under 0.5 GHz, an overlap far above 10 % and a duty cycle within 40 to 60 %.
With all three changes the drift bench at tt and ff reads +0.201 and +0.294 V (explorew/runs/drift-tt-all and drift-ff-all).

Fix
---

The stages, the banks and the bias currents after the bias filter are now twice the first cut, and the output inverters are unchanged.
Every device of a stage and every bank switch is twice as wide, each bank capacitor has twice the area, and the bias copy, the V-to-I and the summing mirrors carry twice the current at the same current density.
The wiring then takes about half the share of each node that it took, and the relative noise power of the stage and bias currents halves.

Before the ring was drawn again, the doubled schematic was run with a heavier proxy than above: 20, 20 and 22.5 fF on n1, n2 and n3, 3 fF on each of pt1 to pt3, nb1 to nb3 and nvi, and 8 fF on vbn and vbp.
With this proxy the ring at its first-cut sizes reads -0.102 V at ss, and the doubled ring reads +0.035 V (drift bench, schematic with proxy wiring, 2026-12-23, build/k2w/runs/drift-ss-base and drift-ss-k2).
Band 0 at ss and -40 C reaches 1.221 GHz at tap B.
The least margin moves to the hot end, where band 1, chosen at -40 C for 0.75 GHz, needs ctrl at 0.485 V at 125 C.

The other benches on the doubled proxy (schematic, 2026-12-23, run folders under build/k2w/runs):

- Jitter at tt: 11.19 ps (model estimate), with the ring at 4.77, the bias path at 7.46 and the V-to-I at 6.29 ps, in band 3.
- Osc: ``f_high_ghz`` 1.542 and 2.647 at ss and ff, ``f_low_ghz`` 0.181 and 0.230, overlap 68.5 and 78.4 %, ring duty 48.9 to 50.9 %, ring power 1.34 and 1.96 mW.
- Drift: +0.167 and +0.280 V at tt and ff.
- Divider at ff: every ratio exact at 3.098 GHz.
- Loop: locked at tt, ss and ff, static phase 23.3, 31.4 and 13.3 ps, spur -80.8, -94.0 and -60.5 dBc, ``model_error_pct`` 3.3, 7.9 and 11.5 %, power 4.01 mW at tt.

The figures of the drawn ring are in the datasheet and the README.
