Bandgap draws 27 uA with en low
===============================

In the single-stage draft the shutdown pull-up held vg at the supply, and vg was also the drain of one input device. With its gate at va, near 0 V when off, that device conducted from vg into the tail and on through the other half of the pair into the nfet load, so the cell drew 27 uA with en low (operating point at tt, en at 0 V).

The amplifier's output is now o1, which a shutdown clamp pulls to vss, and vg only drives gates and the second stage's drains. The cell draws 0.07 nA at tt, 2.5 nA at ss and 0.04 nA at ff with en low (reference bench), and vbg rests under 2 uV.
