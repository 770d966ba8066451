"""Duty-cycle corrector bench."""

import argparse
import os
import sys

import numpy as np

from umbrack import measure, spice

# Cases, each its own run: frequency in Hz, input duty cycle, balance of vctl at tt in V, length in s
# Each run presets vctl near its case's balance point and the averaging nodes at
# mid-supply, because a loop started with vctl at the rail spends most of its run
# slewing. Mismatch and corners move every case's balance by nearly the same amount
# (within 0.04 V over ten samples and three corners), so the first case starts from
# its tt balance and the others from theirs moved by the first one's settled offset.
CASES = (
    (1.0e9, 0.40, 1.231, 0.45e-6),
    (1.0e9, 0.60, 1.067, 0.45e-6),
    (0.5e9, 0.40, 1.305, 0.45e-6),
    (0.5e9, 0.60, 0.994, 0.45e-6),
)

# A corner run starts its first case from the operating point instead, where vctl sits at
# the rail, so that settle_ns keeps the corrector's start-up time. A sample prints only
# the duty error and starts every case from its preset.
STARTUP_LENGTH = 0.8e-6

# A case that still moves in its window is run again from its preset, this much longer
RETRY = 0.3e-6

# Bench sources
EDGE = 50e-12
LOAD = 100e-15
IB = 10e-6

# Time steps a cycle, and the judged window at the end of every run
STEPS = 50
WINDOW = 0.2e-6

# The corrector counts as settled once every later cycle of both outputs stays
# within SETTLE_BAND of that output's window mean, and the means of the window's
# two halves differ by at most DRIFT. Both are in percent of duty cycle.
SETTLE_BAND = 0.5
DRIFT = 0.1


def cycle_duty(t, v, threshold):
    """Return the start time and duty cycle in percent of every whole cycle."""
    rises = measure.crossings(t, v, threshold, "rise")
    falls = measure.crossings(t, v, threshold, "fall")
    starts, duties = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) == 1:
            starts.append(start)
            duties.append(100.0 * (inside[0] - start) / (stop - start))
    return np.array(starts), np.array(duties)


def edge_time(t, v, vdd):
    """Return the mean 20 to 80 % rise and fall times of a record."""
    low_rises = measure.crossings(t, v, 0.2 * vdd, "rise")
    low_falls = measure.crossings(t, v, 0.2 * vdd, "fall")
    high_rises = measure.crossings(t, v, 0.8 * vdd, "rise")
    high_falls = measure.crossings(t, v, 0.8 * vdd, "fall")
    rises = [high_rises[high_rises > start][0] - start
             for start in low_rises if np.any(high_rises > start)]
    falls = [low_falls[low_falls > start][0] - start
             for start in high_falls if np.any(low_falls > start)]
    if not rises or not falls:
        raise ValueError("no whole edges in the record")
    return float(np.mean(rises)), float(np.mean(falls))


def settle_time(t, v, threshold, final):
    """Return the time after which every cycle stays within the settle band of final."""
    starts, duties = cycle_duty(t, v, threshold)
    outside = np.nonzero(np.abs(duties - final) > SETTLE_BAND)[0]
    if len(starts) == 0:
        return t[-1]
    if len(outside) == 0:
        return starts[0]
    if outside[-1] + 1 >= len(starts):
        return t[-1]
    return starts[outside[-1] + 1]


