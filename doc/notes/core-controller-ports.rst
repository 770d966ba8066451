Core ports for the controller
=============================

The controller takes the receiver's reference clock, the counter's fb and the detector's up and dn, but ``umbrack_core`` kept all four as internal nets, so the core could not be wired to the controller as the datasheet describes. The benches did not show it, because the loop bench reads these nets inside the instance and the logic bench runs the controller around the model.

The core now brings out ``ref``, ``fb``, ``up`` and ``dn`` after ``clk_n``, and the loop bench connects them and records ``v(ref)`` and ``v(fb)`` at the ports. A short run of the loop deck at tt (build/run/core) and the loop bench in the sign-off run of c86ec7b ran on the new port list.
