Run time of the impulse sensitivity transient
=============================================

The ring's impulse sensitivity is taken in one transient of four copies of the bias, ring, prescaler and corrector at the lock point: one clean ring and one ring kicked on each of n1, n2 and n3. Each kick is a 2 fC triangle of 20 ps, and its phase shift is read from the output edges that follow it against the clean ring's. The step limit is 200 steps of the 1 GHz cycle.

The first form (24 kicks a node, 3 cycles apart, 12 ns to start) ran for 85 ns and took about 3.7 minutes of CPU at tt, so the whole bench took 5.5 minutes (329 s) before its last steps, against 6 allowed. A single copy of the ring with its loads costs about 0.55 s of CPU a simulated nanosecond, of which the corrector's input stage is about 40 %.

The kicks are now 20 a node and 2 cycles apart, read from one cycle after each kick, with 8 ns to start, so the transient runs 50 ns. On band 2 at ctrl 0.7813 V (tt, build/jitterw/dev) it took 139 s of CPU, and every node gave a smooth sensitivity over the cycle (rms 22 to 24 rad/pC, the three curves a third of a cycle apart). The corrector stays in the deck because the ring's output carries its load. The whole bench then took 3.95 minutes of CPU by its own count, and 4.17 minutes (246.2 s user, 3.8 s system) for ``signoff sim signoff/umbrack.toml jitter --corner tt`` (build/jitterw/sim, 2026-12-23), of which the presets and the model's filter and pump fits took 1.51 and the sensitivity transient 1.94.
