Pump charge near lock and the model's pump
==========================================

The model's pump carries the transistor pump's held up and down currents at the corner, each times one gain. The gain is the charge that the transistor detector and pump deliver per second of phase error at their lock point, divided by the held current. The bandwidth and phase-margin rows take the same slope, so the loop that the rows judge has the gain that the transistors give near lock, not the calibrated one.

Measurement
-----------

The fit runs the transistor detector, pump and loop filter for eight reference cycles at one code (16 in the model bench, the loop's own code in the loop bench). The reference reaches the detector through the 50 Ohm source, the pad and the reference receiver, and fb through a copy of the counter's two output inverters with its wire load, so that the detector sees the loop's edges. A short run of the two paths alone first measures their skew, which the fb source is moved by. The first cycle is on time and settles the detector. In the next seven, fb is 60, 40 and 20 ps early, on time, and 20, 40 and 60 ps late, and the charge into the filter is integrated over each whole cycle. fb - ref is measured at the detector's inputs in every cycle. The lock point is where the charge crosses zero, and the slope is taken between 20 ps either side of it. The model's offset charge then puts the model's own zero crossing on the same lock point.

.. list-table:: Charge per cycle at tt, code 16 (model bench, 2026-12-23, run folder build/run/model/model-tt2)
   :header-rows: 1

   * - fb - ref at the detector (ps)
     - -60.1
     - -40.1
     - -20.1
     - -0.1
     - +19.9
     - +39.9
     - +59.9
   * - charge (fC)
     - -2.695
     - -1.118
     - +0.041
     - +1.065
     - +2.028
     - +2.964
     - +3.815

The lock point lies at -20.8 ps, and the slope there is 55.08 uA, 1.848 times the held current. The slope is not even: 79 uA between -60 and -40 ps, 43 to 51 uA above the lock point. With ideal 100 ps edges straight into the detector the same deck gave -16.0 ps and 1.566, and at code 13 -12.2 ps, where the transistor loop's probe found its zero net charge at -19.7 ps. With the loop's edges the deck gave -17.9 ps at code 13.

The table is the first detector's. The detector made linear near lock gave at tt, code 16, a lock point of -22.4 ps and 1.029 times the held current, with 28.1 to 30.8 uA per second of phase error in every 20 ps from -100 to +40 ps (run folder build/run/model/final-model-tt, before the run with G = 740).

The ratio hardly depends on the code. One run with ideal edges over codes 8, 13, 20 and 28 at tt gave 1.558, 1.556, 1.543 and 1.529 times code x 1.862 uA, so one code serves the model at every code.

The model's pump adds the offset charge while up and dn overlap, not as a steady current. The transistor pump's net charge comes with the edges, and a steady current moved the model's first fb edge 4.2 ps early at tt before the first edge came, and put a sawtooth on ctrl that the transistors do not have.

Time step
---------

The charge depends on the time step around the edges. A 50 ps largest step over the whole cycle put the lock point at -4.3 ps and the ratio at 1.626, against -16.2 ps and 1.556 at 2 ps. 20 ps gave -12.5 ps and 1.524, 10 ps gave -15.7 ps and 1.551 but cost 33 s of CPU. The deck now holds the step to 10 ps from 0.26 ns before to 2.56 ns after each cycle's edges, through the breakpoints of a bench source with a point every 10 ps there, and to 100 ps elsewhere. That gave -16.0 ps and 1.566 in 15.5 s. The three-point deck of the former fit (+-100 ps, 50 ps step) took 7.7 s.

Earlier form
------------

The model first took the held currents alone. Against the former transistor probe (+100, -100, -100 and +100 ps moves) at tt, scaling the model's pump by 1.64 read 49.3 % and the held currents with the offset read 7.5 %, so the held currents were kept. That probe passes a loop-gain error of 1.4 (note on the probe's gain sensitivity), so its 7.5 % did not show that the held currents were right, and it was replaced.
