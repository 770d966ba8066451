Met3 notches between via pads on a narrow track
===============================================

The first drawing of the ring ran the node tracks on met3 0.4 um wide, with 0.5 um via pads where the stage links land. Where two pads of the same net sat 0.17 um apart on the n3 track (the output inverter's gate link and the n3 plate riser), Magic and the KLayout deck both reported met3.2, because the 0.05 um steps of the pads leave a notch narrower than the 0.3 um spacing. The same happened on met2 where the drains of xmsum and the gate of xmpm, both on vbn, landed 0.53 um apart.

Every met3 track is now drawn as wide as the via pads (0.5 um, pitch 0.9 um), and xmpm moved 0.5 um right. Both DRC decks then reported no errors on build/gds/ring.gds.
