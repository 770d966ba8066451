Regulator tail current from the bias block
==========================================

The regulator bench first fed ib from an ideal 20 uA source. With ib taken from the bias block's ib_reg output, as in the core, the bias block's noise and its current ripple from vdd reached the error amplifier's tail through the 1:1 copy and the 25:1 mirror. With the regulator of 2026-12-23 the least rejection fell from 41.51 to 38.68 dB at ss, now at 10 MHz, and the noise at 1 MHz rose from 14.77 to 15.77 nV/rtHz, above the 15 nV/rtHz budget (regulator bench, schematic, run in build/run/reg/base-ss). At tt the rejection was 41.48 dB (build/run/reg/base-tt). An ideal source in the same noise deck gave 14.80 nV/rtHz at ss (scratch noise run in build/run/reg/scratch), so the bias block added about 5.6 nV/rtHz in quadrature.

Fix
---

The gate of the copy xbm is filtered against vdd by eight 570 kOhm resistors and a 2 pF PMOS capacitor, a corner near 17 kHz. bias_bypass shorts the resistors through a pfet and an nfet, so the tail starts with ib. The nfet is needed because ib sits about 1.1 V below vdd, where the pfet hardly conducts. The capacitor is small because ib must charge it at start-up. With 6.7 pF vreg settled 691 ns after en with a 1.2 V source at ss, against 336 ns with 2 pF and the nfet switch added (build/run/reg/buf3-ss and buf4-ss).

The resistors' capacitance to vss moved the copy's gate against vdd and cost 0.46 dB of rejection at ss, so their body terminal is on vdd, which in layout is an n-well under them. With an ideal 21.4 uA source at ss the rejection at 100 kHz was 41.56 dB before the start-up buffer and the filter and is 41.41 dB after them (scratch AC runs in build/run/reg/scratch).

Regulator bench, schematic, with the bias block, runs in build/run/reg/base-<corner> (before) and final-<corner> (after):

=================================  ======  ======  ======
figure                             tt      ss      ff
=================================  ======  ======  ======
rejection_min_db, before           41.48   38.68
rejection_min_db, after            43.04   41.38   43.64
noise_nv_rthz_1mhz, before         12.95   15.77
noise_nv_rthz_1mhz, after          12.52   14.75   10.99
=================================  ======  ======  ======

The runs before the change ended with the start-up still moving at 3 us, so their rejection and noise were read from the files they left. No run before the change was made at ff.
