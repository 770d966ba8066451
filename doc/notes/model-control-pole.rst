Ring control pole in the loop gain
==================================

The ring's current does not follow ctrl at once. The V-to-I has a pole at its pfet diode (nvi, about 90 MHz) and one at the summing diode (vbn, about 50 MHz), and vbp adds the pfet mirror's. The bandwidth and phase-margin rows now include this lag as one pole in the open-loop gain.

The fit runs an AC analysis of the ring alone (extracted once drawn) at its operating point, with ctrl driven from a source and the ring's bias current at the value that the ladder fit measured. It records v(vbn) and v(vbp), the gates of the starving devices. Each gate sets one edge of every stage, so the ring's current follows the mean of the two transfers, each scaled by its real value at 100 kHz. The pole that is used is the single pole with the same phase lag at 5 MHz, twice the top of the bandwidth range, because the margin only sees the lag near the loop's unity-gain frequency. The fit measures it at 0.45 V, tap A, the mid tap, tap B and 1.25 V, and each cold start takes the value at its settled ctrl by linear interpolation.

.. list-table:: Ring control pole at tt, extracted ring (model bench, 2026-12-23, run folder build/run/model/model-tt2)
   :header-rows: 1

   * - ctrl (V)
     - 0.450
     - 0.607 (tap A)
     - 0.856 (mid tap)
     - 1.097 (tap B)
     - 1.250
   * - pole for the lag at 5 MHz (MHz)
     - 4.8
     - 18.2
     - 31.3
     - 38.1
     - 36.6
   * - -3 dB frequency (MHz)
     - 8.0
     - 28.4
     - 45.8
     - 54.7
     - 58.0

The -3 dB frequency at the mid tap agrees with the 46.6 MHz of the design review's own run. The single pole that gives the same lag at 5 MHz lies lower (31.3 MHz), because two poles of about 90 and 50 MHz lag as much near the loop's bandwidth as one of about 32 MHz. At 2.5 MHz it costs 4.6 degrees of margin. The cold starts at tt took 28.0 to 31.7 MHz at their settled ctrl.

Near the bottom of the window the V-to-I carries little current and its pole falls to a few MHz, but the ring's gain there is small and the bias copy carries most of the current. No cold start settles there (0.79 to 0.88 V at tt), and the interpolation between the five points follows the steep part only where a loop settles between 0.45 V and tap A.
