The detector inputs were left untimed
=====================================

The first constraints bounded ``up`` and ``dn`` with ``set_max_delay -from`` alone. OpenSTA times no path from an input port that has no input delay, so ``check_setup`` reported both ports without an input delay and the two falling-edge flops that sample them (``detector.up_meta`` and ``detector.dn_meta``) as unconstrained endpoints. The worst slacks were unaffected, because the paths were simply absent.

Both ports now get an input delay of 0 against ``ref_clk``, which gives the bound of 2 ns a start, with ``-ignore_clock_latency``, and their hold check is removed because the pulses arrive at any phase of the reference. The timing script of the flow bench brackets ``check_setup`` and refuses a run in which it reports anything, so an untimed endpoint now fails the bench.
