Umbrack datasheet
=================

Umbrack is the transmit clock PLL of a 1 to 2 Gb/s serial-link PHY on SKY130. It multiplies a 31.25 MHz reference by an integer N from 16 to 32 and gives a differential clock of 0.5 to 1.0 GHz whose duty cycle is corrected for a serializer that uses both edges. It runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C.

The loop is an integer-N charge-pump PLL. A NAND-based tri-state phase-frequency detector drives a steered charge pump whose replica amplifier matches its up and down currents. A second-order passive filter feeds a three-stage current-starved ring with a 4-bit MIM bank on each node, and a TSPC divide-by-2/3 prescaler with a pulse-swallow counter closes the loop. A constant-gm reference biases the pump, the ring, the ladder and the corrector. The corrector turns the ring's output into a differential pair and sets its duty cycle, and a CMOS buffer drives the serializer. The ring's stages run from their own rail, vreg, which a low-dropout regulator holds at 1.40 V from a bandgap reference, so that ripple and slow changes on the 1.8 V supply move the ring's frequency far less. A small controller on the reference clock powers the core up, chooses the oscillator band, calibrates the loop gain and watches lock, and one of its register bits runs the ring from the 1.8 V supply instead.

Block diagram
-------------

::

   ref_in --50 ohm--> refrx --ref--+--> pfd --up/dn--> pump --ctrl--+--> ring + bank --osc--> dcc --> clkbuf --> clk_p, clk_n
                                   |     ^                    lpf --+        |
                                   |     +---fb---- counter <--- prescaler <--+
                                   +--> umbrack_ctrl --> en, cal, loop_en, bias_bypass, reg_bypass, t0, t1, b0-b3, c0-c4, p0-p4, s
   bias (constant gm) --> pump, ring (through an RC filter), ladder, dcc, regulator      ladder --buffer--> ctrl (calibration only)
   reference (bandgap) --vbg 1.2 V--> regulator --vreg 1.40 V--> ring stages, their starving pfets and first output inverter

Every analog block is a hand-written SPICE subcircuit in its own file under ``spice/``, and ``spice/umbrack_core.spice`` wires them. The controller is ``rtl/umbrack_ctrl.sv``.

.. list-table:: Parts and how the benches simulate them
   :header-rows: 1
   :widths: 22 48 30

   * - Part
     - Function
     - Simulated as
   * - ring
     - three starved inverters on vreg, V-to-I, 4-bit MIM bank per node, filtered bias gate, output inverters
     - extracted layout (capacitance only)
   * - reference, regulator
     - bandgap of the kit's vertical pnp, low-dropout regulator with about 1.2 nF of decoupling on vreg
     - schematic with estimated wire loads
   * - bias, refrx, pfd, pump
     - constant-gm reference, Schmitt-trigger receiver, detector with reset delay, steered pump with replica amplifier
     - schematic with estimated wire loads
   * - lpf, ladder
     - R = 12 kOhm and C1 = 51 pF of res_high_po and cap_mim_m3_1, three taps with a unity-gain buffer
     - schematic with estimated wire loads
   * - prescaler, counter, dcc, clkbuf
     - divide-by-2/3, pulse-swallow counter (N = 2P + S), duty corrector, output buffer
     - schematic with estimated wire loads
   * - umbrack_ctrl
     - start-up sequencer, band search, gain calibration, lock detector, host registers
     - RTL in Icarus, co-simulated with the loop model, and routed by the OpenROAD flow
   * - loop model
     - OpenVAF ring, XSPICE detector and divider, fitted pump, filter and ladder
     - behavioural, fitted to the transistor blocks at each corner

Only the ring is drawn. Every bench of the sign-off simulates the ring from the extraction of its drawing and every other analog block from its schematic. The transistor benches drive the core's control inputs from sources, and the controller is co-simulated only with the model (model and logic benches). The bandwidth, phase margin and cold start come from the model, and the jitter is a model estimate. Each figure under Results names its source.

Integrating the core
--------------------

Supply and temperature
~~~~~~~~~~~~~~~~~~~~~~

The controller's outputs drive the core's inputs directly, so both run from the same vdd and vss. The sign-off judges each figure at the three corners below, which join the supply and temperature ends. Each block's shortest bench was also run outside the sign-off at the crossings of those ranges (``make crossings``), and the two cases at ss, 1.71 V and -40 C that needed a repair are rows of the results. The ring's stages take their supply from the regulator (see Supply-regulated ring), and every other block, the bias and the regulator itself run from vdd. Every bench feeds vdd from an ideal source, with a tone on it only in the supply bench, so feed vdd from a clean rail. The ring is drawn with a substrate guard ring around its stages and banks and about 3.4 pF of MOS decoupling on each of vdd and vreg, and the regulator holds about 1.2 nF on vreg.

