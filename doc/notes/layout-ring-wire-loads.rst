Drawn ring fails the match on its wire loads
============================================

With layout/ring.py drawing every device of the ``ring`` subcircuit, ``signoff run signoff/ring.toml --only drc,lvs`` passed drc and failed lvs, because spice/ring.spice still holds the 32 ``cw_*`` capacitors that stood in for the wiring before the drawing. They are ideal elements and can't be drawn. With those lines removed from a copy of the schematic, the match passed, so the drawing itself agrees with the schematic in devices, nets and sizes.

The ``cw_*`` lines are now gone from spice/ring.spice, because the extraction carries the wiring, and the models configuration simulates the extracted ring. With the first drawing, in the ring bench (band 0, ctrl 1.25 V) the extracted ring reached 1.56, 1.23 and 2.02 GHz at tt, ss and ff, where the schematic with its wire loads gave 1.81, 1.41 and 2.41 GHz.

When you run netgen by hand on the schematic, strip the ``$`` comments first. The comment on ``xrvi`` holds ``ctrl = 0.83 V``, and netgen read it as a property, which gave a property error that signoff's own match does not show.
