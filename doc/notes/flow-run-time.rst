The controller's flow took 18 minutes of CPU
============================================

The first run of the stock OpenROAD flow on the controller (``flow/run.sh``, one thread, 40 % core utilization, placement density 0.60) routed cleanly but took 17.7 CPU-minutes, against about 8 that the sign-off can spare. Two steps took almost all of it. The global router's ``pin_access`` took 3.0 minutes and the detailed router repeated the same analysis for 3.8 minutes before routing. Routing then took 8.2 minutes, because the densely placed cells left 597 violations after the first pass, and it took seven passes to clear them.

The detailed router now reads the access points that the global router saved in the database (``DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1``). A rerun of the routing step on the same database with that option gave the same 597 violations after the first pass, so the access points are the same. The core is now placed at 30 % utilization and a density of 0.45, which brought the first pass down to 437 violations and the whole flow down to 8.3 CPU-minutes. A free site on each side of every cell (``CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1``) shortened the pin access of the first floorplan from 185 s to 109 s in a separate run, and in the flow it cut the first pass to 382 violations and the routing step to 2.1 minutes. The whole flow then took 6.0 CPU-minutes, and 7.9 with the timing in the flow bench on a fully loaded machine (2026-12-23), where the same steps gave the same netlist and routing but each ran about a quarter slower.

The global router's timing repair (about 50 s) is kept, because its parasitics showed the pump-code divider and the fb counter up to 2.0 ns short at the slow corner, which the repair after the clock tree had not seen.

Note that ``DETAILED_ROUTE_ARGS`` replaces the flow's own router options. If the router's antenna repair ever inserts diodes, they will have no access points, and the route step will report violations or stop, which the flow bench counts as a failure.

The flow then took its thread count from ``nproc``. On the 8 cores of a shared machine (2026-12-23) it took 7.5 CPU-minutes and 3.4 minutes with the timing, where the same run pinned to 2 cores (``taskset -c 0,1``) took 3.0 CPU-minutes and 2.2 minutes and gave the same figures. Nearly all of the difference lay in global placement, whose two steps took 88 s and 261 CPU-seconds with eight threads and 5 s with two. The flow now takes the cores that ``nproc`` gives, at most two, and the flow bench took 2.95 CPU-minutes and 2.1 minutes on the 8-core machine (build/run/flow/final2), with the same figures again.

The detailed router later finds its own pin access again (``DETAILED_ROUTE_ARGS = -verbose 1``), because an antenna diode that it inserted after its first route had no access point from the global router, and the second route stopped with DRT-0218 (note on the detailed router and the antenna diode). The routing step then took about 3.2 CPU-minutes where it took 2.1.
