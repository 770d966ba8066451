Spur of a carrier off its FFT bin
=================================

The loop bench at ss once reported a reference spur of -43.1 dBc, where the narrowband-FM prediction from the measured ripple was -53.9 dBc. The spur was read over the transistor run's first four reference cycles, while fb - ref moved by 0.2, -7.6, -16.3 and -23.2 ps and the ring ran 214 ppm slow. The FFT spanned whole reference cycles with a rectangular window, which is exact only when the carrier sits on its bin. A carrier 214 ppm off over four cycles is 0.03 bins off, and its leakage four bins away reads about -43 dBc with no sideband at all. A real sideband read wrong as well, because its leakage adds with either sign:

.. list-table::
   :header-rows: 1

   * - carrier
     - true sideband (dBc)
     - rectangular window (dBc)
     - fitted trend and Hann window (dBc)
   * - 214 ppm slow
     - none
     - -43.3
     - -80.4
   * - 214 ppm fast
     - none
     - -43.2
     - -77.3
   * - 500 ppm slow
     - none
     - -35.8
     - -87.0
   * - 214 ppm slow
     - -40.0
     - -36.0
     - -40.0
   * - 214 ppm fast
     - -40.0
     - -43.7
     - -40.0
   * - 500 ppm fast
     - -54.0
     - -36.5
     - -53.8

The spur measurement now takes the carrier's phase at each rising mid-level crossing and fits it with a quadratic trend plus the first three harmonics of f_ref, so that the ripple's own modulation does not bias the trend. The record's time base is warped so that the fitted trend runs at a whole number of carrier cycles over the window, and the samples get a Hann window before the FFT. A carrier that is off its nominal frequency, or that drifts steadily, then leaks nothing into the sideband bins, while the sidebands stay within 0.01 bins of theirs. AM and PM sidebands are both read, as before. A loop that is still settling exponentially (23 ps over four cycles with a 100 ns time constant) reads below -80 dBc with no ripple, and its -54 dBc sidebands within 0.2 dB.

The same fit gives the carrier's offset from the target and its drift across the window, in ppm, and the loop bench prints both beside the spur (``spur_offset_ppm``, ``spur_drift_ppm``). The ripple on ctrl is fitted the same way, with a quadratic trend and sixteen harmonics, so that a ctrl that is still moving does not read as ripple.

The measurement tests hold a clean carrier 214 and 500 ppm off, either way, and one that slows down or settles, below -60 dBc, and read PM sidebands with beta of 0.004, 0.02 and 0.1 within 0.5 dB of J1/J0 at 0, 214 and 500 ppm either way. A constant record, a record with a missing edge, and a carrier at half the given frequency must fail.
