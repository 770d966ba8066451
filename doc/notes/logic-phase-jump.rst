Phase jump not seen by the lock detector
========================================

With only the running sum of (count - 32) watched after lock, a phase jump never set ``lock_lost``. In the controller testbench (``tests/logic/ctrl_tb.sv``) fb was moved 20 ns (225 degrees) against the reference while locked, and ``locked`` stayed high. The sum counts whole fb periods against reference periods, and a loop that follows a jump of under a cycle gains or loses under one period, so the sum stays within 1.

The next version also set ``lock_lost`` when up or dn was high at two falling edges of the reference in a row. In the logic bench at tt, a reference jump of 2.5 cycles still left ``locked`` high. The model pulls such a jump in within a few cycles, because the pump's current through R moves the ring by more than half its frequency while a wide pulse lasts, and the phase error was beyond half a cycle in one cycle only. After lock, ``lock_lost`` is now set by a single falling edge of the reference at which up or dn is high. In lock both are low there, because the detector's pulses last only its reset delay plus the phase error, so one such sample is already a phase error beyond half a cycle.

A jump of 3 cycles was then absorbed without any wide pulse at a falling edge: the loop slipped two cycles and came back in phase. The window that held the jump counted 34, but the running sum stood at -1 from the windows that declared lock, so it only reached +1. The sum now restarts at 0 when lock is declared. In lock the quantization of the windows no longer moves, because the fb edges keep their place against the reference, so a slip of two cycles after lock reads 2. Replaying that run's reference and fb edges in Icarus with the change gave ``lock_lost`` at the end of that window, with the controller started at either of two enable times.

In lock the count sum is still good to one period, because the fb edges can settle at a new place against the reference after a jump. With the pump at 1.86 uA a code, a 3-cycle jump slipped two cycles and the sum read 1, so ``lock_lost`` stayed clear. A 5-cycle jump slipped three and set ``lock_lost`` about 1.2 us after the jump, at the end of its window.

Whether a jump of under a cycle is flagged depends on how fast the loop pulls it in. With the pump at 3.7 uA a code, the model followed a jump of 0.75 cycle within three cycles (fb 19.3 ns late, then 12.7 ns early, then 2.5 ns late). The first and widest pulse falls in the stretched low half of the reference, where no falling edge sees it, and the loop was back in phase before the next one. At 1.86 uA a code the same jump set ``lock_lost``. The logic bench therefore checks that a quarter-cycle jump leaves lock alone and that a 5-cycle jump sets ``lock_lost`` and is followed by a new lock.
