Duty adjust stalls when vctl starves a stage
============================================

The first duty adjust drove the head and foot gates of its starved inverters straight from vctl.
In the closed-loop run at tt (1 GHz, 40 % input) the outputs held still for hundreds of nanoseconds at a time and vctl wandered between 0.7 and 0.8 V.
The pfet_01v8 at L = 0.5 um conducts only about 0.2 uA/um at a source-gate voltage of 0.9 V, so the pull-up was nearly off over most of the control range and the stage stopped toggling.
A stalled stage can hold the output at either level, and the integrator then drives vctl further the wrong way.
The gates now come from two current references fed by degenerated V-to-I devices, each with a fixed 2 uA floor from the bias, so both edges keep moving at any vctl and the duty cycle is monotonic in vctl.
The open-loop sweep of vctl from 0.3 to 1.5 V at 0.5 GHz then gave clk_p duty cycles from 4 to 66 %.
