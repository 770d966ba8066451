"""Ring bias-path noise."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from umbrack import spice

# Band with its mid-tap frequency near 1 GHz at tt, and the offset the loop cares about
BAND = 3
OFFSET_HZ = 1e6
KVCO_HZ_PER_V = 820e6
CELLS = ["bias", "ladder", "ring"]

# Output of the noise run: the starving gates, whose difference moves both stage currents the same way
OUTPUT = "v(xring.vbn, xring.vbp)"

# Devices whose operating point is printed
DEVICES = ("xmref", "xmsum", "xmpm", "xmpd", "xmcopy", "xmvi", "xmvd", "xmvm", "xmns1", "xmps1")


def ring_text():
    """Return the netlist text that holds the ring this run simulates."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    return spice.cell_file("ring").read_text(errors="replace")


def device_models(text, devices=DEVICES):
    """Return the kit model of each named device of the ring subcircuit in a netlist."""
    body = re.search(r"^\s*\.subckt\s+ring\s.*?^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise spice.SimulationError("the netlist holds no ring subcircuit")
    models = {}
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) > 5 and words[0].lower() in devices:
            models[words[0].lower()] = words[5].lower()
    missing = [device for device in devices if device not in models]
    if missing:
        raise spice.SimulationError(f"the ring subcircuit lacks {', '.join(missing)}")
    return models


def build(vdd, models=None):
    """Return the deck body: op at the mid tap, the ctrl transfer, then .noise."""
    models = models or device_models(ring_text())
    lines = [
        ".options sparse",
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc ib_reg bias",
        "cw_ib ib_ring 0 8f",
        "vpump ib_pump_load 0 {vdd-0.7}",
        "rpump ib_pump ib_pump_load 1k",
        "vdcc ib_dcc_load 0 {vdd-0.7}",
        "rdcc ib_dcc ib_dcc_load 1k",
        "vcal cal 0 {vdd}",
        "xladder vdd 0 cal 0 0 ib_ladder tap ladder",
        "vctrl ctrl 0 dc 0.85 ac 1",
        "vbyp bias_bypass 0 0",
    ]
    for bit in range(4):
        level = vdd if (BAND >> bit) & 1 else 0.0
        lines.append(f"vb{bit} b{bit} 0 {level}")
    lines.append("xring vdd 0 vreg ctrl b0 b1 b2 b3 ib_ring bias_bypass osc ring")
    lines += spice.ring_supply().splitlines()

    control = [".control", "op", "let mid = v(tap)", 'echo "mid_tap_v = $&mid"', "alter vctrl dc = $&mid", "op"]
    for name in ("vbn", "vbp", "n1"):
        control += [f"let level = v(xring.{name})", f'echo "{name}_v = $&level"']
    for device in DEVICES:
        instance = f"@m.xring.{device}.m{models[device]}"
        control += [f"let id = abs({instance}[id]) * 1e6", f"let gm = {instance}[gm] * 1e6",
                    f"let vds = abs({instance}[vds])", f"let vdsat = abs({instance}[vdsat])",
                    f'echo "op {device} id_ua = $&id gm_us = $&gm vds = $&vds vdsat = $&vdsat"']

    # Transfer from ctrl to the starving gates, for their pole
    control += ["ac dec 20 1k 1g", "set wr_singlescale",
                f"wrdata ring_noise_ac.txt mag({OUTPUT}) mag(v(xring.nvi)) mag(v(xring.vbn)) mag(v(xring.vbp))",
                "unset wr_singlescale", "destroy all"]

    # Noise at the still DC point, with each device's part
    control += [f"noise {OUTPUT} vctrl dec 10 10k 100meg 1", "setplot noise1",
                "set wr_vecnames", "wrdata ring_noise_spectra.txt all", "quit", ".endc"]
    return "\n".join(lines + control)


def corner_frequency(frequency, magnitude):
    """Return the frequency where the magnitude first falls 3 dB below its first point."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 2 or frequency.size != magnitude.size or not np.all(np.isfinite(magnitude)):
        raise ValueError("transfer needs at least two finite points of equal count")
    if magnitude[0] <= 0:
        raise ValueError("transfer is zero at its first frequency")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise ValueError(f"transfer stays within 3 dB up to {frequency[-1]:.3g} Hz")
    k = below[0]
    if k == 0:
        raise ValueError("transfer starts below its own 3 dB level")

    # Interpolate in log frequency and dB between the two points around the level
    x = np.log10(frequency[k - 1:k + 1])
    y = 20 * np.log10(magnitude[k - 1:k + 1])
    target = 20 * math.log10(level)
    return 10 ** (x[0] + (target - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))


def read_columns(path):
    """Return the named columns of a wrdata file written with wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not names or not rows:
        raise ValueError(f"{path} holds no data")
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path} has rows of unequal length")
    data = np.array(rows, dtype=float)
    columns = {}
    for index, name in enumerate(names):
        # wrdata repeats the scale before every vector, so keep the first copy of each name
        columns.setdefault(name, data[:, index])
    return columns


