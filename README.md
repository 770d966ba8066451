# Umbrack

Umbrack is the transmit clock PLL of a 1 to 2 Gb/s serial-link PHY on SKY130. It multiplies a 31.25 MHz reference by an integer N from 16 to 32 and gives a differential 0.5 to 1.0 GHz clock whose duty cycle is corrected for a serializer that uses both edges. Every analog block is a hand-written SPICE subcircuit on the kit's devices, sized from gm/ID and delay tables that `umbrack/tables.py` makes from kit sweeps.

The loop is an integer-N charge-pump PLL. A NAND-based tri-state phase-frequency detector, with a gain of I_cp/2π over ±2π, drives a steered charge pump whose replica amplifier matches its up and down currents. A second-order passive filter of res_high_po and cap_mim_m3_1 feeds a three-stage current-starved ring with a 4-bit MIM bank on each node. A TSPC divide-by-2/3 prescaler and a pulse-swallow counter close the loop, and a constant-gm reference biases the pump, ring, ladder, corrector and regulator. The ring's stages run from their own rail, vreg, which a low-dropout regulator holds at 1.40 V from a bandgap reference of the kit's vertical pnp, so that ripple and slow changes of vdd move the ring's frequency far less. The bias block, the ring's V-to-I and its mirrors stay on vdd. A SystemVerilog controller on the reference clock powers the core up, searches the oscillator band, calibrates the loop gain from two ladder taps and watches lock. Its `reg_bypass` bit turns the regulator's pass device fully on and runs the ring from vdd, for comparison and as a fallback. A behavioural model of the loop in ngspice, fitted to the transistor blocks at each corner, judges bandwidth, phase margin and cold start with the controller co-simulated in Icarus.

The datasheet (`doc/datasheet.rst`) is the guide to using the IP: how to connect its supply, reference, load and controller, its ports and registers, the start-up sequence, and every result with its run and source.

```
ref_in --50 ohm--> refrx --ref--+--> pfd --up/dn--> pump --ctrl--+--> ring + bank --osc--> dcc --> clkbuf --> clk_p, clk_n
                                |     ^                    lpf --+        |
                                |     +---fb---- counter <--- prescaler <--+
                                +--> umbrack_ctrl (rtl/) --> en, cal, loop_en, bias_bypass, reg_bypass, t0, t1, b0-b3, c0-c4, p0-p4, s
bias (constant gm) --> pump, ring (through an RC filter), ladder, dcc, regulator      ladder --buffer--> ctrl (calibration only)
reference (bandgap) --vbg 1.2 V--> regulator --vreg 1.40 V--> ring stages, their starving pfets and first output inverter
```

## Results

Every figure below is from one sign-off run (`.ci/run` on a clean clone of commit 7952a5b with an empty HOME and nothing else on the machine, 2026-12-24). Figures of the bw, phase margin and lock time rows are from the behavioural model fitted to the transistor blocks at the corner, and jitter and the supply tone jitter are model estimates, the first from the noise of the extracted ring and the schematic blocks and the ring's impulse sensitivity, the second from the measured supply sensitivity and the loop's transfer. Only the ring is drawn. Every bench simulates it from the extraction of its drawing on vreg ("extracted ring") and every other block, the bandgap and the regulator among them, from its schematic, and the lock rows also rest on the model's settling run, as described under Running it. Both supply rows are missed, because the path from vdd around the regulator to the ring's summing node rises with frequency and sets most of the sensitivity from about 1 MHz up. Rows that are missed or not built stand in `signoff/pending`.

