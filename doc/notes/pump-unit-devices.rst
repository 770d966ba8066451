Pump bank built from unit devices
=================================

The first pump netlist gave 10.8 uA at code 1 and 54 uA at code 31 in a DC run at tt (pump code sweep with up held on). The bits had been written as one kit device with mult=2^k, and the kit's device subcircuits use mult only in the mismatch expression, so every bit carried one unit's current. Scaling the width with nf instead left the wide bits 10 % stronger per unit than the single unit, which would have shown as an up/down ratio error at some codes.

Each bit of the up and down banks, and the replica, is now made of repeated unit instances (PMOS 10/4, NMOS 3/4), and code 1, 16 and 31 give 3.70, 59.2 and 114.5 uA with up and down within 0.4 % at tt.