def device_part(vector):
    """Return (device, part) of a per-device noise vector, part "total" or "flicker", or None."""
    if not vector.startswith(("onoise.", "onoise_")) or vector == "onoise_spectrum":
        return None
    parts = vector[len("onoise."):].split(".")
    instances = [index for index, part in enumerate(parts) if part.startswith("x")]
    if not instances:
        return None
    rest = parts[instances[-1] + 1:]

    # Name the device by block and instance, since the kit's resistors add an inner x0
    device = ".".join(parts[index] for index in instances[:2])

    # Skip a bipolar transistor's parts, which ngspice lists beside its total
    if len(rest) == 1 and rest[0].endswith(("_ib", "_ic", "_rb", "_rc", "_re")):
        return None
    if len(rest) == 1 and not rest[0].endswith(("_1overf", "_thermal")):
        return device, "total"
    if (len(rest) == 2 and rest[1] == "1overf") or (len(rest) == 1 and rest[0].endswith("_1overf")):
        return device, "flicker"
    return None


def referred_to_ctrl(columns, offset):
    """Return the total, the gain and per-device (device, noise, flicker) at offset, referred to ctrl.

    Noise is in V/rtHz, largest device first.
    """
    frequency = columns.get("frequency")
    if frequency is None or "onoise_spectrum" not in columns or "inoise_spectrum" not in columns:
        raise ValueError("noise data lacks frequency, onoise_spectrum or inoise_spectrum")
    matches = np.nonzero(np.isclose(frequency, offset, rtol=1e-6))[0]
    if matches.size == 0:
        raise ValueError(f"no noise point at {offset:.3g} Hz")
    k = matches[0]
    output = columns["onoise_spectrum"][k]
    total = columns["inoise_spectrum"][k]
    if not (output > 0 and total > 0) or not math.isfinite(output / total):
        raise ValueError(f"noise at {offset:.3g} Hz is not positive and finite")
    gain = output / total
    totals = {}
    flicker = {}
    for vector, values in columns.items():
        found = device_part(vector)
        if found is None:
            continue
        device, part = found
        table = totals if part == "total" else flicker

        # Add powers where one device has several pieces (a resistor's body and heads)
        table[device] = math.hypot(table.get(device, 0.0), values[k] / gain)
    if not totals:
        raise ValueError("noise data holds no per-device vectors")
    listed = [(device, value, flicker.get(device, 0.0)) for device, value in totals.items()]
    return total, gain, sorted(listed, key=lambda item: -item[1])


def phase_noise_dbc(noise, kvco, offset):
    """Return the free-running phase noise at offset of a ctrl noise density, in dBc/Hz."""
    return 20 * math.log10(kvco * noise / (math.sqrt(2) * offset))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umbrack.benches.ring_noise")
    parser.add_argument("--corner", default=None, help="tt, ss or ff")
    parser.add_argument("--kvco", type=float, default=KVCO_HZ_PER_V / 1e6, help="oscillator gain in MHz/V")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["UMBRACK_CORNER"] = args.corner
    corner = spice.corner()
    kvco = args.kvco * 1e6

    # Run the deck
    print(f"ring noise at {corner['name']}, band {BAND}, ring still at the mid tap", flush=True)
    figures, output = spice.run(f"ring_noise_{corner['name']}", build(corner["vdd"]), CELLS)
    for line in output.splitlines():
        if line.startswith("op "):
            print(line, flush=True)
    for key in ("mid_tap_v", "vbn_v", "vbp_v", "n1_v"):
        if key not in figures:
            raise spice.SimulationError(f"{key} was not printed")
        print(f"{key} = {figures[key]:.4f}", flush=True)

    # Find the pole of the ctrl path
    folder = spice.work_dir()
    transfer = np.loadtxt(folder / "ring_noise_ac.txt")
    if transfer.ndim != 2 or transfer.shape[1] != 5:
        raise spice.SimulationError("ring_noise_ac.txt does not hold the four transfers")
    for column, node in ((2, "nvi"), (3, "vbn"), (4, "vbp")):
        print(f"ctrl to {node}: -3 dB at {corner_frequency(transfer[:, 0], transfer[:, column]) / 1e6:.1f} MHz",
              flush=True)
    pole = corner_frequency(transfer[:, 0], transfer[:, 1])
    print(f"ctrl_pole_mhz = {pole / 1e6:.1f}", flush=True)

    # List the sources at the offset
    columns = read_columns(folder / "ring_noise_spectra.txt")
    total, gain, parts = referred_to_ctrl(columns, OFFSET_HZ)
    print(f"gain from ctrl to {OUTPUT} at {OFFSET_HZ / 1e6:g} MHz: {gain:.4f}", flush=True)
    print(f"{'device':20s} {'nV/rtHz':>9s} {'flicker':>9s} {'share %':>8s}", flush=True)
    for device, value, flicker in parts:
        share = 100 * (value / total) ** 2
        if share >= 0.1:
            print(f"{device:20s} {value * 1e9:9.2f} {flicker * 1e9:9.2f} {share:8.2f}", flush=True)
    print(f"noise_ctrl_nv = {total * 1e9:.2f}")
    print(f"phase_noise_dbc = {phase_noise_dbc(total, kvco, OFFSET_HZ):.1f}")
    print(f"at {args.kvco:g} MHz/V and {OFFSET_HZ / 1e6:g} MHz, free-running, from the schematic", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
