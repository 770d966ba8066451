V-to-I leaves saturation at the top of the window
=================================================

With a 2 um PMOS diode above the V-to-I device, the V-to-I current rose by only 2.3 uA between ctrl = 1.05 V and 1.25 V, against 5.2 uA between 0.85 V and 1.05 V (operating points at the typical corner).
The diode's 1.25 V drop put the drain of the low-threshold device within 0.1 V of its source, which follows ctrl up to about 0.5 V, so the device went into triode.
The diode and its mirror were widened to 16 um, so that the drain stays near 0.62 V at ctrl = 1.25 V and the current rises by the same amount in each step of the window.
