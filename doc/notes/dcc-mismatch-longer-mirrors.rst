Longer duty-adjust mirrors lose the adjust range
================================================

Two ways of making the head and foot mirrors of the duty adjust match better were tried on the open-loop corrector (vctl held by a source, 0.5 GHz input, vctl stepped from 0.4 to 1.7 V) with mismatch sample 3 and without mismatch.

Moving both references and all six heads and feet to L = 0.5 um, at twice the width, cut the shift between the two runs from about 8 % to under 2 %.
The highest duty cycle reachable from a 40 % input fell from 56.5 % to 48.5 %, so the loop could no longer reach 50 % at all.
The wider heads and feet put more junction capacitance on the head and foot nodes, and the charge that these nodes share with the stage output at each edge shortens the slow edge.

Moving both references to L = 0.3 um, with the heads and feet left at L = 0.15 um, shifted the whole transfer curve.
With a 50 % input the balance point fell to about 0.6 V and the lowest reachable duty cycle was 48 %, so a 60 % input could not be corrected.
The pull-up reference sets the lower end of the range as much as the pull-down reference sets the upper end, so only the pull-down reference was changed in the end.
