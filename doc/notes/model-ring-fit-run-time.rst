Ring fit too slow for the model bench
=====================================

The first block fit ran every ring point (band table, ctrl shapes, bias copy) for 130 ns at a 20 ps step with the bias block feeding the ring, as the loop bench's preset sweep does. 41 points took 20 s each at tt, and the whole fit 5.4 CPU-minutes, which left nothing of the bench's budget for the cold starts.

The ring is now fed by a current source at the bias block's output current, and each run is sized from a low guess of its frequency (8 ns to start and 10 cycles at a 40 ps step). A point takes about 3 s on a loaded machine. The current is measured at the ladder fit's operating point into a copy of the ring's bias diode, because a first version that read it into a 1 kOhm load at vdd - 0.7 V put band 1 at 1.090 GHz at the mid tap, against 1.049 GHz in the loop bench's preset sweep with the bias block feeding the ring. With the diode copy the fit gave 1.0445 GHz.
