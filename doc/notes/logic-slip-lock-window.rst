Slipping loop called locked by a two-window lock detector
=========================================================

The lock detector first set ``locked`` after two clean 32-cycle windows: the running sum of (count - 32) within 1, and up and dn low at every falling edge of the reference. In the controller testbench (``tests/logic/ctrl_tb.sv``) a loop whose fb ran 1/74 slow after close was called locked 104 cycles after close and lost again one cycle later, so ``locked`` was high for one cycle and ``lock_lost`` was set.

The falling-edge check only sees a phase error beyond half a reference cycle. A tri-state detector that starts with fb leading sweeps its phase error from -360 to +360 degrees at this slip rate, and it stays within half a cycle for 74 cycles running. Two windows (64 cycles) can fall inside that stretch. Over the same 64 cycles the count sum moves by 64/74 of a count, which a tolerance of 1 accepts.

The detector now needs three clean windows in a row (96 cycles), longer than the 74 cycles in which a slip of this rate can hide. Each window still needs the running sum within 1 and no up or dn at a falling edge. The lock comes 32 cycles later than with two windows. In the logic bench at tt the cold starts at N = 16, 17, 24 and 32 still locked 19.4 to 21.9 us after enable, inside the 25 us of the specification. A loop that slips more slowly than once in 96 cycles can still be called locked for a while, and the running sum and the phase check then set ``lock_lost``.
