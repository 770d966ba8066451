"""Slow and cold crossing bench."""

import argparse
import math
import os
import sys
from contextlib import contextmanager

from umbrack import crossings, spice
from umbrack.benches import dcc, ladder

CROSSING = "ss_cold"
DUTY_FREQUENCY = 1.0e9


def progress(text):
    print(f"crossing: {text}", file=sys.stderr, flush=True)


@contextmanager
def crossing_environment(folder, header, crossing):
    """Point every deck run inside at the crossing's header, supply and temperature."""
    saved = dict(os.environ)

    # Keep signoff's netlist, which bench_environment drops with the other SIGNOFF_ names
    environment = crossings.bench_environment(folder, header, crossing)
    if "SIGNOFF_NETLIST" in saved:
        environment["SIGNOFF_NETLIST"] = saved["SIGNOFF_NETLIST"]
    os.environ.clear()
    os.environ.update(environment)
    try:
        yield
    finally:
        os.environ.clear()
        os.environ.update(saved)


def ladder_settle(figures):
    """Return the longest of the settling from the mid tap to A, from A to B and from B to the mid tap."""
    try:
        settles = [figures["settle_mid_a_ns"], figures["settle_a_b_ns"], figures["settle_b_mid_ns"]]
    except KeyError as missing:
        raise spice.SimulationError(f"the ladder bench gave no {missing}")
    if not all(math.isfinite(value) for value in settles):
        raise spice.SimulationError(f"the ladder bench gave settle times {settles}")
    return max(settles)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m umbrack.bench crossing")
    parser.parse_args(argv)

    # Write the crossing's header in a folder of its own
    crossing = crossings.CROSSINGS[CROSSING]
    folder = spice.work_dir() / CROSSING
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    header = folder / "header.spice"
    crossings.write_header(header, CROSSING, crossing)
    progress(f"{crossing.about}: {crossing.process}, {crossing.vdd} V, {crossing.temp} C in {folder}")

    with crossing_environment(folder, header, crossing):

        # Step the ladder through its taps
        progress("ladder taps into the filter")
        figures = ladder.measure("crossing_ladder")
        for key, value in figures.items():
            print(f"ladder_{key} = {value:.4g}", flush=True)
        print(f"ladder_settle_ns = {ladder_settle(figures):.1f}", flush=True)

        # Run the corrector and buffer at 1 GHz
        progress(f"corrector and buffer at {DUTY_FREQUENCY / 1e9:g} GHz")
        duty = dcc.duty_error_at(DUTY_FREQUENCY)
        if not math.isfinite(duty):
            raise spice.SimulationError(f"the corrector gave a duty error of {duty}")
        print(f"duty_error_pct = {duty:.3f}", flush=True)

    # Check that no deck missed the crossing's header
    try:
        decks = crossings.check_decks(folder, header)
    except RuntimeError as error:
        raise spice.SimulationError(str(error))
    progress(f"{decks} decks on the crossing's header")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