.. list-table:: Sign-off corners
   :header-rows: 1
   :widths: 16 16 16 18 34

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - res_high_po and cap_mim_m3_1
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss
     - ss
     - 1.71
     - 125
     - high
   * - ff
     - ff
     - 1.89
     - -40
     - low

Reference and load
~~~~~~~~~~~~~~~~~~

Drive ref_in with the 31.25 MHz reference through 50 ohm. The benches use a 0 to vdd square wave with 300 ps edges and 1 pF of pad capacitance on ref_in, and the receiver's Schmitt trigger squares it up. clk_p and clk_n each drive 100 fF, the serializer's input load, and their duty cycle is set at the buffer's output.

Connecting the controller
~~~~~~~~~~~~~~~~~~~~~~~~~

Connect each core control output of ``umbrack_ctrl`` to the core input of the same name (band to b3 to b0, pump to c4 to c0, p to p4 to p0). ref_clk is the receiver's output ``ref``, fb is the counter's output ``fb``, and up and dn are the detector's outputs of the same names. The core brings all four out as ports.

The host port is synchronous to ref_clk, and the controller's constraints leave the host 12.8 ns of each 32 ns cycle on either side. addr, wdata, wen and ren must arrive within 12.8 ns of the rising edge of ref_clk, and rdata is valid 12.8 ns before the next one. The wiring from the controller's outputs into the analog blocks may take 6.4 ns.

Power-up through the host port
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. Hold rst_n low while the supply and the reference come up, then release it. Every register is then at its reset value, with the core off and N = 32.
2. Write N to divide (address 1) and read status. n_error must be 0, otherwise the value was refused and N is unchanged.
3. Write 0x01 to ctrl (address 0), or 0x05 to let the controller restart by itself after a loss of lock or a time-out.
4. Read status until busy is 0. locked should then be 1, within 25 us of the write. A set band_fail means that no band reaches the target, and a set lock_timeout means that the loop did not lock after calibration. cal_fail means that the gain calibration failed and the loop runs at pump code 31.
5. Read band, gain and pump if you need to record the calibration.

To change N, write the new value to divide. The sequence restarts and the loop locks again at the new N. A write of the N in use, or of a value outside 16 to 32, leaves the loop locked. To run the ring from vdd, write ctrl with bit 3 (reg_bypass) set (0x09, or 0x0D with auto_restart). The sequence then restarts in the same way, and so does a later write that clears the bit. To turn the core off, write 0 to ctrl.

Core ports
----------

The core is the subcircuit ``umbrack_core``. Its control inputs are logic levels from the controller.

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
     - 1 runs the bias, the bandgap and the regulator, and with them every analog block
   * - cal
     - input
     - 1 lets the ladder's buffer drive the filter's node between R and C1, and ctrl follows through R (the pump is off)
   * - loop_en
     - input
     - 1 turns the pump's currents on, 0 leaves ctrl to the filter
   * - bias_bypass
     - input
     - 1 shorts the ring's bias filter resistor and lets the regulator's start-up follower charge its reference filter, held from enable until the bias and vreg have settled
   * - reg_bypass
     - input
     - 1 turns the regulator's pass device fully on, so that the ring's stages run from vdd (the unregulated mode)
   * - t0, t1
     - input
     - ladder tap on ctrl: 00 mid, 01 A (mid - 0.25 V at tt), 10 B (mid + 0.25 V at tt)
   * - b0 to b3
     - input
     - oscillator band, 0 fastest and 15 slowest
   * - c0 to c4
     - input
     - pump code, I_cp = code x 0.925 uA
   * - p0 to p4, s
     - input
     - divide ratio N = 2P + S, P = 8 to 16, S = 0 or 1 (P = 16 loads zero into a 4-bit count, so p4 drives no device)
   * - clk_p, clk_n
     - output
     - differential clock, 100 fF load each
   * - ref
     - output
     - the receiver's reference clock, to the controller's ref_clk
   * - fb
     - output
     - the counter's feedback pulse, to the controller's fb
   * - up, dn
     - output
     - the detector's outputs, to the controller's lock detector. Load each with one logic input only.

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
     - code x 0.925 uA, code set by the gain calibration as the nearest of 1480 / dc
   * - oscillator gain
     - about 1.06 f per volt at tt (1103 MHz/V near 1 GHz, osc bench at tt, sign-off run of 747f1a0, extracted ring)
   * - feedback
     - a pulse one prescaler cycle wide at the reference rate, used on its rising edge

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
     - read strobe, one ref_clk cycle. A read of status clears its clear-on-read bits.
   * - rdata
     - output
     - 8
     - read data, loaded by a read and held until the next one
   * - en, cal, loop_en, bias_bypass
     - output
     - 1 each
     - core controls of the same names
   * - reg_bypass
     - output
     - 1
     - ctrl bit 3, to the core's reg_bypass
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
     - enable [0], soft_reset [1], auto_restart [2], reg_bypass [3]
     - read/write
     - enable powers the core and starts the sequence. soft_reset holds the sequence off and clears status while it is 1. auto_restart restarts the sequence after lock_lost or lock_timeout. reg_bypass turns the regulator's pass device fully on, so that the ring's stages run from vdd (the unregulated mode). A write that changes reg_bypass restarts the sequence, because the ring's frequency moves by about 15 % with its supply and the band must be chosen again. Every bit is 0 after reset.
   * - 1
     - divide
     - n [5:0]
     - read/write
     - N from 16 to 32, reset value 32. Any other value is refused, keeps the N in use and sets n_error. An accepted value that differs from the N in use restarts the sequence.
   * - 2
     - status
     - locked [0], lock_lost [1], cal_fail [2], band_fail [3], busy [4], n_error [5], lock_timeout [6]
     - read, bits 1, 5 and 6 clear on read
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
     - en, cal and bias_bypass high, ctrl held at the mid tap, band 0. The bandgap and the regulator start with en, and vreg settles within this step.
     - 32
   * - band search
     - four binary steps at the mid tap, bit 3 first. A trial bit is kept when the fb count over 32 cycles exceeds 32, that is, when the ring is still too fast with that capacitor switched in.
     - 4 x (4 + 32)
   * - neighbour
     - the one band of the pair around the target that the search has not counted, and the band whose count is nearer 32 is kept
     - 4 + 32
   * - tap A, tap B
     - ctrl held at tap A, then tap B, with fb counted over 128 cycles at each, and dc = count B - count A. Band 0 with a count under 128 at tap B, or band 15 with a count over 128 at tap A, sets band_fail and stops the sequence with the pump off, because the target then lies outside the band's reach.
     - 2 x (8 + 128)
   * - close
     - ctrl back to the mid tap. The pump code becomes round(1480 / dc), clamped to 1 to 31, and a dc under 8 sets cal_fail and code 31. cal and bias_bypass then fall and loop_en rises.
     - 8
   * - lock
     - locked is set after three consecutive 32-cycle windows in which the running sum of (count - 32) stays within 1 and up and dn are low at every falling edge of ref_clk
     - 32 + 96

