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
| pump | `spice/pump.spice` | steered charge pump, replica amplifier, I_cp = code x 3.7 uA |
| lpf | `spice/lpf.spice` | R = 12 kOhm, C1 = 51 pF, C2 to 1.47 pF with the ctrl load, bypass switch across R |
| ladder | `spice/ladder.spice` | mid tap and taps A and B with a unity-gain buffer onto ctrl |
| ring | `spice/ring.spice` | three starved inverters, V-to-I, 4-bit MIM bank per node, filtered bias gate, output inverter |
| prescaler | `spice/prescaler.spice` | TSPC divide-by-2/3 |
| counter | `spice/counter.spice` | pulse-swallow programmable counter, N = 2P + S, retimed output |
| dcc | `spice/dcc.spice` | single-to-differential, duty adjust and integrator |
| clkbuf | `spice/clkbuf.spice` | CMOS output buffers into 100 fF each |

`spice/umbrack_core.spice` wires the blocks and is never listed as a cell.

## Results

The results table is filled from the sign-off run of each landing. Until then, `signoff/pending` lists what is not met.

## Running it

The project needs ngspice (45, with KLU), `signoff`, Python 3.11 with numpy and pytest, and the SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool: it runs the benches of `signoff/umbrack.toml` at every corner and holds each figure to the specification's locked limits. Only a last line of `SIGNOFF PASS` is signed off. Until then its last line is `SIGNOFF OPEN`, and `signoff/pending` lists every row that is not met and every part that is not built yet, each with its reason.

On a fresh machine, this runs the whole transistor loop at the typical corner and prints its figures:

```
make loop
```

This runs the tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`:

```
make check
```

A single bench runs at one corner with `make osc CORNER=ss` (also `pump`, `dcc`, `divider`, `ctrl_cap`). `make tables` makes the kit tables again.

Design notes, one per failure met on the way, are in `doc/notes/`. The findings of the design review and the tests that cover them are in `doc/design_review.rst`.
