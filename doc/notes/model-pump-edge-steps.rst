Model pump lost charge across the bridge's ramps
================================================

The model's detector drives the pump model through a dac_bridge with 50 ps ramps. The bridge sets a breakpoint where a ramp starts but none where it ends, and the open loop decks limit the step to 1 ns. Near lock a step often started on a ramp and ended 100 ps later, so the simulator took the pump's current as a straight line across the whole step. The net charge per cycle then depended on where the steps fell. At tt, code 11, a deck of the model's detector and pump alone gave zero net charge at fb - ref = -29.5 ps and a slope of 14.0 uA with the 1 ns limit, against -20.2 ps and 21.1 uA from the transistor fit, which a 10 ps limit reproduces. In the loop bench's comparison the model lost 0.39 fC in the first cycle of the probe and then settled near -1 ps, 20 ps from the transistors.

The pump model now passes up and dn through a lag of 10 ps (``edge_lag``) of its own before it uses them. The lag is a state of the model, so the truncation error control cuts the step at every edge, and a pulse keeps its width because both edges are delayed alike. A deck of eleven offsets from -60 to +40 ps then gives -20.0 ps and 20.8 uA with the 1 ns limit, within 0.01 fC a cycle of a run at 1 ps. The comparison deck's CPU time rose from 0.10 to 0.16 s.

The loop bench now runs the model's detector and pump alone at five offsets around the fitted lock point, with the decks' step limit, and fails when the model's zero-charge offset lies more than 2 ps from the transistors' (``MODEL_ZERO_LIMIT``). The pytest cases in ``tests/test_model.py`` run the same check on the fit of that run (``tests/cases/model_fit_tt.json``), and the former pump model fails them.

The model bench's cold starts use the same pump model. At tt (run folder build/run/loop/model-tt, 2026-12-23) every N from 16 to 32 still locked within 21.90 us, the loop closed with ctrl at vdd came within 100 ps from 6.61 us on (6.06 us in build/run/model/final-model-tt), and its runs took 1.44 minutes of CPU against 0.94, on a machine that ran unchanged decks 1.2 to 1.4 times slower at the time.
