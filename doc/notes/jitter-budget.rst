Jitter budget on the schematic ring
===================================

The jitter bench (``python3 -m umbrack.bench jitter``) estimates the integrated jitter from 10 kHz to 15 MHz at 1.0 GHz and N = 32. It is a model estimate. ngspice's devices are silent in transient, so no transient of the bench is read as random jitter.

The bench takes the band that the search keeps and the ctrl that gives 1.0 GHz from the loop bench's presets at the corner, and the pump code from the tap count difference. The loop's transfer uses the model's fitted filter and pump currents at that ctrl, the ring's local gain there and the detector's sampling delay. The ring's impulse sensitivity comes from 20 charge kicks of 2 fC on each of n1, n2 and n3 in one transient. .noise then runs at 12 bias points of the ring's cycle, with the three ring nodes held at their levels there, once into each node and once onto the starving gates. The switches and starving devices enter through each node's sensitivity (thermal noise in power over the cycle, flicker through the sensitivity's mean). The bias path, mirrors and V-to-I are referred to ctrl and scaled by the ring's gain. The filter resistor, the pump in lock and the edge jitter of the receiver, detector and divider are taken from their own .noise runs. Every ring-side source is shaped by 1 / (1 + G) and every input-side source by N G / (1 + G). A source group that cannot be computed stops the bench.

The run folder holds ``jitter_phase_noise.csv`` (L(f) by source), and ``python3 -m umbrack.jitter_plot RUN --label "..."`` draws it.

Result at tt
------------

.. list-table:: jitter bench, tt, build/jitterw/sim, 2026-12-23, schematic, model estimate (band 2, ctrl 0.7813 V, pump code 15, 1.75 MHz, 60.4 degrees)
   :header-rows: 1

   * - source
     - rms jitter (ps)
   * - ring switches and starving devices
     - 8.14
   * - ring bias path and mirrors
     - 9.78
   * - V-to-I
     - 8.20
   * - filter resistor
     - 2.48
   * - pump in lock
     - 0.95
   * - detector, divider and reference receiver
     - 0.09
   * - total
     - 15.37

The total misses the specification's 15 ps by 0.37 ps, and the 12 ps stretch row too. The largest single devices are the summing diode xmsum (7.2 ps), the V-to-I mirror pair xmvm and xmvd (5.3 ps each), the starving device xmns3 (4.7 ps) and the bias copy xmcopy (4.5 ps). What is left of the bias path is thermal noise, which larger gates do not remove.

The same bench run outside sign-off gives 12.76 ps at ss (band 1, 711 MHz/V) and 18.41 ps at ff (band 5, 1253 MHz/V) (build/jitterw/jitter-ss and jitter-ff, 2026-12-23, schematic, model estimate). The row is held at tt alone, but the estimate follows the ring's gain from ctrl, which is largest at ff.

The three ring-side groups are of one size, so no single change meets the stretch row. These would move the total:

- A lower gm/ID in the mirrors after the bias filter and in the V-to-I pair (longer channels at the same current), which lowers their thermal noise current.
- More current in the ring, which lowers every ring-side source relative to the charge it swings.
- A smaller share of the V-to-I in the ring current, which lowers the ring's gain from ctrl and with it the mirrors' noise referred to the output. The band reach then needs other help.
- Longer starving devices where speed allows, for the starving devices' share of the first group.

Attempts on a copy
------------------

Each attempt changed a copy of ``spice/ring.spice`` and ran the ring's .noise again at the same 12 bias points, with the original ring's impulse sensitivity, band, ctrl and gain. The filter, pump and edge figures of the run above were added. These are estimates only, because the copy's operating point and gain were not measured again.

.. list-table:: noise runs on copies of the ring, tt, build/jitterw/attempt, 2026-12-23, schematic, model estimate
   :header-rows: 1

   * - copy
     - bias path (ps)
     - V-to-I (ps)
     - switches (ps)
     - total (ps)
   * - V-to-I pair xmvd and xmvm at L 2 um
     - 9.76
     - 7.77
     - 8.14
     - 15.13
   * - bias copy xmcopy and its diode xmpb at L 2 um
     - 8.62
     - 8.20
     - 8.41
     - 14.81
   * - both
     - 8.61
     - 7.78
     - 8.40
     - 14.57

Both changes together would meet 15 ps with 0.4 ps to spare, but not the stretch row. A longer V-to-I pair also lowers the pole at nvi and raises the pair's VGS at the top of the control window, so it needs the osc bench and the ring's headroom checked before it is adopted.