| figure | specification | tt | ss | ff | bench | source |
|---|---|---|---|---|---|---|
| lowest frequency, band 15 (GHz) | at most 0.5 | 0.1885 | 0.1812 | 0.1935 | osc | extracted ring |
| highest frequency, band 0 (GHz) | at least 1.0 | 1.5032 | 1.1783 | 1.9179 | osc | extracted ring |
| least overlap of adjacent bands (%) | at least 10 | 84.0 | 76.53 | 86.12 | osc | extracted ring |
| ring output duty, least and largest (%) | 40 to 60 | 49.53, 53.62 | 51.85, 58.19 | 48.22, 51.09 | osc | extracted ring |
| highest frequency of the ring alone, band 0 (GHz) | at least 1.0 | 1.4984 | 1.1748 | 1.9118 | ring | extracted ring |
| divider exact for N = 16 to 32 at 1.1 x the top frequency | 1 (yes) | 1.0 | 1.0 | 1.0 | divider | extracted ring, schematic divider |
| band drift margin, ends of temperature and supply, both pairings and directions (V) | at least 0 | 0.1682 | 0.1642 | 0.2113 | drift | extracted ring |
| detector gain error over +-2 pi (%) | at most 10 | 2.074 | 4.497 | 0.7555 | pump | schematic |
| detector and pump charge slope near lock over the held current | 0.9 to 1.1 | 1.028 | 1.007 | 1.033 | pump | schematic |
| pump up/down mismatch (%) | at most 5 | 0.5245 | 0.4711 | 0.5001 | pump | schematic |
| pump mismatch, worst of 10 samples (%) | at most 5 | 2.185 | | | pump | schematic |
| replica amplifier and dummy buffer phase margin (deg) | at least 45 | 80.03, 70.6 | 86.14, 69.31 | 74.66, 71.57 | pump | schematic |
| duty error at the buffer (%) | at most 2 | 0.573 | 1.062 | 0.749 | dcc | schematic |
| duty error, worst of 10 samples (%) | at most 2 | 0.767 | | | dcc | schematic |
| duty error at 1.0 GHz, ss, 1.71 V, -40 C (%) | at most 2 | 1.088 |  |  | crossing | schematic |
| ladder settling at ss, 1.71 V, -40 C (ns) | at most 256 | 197.4 |  |  | crossing | schematic |
| least bandwidth over N = 16 to 32 (MHz) | at least 1.0 | 1.3541 | 1.2991 | 1.3767 | model | model |
| largest bandwidth over N = 16 to 32 (MHz) | at most 2.5 | 1.5123 | 1.5385 | 1.5012 | model | model |
| least phase margin (deg) | at least 55 | 60.5061 | 58.6071 | 60.1125 | model | model |
| longest cold start to lock (us) | at most 25 | 21.904 | 22.032 | 21.904 | model | model |
| loop locked, N = 32 | 1 (yes) | 1.0 | 1.0 | 1.0 | loop | extracted ring and model |
| static phase error (ps) | at most 100 | 21.6932 | 24.2968 | 24.6741 | loop | extracted ring |
| reference spur (dBc) | at most -32, stretch -35 | -86.5021 | -86.3001 | -74.0886 | loop | extracted ring |
| narrowband-FM prediction (dBc) | printed | -98.7206 | -84.7128 | -75.8814 | loop | extracted ring |
| model against transistors (%) | at most 20 (met at ss and ff, missed at tt) | 23.1208 | 6.5791 | 18.9185 | loop | model and extracted ring |
| loop, corrector and buffer power at 1.0 GHz (mW) | at most 24 | 5.4927 |  |  | loop | extracted ring |
| integrated jitter, 10 kHz to 15 MHz (ps) | at most 15, stretch 12 (stretch missed) | 13.3226 |  |  | jitter | model estimate, extracted ring |
| supply sensitivity, 100 kHz to 10 MHz, open loop (MHz/V) | at most 7 (missed) | 44.5704 | 34.0457 | 36.8811 | supply | extracted ring, schematic regulator and bandgap |
| supply tone jitter, 10 mV peak, 100 kHz to 100 MHz (ps) | at most 10, stretch 3 (missed) | 11.8752 |  |  | supply | model estimate, extracted ring |
| controller bench failures and cases | 0, at least 10 (missed) | 2.0, 15.0 |  |  | logic | RTL with the model |
| unknown outputs after reset | 0 | 0.0 |  |  | logic | RTL in Icarus |
| controller setup and hold slack, slow corner (ns) | at least 0 | 0.6148, 0.6309 |  |  | flow | routed controller |
| controller setup and hold slack, fast corner (ns) | at least 0 | 1.8019, 0.2094 |  |  | flow | routed controller |
| controller setup and hold slack, slow cold view (ns) | at least 0 | 0.0723, 0.5114 |  |  | flow | routed controller |
| controller route violations | 0 | 0.0 |  |  | flow | routed controller |