After lock, the running sum starts again from 0. lock_lost is set when it leaves 1, which takes a slip of at least two cycles, or when up or dn is high at a falling edge of ref_clk, which is a phase error beyond half a cycle. The detector then looks for lock again. lock_timeout is set when lock has not come 256 cycles after close. With auto_restart, either one restarts the sequence from power-up.

A write that changes N or reg_bypass restarts the sequence from power-up at any step. A write of the values in use does not.

Supply-regulated ring
---------------------

The ring's three stages, their starving pfets, the pfet diode xmpd and the first output inverter run from vreg. A low-dropout regulator (``spice/regulator.spice``) holds vreg at 1.40 V through a 1.2 / 1.4 divider from the 1.2 V output vbg of a bandgap reference built on the kit's vertical pnp (``spice/reference.spice``). The bias block, the ring's V-to-I, its bias copy and summing mirrors, the band switches, the second output inverter, the divider and the corrector stay on vdd. The regulator's pass device is a pfet of W 1000 um that keeps 0.31 V or more across it at 1.71 V. About 1.2 nF on vreg sets the regulator's dominant pole, built as 24 MIM plates of 70 by 70 um above 24 thin-oxide MOS capacitors of 500 by 10 um (about 0.12 mm2, four times the ring's own area).

What the regulator rejects
~~~~~~~~~~~~~~~~~~~~~~~~~~

A starved inverter's delay is C V / I, so a ring whose stages run from vdd follows every ripple and every slow change of the supply. On vreg the ring still moves by about f / vreg, 630 MHz/V at 1.0 GHz at tt (K_vreg at the lock point, supply bench), but the regulator attenuates what reaches vreg by at least 41.4 dB from 100 kHz to 10 MHz (regulator bench at ss). The bandgap removes slow changes of vdd, and below the loop's bandwidth (about 1.5 MHz at N = 32) the loop corrects what is left.

