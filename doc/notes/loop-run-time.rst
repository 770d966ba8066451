Run time of the transistor loop
===============================

The full settling run simulates the whole transistor deck (about 570 devices, 11 blocks) for 2.8 us with a 20 ps step limit, 50 steps of the 1 GHz output. Its first locked run at tt took 26.1 minutes of CPU, with three other simulations on the machine, and the full form was kept. In the sign-off run of 2026-12-22 the same run took 36.1, 33.7 and 41.2 minutes of CPU at tt, ss and ff, and the whole bench at ff spent 56.7 of its 60 minutes, with presets and a 0.6 us open-loop run of 9.2 minutes besides. The CI run that followed failed (see the note on the CI time-out).

That is over the plan's line of 30 minutes a corner, so the loop bench now runs the two-run form for good:

1. Presets as before, with the band found by a 4-step binary search at the mid tap and the nearer of the two bands around the target swept in ctrl.
2. An open-loop run of the whole transistor deck for 0.25 us with the pump off, which trims ctrl to the target and measures the ring's bias gate. The open-loop fb periods of the sign-off run were steady from the first period (31.982 to 31.989 ns at tt), so the earlier 0.6 us were not needed.
3. The settling run from a 1 ns reference step, with the transistor bias, receiver, detector, pump, filter and ladder around the behavioural model's oscillator and divider (``model/ring.va`` and ``model/divider.spice``, fitted at the corner; a quadratic in ctrl in ``model/oscillator.spice`` served before the model was built), and the ring's own capacitance on ctrl, measured at the corner, is added. Lock is judged over its last 32 reference cycles.
4. Fourteen reference cycles of the whole transistor deck started in lock. Every fb - ref, less the reference's move, must stay within half a ring period (500 ps), the ring must run 32 cycles for every fb period, and the pump's net charge per cycle, read from the filter's two capacitors, must rise with fb - ref at more than half the nominal pump current. The reference steps 20 ps earlier in each of cycles 1 to 4 and stays there (note on the probe's gain sensitivity), and the static phase error is the offset at which a line fitted to the charge crosses zero. Spur, ripple and supply power came from the last four whole cycles (9 to 12). Six cycles in lock now lead the probe, and the spur window is their last four (see the note on the spur window). The spur is taken at the ring's output, because the corrector's integrator starts at the rail and its outputs only toggle after about 270 ns (see the note on the integrator slew).

In the sign-off run of 2026-12-22 on a clean clone (commit 80c8b3f, eight benches at a time on eight cores) the bench took 25.4, 24.0 and 29.1 minutes of CPU at tt, ss and ff, of which the settling run took 4.4 to 4.5 and the transistor runs 10.2 to 14.3, and the bench at ff ended 29.5 minutes after it started. The transistor runs took 6.2 to 7.5 minutes of CPU when three benches shared the machine, so the load of a whole sign-off run costs about a factor of 1.6.

``locked`` is 1 only when the settling run locked and the transistor run counts right with a correction of the right sign. The full settling run stays as ``make loop-full`` and is not run in CI. Its figures in the sign-off run of 2026-12-22 were locked at every corner, with a static phase error of 33.5, 66.0 and 28.2 ps and a spur of -52.6, -48.0 and -53.0 dBc at tt, ss and ff.

A larger step limit was tried first and dropped. On the settling deck at tt over 0.4 us, a 40 ps limit cut the CPU time by 38 %, but the ring ran 0.4 % slower than at 20 ps and its fb period scattered by 15 ps from cycle to cycle, against 4 ps. The model's settling run uses a 50 ps limit, because its only fast nodes are the detector's and the reference's, and over the first 13 cycles at tt its phase error stayed within 12 ps of a run at 20 ps.

The sign-off run of 2026-12-22 spent 17.2 to 19.4 minutes of CPU a corner on the bench, against about 12 allowed. The time went to the preset sweep (3 minutes, ten decks of 130 ns), the 0.25 us open-loop run (3.3 to 3.9), the settling run (1.9 to 2.6, 2.8 us), the first-edge run (0.7 to 1.0), the transistor probe (6.2 to 8.1) and the model fits (0.8, with the divider fitted twice). The preset decks now run 60 ns and measure from 20 ns, because the ring's frequency over 20 to 50 ns stayed within 30 ppm of that over 80 to 130 ns at all three corners. The two open-loop runs take 120 ns each and count ring edges from 60 ns, the settling run stops at 2.0 us, and the divider is fitted once. The settling run still locks by its 32-cycle rule at every corner, but its mean offset over those cycles now reads -29.0 ps at ss, where the 2.8 us run read -19.5 ps. The probe keeps its 14 cycles, because its last four are the spur window.

