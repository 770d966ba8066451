Model ring lost edges at the bridge threshold
=============================================

The model ring bounds each step to land 0.2 ps past its next edge, and an adc_bridge turns its output into the divider's clock. With the ring 1.04 MHz above its carrier at N = 16 and the pump off, the divider gave a period of 17 ring cycles about twice a microsecond, and in the cold starts at tt the locked loop slipped a ring cycle about every microsecond, so the phase error never settled within 100 ps. The steps did land on the edges, but 0.2 ps past an edge the output is only 0.6 mV above the bridge's threshold, less than Newton's tolerance on a 0.9 V node, so the bridge saw some edges a whole step late or not at all.

Each step now lands 2 ps past the edge, and the output is tanh(4 sin theta) rather than sin theta, so the step clears the threshold by about 20 mV. The divider's own delay is shortened by the 2 ps. In the same open run the fb period then stayed within 1 fs of 16 ring cycles over 5 us (``build/model/slip``).
