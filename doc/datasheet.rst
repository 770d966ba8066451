Umbrack datasheet
=================

Umbrack multiplies a 31.25 MHz reference by N = 16 to 32 and gives a differential clock of 0.5 to 1.0 GHz with a corrected duty cycle, from a 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. The measured figures and the runs that made them are in the results table of the README. Every figure there is from the schematic with estimated wire loads, because no block is drawn yet. The loop's lock verdict also rests on a settling run in which models stand in for the oscillator and divider, as the README describes.

Core ports
----------

The core netlist is ``spice/umbrack_core.spice`` (subcircuit ``umbrack_core``). Its control inputs are logic levels from the controller, which is not built yet, so the benches drive them from sources.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - ref_in
     - input
     - 31.25 MHz reference from the pad, through 50 ohm
   * - en
     - input
     - 1 runs the bias and with it every analog block
   * - cal
     - input
     - 1 bypasses the filter resistor and lets the ladder's buffer drive ctrl
   * - loop_en
     - input
     - 1 turns the pump's currents on, 0 leaves ctrl to the filter
   * - bias_bypass
     - input
     - 1 shorts the ring's bias filter resistor, held from enable until the bias has settled
   * - t0, t1
     - input
     - ladder tap on ctrl: 00 mid, 01 A (mid - 0.25 V at tt), 10 B (mid + 0.25 V at tt)
   * - b0 to b3
     - input
     - oscillator band, 0 fastest and 15 slowest
   * - c0 to c4
     - input
     - pump code, I_cp = code x 3.7 uA
   * - p0 to p4, s
     - input
     - divide ratio N = 2P + S, P = 8 to 16, S = 0 or 1 (P = 16 loads zero into a 4-bit count, so p4 drives no device)
   * - clk_p, clk_n
     - output
     - differential clock, 100 fF load each

Loop values
-----------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - control window
     - 0.45 to 1.25 V
   * - filter
     - R = 12 kOhm res_high_po, C1 = 51 pF, C2 = 1.47 pF with the measured load on ctrl
   * - pump current
     - code x 3.7 uA, code set by the gain calibration as the nearest of 460 / dc
   * - oscillator gain
     - about 0.8 f per volt at tt (817 MHz/V near 1 GHz, osc bench in the sign-off run of 2026-12-22, schematic)
   * - feedback
     - a pulse one prescaler cycle wide at the reference rate, used on its rising edge
