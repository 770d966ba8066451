band_fail set on a band that could lock
=======================================

The sequencer first set band_fail when the chosen band's count at the mid tap was more than 5 off 32. At ss, -40 C and 1.71 V, band 0 runs at 0.749 GHz at the mid tap, so for N = 30 to 32 its count is 24.0 to 25.6 and the sequence stopped. The schematic's band 0 still reaches 1.0 GHz at ctrl = 1.055 V at that crossing (drift bench at ss), so the loop could have locked. The mid-tap count only says how far the band is from the target at one point of its reach.

The band search leaves the nearer of two neighbouring bands that bracket the target, so a band between 0 and 15 can't miss the target by more than the step between bands. Only the end bands can, so band_fail is now judged from the tap counts that the gain calibration takes anyway (128 reference cycles each, target 128):

.. list-table::
   :header-rows: 1

   * - Chosen band
     - band_fail when
   * - 0
     - count at tap B under 128
   * - 15
     - count at tap A over 128
   * - 1 to 14
     - never

The sequence now always runs on to both tap counts after the neighbour step and stops with the pump off after tap B when the rule fails. A start that ends in band_fail therefore takes about 270 reference cycles longer than before (about 16.5 us after enable). A dead fb still reads 0 in every window, so the search ends in band 0 and tap B reads 0.

The controller testbench (``tests/logic/ctrl_tb.sv``) has a ring that is 25 % slow in band 0 and one that is 25 % fast in band 15, both steep enough to reach the target between the taps, and both lock. The logic bench's case band0_reach does the same around the model at tt. The model's band 0 gains only about 20 % from the mid tap to tap B there, so the case also steepens the ring (gain_scale 2.06) to reach the target at 0.8 of the way to tap B. It locked 22.4 us after the start, with dc = 84 and pump code 11 (logic bench, model, run build/bandfail/sim). The case band_fail_fast covers the other end. It scales the model's ring so that band 15 runs at 1.25 times the N = 16 target at tap A (2.33 times its speed, counts 160 at tap A and 300 at tap B), and the start ends in band_fail in band 15 after both tap counts, with the loop never closed (logic bench at tt, model, 2026-12-23).

Note that the rule follows from the taps and not from the window. A band 0 that reaches the target only between tap B and 1.25 V still ends in band_fail, and the drift bench counts such a case as a negative margin. At ss and -40 C tap B sits at 0.989 V and band 0 gives 0.955 GHz there (drift bench at ss, schematic), so a start at N = 30 passed (count 130.4 at tap B) but N = 31 and 32 ended in band_fail (126.1 and 122.2). With the bank switches halved band 0 gives 1.106 GHz at tap B there, a count of 141.5 at N = 32 (note on the bank switches' load).
