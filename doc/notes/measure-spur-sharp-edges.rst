Spur of a clock with edges shorter than the time step
=====================================================

The spur test on a 1 GHz clock with FM sidebands at -40 dBc and 9 ps edges (10 to 90 %), sampled at about 50 uneven steps a cycle, read -39.4 dBc with a rectangular window and reads -38.1 dBc with the Hann window that the spur measurement uses now (see the note on an off-bin carrier). It misses the 0.5 dB tolerance either way, and other seeds of the same time grid read -41.0 to -39.1 dBc.

The error lies in the record, not in the FFT. Each edge falls between two samples, so the linear interpolant moves every edge by a random part of a step, and this phase noise puts 1 to 2 dB of scatter into the sideband bins. A resampling grid of 256 or 1024 points a carrier cycle gives the same figure to 0.01 dB. At 500 steps a cycle the same clock reads -40.01 dBc, and edges of about 35 ps at 50 steps a cycle read within 0.3 dB.

Before you quote a spur, check that each 10 to 90 % edge of the saved waveform spans at least two time steps, and otherwise rerun with a smaller maximum step on that node. The failing case stays in the measurement tests (`test_spur_of_sharp_edged_fm_clock`), beside the same clock sampled at 500 steps a cycle and a clock with 35 ps edges at 50 steps a cycle, both of which pass.