def output_duty(t, v, threshold, window_start):
    """Judge one output over a segment's record.

    Return (duty, error, settle, drift): the mean duty cycle in percent over the
    window from window_start to the end, the distance from 50 % that is judged,
    the time after which every cycle stayed in the settle band, and the
    difference between the means of the window's second and first halves.
    A settled output is judged by its mean. One that is not settled is judged
    by its worst whole cycle in the window, and one that no longer toggles by
    its level (0 or 100 %).
    """
    window = t >= window_start
    starts, duties = cycle_duty(t[window], v[window], threshold)
    if len(starts) < 4:
        duty = 100.0 if np.mean(v[window]) > threshold else 0.0
        return duty, 50.0, t[-1], 0.0
    duty = measure.duty_cycle(t[window], v[window], threshold)
    settle = settle_time(t, v, threshold, duty)
    half = len(duties) // 2
    drift = float(np.mean(duties[half:]) - np.mean(duties[:half]))
    if settle > window_start or abs(drift) > DRIFT:
        return duty, float(np.max(np.abs(duties - 50.0))), settle, drift
    return duty, abs(duty - 50.0), settle, drift


def input_wave(vdd, frequency, duty, length):
    """Return the PWL points of an input clock of one duty cycle."""
    period = 1.0 / frequency
    points = []
    for number in range(round(length / period)):
        rise = number * period
        fall = rise + duty * period
        points += [f"{rise:.7e} 0", f"{rise + EDGE:.7e} {vdd}",
                   f"{fall:.7e} {vdd}", f"{fall + EDGE:.7e} 0"]
    return points


def deck(vdd, frequency, duty, preset, length, record, sample):
    """Return the bench deck of one case, from the operating point when preset is None."""
    saved = "v(clk_p) v(clk_n) v(xdcc.vctl)" + ("" if sample else " i(vdd)")
    lines = [
        "vdd vdd 0 {vdd}",
        "vin src 0 pwl(",
        *(f"+ {point}" for point in input_wave(vdd, frequency, duty, length)),
        "+ )",
        "rin src osc 50",
        "cw_osc osc 0 5f",
        f"iib ib 0 {IB}",
        "xdcc vdd 0 osc ib clk_p clk_n dp dn dcc",
        "xbuf vdd 0 dp dn clk_p clk_n clkbuf",
        f"cl_p clk_p 0 {LOAD}",
        f"cl_n clk_n 0 {LOAD}",
        "",
    ]
    if preset is not None:
        lines += [
            "* preset the integrator and the averaging nodes",
            f".ic v(xdcc.vctl)={preset:.4f} v(xdcc.fp)={vdd / 2:g} v(xdcc.fn)={vdd / 2:g}",
        ]
    lines += [
        ".option method=trap",
        f".save {saved}",
        ".control",
        f"tran {1.0 / frequency / STEPS:.4e} {length:.6e}",
        f"wrdata {record} {saved}",
        ".endc",
    ]
    return "\n".join(lines)


def load_run(path, vectors, stop):
    """Read a run's record, check it, and drop the time points that ngspice repeats at breakpoints."""
    columns = measure.load_waveform(path)
    if len(columns) != vectors + 1:
        raise ValueError(f"{path}: {len(columns) - 1} vectors where the bench saved {vectors}")
    if columns[0][-1] < stop * (1 - 1e-9):
        raise ValueError(f"{path}: the record ends at {columns[0][-1]:.4e} s, before {stop:.4e} s")
    keep = np.concatenate(([True], np.diff(columns[0]) > 0))
    return tuple(column[keep] for column in columns)


