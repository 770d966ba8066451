The clock crossing had no bound
===============================

The first constraints declared ``ref_clk`` and ``fb`` as asynchronous clock groups. OpenSTA then times no path between the two clocks, so the input of the mark synchronizer, the input of the echo synchronizer, the hold count into the meter and the release of the fb flops' reset had no bound at all. ``check_setup`` stayed clean, because a path cut by a clock group is not an unconstrained endpoint, and the flow bench read positive slack from a design whose crossing could have been routed through any length of wire. ``fb`` was also declared with a 50 % duty cycle, although the counter's retimed output is high for one prescaler cycle only.

The clock groups are removed. Every path between the two clocks, in both directions, has a ``set_max_delay`` of one fb period with ``-ignore_clock_latency``, which is OpenSTA's form of ``-datapath_only``, and a ``set_false_path -hold``. The reset port's bound counts from its input delay against ``ref_clk`` (12.8 ns), so ``rst_n`` gets 12.8 ns plus one fb period to every fb flop.

fb is clocked at 5.0 ns, that is 3.2 GHz over N = 16, which lies just above the divider row's 1.1 times the ring's top frequency at ff. The extracted ring runs at 2.867 GHz at ff and 2.164 GHz at tt in band 0 with ctrl at vdd (one point of the osc bench's sweep, 2026-12-23, build/run/flow/ringtop-ff and ringtop-tt). The margin also covers the fast Liberty view's 1.95 V, above the ring's 1.89 V. A period of 5.07 ns, exactly 1.1 times the top frequency, left OpenSTA without a common period of the two clocks (warning STA-1010), and 5.0 ns gives one of 160 ns. fb is high for 0.625 ns, two ring periods at 3.2 GHz, because the prescaler's shortest cycle divides by 2.

The timing script of the flow bench now lists the paths between the clocks in each direction at each corner. The bench fails a corner where either direction has no timed path, as with clock groups or a full false path, or where a path is timed against the clock edges in place of its own bound.

.. list-table:: Routed controller, flow bench run of 2026-12-23 (build/run/flow/final2)
   :header-rows: 1

   * - Corner
     - Worst setup slack (ns)
     - Worst hold slack (ns)
     - Paths from ref_clk to fb
     - Paths from fb to ref_clk
     - Least crossing slack (ns)
   * - slow (ss, 100 C, 1.60 V)
     - 0.594
     - 0.639
     - 24
     - 11
     - 2.478
   * - fast (ff, -40 C, 1.95 V)
     - 1.800
     - 0.193
     - 24
     - 11
     - 3.937

The 24 paths from ``ref_clk`` are the mark into the first flop of its synchronizer and ``rst_n`` into the reset of the 23 fb flops. The 11 paths from ``fb`` are the echo into the first flop of its synchronizer and the 10 bits of the hold count into the meter. The worst setup path at the slow corner is the fb counter's own increment at 5.0 ns.

Untimed paths
-------------

.. list-table::
   :header-rows: 1

   * - Path
     - What is not timed
     - Reason
   * - ``meter.mark`` into ``counter.mark_sync.meta``
     - hold
     - The clocks have no fixed phase, and the two-flop synchronizer takes the mark at any phase.
   * - ``rst_n`` into the reset of every fb flop
     - removal
     - The fb flops leave reset with fb stopped, because ``en`` falls with ``rst_n`` and rises only after the host enables the controller.
   * - ``counter.echo`` into ``meter.echo_sync.meta``
     - hold
     - The clocks have no fixed phase, and the two-flop synchronizer takes the echo at any phase.
   * - ``counter.hold`` into ``meter.count``
     - hold
     - The hold count changes only with the echo, and the meter loads it once the echo has passed its synchronizer, at least a ``ref_clk`` cycle later.
   * - ``up`` and ``dn`` into ``detector.up_meta`` and ``detector.dn_meta``
     - hold, and setup against the falling edge of ``ref_clk``
     - The detector's pulses arrive at any phase of the reference, so only their wire delay is bounded, to 2 ns.
   * - ``fb`` at every fb flop
     - minimum pulse width
     - OpenSTA reports no pulse width for a clock that an exception starts from. The check is made by hand below.

The pulse width was checked in a separate OpenSTA session on the routed design, with the same clocks and derates and no exceptions (build/run/flow/pw_ss_100C_1v60.tcl and pw_ff_n40C_1v95.tcl, on the routed design of build/run/flow/final, whose figures are the same). The narrowest high pulse of ``fb`` arrives at ``counter.hold[5]`` at 0.678 ns against 0.450 ns required at the slow corner, and at 0.642 ns against 0.128 ns at the fast corner. Note that the slow corner is held to the fast corner's fb. At ss fb is high for about 1.2 ns, two periods of the ring there, so the real margin is larger. Rerun that check if the fb tree or the period changes.
