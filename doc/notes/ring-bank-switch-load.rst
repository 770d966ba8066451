Band 0 too slow at tap B when cold
==================================

At ss and -40 C the ladder's tap B falls to 0.989 V, and band 0 gave 0.955 GHz there (drift bench at ss, schematic).
A start at N = 31 or 32 then counts under 128 at tap B, and the calibration sets band_fail, so ``drift_margin_v`` read -0.041 V at ss.
At ss and 27 C band 0 gave 1.073 GHz at tap B (1.031 V), against the 1.15 GHz that the schematic needs to leave room for extraction.

The bank loaded the ring nodes even with every bit open.
An open switch is still a drain junction and a gate overlap to ground behind its plate, and because each plate is several times larger than that, nearly all of it reaches the ring node.
Taking the bank out of the netlist made band 0 51 % faster, so the open bank was about a third of each node's capacitance.
The keepers that hold the open plates at vss also let a plate dip below ground, where its switch conducts backwards and clamps it, but holding the plates at mid-supply instead gained only 5 %.

The switches are now half as wide (0.5, 1, 2 and 4 um), with their junction areas scaled the same way.
The unit's switch is then about 3 kOhm, or 18 ps with its 6 fF, which is still short against the ring's edges in the bands that switch it in.
Nothing else in the ring changed, so the V-to-I, the bias path and its noise are as before.

The attempts below were one-off runs of the drift bench's circuit (bias block, ring, prescaler and corrector) at ss on the schematic, with band 0 at tap B and the ring started from n1 at 0 V as the benches then did.
The rows marked as bounds are not designs. They show how much of the node each part takes.

.. list-table:: Band 0 at tap B, ss
   :header-rows: 1

   * - Ring
     - -40 C, 0.989 V (GHz)
     - 27 C, 1.031 V (GHz)
   * - switches 1 to 8 um (before)
     - 0.959
     - 1.073
   * - bank left out (bound)
     - 1.446
     - 1.633
   * - wire loads of n1 to n3 left out (bound)
     - 1.340
     - 1.493
   * - keepers left out
     - 0.946
     - 1.071
   * - keepers to a mid-supply source (bound)
     - 1.008
     - 1.130
   * - switches at 0.7 times
     - 1.044
     - 1.168
   * - switches at 0.6 times
     - 1.076
     - 1.205
   * - switches at 0.5 times (kept)
     - 1.113
     - 1.245
   * - switches at 0.42 times, unit at the 0.42 um minimum
     - 1.145
     - 1.280

Half-width switches were kept because they reach the 1.15 GHz aimed for at ss and 27 C with room to spare, and because the divider's test frequency follows band 0's top at ff.
There, band 0 with ctrl at vdd rose from 2.278 to 2.575 GHz (2.506 GHz at 0.6 times), and a divider run at 3.3 GHz divided N = 16, 17, 31 and 32 correctly.
Slower bands gain less, since their closed switches are unchanged. Band 15 stays within 0.5 %, and band 8 gains about 4 %.

The rows that the ring feeds, before (sign-off run of 2026-12-22) and after (osc, drift and divider benches at each corner, schematic, runs in build/ringw/final, 2026-12-22), are below.
The osc figures before come from the earlier form of the bench, which read the duty cycle at the grid point nearest each frequency (see the note on the oscillator bench's run time).

.. list-table:: Ring rows before and after, tt, ss and ff
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - ``f_high_ghz``
     - 1.585, 1.215, 2.125
     - 1.813, 1.407, 2.411
   * - ``f_low_ghz``
     - 0.197, 0.169, 0.228
     - 0.198, 0.170, 0.229
   * - ``overlap_pct``
     - 78.8, 73.6, 79.7
     - 72.9, 67.7, 71.9
   * - ``ring_duty_min_pct``, ``ring_duty_max_pct``
     - 49.0 and 50.0, 49.3 and 50.7, 48.8 and 50.2
     - 48.6 and 49.9, 49.4 and 51.0, 48.7 and 49.1
   * - ``kvco_per_v``
     - 0.962, 0.707, 1.195
     - 0.995, 0.733, 1.233
   * - ``divider_f_ghz`` (all N divide exactly)
     - 1.809, 1.433, 2.494
     - 2.090, 1.609, 2.813
   * - ``drift_margin_v``
     - +0.228, -0.041, +0.296
     - +0.189, +0.054, +0.317
   * - band 0 at tap B and -40 C (GHz)
     - 0.955 at ss
     - 1.550, 1.106, 2.195

Band 0 at ss and -40 C now counts 141.5 at tap B for N = 32, so the calibration goes on to lock where it set band_fail before.
The ring's bias noise referred to ctrl at 1 MHz is unchanged at 69.7 nV/rtHz (``ring_noise`` at tt, schematic, run build/ringw/ring_noise-tt), because the bias path did not change.

Reach at the hot crossings
--------------------------

A lighter node costs band 0 some of its reach above the mid tap when hot.
The nodes between the starving devices and the switches (pt and nb, about 9.6 and 2.1 um2 of junction) are charged to the rails between edges and share their charge with the ring node at each switching, which gives every edge a part that does not follow the current.
With less capacitance on the ring node that part weighs more, and it weighs most at the top of the window at 125 C, where the switches already limit the edge rate.
At the ss_rc_low crossing (ss, 1.71 V, 125 C, passives low) band 0 reaches 17.2 % above its mid tap against 18.9 % before, and at ff_hot (ff, 1.71 V, 125 C) 17.8 % against 20.5 %, both under the 18 % that the band reach asks for.
Band 1 keeps 18.8 and 21.2 % there.
The tries below are runs of the osc bench's band 0 at ss_rc_low and of the drift bench's circuit at ss, -40 C and tap B, both on the schematic and with the ring started from n1 at vdd/2, so the cold figures lie up to 1 % below those of the first table.

.. list-table:: Band 0 reach against speed
   :header-rows: 1

   * - Ring
     - reach above mid tap at ss_rc_low (%)
     - band 0 at ss, -40 C, tap B (GHz)
   * - switches 1 to 8 um (before)
     - 18.89
     - 0.951
   * - switches at 0.6 times
     - 17.58
     - 1.070
   * - switches at 0.5 times (kept)
     - 17.18
     - 1.107
   * - the same with the ring's PMOS switches at 9 um
     - 17.63
     - 1.084
   * - switches at 0.42 times, ring's PMOS switches at 10 um
     - 17.65
     - 1.090
   * - switches at 0.5 times, half the junction area on pt and nb (bound)
     - 19.35
     - not run, 4.6 % slower at the mid tap at ss_rc_low

The reach above the mid tap follows the speed, whichever part gives it. The last row halves the junction areas on pt and nb, which a folded drawing would not give, because a shared drain is about twice as long as an outer one.
At both crossings band 0 runs at 1.28 GHz or more at the mid tap, so band 1 (1.13 GHz or more) is always nearer a target of at most 1.0 GHz and the search never keeps band 0 there.
Band 0's reach above its mid tap is therefore never used at these crossings, and the case stands as a miss of the crossings rather than being traded against the cold reach.
