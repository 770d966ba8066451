Umbrack datasheet
=================

Umbrack multiplies a 31.25 MHz reference by N = 16 to 32 and gives a differential clock of 0.5 to 1.0 GHz with a corrected duty cycle, from a 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. The measured figures and the runs that made them are in the results table of the README. Each figure there says whether it comes from the schematic, from the behavioural model or from the extracted layout of the ring, the one block drawn so far, which every bench simulates in place of its schematic. The loop's lock verdict also rests on a settling run in which the model's oscillator and divider stand in for the ring and the divider, as the README describes.

Core ports
----------

The core netlist is ``spice/umbrack_core.spice`` (subcircuit ``umbrack_core``). Its control inputs are logic levels from the controller (see Controller below). The transistor benches drive them from sources, and the model co-simulates the controller.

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
     - 1 lets the ladder's buffer drive the filter's node between R and C1, and ctrl follows through R (the pump is off)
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
     - pump code, I_cp = code x 1.85 uA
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
     - code x 1.85 uA, code set by the gain calibration as the nearest of 740 / dc
   * - oscillator gain
     - about 1.06 f per volt at tt (1103 MHz/V near 1 GHz, osc bench at tt in the sign-off run of 0745bf7, extracted ring)
   * - feedback
     - a pulse one prescaler cycle wide at the reference rate, used on its rising edge

Jitter
------

The integrated jitter from 10 kHz to 15 MHz at 1.0 GHz and N = 32 is a model estimate, because ngspice's devices are silent in transient. The jitter bench takes the extracted ring's impulse sensitivity from 20 charge kicks on each ring node, the noise of every source from .noise at 12 bias points of the ring's cycle, and shapes each source by the loop's transfer with the model's fitted values at tt. At tt the loop runs in band 3 at pump code 13 with a bandwidth of 1.67 MHz.

.. list-table:: jitter bench at tt, sign-off run of 0745bf7, extracted ring, model estimate
   :header-rows: 1
   :widths: 60 40

   * - Source
     - rms jitter (ps)
   * - ring switches and starving devices
     - 5.28
   * - ring bias path and mirrors
     - 8.69
   * - V-to-I
     - 6.70
   * - filter resistor
     - 2.78
   * - pump in lock
     - 0.94
   * - detector, divider and reference receiver
     - 0.08
   * - total
     - 12.53

The total meets the specification's 15 ps and misses its 12 ps stretch goal by 0.53 ps. The bias path, after its 100 kHz filter, is now the largest source. The first cut of the ring gave 15.37 ps on the schematic (sign-off run of bc8b96c), and the ring at twice its size halves the relative noise power of every ring current (note on the drawn ring's speed).

.. image:: plots/phase_noise.png

Ring layout
-----------

The ring cell (ring stages, bank, bias filter, V-to-I and mirrors, temperature scaler and output inverters) is drawn by ``layout/ring.py`` with gdstk into ``build/gds/ring.gds`` (``make layout``). It measures 261 by 83 um (21,645 um2). Stage 1 sits between stages 2 and 3, so that each of the three ring-node tracks spans only its own links, and the banks of n1 and n3 lie left and right of n2's. Every port is labelled on metal in the top cell. Magic's full rules and the kit's KLayout deck find no error, and netgen matches the drawing to ``spice/ring.spice`` (73 devices, 10 ports). The extraction is capacitance only, and every bench of the models configuration simulates it in place of the schematic.

The ``ring`` bench runs the ring alone, loaded by the prescaler and the corrector, in band 0 with ctrl at 1.25 V, and the osc bench sweeps every band over the control window. The corners are those of the sign-off (ss at 125 C with res and cap high, ff at -40 C with res and cap low). The schematic holds no wire loads, so its column is the bare ring.

.. list-table:: reach of the ring, schematic (bare, 2026-12-23, build/bare) against the extracted layout (sign-off run of 0745bf7)
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt schematic
     - tt extracted
     - ss schematic
     - ss extracted
     - ff schematic
     - ff extracted
   * - band 0 at 1.25 V, ring bench (GHz)
     - 3.011
     - 2.057
     - 2.281
     - 1.604
     - 4.035
     - 2.675
   * - band 0 at 1.25 V, osc bench (GHz)
     - 3.015
     - 2.060
     - 2.278
     - 1.603
     - 4.047
     - 2.681
   * - band 15 at 0.45 V, osc bench (GHz)
     - 0.226
     - 0.204
     - 0.196
     - 0.181
     - 0.254
     - 0.217

The extracted ring runs at 0.66 to 0.70 of the bare schematic in band 0, and band 15 moves much less, because its bank capacitors outweigh the wiring. The first drawing, at half the present sizes, reached 1.560, 1.228 and 2.019 GHz in the ring bench at tt, ss and ff (sign-off run of bc8b96c), and band 0 at ss and -40 C missed 1.0 GHz at tap B. The present drawing reaches 1.286 GHz there (drift bench at ss, sign-off run of 0745bf7).

.. image:: plots/ring_layout.png

Controller
----------

The controller (``rtl/umbrack_ctrl.sv``, module ``umbrack_ctrl``) runs on the reference clock. It powers the core up, chooses the oscillator band, calibrates the loop gain, closes the loop and watches lock. fb is counted by its own counter in the fb domain, which is started and stopped through two-flop synchronizers, and the count is read in the reference domain once the stop has passed back. A count whose start or stop is not acknowledged within 20 reference cycles reads 0, so a dead fb can never hang the sequence.

