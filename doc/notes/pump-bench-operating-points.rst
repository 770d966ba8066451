Pump bench run time and its operating points
============================================

In runs of 2026-12-22 the pump bench took 137 to 212 CPU-seconds a corner and 20 to 24 CPU-seconds a mismatch sample, depending on the load of the machine's other cores.
Three corners and ten samples therefore take 11 to 13 CPU-minutes, against its share of 10 CPU-minutes in the 180 CPU-minute sign-off run.

At tt the 18 held-current runs took 27 s, the 36 phase runs about 60 s, the two near-lock runs 44 s and the lock run 6 s.
Every transient in the deck starts from a new operating point, and ngspice finds each one only by dynamic gmin stepping, in about 600 Newton iterations.
In a mismatch sample the 18 operating points cost as many iterations as the 18 held transients themselves.
The near-lock runs are long because they take 5 ps steps over a whole reference cycle.

None of the attempts below was kept, and the bench is unchanged.

.. list-table:: Attempts on the pump bench run time (tt unless noted)
   :header-rows: 1

   * - Change
     - Result
   * - Step ctrl through 0.45, 0.85 and 1.25 V inside one held run, 20 ns a step
     - up current at 0.85 V read 31.76 uA against 29.56 uA, because the replica amplifier settles slowly after a step of ctrl
   * - Hold up, reset the detector with an fb edge, then hold dn, in one run for each code and control voltage
     - up currents identical, dn currents up to 0.13 % of the code current larger, mismatch_pct 0.575 against 0.444, and no CPU saved
   * - Hold for 20 ns and average over the last 8 ns
     - mismatch_pct 0.363 against 0.406 at ss, so the current has not settled by then
   * - Operating point options: noopiter, itl1=400, gminsteps=1, rshunt=1e12, and a .nodeset of every node from a converged operating point
     - every operating point still needed gmin stepping, and no run took less CPU
   * - gminsteps=0, which leaves source stepping
     - more CPU, and the held currents landed in another state (mismatch_pct 1.384 against 0.444)
   * - Near-lock runs with 5 ps steps only from 3.5 to 6 ns (a PWL of breakpoints) and a larger step elsewhere
     - with 50 ps elsewhere each charge moved by 0.09 fC, with 20 ps by 0.02 fC, and with 10 ps the charges held within 0.003 fC but only a fifth of the near-lock time was saved
   * - Held runs with steps of up to 1 ns in place of 200 ps
     - every held current at tt within 0.07 % and 4 s saved a deck, but at ff the up current at code 1 and 0.85 V read 0.42 % low, which moved gain_error_pct from 2.385 to 2.818 %
   * - Near-lock runs with a pulse source that puts a breakpoint every 5 ps from 3.5 to 6 ns, and a 10 ps step elsewhere
     - the lead and lag charges read 1.767 and -0.228 fC against 1.718 and -0.214 fC, for 39 % less CPU on the two runs

Loading the kit costs 0.3 s of CPU a deck, so nothing is gained by sharing it. The 18 operating points of a sample took 8.8 of its 20 s at tt.

The held runs depend on the state in which the operating point leaves the detector and pump, as the source-stepping run shows, so any change to how the operating point is reached must be checked against the held currents of every code.
