Umbrack datasheet
=================

Umbrack multiplies a 31.25 MHz reference by N = 16 to 32 and gives a differential clock of 0.5 to 1.0 GHz with a corrected duty cycle, from a 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. The measured figures and the runs that made them are in the results table of the README. Each figure there says whether it comes from the schematic with estimated wire loads, from the behavioural model or from the extracted layout of the ring, the one block drawn so far. The loop's lock verdict also rests on a settling run in which the model's oscillator and divider stand in for the ring and the divider, as the README describes.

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
     - code x 1.85 uA, code set by the gain calibration as the nearest of 920 / dc
   * - oscillator gain
     - about 0.9 f per volt at tt (930 MHz/V near 1 GHz, osc bench at tt in the sign-off runs of da6bac6 and bc8b96c, schematic)
   * - feedback
     - a pulse one prescaler cycle wide at the reference rate, used on its rising edge

Jitter
------

The integrated jitter from 10 kHz to 15 MHz at 1.0 GHz and N = 32 is a model estimate, because ngspice's devices are silent in transient. The jitter bench takes the ring's impulse sensitivity from 20 charge kicks on each ring node, the noise of every source from .noise at 12 bias points of the ring's cycle, and shapes each source by the loop's transfer with the model's fitted values at tt. At tt the loop runs in band 2 at pump code 15 with a bandwidth of 1.75 MHz.

.. list-table:: jitter bench at tt, sign-off run of bc8b96c, schematic, model estimate
   :header-rows: 1
   :widths: 60 40

   * - Source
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

The total misses the specification's 15 ps by 0.37 ps. The three ring groups are of one size, and the figure also follows the band in which the loop locks at 1.0 GHz (notes on the jitter budget and on the drawn ring's speed).

.. image:: plots/phase_noise.png

Ring layout
-----------

The ring cell (ring stages, bank, bias filter, V-to-I and mirrors, temperature scaler and output inverters) is drawn by ``layout/ring.py`` with gdstk into ``build/gds/ring.gds`` (``make layout``). It measures 240 by 70 um (16,895 um2). The three ring nodes run as met3 tracks of equal length, and every port is labelled on metal in the top cell. Magic's full rules and the kit's KLayout deck find no error. The drawing matches the schematic without its estimated wire loads (73 devices, sizes within 1 %), and the match against the schematic that still carries them stays open in ``signoff/pending``.

The ``ring`` bench runs the ring alone, loaded by the prescaler and the corrector, in band 0 with ctrl at 1.25 V. The corners are those of the drawn ring's configuration (ss at 125 C with res and cap high, ff at -40 C with res and cap low).

.. list-table:: band 0 at ctrl = 1.25 V, ring bench, schematic with estimated wire loads (2026-12-23) and extracted layout (sign-off run of bc8b96c)
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Schematic (GHz)
     - Extracted (GHz)
     - Ratio
   * - tt
     - 1.813
     - 1.560
     - 0.86
   * - ss
     - 1.409
     - 1.228
     - 0.87
   * - ff
     - 2.410
     - 2.019
     - 0.84

The extracted ring meets the 1.0 GHz of its own row at every corner. The other benches still simulate the schematic, because on the extracted ring band 0 at ss and -40 C no longer reaches 1.0 GHz at tap B, so the drift row would miss (-0.048 V, drift bench at ss on the extracted ring, 2026-12-23).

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
     - ctrl back to the mid tap; the pump code becomes round(920 / dc), clamped to 1 to 31, and a dc under 8 sets cal_fail and code 31; cal and bias_bypass then fall and loop_en rises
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
