The loop bench ran into its time-out in CI
==========================================

The CI run of the commit that fixed the limits file (2026-12-22) failed after 3609 s with ``signoff run signoff/umbrack.toml`` ending in failure. The part of its output that was kept held only ``signoff/pending`` and make's error line, because the Makefile printed the pending list after the sign-off, so the failing item itself was not seen.

The local run of the same benches on a clean clone points to the loop bench. At ff it spent 56.7 minutes from start to end (presets, a 0.6 us open-loop run of 9.2 CPU-minutes and a 2.8 us settling run of 41.2 CPU-minutes) against its 60-minute limit, with eight benches sharing the machine. A slightly slower or busier CI machine takes it past the limit, and a run that times out fails.

The loop bench now runs the plan's two-run form (see the note on the loop's run time), and at ff it ended 29.5 minutes after it started in the next whole run. The Makefile prints ``signoff/pending`` before the sign-off, so that the sign-off's own verdict and failing items end the output.