The regulator cannot reject what reaches the ring around it. The bias block, the V-to-I's mirror and the ring's bias copy stay on vdd and feed the summing node vbn. The bias block's outputs are cascoded and its ring output is held by a small amplifier, so at DC the ring moves by only 3.32 MHz/V of vdd with vreg held, where it moved by 55.5 MHz/V before (ring sensitivity deck at tt, schematic, corner run of 2026-12-24). The path's transfer rises with frequency, though, and from about 1 MHz up it sets most of the ring's sensitivity. An AC run at the lock point with vbn held traces most of that rise to the V-to-I's mirror. nvi follows vdd by charging about 80 fF to still nodes (the drain junction and gate overlap of the cascode xmvk) through xmvd, and xmvm copies that charging current into vbn through xmvc, about 6 uA per volt of vdd at 10 MHz (AC run at tt on the schematic and the extracted ring, 2026-12-24). A capacitor of about 120 fF from nvc to vss takes the same current back, and on the schematic at tt it brought the sensitivity to 4.93 MHz/V, but it is not yet in the ring or its drawing (note on the ring's summing node and the supply). At 1.5 MHz, near the loop's bandwidth, 3.6 MHz/V of the ring's sensitivity passes the regulator and 9.2 MHz/V goes around it (supply bench at tt, extracted ring, corner run of 2026-12-24).

The supply bench finds the band and ctrl that the loop uses at N = 32 as the search and the calibration would, and measures K_vreg and K_vdd there by short transients with the other rail held. It takes the regulator's response from vdd to vreg from an AC run loaded by the ring's current. The path around the regulator is taken through vbn, whose AC response to vdd is scaled by the ring's gain from ctrl, and the part of the quasi-static K_vdd that vbn does not carry is added as it is. The sensitivity is the largest magnitude of the sum from 100 kHz to 10 MHz. The tone jitter is a model estimate, J = K a abs(S) / (2 pi f_m f_0) for a 10 mV peak tone from 100 kHz to 100 MHz, with the loop's transfer S at N = 32 after calibration. One open-loop transient with 10 mV tones at 1.5 and 10 MHz checks the product on the transistors, and the bench fails when either tone differs from it by more than 25 %.

.. list-table:: Supply bench on the extracted ring on vreg, corner runs of 2026-12-24
   :header-rows: 1
   :widths: 40 20 13 13 14

   * - Figure
     - Specification
     - tt
     - ss
     - ff
   * - supply sensitivity, 100 kHz to 10 MHz, regulator on (MHz/V)
     - at most 7, every corner
     - 44.57
     - 34.05
     - 36.88
   * - the same with reg_bypass set (MHz/V)
     - printed
     - 91.73
     - 307.1
     - 187.4
   * - supply tone jitter, 10 mV peak, regulator on (ps, model estimate)
     - at most 10, stretch 3, tt
     - 11.88
     - 16.21
     - 12.77
   * - the same with reg_bypass set (ps, model estimate)
     - printed
     - 116.6
     - 380.9
     - 205.3
   * - tone check at 1.5 and 10 MHz, transient against the product (%)
     - within 25
     - -10.18, +18.63
     - -5.45, +13.51
     - -11.28, +16.45
   * - K_vreg and quasi-static K_vdd at the lock point (MHz/V)
     - printed
     - 630.3, -2.33
     - 747.9, +3.93
     - 584.5, -3.13
   * - band and ctrl at N = 32, regulator on
     - printed
     - 1, 0.796 V
     - 0, 0.859 V
     - 4, 0.897 V

Both supply rows are missed. The sensitivity is largest at the top of the band, 10 MHz, where the path around the regulator peaks, and the tone check's 10 MHz tone confirms it on the transistors. The tone jitter at tt is 11.88 ps, largest for a tone at 1.62 MHz, against 10 ps and the 3 ps stretch. With reg_bypass set the ring is two to nine times as sensitive. The regulator and the bandgap are simulated from their schematics in these runs, and the bias block is the cascoded one.

.. image:: plots/supply_sensitivity.png

The ring's supply sensitivity against the ripple frequency on vdd, regulator on and with reg_bypass set, supply bench at tt, corner run of 2026-12-24 on the extracted ring on vreg.

Unregulated mode
~~~~~~~~~~~~~~~~

Setting reg_bypass (ctrl bit 3) pulls the pass device's gate to vss, so vreg follows vdd less the pass device's drop (1.677 V at 1.71 V and 4 mA, regulator bench at tt). This mode is kept for comparison and as a fallback, and no row judges it. The ring runs faster bypassed than on vreg, although it was first estimated to run about 20 % faster on vreg at the same current. In band 4 at the mid tap it runs 0.9582 GHz on vreg and 1.1010 GHz bypassed, 14.9 % faster (supply bench at tt, design review's run on the schematic of 2026-12-23), and the search keeps band 5 bypassed where it keeps band 4 on vreg. On the extracted ring band 1 runs 1.0613 GHz on vreg and 1.2333 GHz bypassed at the mid tap, 16.2 % faster, and the search keeps band 3 bypassed where it keeps band 1 (supply bench at tt, corner run of 2026-12-24). A write that changes reg_bypass therefore restarts the sequence, and the band search and the gain calibration run again.

Setting the bit draws up to 38.2 mA from vdd for about 10 ns while the decoupling charges to vdd. Clearing it lets vreg fall from 1.795 to 1.396 V, within 1 % after 0.671 us at a 0.44 mA load, inside the 1.02 us of power-up that follows the restart. The ring's duty cycle at 1 GHz is 51.2 to 52.2 % on vreg and 47.2 to 47.9 % bypassed. These figures are from the design review's decks at tt on the schematic of 2026-12-23. Both duty cycles lie inside the corrector's 40 to 60 % input range.

vreg at power-up
~~~~~~~~~~~~~~~~

The bandgap and the regulator start with en. The regulator's reference filter (about 2.3 MOhm and 22 pF, a 3 kHz corner) is charged by a follower inside the regulator while bias_bypass is high, so that vbg carries only the follower's gate and settles as it would alone. vreg then settles within the 32 reference cycles (1.02 us) of power-up, before the band search counts its first band. When bias_bypass falls, the follower turns off and vreg steps by 0.91 mV, which moves the ring by about 0.6 MHz.

.. list-table:: Regulator, regulator bench with the bandgap and the bias block before its outputs were cascoded, schematic, runs of 2026-12-23
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - vreg (V)
     - 1.402
     - 1.396
     - 1.398
   * - vbg (V)
     - 1.201
     - 1.195
     - 1.197
   * - least rejection from vdd to vreg, 100 kHz to 10 MHz, 2 mA load (dB)
     - 43.04
     - 41.38
     - 43.64
   * - least phase margin, loads of 0.3 to 4 mA (deg)
     - 51.74
     - 59.11
     - 49.78
   * - noise on vreg at 1 MHz (nV/rtHz)
     - 12.52
     - 14.75
     - 10.99
   * - pass device above its saturation voltage at 1.71 V and 4 mA (V)
     - 0.113
     - 0.085
     - 0.144
   * - vreg within 1 % after en (ns)
     - 419.5
     - 516.2
     - 377.1
   * - vreg step when bias_bypass falls (mV)
     - 0.91
     - 0.93
     - 0.91
   * - supply power less the power delivered at vreg, 2 mA load (mW)
     - 2.645
     - 2.392
     - 2.979

At ss, 1.71 V and -40 C vreg settles in 623.5 ns (regulator bench, design review's run). The bench's power figure includes the load current's drop across the pass device, which belongs to the ring's own supply power. What the bandgap and the regulator add is 1.55 mW at the ring's 0.5 mA and 1.93 mW at 2 mA (operating points at tt, design review's run), so with the loop's 4.00 mW of the sign-off run of c86ec7b the core takes about 5.6 mW at 1.0 GHz, against the specification's 24 mW.

The bandgap misses its target of 1.2 V within 3 % under device mismatch. The worst of 20 seeded mismatch samples lies 7.45 % from 1.2 V at tt, 7.26 % at ss and 7.20 % at ff (reference bench, schematic, runs of 2026-12-23), and vreg follows vbg in proportion. No row judges it, because the band search and the gain calibration take the ring as they find it. A high vreg takes from the pass device's headroom at 1.71 V, and a low one from the ring's reach.

Band drift over temperature and supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply may sit anywhere from 1.71 to 1.89 V and drift after lock, and the temperature may drift over the whole range. The drift bench therefore takes the band that the search chooses at one end of temperature and supply and finds the ctrl that 0.5, 0.75 and 1.0 GHz need at the opposite end of both. It pairs -40 C at 1.71 V with 125 C at 1.89 V and -40 C at 1.89 V with 125 C at 1.71 V, each in both directions, and the row ``drift_margin`` takes the least distance of that ctrl inside the 0.45 to 1.25 V window over the twelve cases. On the schematic ring on vreg the row reads +0.1836 V at tt and +0.1815 V at ff (drift bench, corner runs of 2026-12-23), and +0.1589 V at ss with the cascoded bias block (corner run of 2026-12-24). The least case at every corner is the search at -40 C and 1.71 V with lock at 125 C and 1.89 V. The sign-off run of c86ec7b, whose ring ran from vdd, took only the temperature ends at the corner's own supply.

Results
-------

The sign-off run of 7952a5b (``.ci/run`` on a clean clone, 2026-12-24), with the ring drawn again on vreg, is quoted row by row in the README's Results table, and it moved most rows of the ring and the loop. The table below has not yet been brought up to it. Every figure below but those of the three rows of the supply-regulated ring is from the sign-off run of c86ec7b (``.ci/run`` on a clean clone, 2026-12-23). The figures of the run of c86ec7b are those of the run of 747f1a0 in every row but the detector gain error, because only the pump bench's phase step changed between the two, and the plots and the tables below drawn from the run of 747f1a0 stand for it. The bench column names the bench, and each figure is printed in that bench's ``command.log`` at the corner under ``build/signoff/umbrack/spec/``, or under ``build/signoff/ring/spec/`` for the ring alone. The source column says whether the figure comes from the model, the schematic blocks or the extracted ring. Rows that are missed stand in ``signoff/pending`` with their attempts.

The run of c86ec7b predates the supply-regulated ring, so in it the ring's stages ran from vdd on the earlier drawing, and its drift row took the temperature ends at the corner's own supply. The rows of the regulated ring (supply sensitivity, supply tone jitter, and the drift margin over the ends of temperature and supply) are from single-bench corner runs with the ring on vreg, named in their source column and under Supply-regulated ring, and no sign-off run has judged them yet.

.. list-table:: Results, sign-off run of c86ec7b, and corner runs for the rows of the regulated ring
   :header-rows: 1
   :widths: 30 14 9 9 9 9 20

   * - Figure
     - Specification
     - tt
     - ss
     - ff
     - Bench
     - Source
   * - lowest frequency, band 15 (GHz)
     - at most 0.5
     - 0.2041
     - 0.1811
     - 0.2170
     - osc
     - extracted ring
   * - highest frequency, band 0 (GHz)
     - at least 1.0
     - 2.0603
     - 1.6032
     - 2.6813
     - osc
     - extracted ring
   * - least overlap of adjacent bands (%)
     - at least 10
     - 81.22
     - 72.87
     - 85.84
     - osc
     - extracted ring
   * - ring output duty, least and largest (%)
     - 40 to 60
     - 49.47, 50.92
     - 49.96, 52.24
     - 49.70, 50.95
     - osc
     - extracted ring
   * - highest frequency of the ring alone, band 0 (GHz)
     - at least 1.0
     - 2.057
     - 1.604
     - 2.675
     - ring
     - extracted ring
   * - divider exact for N = 16 to 32 at 1.1 x the top frequency
     - 1 (yes)
     - 1
     - 1
     - 1
     - divider
     - extracted ring, schematic divider
   * - band drift margin, temperature ends at the corner's supply, ring on vdd (V)
     - at least 0
     - 0.1490
     - 0.0692
     - 0.2699
     - drift
     - extracted ring
   * - band drift margin, ends of temperature and supply, both pairings and directions (V)
     - at least 0
     - +0.1836
     - +0.1589
     - +0.1815
     - drift
     - schematic ring on vreg, corner runs of 2026-12-23 (tt, ff) and 2026-12-24 (ss)
   * - detector gain error over +-2 pi (%)
     - at most 10
     - 2.074
     - 4.497
     - 0.7555
     - pump
     - schematic
   * - detector and pump charge slope near lock over the held current
     - 0.9 to 1.1
     - 1.028
     - 1.007
     - 1.033
     - pump
     - schematic
   * - pump up/down mismatch (%)
     - at most 5
     - 0.5245
     - 0.4711
     - 0.5001
     - pump
     - schematic
   * - pump mismatch, worst of 10 samples (%)
     - at most 5
     - 2.185
     -
     -
     - pump
     - schematic
   * - replica amplifier and dummy buffer phase margin (deg)
     - at least 45
     - 80.03, 70.60
     - 86.14, 69.31
     - 74.66, 71.57
     - pump
     - schematic
   * - duty error at the buffer (%)
     - at most 2
     - 0.573
     - 1.062
     - 0.749
     - dcc
     - schematic
   * - duty error, worst of 10 samples (%)
     - at most 2
     - 0.767
     -
     -
     - dcc
     - schematic
   * - duty error at 1.0 GHz, ss, 1.71 V, -40 C (%)
     - at most 2
     - 1.088
     -
     -
     - crossing
     - schematic
   * - ladder settling at ss, 1.71 V, -40 C (ns)
     - at most 256
     - 199.2
     -
     -
     - crossing
     - schematic
   * - least bandwidth over N = 16 to 32 (MHz)
     - at least 1.0
     - 1.343
     - 1.366
     - 1.364
     - model
     - model
   * - largest bandwidth over N = 16 to 32 (MHz)
     - at most 2.5
     - 1.490
     - 1.5225
     - 1.452
     - model
     - model
   * - least phase margin (deg)
     - at least 55
     - 59.54
     - 57.01
     - 59.43
     - model
     - model
   * - longest cold start to lock (us)
     - at most 25
     - 21.90
     - 22.03
     - 21.78
     - model
     - model
   * - loop locked, N = 32
     - 1 (yes)
     - 1
     - 1
     - 1
     - loop
     - extracted ring and model
   * - static phase error (ps)
     - at most 100
     - 23.04
     - 24.02
     - 24.94
     - loop
     - extracted ring
   * - reference spur (dBc)
     - at most -32, stretch -35
     - -77.42
     - -71.15
     - -60.20
     - loop
     - extracted ring
   * - narrowband-FM prediction (dBc)
     - printed
     - -73.16
     - -72.53
     - -63.08
     - loop
     - extracted ring
   * - model against transistors (%)
     - at most 20 (met at tt and ss, missed at ff)
     - 17.34
     - 9.637
     - 26.75
     - loop
     - model and extracted ring
   * - loop, corrector and buffer power at 1.0 GHz (mW)
     - at most 24
     - 3.9995
     -
     -
     - loop
     - extracted ring
   * - integrated jitter, 10 kHz to 15 MHz (ps)
     - at most 15, stretch 12 (stretch missed)
     - 13.93
     -
     -
     - jitter
     - model estimate, extracted ring
   * - supply sensitivity, 100 kHz to 10 MHz, open loop (MHz/V)
     - at most 7
     - 44.57
     - 34.05
     - 36.88
     - supply
     - extracted ring on vreg, corner runs of 2026-12-24
   * - supply tone jitter, 10 mV peak, 100 kHz to 100 MHz (ps)
     - at most 10, stretch 3
     - 11.88
     -
     -
     - supply
     - model estimate, extracted ring on vreg, corner run of 2026-12-24
   * - controller bench failures and cases
     - 0, at least 10
     - 0, 15
     -
     -
     - logic
     - RTL with the model
   * - unknown outputs after reset
     - 0
     - 0
     -
     -
     - logic
     - RTL in Icarus
   * - controller setup and hold slack, slow corner (ns)
     - at least 0
     - 0.615, 0.631
     -
     -
     - flow
     - routed controller
   * - controller setup and hold slack, fast corner (ns)
     - at least 0
     - 1.802, 0.209
     -
     -
     - flow
     - routed controller
   * - controller setup and hold slack, slow cold view (ns)
     - at least 0
     - 0.072, 0.511
     -
     -
     - flow
     - routed controller
   * - controller route violations
     - 0
     - 0
     -
     -
     - flow
     - routed controller

The loop rows rest on two runs, because the whole transistor loop takes about an hour a corner to settle from the 1 ns step. In the settling run the transistor bias, receiver, detector, pump, filter and ladder run around the model's oscillator and divider fitted at the corner. The whole transistor loop with the extracted ring then runs 6 reference cycles in lock and 14 more with the reference moved by 20 ps in each of the first four. It shows 32 ring cycles a feedback period and a correction of the right sign, and gives the static phase error, and the spur and power over the last four cycles before the probe. The model, with its ring trimmed to the transistor ring's frequency over those four cycles, runs the same 14 probe cycles for the agreement row. ``signoff/pending`` also lists the detector's blind time at ss and the spur window that still drifts, which no row judges.

.. image:: plots/tuning.png

The ring's tuning curves over the control window, osc bench at tt, sign-off run of ca34848, extracted ring. The osc figures of the run of 747f1a0 are the same.

.. image:: plots/lock.png

The lock transient from a 1 ns reference step at N = 32, settling run of the loop bench at tt, sign-off run of 747f1a0, schematic blocks around the model's oscillator and divider.

Jitter
------

The integrated jitter from 10 kHz to 15 MHz at 1.0 GHz and N = 32 is a model estimate, because ngspice's devices are silent in transient. The jitter bench takes the extracted ring's impulse sensitivity from 20 charge kicks on each ring node, the noise of every source from .noise at 12 bias points of the ring's cycle, and shapes each source by the loop's transfer with the model's fitted values at tt. At tt the loop runs in band 3 at pump code 21 with a bandwidth of 1.388 MHz.

.. list-table:: Jitter by source, jitter bench at tt, sign-off run of 747f1a0, extracted ring, model estimate
   :header-rows: 1
   :widths: 60 40

   * - Source
     - rms jitter (ps)
   * - ring switches and starving devices
     - 5.910
   * - ring bias path and mirrors
     - 9.870
   * - V-to-I
     - 7.188
   * - filter resistor
     - 2.962
   * - pump in lock
     - 1.082
   * - detector, divider and reference receiver
     - 0.058
   * - total
     - 13.93

The bias path, after its 100 kHz filter, is the largest source, and the V-to-I is the next.

With the ring on vreg the jitter bench holds the ring's vreg from an ideal source in its own decks and adds a source group for the bandgap and the regulator. Their noise on vreg (12.65 nV/rtHz at 1 MHz) reaches the ring through K_vreg (719 MHz/V). In a corner run at tt on the schematic ring on vreg of 2026-12-24, made before the bias block's outputs were cascoded, that group gave 1.965 ps of a 12.92 ps total, and the ring's bias path and mirrors 11.16 ps (model estimate).

.. image:: plots/phase_noise.png

Phase noise by source, jitter bench at tt, sign-off run of 747f1a0, extracted ring, model estimate.

Ring layout
-----------

The ring cell (ring stages, bank, bias filter, V-to-I and mirrors with their cascodes, temperature scaler, output inverters and local decoupling) is drawn by ``layout/ring.py`` with gdstk into ``build/gds/ring.gds`` (``make layout``). On vreg it measures 283.2 by 104.6 um (29,635 um2). The stages' pfets, the pfet diode xmpd and the first output inverter share one n-well on vreg, and the bias pfets and the second output inverter keep their well on vdd. A p+ ring on vss encloses the stages, the first inverter, xmpd, the vreg decoupling and the three banks, and an n+ ring on vdd runs 1.5 um outside it. The bias filter capacitor has pbf on its top plate, which cut pbf's capacitance to vss from 95.4 to 33.5 fF. Stage 1 sits between stages 2 and 3, so that each of the three ring-node tracks spans only its own links, and the banks of n1 and n3 lie left and right of n2's. Every port is labelled on metal in the top cell. On the drawing of 2026-12-23 Magic's full rules and the kit's KLayout deck found no error, and ``signoff extract signoff/ring.toml ring`` matched it to ``spice/ring.spice`` with 136 MOS instances in the extraction. No sign-off run has checked it yet. The sign-off run of 747f1a0 checked the earlier drawing on vdd (261 by 83 um, 73 devices, 10 ports), whose extraction gave 1185 fF of wiring and no resistors.

The ring bench runs the ring alone, loaded by the prescaler and the corrector, in band 0 with ctrl at 1.25 V, and the osc bench sweeps every band over the control window. The schematic holds no wire loads, so its column is the bare ring.

.. list-table:: Reach of the ring, bare schematic (2026-12-23, build/bare) against the extracted layout (sign-off run of 747f1a0)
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

The extracted ring runs at 0.66 to 0.70 of the bare schematic in band 0, and band 15 moves much less, because its bank capacitors outweigh the wiring. The slowest case for the top of the range is band 0 at ss and -40 C, which reaches 1.286 GHz at tap B (drift bench at ss, sign-off run of 747f1a0). The table is of the ring on vdd. On vreg the ring bench reaches 1.499, 1.176 and 1.912 GHz on the extraction at tt, ss and ff, and 2.032 and 1.556 GHz on the schematic at tt and ss, a ratio of 0.74 and 0.76 (corner runs of 2026-12-23). Band 0 on vreg thus reaches about a quarter less than on vdd, and it still clears 1.0 GHz at ss by 18 %.

.. image:: plots/ring_layout.png

The ring's drawing on vreg, with its guard rings and decoupling, ``make layout-picture`` on the uncommitted drawing of 2026-12-23.

Routed controller
-----------------

The flow bench runs the kit's stock OpenROAD flow on the controller with the sky130_fd_sc_hd cells, then times the routed design alone at a slow view (ss, 100 C, 1.60 V) and a fast view (ff, -40 C, 1.95 V) with a 5 % derate, and at the slow cold view (ss, -40 C, 1.60 V). The kit's cell library has no view at 1.71 V, 1.89 V or 125 C, so the slow views lie below the supply range and the fast view above it. The slow cold view is there because cold cells at a low supply are slower than hot ones, and it alone covers the crossing at 1.71 V and -40 C. No other view was timed. ref_clk is timed at 32 ns and fb at 5 ns, and the paths that cross between them are bounded by one fb period.

.. list-table:: Routed controller, flow bench, sign-off run of 747f1a0
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - die
     - 204.7 by 204.7 um (41,902 um2)
   * - cells, without fill
     - 2041, of which 225 flip-flops and 525 tap cells
   * - cell area and utilization
     - 14,174 um2, 36 %
   * - least slack of the crossing paths, slow, fast and slow cold
     - 3.254, 4.232 and 2.773 ns

.. image:: plots/controller_layout.png

The routed controller's metals (met1 to met5), flow bench of the sign-off run of 747f1a0, ``make controller-picture FLOW_RUN=build/signoff/umbrack/spec/flow/tt``.

Drawing the plots
-----------------

The lock, phase noise and controller plots were drawn from the run folders of the sign-off run of 747f1a0, the tuning curves from those of ca34848, whose ring and osc figures are the same, and the supply sensitivity from a corner run of the supply bench. The ring's drawing is that of the working tree. You can draw them again from a run of your own with the commands below, where ``RUN`` is the folder that holds the benches' run folders (``build/signoff/umbrack/spec`` after a sign-off run).

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Plot
     - Command
   * - tuning.png, lock.png
     - ``python3 -m umbrack.plots --osc RUN/osc/tt --loop RUN/loop/tt --label "..." --loop-label "..."``
   * - phase_noise.png
     - ``python3 -m umbrack.jitter_plot RUN/jitter/tt --label "..." --out doc/plots/phase_noise.png``
   * - supply_sensitivity.png
     - ``python3 -m umbrack.plots --supply RUN/supply/tt --label "..."``, which reads the supply bench's ``supply_sensitivity.csv``
   * - ring_layout.png
     - ``make layout-picture``
   * - controller_layout.png
     - ``make controller-picture`` after ``make flow``, or with ``FLOW_RUN`` set to the flow bench's run folder
