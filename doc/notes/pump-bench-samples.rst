Pump bench cost of mismatch samples
===================================

A mismatch sample reruns the whole command bench, and the first pump bench ran its 36 phase runs in every sample although the pump_match_mismatch row reads only the held currents. Ten samples and three corners cost 21 CPU-minutes in the first loop's sign-off run.

signoff sets SIGNOFF_SEED to the sample number in a sample and leaves it empty in a corner run, so the bench now runs only the 18 held-current runs in a sample and prints only mismatch_pct and i_cp_ua. A corner run still runs everything.

The phase runs were shortened too. A run used to settle for one reference cycle and count the next. Now the detector starts from its reset state 1 ns before the counted cycle, so a pulse that ends inside its own cycle is counted in the first cycle, and only the 350 degree points, where the next early edge follows the late one by less than 1 ns, count the second cycle. At tt the two forms agreed within 0.04 fC at +-5 degrees at codes 1 and 16, with a gain error of 6.21 and 6.23 % on a trial detector.

.. list-table::
   :header-rows: 1

   * - run
     - before
     - now
   * - corner
     - 2.7 CPU-minutes at tt
     - 2.3 (tt), 3.1 (ss) and 3.7 (ff) minutes
   * - sample
     - about 1.6 CPU-minutes (21 for 13 runs)
     - 18 to 31 s

The figures after the change are the wall times of the single-threaded runs of one signoff sim on a machine whose other cores were busy, 13.1 CPU-minutes for the three corners and ten samples together. A corner run is still above 2 CPU-minutes.
