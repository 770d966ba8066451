Ring drawn on the regulated rail
================================

The ring is drawn again (layout/ring.py) with its stages on vreg.
The stages' pfets, the pfet diode xmpd and the first output inverter share one n-well on vreg, with the vreg pin on met1 at the left end of the switch row.
The bias pfets and the second output inverter keep their well on vdd, and the guard rings run between the two wells.
A p+ substrate ring on vss encloses the stages, the first inverter, xmpd, xcdreg and the three banks.
An n+ ring on vdd in a well of its own runs 1.5 um outside it.
The bias filter capacitor xcfilt now has pbf on its top plate.
The decoupling nfets xcdreg and xcdvdd (w = 40 um, l = 10 um each) sit left of the stages and above the rings.

The devices are those of spice/ring.spice with the repairs of G1 and G3.
The pfet cascodes xmvc and xmcc sit beside xmvm and xmcopy in the pfet row, and take their sources nvc and ncc down to two new channel tracks above the others.
The nfet cascodes xmvk and xmtk sit beside xmvi and xmto in the nfet row.
Their sources nvd and nto and their gate net vreg run on three new tracks below the others, and vreg leaves the stages' rail on met3 between the last stage and the first inverter.
The layout grew from 260.9 x 83.0 um to 283.2 x 104.6 um (29635 um2), and the extraction holds 136 MOS instances where it held 97.

Failures met
------------

Each of these was seen on build/gds/ring.gds with the kit's KLayout deck and Magic's full rules, run as signoff runs them, or in the match of ``signoff extract signoff/ring.toml ring``.

- The first form of this drawing had three rows of nfet gate capacitance and two MIM caps for the decoupling, which the schematic does not hold, so the match reported two nfets and two MIM caps too many. The drawing now holds exactly the schematic's xcdreg and xcdvdd.
- With xmps1 to xmps3 and xmpd drawn as pfet_01v8_lvt at l = 0.3 um, Magic reported poly.1b (LVT PMOS gate length under 0.35 um) on every finger. Every lvt pfet of the schematic is now at 0.35 um or more.
- At an interim size of w = 28 um and l = 2.5 um, xmsum and xmpm in two fingers of 14 um failed LU.2, because the far end of each diffusion lay more than 15 um from the substrate tap. A finger in the nfet row must stay under about 13 um. At their final w = 10 um they are single fingers of 10 um, the finger width of the starving nfets that they mirror into.
- The nfets of the bias row stood at fixed places. Once xmvc pushed xmvd about 6 um to the right, the pb link of xmbyn ran within 0.14 um of xmvd's nvi link (met2.2 in both decks), and the match found pb joined to vbn. Each nfet now moves right from its least gap until its links clear every pfet link above it.

The planted fault (tests/faults/ring_missing_via.patch) was moved to the new line numbers. It applies without offset, its drawing is clean in both decks, and the match reports n3 open at the first inverter's gates.

Wiring
------

The figures are the sums of every extracted capacitor on the net in build/extracted/ring.spice (``signoff extract signoff/ring.toml ring``, capacitance only).
The first column is the committed drawing on vdd, extracted against its own schematic in a copy.
The devices' junction and gate capacitance is not included.

.. list-table:: Extracted wiring per net (fF)
   :header-rows: 1

   * - Net
     - drawing on vdd
     - drawing on vreg
   * - n1, n2, n3
     - 21.54, 21.40, 23.12
     - 22.00, 21.87, 23.76
   * - pt1, pt2, pt3
     - 13.04, 13.03, 12.99
     - 12.28, 12.27, 12.27
   * - nb1, nb2, nb3
     - 3.13, 3.14, 3.11
     - 10.90, 10.91, 10.86
   * - vbn, vbp, nvi
     - 52.41, 26.48, 49.39
     - 59.34, 30.57, 62.82
   * - nvc, ncc, nvd, nto
     - none
     - 37.66, 10.28, 17.98, 8.00
   * - nout
     - 3.16
     - 3.67
   * - pbf to vss
     - 95.4
     - 33.5

Note that pbf's capacitance to vss fell by two thirds with pbf on the top plate. What is left comes from the pbf line and the filter resistor.
nb1 to nb3 grew with the starving nfets, which are now 60 um wide in six fingers.
The ring nodes gained about 0.5 fF each.

Reach
-----

The ring bench (band 0, ctrl 1.25 V) was run on the extraction of this drawing with ``UMBRACK_CORNER=C UMBRACK_DIR=build/run/layout/FOLDER python3 -m umbrack.bench ring`` (folders ring at tt, ring-ss and ring-ff), and on the schematic with ``UMBRACK_SCHEMATIC=1`` added (folders ring-tt-schematic and ring-ss-schematic), on 2026-12-23.

.. list-table:: ``f_high_ghz``
   :header-rows: 1

   * - Corner
     - drawn ring
     - schematic
     - ratio
   * - ss (1.71 V, 125 C)
     - 1.176
     - 1.556
     - 0.76
   * - tt (1.8 V, 27 C)
     - 1.499
     - 2.032
     - 0.74
   * - ff (1.89 V, -40 C)
     - 1.912
     - not run
     -

The drawing on vdd read 1.604 and 2.057 GHz at ss and tt in the sign-off run that the note "Ring drawn at twice the first sizes" quotes in its section "Fewer fingers".
Band 0 on vreg reaches about a quarter less than on vdd, and it still clears the 1.0 GHz row at ss by 18 %.
