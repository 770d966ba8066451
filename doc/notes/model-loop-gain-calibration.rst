Bandwidth and margin with the charge slope near lock
====================================================

The bandwidth and phase-margin rows now take the detector and pump's charge slope at their lock point (note on the pump's charge near lock) and the ring's control pole (note on the ring control pole). The gain calibration measures the ring's gain but not the detector's, so the slope against the held current reaches the bandwidth in full. G sets the pump code as the nearest of G / dc.

With the first detector the slope was 1.848 times the held current at tt and 1.428 at ff (code 16), and with G = 920 bw_high and phase_margin were missed. The detector made linear near lock gives 1.029, 1.014 and 1.035 at tt, ss and ff. G is now 740, and every row is met at every corner, with lock_time_us at 21.90, 22.03 and 21.90.

Attempts
--------

.. list-table:: Model bench, extracted ring (run folders under build/run/model/)
   :header-rows: 1

   * - G, detector
     - corner
     - bw_min_mhz
     - bw_max_mhz
     - pm_min_deg
     - run folder
   * - 920, first
     - tt
     - 2.958
     - 3.212
     - 41.2
     - model-tt2
   * - 920, first
     - ff
     - 2.295
     - 2.496
     - 52.6
     - model-ff
   * - 920, linear
     - ss
     - 1.670
     - 1.907
     - 51.8
     - model-ss
   * - 560, linear
     - tt
     - 1.11 to 1.20 (N = 16 to 22)
     -
     - 61.5
     - final-model-tt, stopped and run again
   * - 740, linear
     - tt
     - 1.372
     - 1.512
     - 59.6
     - final-model-tt
   * - 740, linear
     - ss
     - 1.363
     - 1.566
     - 56.6
     - final-model-ss
   * - 740, linear
     - ff
     - 1.362
     - 1.467
     - 59.4
     - final-model-ff

The cold starts' bands, counts and settled ctrl do not depend on G, so the rows were recomputed from those runs for other values of G. With the linear detector the margin at ss sets the top of G (56.6 degrees at 740, 55.2 at 780, 51.8 at 920), and bw_low the bottom (1.07 MHz at ss with G = 600). With the first detector no G met tt's margin and ss's bw_low together, because its slope differed by 1.8 times between the corners.

At 2 MHz the margin loses about 13 degrees to the pole of C2 with R (8.7 MHz), 11.5 to the sampling delay and 4 to the ring's control pole. A C2 of 1.0 pF in all instead of 1.47 pF would move that pole to about 13 MHz and give back about 4 degrees, and the spur has over 30 dB of margin. The filter is not changed here.
