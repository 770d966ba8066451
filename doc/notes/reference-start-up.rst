Bandgap start-up and settling
=============================

The core has a second state with no current, which the start-up leaves by raising o1, the amplifier's slow node, with a 0.42 um pfet until a replica of the output (vrep, one mirror copy into four times r3, without the output's load) passes the threshold of a low-threshold nfet. Several designs came before it. The settling time below is from en rising to vbg within 0.5 % of its final value, with 1 pF on vbg. vbg must settle within the controller's 1.02 us of power-up, and the regulator needs part of that time after it.

A kick that pulled vg down while vbg was low left o1 near 0.1 V. The core then cycled around the sense level with a period near 500 ns and never settled (transient at tt, 27 C). The kick was moved to o1.

A kick on o1 that ended on vbg let o1 run 0.2 V past its working point while vbg charged, and vbg rang for about 1.2 us. A diode that held o1 near the working point during the kick cut the ring, but at ss, 1.71 V, -40 C the held current gave vbg 0.62 V, below the sense threshold, so the kick never ended. That state was stable, and the first bench read it as a figure because its start-up check only refused outputs under half of 1.2 V. The check now refuses anything under 0.96 V, and the diode was removed, because a clamp can hold the core below any sense level that varies with corner.

Sensing the unloaded replica instead of vbg ended the kick within a few nanoseconds of the current, so a kick without a clamp cannot hold the core, but vg's 2.3 pF of mirror gates still lagged o1. With one diode on vg the loop had 49 to 55 degrees of margin and rang after the kick. A 40 kOhm zero resistor raised the margin to 90 degrees but left a slow tail, and doubling the second stage (two diodes and four sinks) moved vg's pole up so that 20 kOhm gives the same margin.

Settling at the corner's own point (reference bench, ns):

=========================================================  ======  ======  ======
design                                                     tt      ss      ff
=========================================================  ======  ======  ======
clamp W 12, nfet_01v8 sense                                679     1104    517
clamp W 7, low-threshold sense nfet                        716     794     589
clamp W 7 and a pull on vg during the kick                 1176    1434    1262
clamp W 9                                                  727     839     546
clamp W 11                                                 613     974     554
clamp W 9 and two extra sinks during the kick              777     885     602
replica sense, no clamp, no zero                           920     1175    811
replica sense, 40 kOhm zero                                833     1102    663
replica sense, doubled second stage, 10 kOhm zero          554     799     397
replica sense, doubled second stage, 20 kOhm zero          334     562     359
=========================================================  ======  ======  ======

The runs are in build/run/reference/reference-tt, -ss and -ff, each overwritten by the next design. The first row's ss run accepted the locked state at 1.71 V, -40 C, and every clamp row rests on a state that can lock. The last row is the design. Its worst over the nine supply and temperature points of each corner is 568 ns at tt, 713 ns at ss and 539 ns at ff, all at 1.71 V.
