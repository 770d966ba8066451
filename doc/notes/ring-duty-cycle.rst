Ring output duty cycle low
==========================

The osc output of the first cut had a duty cycle of 41 to 42 % in every band at the typical corner.
The first inverter after node 3 (PMOS 1.5 um, NMOS 0.5 um) switched well above vdd/2, so node 3's slow starved edges were read as high for less than half a period.
The NMOS was widened to 1 um, which moves the threshold down and puts the duty cycle at 48.4 % and 50.1 % at 0.5 and 1.0 GHz in the osc bench at the typical corner.
