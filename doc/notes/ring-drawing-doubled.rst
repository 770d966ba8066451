Ring drawn at twice the first sizes
===================================

The ring is drawn again (layout/ring.py) at the sizes of spice/ring.spice with the stages, banks and bias currents doubled.
Stage 1 sits between stages 2 and 3, so the track that spans all three columns is n2's, and the bank of n2 lies right under it.
The banks of n1 and n3 lie to the left and right, and their risers reach the track ends that face them with about 7 um of horizontal met4 each.
Each node track spans only its own links, and no node carries a stub.

Failures met
------------

The first build at these sizes failed drc twice, and its ring nodes were not alike.

- Magic reported LU.3 on the input pfet of the leftmost stage. Its 8 um fingers put it more than 15 um from the well taps of the starving pfets, and the input pfets have no taps of their own. A well tie strip now sits left of the stage columns and is tied to vdd on met1.
- Both decks reported met1 spacing (m1.2, met1.2) under every input nfet. With two fingers the nfet's source pin spans the jog that joins it to the starving nfet's drain, and the jog stopped 0.07 um short of it. The jog now runs up to the pin.
- n3 carried 24.70 fF of wiring against 22.34 fF on n2, which is 10.6 % more. The first output inverter's pfet sat level with the tall input pfets, so its gate link ran 12.7 um of met2 on n3. The inverter pfets are now lowered until their drains line up with those of the input pfets, which brought n3 to 24.08 fF without padding the other nodes.

The MIM cell's bottom plate also ran a 1.6 um met3 strip along the whole side of each cap to reach its via near the bottom. It is now a tab beside the via only. That took about 1 fF off each ring node, but it left the bottom plates' own capacitance to vss almost unchanged (2.3 to 4.4 fF a plate), because that comes from the plate's area and the met1 drop to its switch.

Wiring
------

The figures are the sums of every extracted capacitor on the net in build/extracted/ring.spice (``signoff extract signoff/ring.toml ring``, capacitance only, 2026-12-23). The devices' junction and gate capacitance is not included.
The first drawing's figures come from its extraction at the first sizes.

.. list-table:: Extracted wiring per net (fF)
   :header-rows: 1

   * - Net
     - first drawing
     - this drawing
   * - n1, n2, n3
     - 16.58, 16.76, 18.76
     - 21.54, 21.40, 23.12
   * - pt1, pt2, pt3
     - 6.56, 6.58, 6.56
     - 13.04, 13.03, 12.99
   * - nb1, nb2, nb3
     - 2.03, 2.03, 2.03
     - 3.13, 3.14, 3.11
   * - vbn, vbp, nvi
     - 31.70, 18.44, 29.79
     - 54.08, 26.11, 54.10
   * - nout
     - 3.51
     - 3.16

Note that the ring nodes grew, but mostly in parts that scale with the devices.
The coupling of each node to its own bank's bottom plates went from 5.5 to 8.8 fF, and to its own stage's pt and nb from 1.7 to 3.6 fF.
What is left (the tracks, links and risers to the other ring nodes, the supplies and the rest) fell from 9.4, 9.3 and 11.6 fF to 9.2, 9.1 and 10.7 fF.
n3 stays 8 % above n2, because it also drives the output inverter.

Reach
-----

The ring bench (band 0, ctrl 1.25 V) was run on the extraction with ``signoff sim signoff/ring.toml ring --corner C --out build/layout2w/ring-C -j 1``, and on the schematic, which no longer holds any wire loads, with ``python3 -m umbrack.bench ring`` in build/layout2w/ring-C-schematic (2026-12-23).

.. list-table:: ``f_high_ghz``
   :header-rows: 1

   * - Corner
     - drawn ring
     - schematic
     - ratio
   * - ss (1.71 V, 125 C)
     - 1.596
     - 2.281
     - 0.70
   * - tt (1.8 V, 27 C)
     - 2.050
     - 3.011
     - 0.68
   * - ff (1.89 V, -40 C)
     - 2.670
     - 4.035
     - 0.66

The first drawing reached 1.228, 1.560 and 2.019 GHz at the first sizes.
The ring bench does not cover band 0 at tap B at ss and -40 C, where the first drawing missed 1.0 GHz. You need the drift bench on the extraction for that.

Drift on the drawn ring
-----------------------

On the extraction of this drawing the drift bench read -0.016 V at ss (2026-12-23, build/layout2w/drift-ss-extracted).
Band 0 now reaches 1.243 GHz at tap B at -40 C, so the cold miss of the first drawing is gone.
The new miss is at the hot end. The search kept band 1 at -40 C for 0.75 GHz, 5.6 % above the target at the mid tap, and at 125 C that band needs ctrl at 0.434 V, below the window.
At ss the ring runs about 35 % faster at 125 C than at -40 C, and the mid tap, which scales with vdd, sat at 0.80 V, well below the window's centre of 0.85 V.
That left 0.35 V of window below the mid tap and 0.45 V above it, and the hot end used the short side.

