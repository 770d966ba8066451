Ring fit with the bias gate off
===============================

With the ring on vreg, the model bench and the logic bench stopped in the block fit with "ring point (3, 0.855706, 0.0) gave no oscillation" (model and logic benches at tt, schematic, runs build/run/ports/model-first and build/run/ports/logic-first).
That point holds the ring's bias gate at 0 V to fit the bias copy's share of the ring current.
The cascodes of the V-to-I and of the bias copy now take their gate from ib, so with the gate off both paths carry no current and the ring stands still, with osc flat at 0.13 mV for the whole 17 ns.
Without the cascodes the V-to-I kept the ring running at this point.

The fit now counts a forced-gate point whose output never crosses mid-supply and stays within a tenth of it over the second half of the run as a stopped ring, with a frequency of 0.
Any other point without enough edges still fails the fit.
The model's ring is held above 1 MHz, so its bias copy ratio of 0 at a gate of 0 V keeps the model ring running slowly during the bias start.
The model bench then ran to its end at tt with 0 calibration and 0 band failures, a least phase margin of 60.2 degrees and a lock time of 21.8 us (run build/run/ports/model).
