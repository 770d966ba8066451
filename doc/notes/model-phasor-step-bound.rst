Model oscillator held to short steps far from its carrier
=========================================================

The first model oscillator carried its phase on a fixed frequency f0 = N f_ref and turned its phasor at f - f0. To keep the trapezoidal phase error under 0.1 % a step, the step was bounded to 0.1 rad of phasor turn. Before enable, during the band search and at the calibration taps the ring runs 25 to 70 % away from f0, so the steps fell to about 23 ps, and a cold start at tt and N = 32 took 17 s of CPU for its first 5 us.

The carrier now follows the step of the sequence: the frequency of the chosen band at the selected tap while cal is high, and N f_ref once the loop is closed. The phasor then turns only at the ring's departure from that, and the steps are bounded by the ring's edges (two a cycle) most of the time. A carrier change moves the output's phase once, at a band, tap or N change, where the loop is open or a count settles. The whole 26 us cold start at tt and N = 32 then took 9 s of CPU (``build/model/try-tt``, stand-in controller).
