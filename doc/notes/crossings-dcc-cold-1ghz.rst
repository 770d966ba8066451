Corrector loses pulses at 1 GHz when slow and cold
===================================================

At the slow and cold crossing (ss, 1.71 V, -40 C) the corrector bench settles at 0.5 GHz (50.3 % and 50.2 % on clk_p, within 0.53 % on both outputs) but not at 1 GHz. There the outputs carry about one whole cycle for every ten input cycles, with cycle duty cycles stepping through 1, 37, 54, 64, 80 and 99 %, so the bench judges the worst cycle (49.1 % from 50 %) and reads a 2.1 ns edge. vctl stays between 0.77 and 0.89 V, inside its range, so the integrator is not at a rail.

The duty-adjust stages are too slow. Their heads and feet copy two edge references, and near balance (vctl 0.8 to 0.9 V) these carry about 4 to 5 uA each at this crossing, against about 10 uA at ss and 125 C with the passives low. At -40 C the thresholds of the V-to-I devices rise, so the degenerated nfet and the pfet both lose overdrive from the same vctl, and the 2 uA floors are then a large share of the current. The starved nodes no longer finish their swing within a 0.5 ns half period, which is the failure that the note on slow adjust nodes describes at tt before the copy ratio was raised. The figures come from the operating point of the V-to-I devices alone, with the bench's 10 uA ib.

The edge references need more current at cold, or a V-to-I whose current does not fall with rising thresholds, for example one that is referred to the bias's constant-gm current rather than to a device threshold. Until the corrector is mended the case stands in ``signoff/pending``.
