Integrator slew sets the corrector's settling time
==================================================

The first closed-loop bench at tt, with a 6 pF integrator capacitor and a 5 uA tail, settled in 1.81 us in the 0.5 GHz, 40 % case, close to the 2 us allowed.
At start-up the outputs are static, so vctl begins at the supply rail and must slew about 0.6 V to its working point, and the tail current limited that slew to under 1 V/us.
The capacitor is now 4 pF and the tail 10 uA, which still keeps the loop at 1 GHz well inside the 8 MHz pole of the averaging filters.
The same bench then settled in 1.01 us.