def judge_run(record, segments, vdd):
    """Judge every segment of the run and return a result for each."""
    t, clk_p, clk_n, vctl = record[:4]
    results, start = [], 0.0
    for frequency, duty, length in segments:
        stop = start + length
        window_start = stop - WINDOW
        inside = (t >= start) & (t <= stop)

        # Judge both outputs over the window
        duty_p, error_p, settle_p, drift_p = output_duty(t[inside], clk_p[inside], vdd / 2, window_start)
        duty_n, error_n, settle_n, drift_n = output_duty(t[inside], clk_n[inside], vdd / 2, window_start)
        settle = max(settle_p, settle_n) - start
        drift = max(drift_p, drift_n, key=abs)
        results.append(dict(
            frequency=frequency, input=duty, duty_p=duty_p, duty_n=duty_n,
            error=max(error_p, error_n), settle=settle, drift=drift, vctl=vctl[inside][-1],
            settled=settle <= window_start - start and abs(drift) <= DRIFT,
            toggles=0.0 < duty_p < 100.0 and 0.0 < duty_n < 100.0,
            window=(window_start, stop)))
        start = stop
    return results


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m umbrack.bench dcc")
    parser.parse_args(argv)

    corner = spice.corner()
    vdd = corner["vdd"]
    sample = os.environ.get("SIGNOFF_SEED", "")
    label = f"mismatch sample {sample}" if sample else "no mismatch"
    print(f"dcc bench at corner {corner['name']}, {label}: {len(CASES)} runs, "
          f"windows of {WINDOW * 1e9:g} ns", flush=True)

    # Run each case from its preset
    folder = spice.work_dir()
    offset = 0.0
    lengths = []
    for number, (frequency, duty, balance, length) in enumerate(CASES):
        preset = min(max(balance + offset, 0.0), vdd)
        if number == 0 and not sample:
            preset, length = None, STARTUP_LENGTH
        start = "from the operating point" if preset is None else f"vctl preset {preset:.3f} V"
        print(f"run {number}: {frequency / 1e9:g} GHz, input duty {100 * duty:g} % for {length * 1e6:g} us, "
              f"{start}", flush=True)
        result = run_case(folder, number, vdd, frequency, duty, preset, length, sample)

        # Give a loop that still moves one longer run, but not one whose output stopped
        if result["toggles"] and not result["settled"]:
            length += RETRY
            print(f"run {number}: not settled (settle {result['settle'] * 1e9:.0f} ns, window drift "
                  f"{result['drift']:+.3f} %), run again for {length * 1e6:g} us", flush=True)
            run_case(folder, number, vdd, frequency, duty, preset, length, sample)
        lengths.append(length)
        if number == 0:
            offset = preset_offset(folder / f"dcc_run{number}.dat", 3 if sample else 4, length, balance)
            print(f"balance offset from the first case: {offset * 1e3:+.1f} mV", flush=True)
    return report(folder, vdd, sample, lengths)


def run_case(folder, number, vdd, frequency, duty, preset, length, sample):
    """Run one case and return its judged result."""
    return run_named(folder, f"dcc_run{number}", vdd, frequency, duty, preset, length, sample)


def run_named(folder, name, vdd, frequency, duty, preset, length, sample):
    """Run one deck of the given name and return its judged result."""
    record = folder / f"{name}.dat"
    record.unlink(missing_ok=True)
    text = deck(vdd, frequency, duty, preset, length, record.name, sample)

    # Run a deck again with gear integration when trap stalls on a starved node at a rail, as it
    # can with vctl at ground and the edge references at their floors.
    try:
        spice.run(name, text, ["dcc", "clkbuf"])
    except spice.SimulationError:
        log = spice.work_dir() / f"{name}.log"
        if not log.exists() or "Timestep too small" not in log.read_text(errors="replace"):
            raise
        print(f"{name}: time step too small with trap, running again with gear", flush=True)
        spice.run(name, text.replace(".option method=trap", ".option method=gear"), ["dcc", "clkbuf"])
    return judge_run(load_run(record, 3 if sample else 4, length), ((frequency, duty, length),), vdd)[0]


