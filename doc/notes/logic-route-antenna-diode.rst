The detailed router stopped at an antenna diode
===============================================

The flow bench failed in the routing step once the controller had the ``reg_bypass`` output and the pump code's gain had become 1480 in the working tree. The first detailed route ended with 0 violations, but the router's antenna check then found one violation, and the diode that ``repair_antennas`` inserted (``ANTENNA_1`` on ``net6``) had no access points. The second detailed route stopped with ``[ERROR DRT-0218] Guide is not connected to design for net net6`` (build/run/ctrl/flow, 2026-12-23).

The cause lies in the flow's configuration. ``DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1`` makes the detailed router reuse the access points that the global router saved, and a cell added after global routing has none. The note on the flow's run time warns of exactly this case. Each change alone routed cleanly with no diode, in runs of the flow up to the routing step with only the source list changed (build/run/ctrl/flow-a with ``reg_bypass`` and a gain of 740, build/run/ctrl/flow-b with a gain of 1480 and no ``reg_bypass``). Whether a net needs a diode therefore depends on where the placer puts the cells, and any later change to the logic can bring the error back.

With the router's own pin access (``DETAILED_ROUTE_ARGS = -verbose 1``) and nothing else changed, the same database routed with 424 violations after the first pass, as before, and with 0 after the diode was inserted and routed. Every slack stayed positive (build/run/ctrl/flow-fixed, table below). The routing step took 3.2 CPU-minutes against about 2.1 without pin access, and the whole flow with its timing took 5.2.

.. list-table:: Routed controller with the router's own pin access, working tree of 2026-12-23
   :header-rows: 1
   :widths: 40 20 20 20

   * - Worst slack (ns)
     - slow
     - fast
     - slow cold
   * - setup
     - 0.6148
     - 1.8019
     - 0.0723
   * - hold
     - 0.6309
     - 0.2094
     - 0.5114
   * - crossing paths
     - 3.2536
     - 4.2322
     - 2.7730

Skipping the antenna repair after routing is not an option, because the diode is what clears the violation. The flow's configuration (``flow/config.mk``) must therefore drop ``-no_pin_access``. Until it does, the flow bench fails on the present logic.
