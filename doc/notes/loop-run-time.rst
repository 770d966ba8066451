Run time of the transistor loop
===============================

The full settling run simulates the whole transistor deck (about 570 devices, 11 blocks) for 2.8 us with a 20 ps step limit, 50 steps of the 1 GHz output. Its first locked run at tt took 26.1 minutes of CPU, with three other simulations on the machine, and the full form was kept. In the sign-off run of 2026-12-22 the same run took 36.1, 33.7 and 41.2 minutes of CPU at tt, ss and ff, and the whole bench at ff spent 56.7 of its 60 minutes, with presets and a 0.6 us open-loop run of 9.2 minutes besides. The CI run that followed failed (see the note on the CI time-out).

That is over the plan's line of 30 minutes a corner, so the loop bench now runs the two-run form for good:

1. Presets as before, with the band found by a 4-step binary search at the mid tap and the nearer of the two bands around the target swept in ctrl.
2. An open-loop run of the whole transistor deck for 0.25 us with the pump off, which trims ctrl to the target and measures the ring's bias gate. The open-loop fb periods of the sign-off run were steady from the first period (31.982 to 31.989 ns at tt), so the earlier 0.6 us were not needed.
3. The settling run from a 1 ns reference step, with the transistor bias, receiver, detector, pump, filter and ladder around the behavioural model's oscillator and divider (``model/ring.va`` and ``model/divider.spice``, fitted at the corner; a quadratic in ctrl in ``model/oscillator.spice`` served before the model was built), and the ring's own capacitance on ctrl, measured at the corner, is added. Lock is judged over its last 32 reference cycles.
4. Fourteen reference cycles of the whole transistor deck started in lock. Every fb - ref, less the reference's move, must stay within half a ring period (500 ps), the ring must run 32 cycles for every fb period, and the pump's net charge per cycle, read from the filter's two capacitors, must rise with fb - ref at more than half the nominal pump current. The reference is moved by +100, -100, -100 and +100 ps in cycles 1 to 4, and the static phase error is the offset at which a line fitted to the charge crosses zero. Spur, ripple and supply power come from the last four whole cycles (9 to 12), once the loop has settled from its start and from the probe (see the note on the spur window). The spur is taken at the ring's output, because the corrector's integrator starts at the rail and its outputs only toggle after about 270 ns (see the note on the integrator slew).

In the sign-off run of 2026-12-22 on a clean clone (commit 80c8b3f, eight benches at a time on eight cores) the bench took 25.4, 24.0 and 29.1 minutes of CPU at tt, ss and ff, of which the settling run took 4.4 to 4.5 and the transistor runs 10.2 to 14.3, and the bench at ff ended 29.5 minutes after it started. The transistor runs took 6.2 to 7.5 minutes of CPU when three benches shared the machine, so the load of a whole sign-off run costs about a factor of 1.6.

``locked`` is 1 only when the settling run locked and the transistor run counts right with a correction of the right sign. The full settling run stays as ``make loop-full`` and is not run in CI. Its figures in the sign-off run of 2026-12-22 were locked at every corner, with a static phase error of 33.5, 66.0 and 28.2 ps and a spur of -52.6, -48.0 and -53.0 dBc at tt, ss and ff.

A larger step limit was tried first and dropped. On the settling deck at tt over 0.4 us, a 40 ps limit cut the CPU time by 38 %, but the ring ran 0.4 % slower than at 20 ps and its fb period scattered by 15 ps from cycle to cycle, against 4 ps. The model's settling run uses a 50 ps limit, because its only fast nodes are the detector's and the reference's, and over the first 13 cycles at tt its phase error stayed within 12 ps of a run at 20 ps.