def duty_error_at(frequency):
    """Run the corrector and buffer at one input frequency (Hz) at the corner that the environment names, and return the largest duty error of either output in percent."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"no input frequency {frequency!r} Hz to run the corrector at")
    vdd = spice.corner()["vdd"]
    header = spice.header()
    if not header.is_file():
        raise spice.SimulationError(f"the model header {header} is missing")

    # Start from the first case's preset at this frequency, else from the operating point
    matches = [case for case in CASES if case[0] == frequency]
    if matches:
        _, duty, preset, length = matches[0]
    else:
        duty, preset, length = CASES[0][1], None, STARTUP_LENGTH
    name = f"dcc_at_{frequency / 1e6:.0f}mhz"
    folder = spice.work_dir()
    start = "from the operating point" if preset is None else f"vctl preset {preset:.3f} V"
    print(f"dcc at {frequency / 1e9:g} GHz, input duty {100 * duty:g} % for {length * 1e6:g} us, {start}",
          file=sys.stderr, flush=True)

    # Give a loop that still moves one longer run, as the bench does
    # Save no supply current, as for a mismatch sample, because no power is measured here
    try:
        result = run_named(folder, name, vdd, frequency, duty, preset, length, "single")
        if result["toggles"] and not result["settled"]:
            length += RETRY
            print(f"dcc at {frequency / 1e9:g} GHz: not settled, run again for {length * 1e6:g} us",
                  file=sys.stderr, flush=True)
            result = run_named(folder, name, vdd, frequency, duty, preset, length, "single")
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"the corrector run at {frequency / 1e9:g} GHz gave no record: {error}")
    print(f"dcc at {frequency / 1e9:g} GHz: clk_p {result['duty_p']:.3f} %, clk_n {result['duty_n']:.3f} %, "
          f"vctl {result['vctl']:.3f} V, {'settled' if result['settled'] else 'NOT settled'}",
          file=sys.stderr, flush=True)
    return float(result["error"])


def preset_offset(path, vectors, length, balance):
    """Return how far the first case settled from its tt balance, as the mean vctl over its window."""
    t, *_, vctl = load_run(path, vectors, length)[:4]
    window = t >= length - WINDOW
    return float(np.mean(vctl[window])) - balance


def report(folder, vdd, sample="", lengths=None):
    """Measure every run's record and print the figures.

    A mismatch sample prints only the duty error, which is all that its row judges.
    """
    lengths = lengths or [case[3] for case in CASES]
    results, power, edge = [], 0.0, 0.0
    for number, ((frequency, duty, _, _), length) in enumerate(zip(CASES, lengths)):
        record = load_run(folder / f"dcc_run{number}.dat", 3 if sample else 4, length)
        result = judge_run(record, ((frequency, duty, length),), vdd)[0]
        results.append(result)
        if sample or frequency != 1.0e9:
            continue

        # Take the supply power and edges over the 1 GHz window
        t = record[0]
        window = (t >= result["window"][0]) & (t <= result["window"][1])
        span, supply = t[window], record[4][window]
        charge = np.sum(0.5 * (supply[1:] + supply[:-1]) * np.diff(span))
        power = max(power, -charge / (span[-1] - span[0]) * vdd)
        if result["toggles"]:
            for output in record[1:3]:
                edge = max(edge, *edge_time(span, output[window], vdd))

    # Print every case
    for number, result in enumerate(results):
        if not result["toggles"]:
            state = "an output stopped"
        elif result["settled"]:
            state = "settled"
        else:
            state = "NOT settled, worst cycle judged"
        print(f"case {number}: {result['frequency'] / 1e9:g} GHz, input {100 * result['input']:g} %: "
              f"clk_p {result['duty_p']:.3f} %, clk_n {result['duty_n']:.3f} %, "
              f"window drift {result['drift']:+.3f} %, vctl {result['vctl']:.3f} V, "
              f"{state}, settle {result['settle'] * 1e9:.0f} ns", flush=True)

    worst = max(results, key=lambda result: result["error"])
    print(f"duty_error_pct = {worst['error']:.3f}")
    if sample:
        return 0
    print(f"duty_p_pct = {worst['duty_p']:.3f}")
    print(f"duty_n_pct = {worst['duty_n']:.3f}")
    print(f"settle_ns = {max(result['settle'] for result in results) * 1e9:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")

    # Leave the edge time out when no window toggles, because it has no value then
    if edge > 0:
        print(f"edge_ps = {edge * 1e12:.1f}")
    else:
        print("edge time not measured: no 1 GHz window toggles on both outputs")
    return 0
