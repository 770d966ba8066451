Pump amplifiers near the top of the window
==========================================

With ctrl at 1.25 V the replica node sat 45 mV below ctrl at tt and the dummy node 110 mV below it at code 31 (pump DC run with up held on). Both amplifiers use an NMOS and a PMOS input pair in parallel, and near the top of the window only the NMOS pair conducts. Its output cannot fall much below ctrl minus one gate-source voltage, while the PMOS bank gate (vgp) must sit near 0.56 V because the long PMOS devices need about 1.24 V of source-gate voltage.

The dummy buffer was fixed by making its output device four times wider, so that its gate rests above 0.8 V. The match amplifier keeps the 45 mV error, which costs under 0.1 % of current match with 4 um devices. A folded output stage would remove it if a later corner needs it.
