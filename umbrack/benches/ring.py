"""Drawn ring reach bench."""

import os
import re
import sys
from pathlib import Path

from umbrack import measure, spice
from umbrack.benches import osc

BAND = 0
CONTROL = 1.25
LOADS = ["prescaler", "dcc"]
# Cells around the ring that a netlist of the ring alone lacks: its loads, and the bias block, bandgap
# and regulator that hold vreg
AROUND = LOADS + ["bias", *spice.SUPPLY_CELLS]
# Run for a fixed time that still gives MIN_CYCLES periods after SETTLE at 0.5 GHz, because the
# extracted ring may run at half its schematic's speed
STOP = 24e-9
SETTLE = 6e-9
MAX_STEP = 8e-12
MIN_CYCLES = 8


def missing_cells():
    """Return the cells around the ring that the given netlist does not define, to be taken from their schematics."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return [cell for cell in AROUND if cell not in spice.with_supply(["ring"])]
    text = Path(netlist).read_text(errors="replace")
    return [cell for cell in AROUND
            if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE)]


def deck(vdd):
    """Return the ring in band 0 with ctrl at the top of the window, loaded as in the core."""
    body = "".join(f".include {spice.ROOT / 'spice' / (cell + '.spice')}\n" for cell in missing_cells())
    body += osc.circuit(LOADS)

    # Start n1 at mid-supply, as the osc bench does, to avoid the plates' start kick
    body += ".ic v(xring.n1)={vdd/2}\n.option method=trap\n.control\nset wr_singlescale\nset wr_vecnames\n"
    body += "option numdgt=9\n"
    for bit in range(4):
        level = vdd if (BAND >> bit) & 1 else 0.0
        body += f"alter vb{bit} dc={level}\n"
    body += f"alter vctrl dc={CONTROL}\n"
    body += f"tran {MAX_STEP:.4g} {STOP:.4g} 0 {MAX_STEP:.4g}\n"
    body += "wrdata ring_top.txt v(osc)\n"
    body += "quit\n.endc\n"
    return body


def ring_frequency(path, vdd, settle=SETTLE, cycles=MIN_CYCLES):
    """Return the mean frequency of osc after settle from a wrdata file, with at least cycles whole periods."""
    t, v = measure.load_waveform(path)[:2]
    rises = measure.crossings(t, v, vdd / 2, "rise")
    rises = rises[rises >= settle]
    if len(rises) < cycles + 1:
        raise ValueError(f"{path}: {max(len(rises) - 1, 0)} whole periods after {settle * 1e9:.1f} ns, "
                         f"expected at least {cycles}")
    if v[t >= settle].max() < 0.9 * vdd or v[t >= settle].min() > 0.1 * vdd:
        raise ValueError(f"{path}: osc does not swing rail to rail after {settle * 1e9:.1f} ns")
    return measure.frequency(t, v, vdd / 2, skip=settle)


def main(argv):
    if argv:
        print(f"usage: python3 -m umbrack.bench ring (no options, got {' '.join(argv)})", file=sys.stderr)
        return 2
    vdd = spice.corner()["vdd"]
    print(f"ring bench at corner {spice.corner()['name']}, vdd {vdd} V, band {BAND}, ctrl {CONTROL} V", flush=True)

    # Remove an old waveform so that a failed run cannot pass on stale data
    waveform = spice.work_dir() / "ring_top.txt"
    waveform.unlink(missing_ok=True)

    # Run the ring
    print(f"running {STOP * 1e9:.0f} ns of the ring", flush=True)
    _, log = spice.run("ring_top", deck(vdd), ["ring"])

    # Refuse a start that ngspice dropped, because a ring started from 0 V reads band 0 fast for about 10 ns
    if "IC on non-existent node" in log:
        raise spice.SimulationError("the netlist has no node xring.n1 for the ring's start")

    # Measure the settled cycles
    try:
        frequency = ring_frequency(waveform, vdd)
    except (ValueError, FileNotFoundError) as error:
        raise spice.SimulationError(f"band {BAND} at ctrl {CONTROL} V gave no clean oscillation: {error}")
    print(f"f_high_ghz = {frequency / 1e9:.4f}")
    sys.stdout.flush()
    return 0
