Model ring lost a cycle at N = 16
=================================

At ss the model's cold start at N = 16 locked 20.7 us after enable, but at 25.14 us fb came 1.95 ns late, one ring period, and again at 25.39 us, so the phase error left 100 ps and the lock time read inf (model bench, ss, 2026-12-22). The lock detector was not the cause, because ``locked`` had been set at 20.96 us and held. An earlier run that read 24.16 us had the same slip before the end.

The model ring bounds each step to land 2 ps past its next edge, and the deck limits every step to 1 ns. At N = 16 the locked ring runs at 500 MHz, so its half period equals that limit. With the ring a few ppm slow the planned step (half a period) is cut to 1 ns, each step lands a little earlier than the last, and after a few microseconds the steps sit on the edges themselves. There the output is within a millivolt of the bridge's threshold, the bridge missed a rise and the following fall, and the divider lost a ring cycle. The other N run faster than 500 MHz in lock, where the edge bound is below the 1 ns limit.

A step that ends less than 1 ps past an edge is now followed by a short step to 2 ps past it, so every edge is seen clear of the threshold whatever cut the step. The same cold start at ss and N = 16 then locked at 20.75 us and held the phase error within 44 ps to the end of the run. In the model bench of 2026-12-22 every N from 16 to 32 then locked within 21.90 us at tt, ss and ff, with N = 16 at 20.75, 19.47 and 19.34 us.