In that run the drawn ring's configuration ended `SIGNOFF PASS ring: 6 passed; not applicable: lef, rebuilt, goals`, with the via missing from the ring's drawing caught by LVS. The models configuration failed its spec check on four rows: model_agreement at tt (23.12 %), the controller bench (2 failures, where at N = 16 the band search keeps band 9 and the model's band table allows only band 10), supply_sensitivity at every corner and supply_jitter at tt. All four now stand in `signoff/pending` with their figures and attempts, as does the planted fault on the band search, which the failing controller bench can no longer show caught. The models configuration ended `SIGNOFF FAIL umbrack (not signed off): 1 passed; failed: spec, faults`, the faults check failing only on that band search fault, and .ci/run exited 2. The run took 234.5 CPU-minutes on 8 cores, over the 180 CPU-minutes that a 2-core CI allows, which `signoff/pending` lists too. Only a last line of `SIGNOFF PASS` is signed off.

The plots are drawn from the same run at tt by the commands under "Drawing the plots" in the datasheet, except the ring's tuning curves and drawing, which are of ca34848 and unchanged since: the ring's tuning curves (osc bench, extracted ring), the settling run from a 1 ns reference step (loop bench, transistor bias, receiver, detector, pump, filter and ladder around the model's oscillator and divider), the phase noise by source (jitter bench, model estimate), the ring's drawing and the routed controller (flow bench).

![Ring tuning curves at tt](doc/plots/tuning.png)
![Lock from a 1 ns step at tt](doc/plots/lock.png)
![Phase noise by source at tt, model estimate](doc/plots/phase_noise.png)
![Ring layout](doc/plots/ring_layout.png)
![Routed controller](doc/plots/controller_layout.png)


## Blocks

| cell | file | function |
|---|---|---|
| bias | `spice/bias.spice` | beta-multiplier constant-gm reference with start-up and enable |
| reference | `spice/reference.spice` | bandgap reference of the vertical pnp, 1.2 V, with start-up |
| regulator | `spice/regulator.spice` | low-dropout regulator for the ring's stages, 1.40 V, with its reference filter, start-up follower, about 1.2 nF of decoupling and the bypass |
| refrx | `spice/refrx.spice` | Schmitt-trigger reference receiver after the pad |
| pfd | `spice/pfd.spice` | 9-gate NAND tri-state phase-frequency detector with a reset delay |
| pump | `spice/pump.spice` | steered charge pump, replica amplifier, I_cp = code x 0.925 uA |
| lpf | `spice/lpf.spice` | R = 12 kOhm, C1 = 51 pF, C2 to 1.47 pF with the ctrl load, the node between R and C1 brought out for the ladder |
| ladder | `spice/ladder.spice` | mid tap and taps A and B with a unity-gain buffer onto the filter's node between R and C1 |
| ring | `spice/ring.spice` | three starved inverters on vreg, cascoded V-to-I and bias copy on vdd, 4-bit MIM bank per node, filtered bias gate, output inverters |
| prescaler | `spice/prescaler.spice` | TSPC divide-by-2/3 |
| counter | `spice/counter.spice` | pulse-swallow programmable counter, N = 2P + S, retimed output |
| dcc | `spice/dcc.spice` | single-to-differential, duty adjust and integrator |
| clkbuf | `spice/clkbuf.spice` | CMOS output buffers into 100 fF each |

`spice/umbrack_core.spice` wires the blocks and is never listed as a cell. The controller is `rtl/umbrack_ctrl.sv` with one module a file under `rtl/`, and its ports, registers and start-up sequence are in the datasheet (`doc/datasheet.rst`). The behavioural model is `model/` (an OpenVAF ring with a bounded phasor and the ring's bias filter as a state, XSPICE detector and divider, and the fitted pump, filter and ladder) with its fit and run code in `umbrack/model/`.


## Running it

The project needs ngspice (45, with KLU and the XSPICE d_cosim bridge to Icarus), Icarus Verilog, OpenVAF, Yosys, `signoff`, Magic (which `signoff extract` runs), Python 3.11 with numpy, pytest, gdstk and matplotlib, and the SKY130 kit under `$PDK_ROOT`. The flow bench also needs the OpenROAD flow under `$FLOW_HOME`, and the layout pictures need KLayout. `signoff` is the project's sign-off tool: it runs the benches of `signoff/umbrack.toml` at every corner and holds each figure to the specification's locked limits. Only a last line of `SIGNOFF PASS` is signed off. Until then its last line is `SIGNOFF OPEN`, and `signoff/pending` lists every row that is not met and every part that is not built yet, each with its reason.

On a fresh machine, this runs the loop bench at the typical corner and prints its figures (about 12 minutes of CPU with the drawing and its extraction, 11.7 in a run on a clean clone of e5e1304 with an empty HOME):

```
make loop
```

The loop bench settles the loop from a 1 ns reference step with the transistor bias, receiver, detector, pump, filter and ladder around the model's oscillator and divider fitted to the ring at the corner. Two short open-loop runs of the whole deck then trim ctrl to the reference. The whole transistor loop then runs for 6 reference cycles in lock, started at the offset where the pump's net charge is zero and with the corrector preset, and for 14 more in which the reference is moved by 20 ps in each of the first four and then held, a probe small enough that a loop-gain error of 1.25 shows. The bench checks that the ring runs 32 cycles a feedback period and that the pump corrects with the right sign. The static phase error is the offset at which the pump's net charge per cycle is zero. Spur, ripple and power come from the last four cycles before the probe, with the carrier's offset and drift over that window printed beside the spur. The model, fitted at the corner, started from the transistor filter's state 2 ns before the probe, with its ring trimmed to the transistor ring's frequency over those four cycles, and driven by the same reference edges, runs the same 14 cycles for `model_error_pct`. `make loop-full` settles the whole transistor loop from the step instead, which takes about an hour at one corner.

`make layout` draws the ring into `build/gds/ring.gds` from `layout/ring.py`, which both configurations need. `make extract` draws it and extracts it with `signoff extract` into `build/extracted/ring.spice`, and every single-bench target runs it first, so that the benches simulate the drawn ring as the sign-off does (`UMBRACK_SCHEMATIC=1` runs them on the schematic instead).

The next command runs the tests, prints `signoff/pending`, and then runs `signoff run` on each configuration in `signoff/`:

```
make check
```

A single bench runs at one corner with `make osc CORNER=ss` (also `supply`, `pump`, `dcc`, `divider`, `drift`, `model`, `logic`, `ctrl_cap`, `jitter` and `ring`). The bandgap and regulator benches have no make target, and run as `UMBRACK_CORNER=tt UMBRACK_DIR=build/run/regulator-tt python3 -m umbrack.bench regulator` (also `reference`). `make flow` runs the controller through the OpenROAD flow, and `make controller-picture` then draws it. `make crossings` runs each block's shortest bench at the four crossings of `doc/crossings.rst`, outside CI. `make tables` makes the kit tables again.

Design notes, one per failure met on the way, are in `doc/notes/`. The findings of the design review and the tests that cover them are in `doc/design_review.rst`.
