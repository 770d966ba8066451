Corrector deck stalls with its control at ground
================================================

With the planted fault that swaps the integrator's inputs, vctl runs to ground. At ss the corrector bench's first deck then stopped at 189 ns with "Timestep too small" on the pull-down reference vbn, so the sign-off read no duty figure at ss and the fault was not counted as caught (clean-clone sign-off run of 03221f7, 2026-12-23). At tt and ff the same fault read 50 %.

With vctl at ground the steering pair puts its whole tail on the vmid side, and vbn is held by the pfet mirror and the 3 uA floor alone. Trap integration rings on that node when the feet switch, which is the stall that the note on the corrector's start-up time step describes for 2 uA floors.

Fix
---

The bench runs a deck again with gear integration when ngspice reports "Timestep too small", and says so on its output. Decks that run with trap are unchanged, so no figure of the unfaulted corrector moves. With the fault applied to a copy, the bench at ss now reads duty_error_pct 50.000 (gear on the first deck), and the sign-off run of ca34848 caught the fault at every corner. No pytest case covers the rerun path yet.
