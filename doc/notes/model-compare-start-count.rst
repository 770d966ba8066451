Model comparison one ring cycle late at ff
==========================================

In the sign-off run of 2026-12-22 the model comparison at ff read 993 %. The model's fb - ref was 992 ps in the first cycle against -0.7 ps on transistors, and the error decayed over the next cycles as the model's loop pulled in the step it had been given. The model's first fb edge came one ring cycle (998 ps at 1.002 GHz) after the transistor run's.

The start phase left the ring's output above mid-supply, 10 ps before a falling edge. The start rule counted one extra rise for a ring that starts high, because the bridge sees the output node step up from 0 V. Here the first time step went past the fall, so the bridge never saw the output high and no extra rise came. The divider's start count was one too low.

The comparison was first mended by running the model again. It moved the start count by the whole ring cycles that the first edge missed, then the start phase by what was left under a cycle (8.6 ps at ss, 4.5 ps at tt), in up to six runs.

Start rule
----------

The start rule in ``first_fb`` in ``umbrack/model/run.py`` now starts every model ring at the same phase, a quarter cycle before a rise with its output low (``START_PHASE``). The output then starts at 0 V, as the node does before the first step, and its first rise lies a quarter ring period away, so no start can fall on an edge. To put the first fb edge where it must be, the run is delayed by up to one ring period instead. The reference edges are moved by the same delay, and it is taken off every edge that the run returns. One run serves, and the comparison fails if the model's first fb edge lies more than 1 ps from the transistor run's.

The controller decks of the model and logic benches start their rings at the same phase, where they started at an output of exactly half the supply, on the bridge's threshold.