.. list-table:: Controller ports
   :header-rows: 1
   :widths: 18 10 8 64

   * - Port
     - Direction
     - Bits
     - Function
   * - ref_clk
     - input
     - 1
     - reference clock from the receiver, 31.25 MHz
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low
   * - fb
     - input
     - 1
     - divided clock from the counter
   * - up, dn
     - input
     - 1 each
     - detector outputs, sampled on the falling edge of ref_clk for the lock detector
   * - addr
     - input
     - 3
     - host register address, synchronous to ref_clk
   * - wdata
     - input
     - 8
     - host write data
   * - wen
     - input
     - 1
     - write strobe, one ref_clk cycle
   * - ren
     - input
     - 1
     - read strobe, one ref_clk cycle; a read of status clears its clear-on-read bits
   * - rdata
     - output
     - 8
     - read data, loaded by a read and held until the next one
   * - en, cal, loop_en, bias_bypass
     - output
     - 1 each
     - core controls of the same names
   * - t0, t1
     - output
     - 1 each
     - ladder tap: both low for the mid tap, t0 for tap A, t1 for tap B
   * - band
     - output
     - 4
     - oscillator band to b3 to b0, 0 fastest
   * - pump
     - output
     - 5
     - pump code to c4 to c0
   * - p, s
     - output
     - 5, 1
     - divider setting, N = 2P + S

.. list-table:: Registers
   :header-rows: 1
   :widths: 10 14 30 16 30

   * - Address
     - Name
     - Bits
     - Access
     - Meaning
   * - 0
     - ctrl
     - enable [0], soft_reset [1], auto_restart [2]
     - read/write
     - enable powers the core and starts the sequence. soft_reset holds the sequence off and clears status while it is 1. auto_restart restarts the sequence after lock_lost or lock_timeout.
   * - 1
     - divide
     - n [5:0]
     - read/write
     - N from 16 to 32, reset value 32. Any other value is refused, keeps the N in use and sets n_error. An accepted value that differs from the N in use restarts the sequence.
   * - 2
     - status
     - locked [0], lock_lost [1], cal_fail [2], band_fail [3], busy [4], n_error [5], lock_timeout [6]
     - read; bits 1, 5 and 6 clear on read
     - busy is high from enable until lock, band_fail or lock_timeout.
   * - 3
     - band
     - band [3:0]
     - read
     - band in use
   * - 4
     - gain
     - dc [7:0]
     - read
     - count difference between taps B and A over 128 reference cycles, two's complement
   * - 5
     - pump
     - pump [4:0]
     - read
     - pump code in use, 16 after reset

Start-up sequence
~~~~~~~~~~~~~~~~~

Once enable is set, the controller steps through the table below. The handshake of each count adds about 7 cycles, so the loop closes about 541 reference cycles (17.3 us) after enable.

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Step
     - Action
     - Reference cycles
   * - power-up
     - en, cal and bias_bypass high, ctrl held at the mid tap, band 0
     - 32
   * - band search
     - four binary steps at the mid tap, bit 3 first; a trial bit is kept when the fb count over 32 cycles exceeds 32, that is, when the ring is still too fast with that capacitor switched in
     - 4 x (4 + 32)
   * - neighbour
     - the one band of the pair around the target that the search has not counted, and the band whose count is nearer 32 is kept
     - 4 + 32
   * - tap A, tap B
     - ctrl held at tap A, then tap B, with fb counted over 128 cycles at each; dc = count B - count A. Band 0 with a count under 128 at tap B, or band 15 with a count over 128 at tap A, sets band_fail and stops the sequence with the pump off, because the target then lies outside the band's reach
     - 2 x (8 + 128)
   * - close
     - ctrl back to the mid tap; the pump code becomes round(740 / dc), clamped to 1 to 31, and a dc under 8 sets cal_fail and code 31; cal and bias_bypass then fall and loop_en rises
     - 8
   * - lock
     - locked is set after three consecutive 32-cycle windows in which the running sum of (count - 32) stays within 1 and up and dn are low at every falling edge of ref_clk
     - 32 + 96

After lock, the running sum starts again from 0. lock_lost is set when it leaves 1, which takes a slip of at least two cycles, or when up or dn is high at a falling edge of ref_clk, which is a phase error beyond half a cycle. The detector then looks for lock again. lock_timeout is set when lock has not come 256 cycles after close. With auto_restart, either one restarts the sequence from power-up.

Power-up through the host port
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. Hold rst_n low while the supply and the reference come up, then release it. Every register is then at its reset value, with the core off and N = 32.
2. Write N to divide (address 1) and read status. n_error must be 0, otherwise the value was refused and N is unchanged.
3. Write 0x01 to ctrl (address 0), or 0x05 to let the controller restart by itself after a loss of lock or a time-out.
4. Read status until busy is 0. locked should then be 1, within 25 us of the write. A set band_fail means that no band reaches the target, and a set lock_timeout means that the loop did not lock after calibration. cal_fail means that the gain calibration failed and the loop runs at pump code 31.
5. Read band, gain and pump if you need to record the calibration.

To change N, write the new value to divide. The sequence restarts and the loop locks again at the new N. A write of the N in use, or of a value outside 16 to 32, leaves the loop locked. To turn the core off, write 0 to ctrl.
