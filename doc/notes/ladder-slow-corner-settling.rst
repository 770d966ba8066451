Ladder settling too slow at the slow corner
===========================================

With 20 uA tails and W 10 um input pairs, the buffer settled within 2 mV in 300 ns (mid to A) and 306 ns (A to B) at ss, against 256 ns. Near tap A only the pfet pair conducts, so the transconductance is half and the settling is linear rather than slew-limited. The tails were raised to 30 uA and the pairs widened to W 20 um for a higher gm/ID, with the diodes and the output scaled to match. The ss settle times became 195 ns and 212 ns. The ladder bench at ss (``python3 -m umbrack.benches.ladder --corner ss``) showed both results.
