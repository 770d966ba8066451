Ring tunes too little when the switches limit the current
==========================================================

The first cut of the ring, with starving mirrors of 12 times the summing diodes (about 620 uA a stage) and three quarters of the current copied from the bias, tuned band 0 by only 4.5 % either way over the control window at the typical corner (1.74 to 1.88 GHz), although the ring current changed by 17 %.
At that current the 4 um PMOS switch, not the starving device, sets the edge rate, so the frequency no longer follows the current.
Removing the starving devices' junction areas, or decoupling vbp and vbn, changed the reach by under 2 %, which ruled out charge sharing and bias bounce.
The starving mirrors were cut to 6 times the diodes, the switches widened to 8 um (PMOS) and 3 um (NMOS), and the V-to-I was given about half the mid-tap current.
Band 0 then reaches 22.9 % below and 19.8 % above its mid-tap frequency in the osc bench at the typical corner.
