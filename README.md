# Umbrack

Umbrack is the transmit clock PLL of a 1 to 2 Gb/s serial-link PHY on SKY130. It multiplies a 31.25 MHz reference by an integer N from 16 to 32 and gives a differential 0.5 to 1.0 GHz clock whose duty cycle is corrected for a serializer that uses both edges. Every analog block is a hand-written SPICE subcircuit on the kit's devices, sized from gm/ID and delay tables that `umbrack/tables.py` makes from kit sweeps.

The loop is an integer-N charge-pump PLL. A NAND-based tri-state phase-frequency detector, with a gain of I_cp/2π over ±2π, drives a steered charge pump whose replica amplifier matches its up and down currents. A second-order passive filter of res_high_po and cap_mim_m3_1 feeds a three-stage current-starved ring with a 4-bit MIM bank on each node. A TSPC divide-by-2/3 prescaler and a pulse-swallow counter close the loop, and a constant-gm reference biases the pump, ring, ladder and corrector.

```
ref_in --50 ohm--> refrx --ref--> pfd --up/dn--> pump --ctrl--+--> ring + bank --osc--> dcc --> clkbuf --> clk_p, clk_n
                                   ^                    lpf --+       |
                                   +---fb---- counter <--- prescaler <+
bias (constant gm) --> pump, ring (through an RC filter), ladder, dcc     ladder --buffer--> ctrl (calibration only)
```

## Blocks

| cell | file | function |
|---|---|---|
| bias | `spice/bias.spice` | beta-multiplier constant-gm reference with start-up and enable |
| refrx | `spice/refrx.spice` | Schmitt-trigger reference receiver after the pad |
| pfd | `spice/pfd.spice` | 9-gate NAND tri-state phase-frequency detector with a reset delay |
| pump | `spice/pump.spice` | steered charge pump, replica amplifier, I_cp = code x 1.85 uA |
| lpf | `spice/lpf.spice` | R = 12 kOhm, C1 = 51 pF, C2 to 1.47 pF with the ctrl load, bypass switch across R |
| ladder | `spice/ladder.spice` | mid tap and taps A and B with a unity-gain buffer onto ctrl |
| ring | `spice/ring.spice` | three starved inverters, V-to-I, 4-bit MIM bank per node, filtered bias gate, output inverter |
| prescaler | `spice/prescaler.spice` | TSPC divide-by-2/3 |
| counter | `spice/counter.spice` | pulse-swallow programmable counter, N = 2P + S, retimed output |
| dcc | `spice/dcc.spice` | single-to-differential, duty adjust and integrator |
| clkbuf | `spice/clkbuf.spice` | CMOS output buffers into 100 fF each |

`spice/umbrack_core.spice` wires the blocks and is never listed as a cell.

## Results

Every figure below is from the schematic with estimated wire loads, in one sign-off run (`signoff run signoff/umbrack.toml`, run by `.ci/run` on a clean clone, 2026-12-22, commit 80c8b3f). The bench column names the bench that printed it. Rows of the model, the jitter budget, the logic and its flow have no figure yet, because those parts are not built. Their rows, and every row that is missed, stand in `signoff/pending`.

| figure | specification | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lowest frequency, band 15 (GHz) | at most 0.5 | 0.2342 | 0.2111 | 0.2686 | osc |
| highest frequency, band 0 (GHz) | at least 1.0 | 1.5667 | 1.2516 | 2.0491 | osc |
| least overlap of adjacent bands (%) | at least 10 | 76.82 | 70.22 | 80.87 | osc |
| ring output duty, least (%) | at least 40 | 48.31 | 48.18 | 44.65 | osc |
| ring output duty, largest (%) | at most 60 | 49.66 | 51.24 | 47.84 | osc |
| divider exact for N = 16 to 32 at 1.1 x the top frequency | 1 (yes) | 1 | 1 | 1 | divider |
| detector gain error over +-2 pi (%) | at most 10 | 1.068 | 88.54 | 1.436 | pump |
| pump up/down mismatch (%) | at most 5 | 0.3915 | 0.9991 | 1.141 | pump |
| pump mismatch, worst of 10 samples (%) | at most 5 | 4.506 |  |  | pump |
| duty error at the buffer (%) | at most 2 | 0.474 | 1.021 | 0.813 | dcc |
| duty error, worst of 10 samples (%) | at most 2 | 0.835 |  |  | dcc |
| loop locked, N = 32 | 1 (yes) | 1 | 1 | 1 | loop |
| static phase error (ps) | at most 100 | 20.42 | 38.38 | 16.19 | loop |
| reference spur (dBc) | at most -32 | -49.94 | -43.13 | -51.91 | loop |
| narrowband-FM prediction (dBc) | printed | -58.65 | -53.90 | -64.83 | loop |
| loop, corrector and buffer power (mW) | at most 24 | 3.218 |  |  | loop |

The rows of the model (bandwidth, phase margin, lock time, model agreement), the jitter estimate, the logic's bench and reset test and its flow are not built yet. The detector's gain error at ss misses its limit because the 430 ps reset pulse blinds the detector at 350 degrees.

The loop bench runs in two parts. The lock verdict needs both: a settling run from a 1 ns reference step (996, 997 and 994 ps in the first cycle at tt, ss and ff), with the transistor bias, receiver, detector, pump, filter and ladder around a model of the oscillator and divider fitted to the ring at the corner, and 14 reference cycles of the whole transistor loop started in lock, in which the ring runs 32 cycles for every fb period and the pump corrects with the right sign. The static phase error is the offset at which the transistor pump's net charge per cycle is zero. Spur and ripple come from the first four cycles of that run, at the ring's output, while the offset still moves by up to 23 ps towards its static value, and the power from its last four cycles. The full transistor settling run (`make loop-full`) is not part of CI. In the earlier sign-off run of 2026-12-22, which ran the full form, it locked at every corner, with a static phase error of 33.5, 66.0 and 28.2 ps and a spur of -52.6, -48.0 and -53.0 dBc at tt, ss and ff.

The last line of the run was `SIGNOFF OPEN umbrack (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults`, and `.ci/run` exited 0 after 39 minutes on 8 cores. Only a last line of `SIGNOFF PASS` is signed off.

![Ring tuning curves at tt](doc/plots/tuning.png)
![Lock from a 1 ns step at tt](doc/plots/lock.png)

## Running it

The project needs ngspice (45, with KLU), `signoff`, Python 3.11 with numpy and pytest, and the SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool: it runs the benches of `signoff/umbrack.toml` at every corner and holds each figure to the specification's locked limits. Only a last line of `SIGNOFF PASS` is signed off. Until then its last line is `SIGNOFF OPEN`, and `signoff/pending` lists every row that is not met and every part that is not built yet, each with its reason.

On a fresh machine, this runs the loop bench at the typical corner and prints its figures (about 20 minutes of CPU):

```
make loop
```

The loop bench settles the loop from a 1 ns reference step with the transistor detector, pump, filter and ladder around a model of the oscillator and divider fitted to the ring at the corner, and then runs the whole transistor loop for 14 reference cycles in lock. `make loop-full` settles the whole transistor loop from the step instead, which takes about an hour at one corner.

This runs the tests, prints `signoff/pending`, and then runs `signoff run` on each configuration in `signoff/`:

```
make check
```

A single bench runs at one corner with `make osc CORNER=ss` (also `pump`, `dcc`, `divider`, `ctrl_cap`). `make tables` makes the kit tables again.

Design notes, one per failure met on the way, are in `doc/notes/`. The findings of the design review and the tests that cover them are in `doc/design_review.rst`.
