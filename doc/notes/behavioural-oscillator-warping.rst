Quadrature oscillator ran slow under trapezoidal integration
============================================================

A quadrature oscillator turning at the full 1 GHz, with the time step held to 20 ps, ran about 0.08 % slow. Before the phase step, fb fell behind the reference by about 25 ps every reference cycle, and the loop had to pull ctrl off its lock value to make up for it. Trapezoidal integration of a fast rotation shortens the computed phase by roughly (w h)^2 / 12 per step, which is 0.13 % at 50 steps a cycle and changes with the step size. The phasor now turns only at the offset f - f0, and the output is formed as cos(2 pi f0 t + phase) from the simulation time. With the pump off, the fb period then matched 32 ns within 0.01 ps over 1 us.