The mid-tap divider's lower resistor (``xrm`` in spice/ladder.spice) went from l = 80 to 86 um, which puts the mid tap at 0.49 of vdd (0.84 V at ss, 0.88 V at tt).
With it the drift bench on the extraction reads +0.062 V at ss, with the hot end (+0.062 V, band 0 for 1.0 GHz) and the cold end (+0.064 V, band 2 for 1.0 GHz) now alike (build/tapw/drift-ss-86).
A further step to l = 90 gave the same +0.062 V at ss and +0.196 and +0.247 V at tt and ff (build/tapw/drift-ss-90, drift-tt-90, drift-ff-90), so the smaller step was kept.

Fewer fingers
-------------

Magic extracts every drawn gate finger as a transistor of its own, and the match merges them back into the schematic's devices.
The doubled drawing gave 115 MOS instances against the schematic's 52, and simulation time in ngspice grows with that count.
Several bias devices, which carry DC only, are now drawn with fewer and wider fingers, and the extraction holds 97 MOS instances.
spice/ring.spice is unchanged, because only the split of each device differs.

.. list-table:: Fingers per device
   :header-rows: 1

   * - Device
     - width (um)
     - before
     - now
   * - xmvm, xmvd
     - 128 each
     - 16 x 8
     - 10 x 12.8
   * - xmcopy, xmpb
     - 15, 7.5
     - 4 x 3.75, 2 x 3.75
     - 2 x 7.5, 1 x 7.5
   * - xmvi
     - 20
     - 4 x 5
     - 2 x 10
   * - xmpd
     - 9
     - 2 x 4.5
     - 1 x 9

Mirror pairs keep one finger width, and xmref stays at four fingers of xmtm's width.
The pfets from xmcopy to xmref now start right of the nfets, because at the new sizes they fell above the nfet links, and their own links reach down to the lowest channel tracks.
xmbin and xmsum moved 1 and 0.8 um to the right, and xmpm 0.4 um, to clear the gate links of xmvm and xmvd.
The outline went from 269.4 x 83.0 um to 260.9 x 83.0 um (21645 um2).

Four other splits were tried and not kept:

- Eight fingers of 16 um on xmvm and xmvd failed LU.3, because the far end of each diffusion lay more than 15 um from the device's well tap. Ten fingers of 12.8 um pass.
- One finger on the switches of bits 2 and 3 cut 6 more instances but slowed band 0 from 2.050 to 1.977 GHz at tt. Two fingers share one drain column, while one finger doubles the drain junction on the bottom plate, which sits in series with the MIM cap on the ring node. Those switches keep two fingers.
- One finger of 12 um on xmsum and xmpm (2 fewer instances) moved their threshold against that of the starving devices. The ring at -40 C ran about 1.5 % slower at the mid tap and up to 4.5 % slower at low ctrl, and the drift bench on the extraction fell from +0.062 V (previous drawing, build/fingersw/drift-ss-orig) to +0.053 V at ss (build/fingersw/drift-ss). With two fingers of 6 um it reads +0.070 V (build/fingersw/drift-ss-sum2). Note that the band search is discrete, so a small shift can move it to another band. Drawing xmvi back at four fingers with xmsum and xmpm at one finger read -0.002 V, because the search at -40 C kept band 1 instead of band 2 for 0.75 GHz.
- Two fingers of 25 um on the stage switches (xmps1 to xmps3) were not drawn. They would fail LU.3 in the same way, because the stage column has no well tap below the switch, and growing the column upward would also move the vdd rail.

The ring test deck (the ring bench's deck at tt with the prescaler and corrector, ``ngspice -b`` with one thread) was timed in alternation with the 115-instance extraction (2026-12-23, load average near 1 on 8 cores).
In six runs each it took 9.60 to 11.05 s of user CPU before (median 10.6 s) and 8.68 to 10.18 s with this drawing (median 10.0 s), about 6 % less.
An earlier round on an idle machine, on the 95-instance variant with one-finger xmsum and xmpm, gave 9.27 to 9.43 s against 8.17 to 8.38 s.
The saving is small because the deck also holds the prescaler and the corrector, and the bias devices were never the bulk of the instances.

The ring nodes and the stage tails carry the same wiring as before (n1 to n3 at 21.54, 21.40 and 23.12 fF, pt1 to pt3 at 13.04, 13.03 and 12.99 fF).
nvi and vbn fell from 54.10 and 54.08 to 49.39 and 52.41 fF, and vbp rose from 26.11 to 26.48 fF.
The ring bench on this drawing (``signoff run signoff/ring.toml``, build/signoff/ring, 2026-12-23) reads 2.057, 1.604 and 2.675 GHz at tt, ss and ff, against 2.050, 1.596 and 2.670 GHz before.
