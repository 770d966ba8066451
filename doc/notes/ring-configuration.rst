Drawn ring configuration
========================

The ring's configuration (``signoff/ring.toml``) names its layout as ``build/gds/ring.gds``, which ``make layout`` draws with ``layout/ring.py``. ``make layout`` removes the old GDS before it runs the script and fails when no new one is written, so a stale drawing is never judged.

Missing drawing
---------------

When the GDS is missing, ``signoff run signoff/ring.toml`` stops each of drc, lvs and pex with "layout of ring: there is no file build/gds/ring.gds", and every run of the ``ring`` bench gives no value, so the schematic is not simulated either. Pending rows on these checks turn the verdict into SIGNOFF OPEN, but the run then holds nothing at all.

With ``layout = ""`` the same configuration marks drc, lvs, pex and lef not applicable ("no cell has a layout yet"), fails the row ``ring_top`` with "ring has no layout yet; met on the schematic", and holds the schematic to the row in the item ``ring_top/schematic``. You should use that form whenever the drawing is taken out, with ``ring:spec:ring_top`` in ``signoff/pending``.

Wire loads in the schematic
---------------------------

The first run on the drawing failed lvs with "the schematic holds ideal elements, which can't be drawn: cw_pbf, cw_pb, cw_tgate, cw_ta, cw_tb and 27 more". These are the estimated wire loads of ``spice/ring.spice``, which the extraction replaces. In a copy of the project whose ``spice/ring.spice`` had no wire loads, lvs matched 73 devices and 10 ports and the planted missing via was caught. The wire loads are now gone from the schematic, and the models configuration names the ring's layout with ``parasitics = "c"``, because the osc, divider and loop benches would otherwise run a ring with no wiring at all.

Extracted node names
--------------------

The ring bench starts n1 at mid-supply with ``.ic v(xring.n1)``, as the osc bench does. ngspice only warns ("IC on non-existent node") when the netlist has no such node, and the ring then starts from 0 V, which reads band 0 fast for about 10 ns. The bench fails when that warning appears, so the extracted netlist must keep the schematic's name n1 for the first ring node.
