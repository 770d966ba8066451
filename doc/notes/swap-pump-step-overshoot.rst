Phase step overshoot with the transistor detector and pump
==========================================================

With only the detector and pump on transistors (swap step 1, tt, N = 32, pump code 16), the loop locks but its response to the 1 ns reference step overshoots to +579 ps, against +117 ps in the behavioural loop. The transistor loop crosses zero about four reference cycles earlier and rings once before it settles, so its settle time to 50 ps (0.52 us) is shorter than the model's (0.94 us) while the cycle-by-cycle difference between the two responses is far above the specification's 20 % of the step.

The first two cycles after the step agree within 40 ps, so the detector gain and the pump current at the step are as modelled. A higher loop gain does not explain the ringing: the behavioural loop at pump code 32 overshoots only to +75 ps. The cause is not yet established. The likeliest candidate is the pump's match amplifier, whose 2.5 uA tails let the up current follow ctrl with a lag, so the up current depends on how ctrl has moved in the cycles before. The same overshoot (+577 ps) is seen with the divider and receiver on transistors as well (swap step 3), so it belongs to the detector and pump.

The behavioural pump is a plain current of code x 3.7 uA while up or dn is high. The model's pump must be fitted to the transistor pump's response in the loop (charge per cycle against phase error, and its dependence on ctrl movement), not only to its held currents, before the model-agreement row can be met. The runs are steps 1 and 3 of the swap runner (``model/swap.py``).

The swap runner and its decks were retired once the behavioural model (``model/``, ``umbrack/model/``) replaced them, so the commands above no longer run on the current tree.
