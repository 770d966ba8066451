Model comparison one ring cycle late at ff
==========================================

In the sign-off run of 2026-12-22 the model comparison at ff read 993 %. The model's fb - ref was 992 ps in the first cycle against -0.7 ps on transistors, and the error decayed over the next cycles as the model's loop pulled in the step it had been given. The model's first fb edge came one ring cycle (998 ps at 1.002 GHz) after the transistor run's.

The start phase left the ring's output above mid-supply, 10 ps before a falling edge. The start rule counts one extra rise for a ring that starts high, because the bridge sees the output node step up from 0 V. Here the first time step went past the fall, so the bridge never saw the output high and no extra rise came. The divider's start count was one too low. The ring's band was not the cause, because the oscillator that the comparison fits holds the same frequency in every band.

The comparison now checks the model's first fb edge against the transistor run's before it uses the run. If the edges differ by whole ring cycles, the start count is moved by that number and the model is run again (0.1 s of CPU a run). What is left under a ring cycle is then taken out of the start phase, because the start rule also left the model's edge 8.6 ps early at ss. The edges must meet within 1 ps in six runs or the bench fails, and the bench prints each distance. The comparison also passes the loop's own band to the model. The start rule itself stays in ``first_fb`` in ``umbrack/model/run.py``, whose only caller is this bench.