.. list-table:: Loop bench after these changes, schematic, 2026-12-22 (run folders build/loopw/final-tt, -ss, -ff)
   :header-rows: 1

   * - corner
     - CPU (min)
     - presets
     - open-loop runs
     - settling
     - first edge
     - probe
   * - tt
     - 15.1
     - 1.26
     - 3.57
     - 1.96
     - 0.70
     - 6.60
   * - ss
     - 12.7
     - 1.20
     - 2.86
     - 1.41
     - 0.68
     - 5.66
   * - ff
     - 15.1
     - 1.38
     - 3.76
     - 1.65
     - 0.79
     - 6.31

The 43 minutes for three corners are still above the 36 that the sign-off compute budget leaves for this bench. The probe is now longer per nanosecond than before, because the corrector and buffer switch through the whole run.

Seed run and band search
------------------------

The first open-loop run only seeds the second, which trims ctrl again and hands ctrl, the ring's bias gate and the corrector's level to the probe. The seed run now stops at 60 ns, measures the ring from 30 ns and needs a single fb edge. In the runs of 2026-12-22 the whole deck's ring ran within 190 ppm over 30 to 60 ns of its frequency over 60 to 120 ns, so the second run starts from a seed that is at most that far off, and it still measures over 60 to 120 ns. At ss the twice-trimmed ctrl came out at 0.85297 V, as before.

The band search decks now stop at 40 ns and measure from 15 ns. Every band point of the 2026-12-22 sweeps read within 130 ppm of its frequency over 20 to 60 ns, which is well inside what the search needs. The ctrl sweep keeps its 60 ns decks, because the quadratic, the gain and the pump code come from it.

The corrector now enters the second run at the level the seed run reached at 60 ns (0.8827 V at ss against 0.9005 V), so the probe's corrector start and its first fb edge move. The first fb edge moved by 10 ps at ss, 0.6 ns at tt and 0.65 ns at ff, and the probe places the reference by it as before.

.. list-table:: Loop bench on the schematic, runs that ended on 2026-12-23 (run folders build/cpu2w/loop-tt, -ss, -ff), against the runs of 2026-12-22 (build/loopw/final-tt, -ss, -ff)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - CPU (min), before and now
     - 14.9, 11.4
     - 12.6, 13.1
     - 14.9, 13.8
   * - seed run (s), before and now
     - 108, 56
     - 88, 59
     - 113, 61
   * - locked
     - 1, 1
     - 1, 1
     - 1, 1
   * - static phase error (ps)
     - 19.5, 19.5
     - 40.8, 40.8
     - 16.1, 16.8
   * - spur (dBc)
     - -68.0, -68.1
     - -86.6, -89.3
     - -70.3, -69.3
   * - power (mW)
     - 3.24, 3.24
     - 3.01, 3.01
     - 3.68, 3.68
   * - model_error_pct (%)
     - 6.0, 7.0
     - 13.2, 12.6
     - 9.9, 13.3

model_error_pct at ff rose from 9.9 to 13.3 %, against a limit of 20 %. The model's blocks came out the same in both runs, and the comparison run again on the two transistor probes with the blocks of the later run read 9.9 and 13.3 %. The transistor's fb - ref moved by at most 2.1 ps in any cycle between the two probes, while the model's moved by up to 9 ps (cycle 3, -102.3 against -111.4 ps), so the figure follows where the probe starts more than the loop's response. If you move the probe's start, expect model_error_pct to shift by a few percent.

The parts that were not changed ran 10 to 33 % faster at tt in the later run (settling 1.96 and 1.31 minutes, probe 6.60 and 5.28), because the machine carried less load, so the CPU totals of the two dates cannot be compared directly. The seed run saves about 0.5 to 0.9 minutes a corner and the band search about 0.1 to 0.2. The probe and the settling run alone take 6.6 to 8.5 minutes a corner, so the bench stays above 10 minutes a corner unless one of them is cut.

Three other ideas gave nothing:

* The KLU solver (``option klu``) ran the first-edge deck at tt in 45.7 s against 46.3 s with Sparse, and its operating point left the ring in another start state, with the first fb edge 1.85 ns later.
* The probe's first fb edge cannot be taken from a run with the pump disabled. With loop_en low from the start, the first-edge deck at tt put the first fb edge 752 ps later than with loop_en high, so the first-edge run must keep the probe's own deck.
* Sharing one kit load between decks saves little, because loading the models costs 0.3 s of CPU a deck. The operating point of the whole deck costs about 13 s of CPU at tt, once for each of the four transistor runs.
