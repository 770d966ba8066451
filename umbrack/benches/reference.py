"""Bandgap reference bench."""

import math
import sys

import numpy as np

from umbrack import measure, spice

TARGET = 1.2
SUPPLIES = (1.71, 1.8, 1.89)
TEMPERATURES = (-40, 27, 125)
EN_RISE = 100e-9
STOP = 3e-6
MAX_STEP = 2e-9
# Wire and the regulator's amplifier input; the regulator's own bench carries its filter
LOAD = 1e-12
TOLERANCE = 0.005
# A core held by its start-up, or not started, settles well below this
STUCK = 0.8 * TARGET
# Mean over the last 200 ns, which must hold within 0.05 %
FINAL_WINDOW = 200e-9
FINAL_RIPPLE = 0.0005
# Mismatch samples at the corner's own point, each a copy of the cell with its own draw
MISMATCH_SAMPLES = 20
MISMATCH_SEED = 1
# A sample closer than this to the cell without mismatch means the draws were not applied
MISMATCH_FLOOR = 1e-6


def progress(text):
    print(f"reference: {text}", file=sys.stderr, flush=True)


def label(temperature):
    """Return a temperature as a name part (-40 gives m40)."""
    return f"m{-temperature:g}" if temperature < 0 else f"p{temperature:g}"


def final_value(t, v, window=FINAL_WINDOW, ripple=FINAL_RIPPLE):
    """Return the mean of v over the last window, which must be flat within ripple of it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform must hold at least two finite samples of time and value")
    if t[-1] - t[0] < window:
        raise ValueError(f"waveform spans {(t[-1] - t[0]) * 1e9:.1f} ns, shorter than the {window * 1e9:.0f} ns window")
    tail = v[t >= t[-1] - window]
    mean = float(tail.mean())
    if mean < STUCK:
        raise ValueError(f"vbg ends at {mean:.4f} V, below {STUCK:.2f} V: the reference did not start")
    if tail.max() - tail.min() > ripple * mean:
        raise ValueError(f"vbg still moves by {(tail.max() - tail.min()) * 1e3:.3f} mV over the last "
                         f"{window * 1e9:.0f} ns")
    return mean


def settling_time(t, v, start, tolerance=TOLERANCE):
    """Return the time from start until v last leaves tolerance of its final value."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    final = final_value(t, v)
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start * 1e9:.1f} ns lies outside the waveform")
    outside = np.abs(v - final) > tolerance * final
    if not outside[t >= start].any():
        raise ValueError(f"vbg is within {tolerance * 100:g} % of its final value from the start, "
                         "so the enable had no effect")
    last = int(np.flatnonzero(outside)[-1])
    if last == t.size - 1:
        raise ValueError("vbg ends outside its own settling band")

    # Interpolate the band edge between the last sample outside and the next
    level = final * (1 + tolerance if v[last] > final else 1 - tolerance)
    t0, t1, v0, v1 = t[last], t[last + 1], v[last], v[last + 1]
    crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return max(crossing - start, 0.0)


def spread_percent(values, target=TARGET):
    """Return the largest deviation of the values from target, in percent of target."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"spread needs finite values, got {values}")
    return max(abs(value - target) for value in values) / target * 100.0


def deck(supplies, temperatures, names):
    """Return one reference a supply, with a transient from en rising at each temperature."""
    lines = []
    for index, supply in enumerate(supplies):
        lines += [
            f"vdd{index} vdd{index} 0 {supply}",
            f"ven{index} en{index} 0 pwl(0 0 {EN_RISE:.4g} 0 {EN_RISE + 0.1e-9:.4g} {supply})",
            f"xref{index} vdd{index} 0 en{index} vbg{index} reference",
            f"cload{index} vbg{index} 0 {LOAD:.4g}",
        ]
    vectors = " ".join(f"v(vbg{index}) i(vdd{index})" for index in range(len(supplies)))
    control = [".control", "option method=trap", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for temperature, name in zip(temperatures, names):
        control += [
            f"option temp={temperature}",
            f"tran {MAX_STEP:.4g} {STOP:.4g} 0 {MAX_STEP:.4g}",
            f"wrdata {name} {vectors}",
        ]
    control += ["quit", ".endc"]
    return "\n".join(lines + control) + "\n"


def mismatch_deck(supply, temperature, count, seed, name):
    """Return count copies of the reference with mismatch on, one transient from en rising."""
    lines = [
        ".param MC_MM_SWITCH=1",
        f".options seed={seed}",
        f"vdd vdd 0 {supply}",
        f"ven en 0 pwl(0 0 {EN_RISE:.4g} 0 {EN_RISE + 0.1e-9:.4g} {supply})",
    ]
    for index in range(count):
        lines += [f"xref{index} vdd 0 en vbg{index} reference", f"cload{index} vbg{index} 0 {LOAD:.4g}"]
    vectors = " ".join(f"v(vbg{index})" for index in range(count))
    lines += [
        ".control", "option method=trap", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"option temp={temperature}",
        f"tran {MAX_STEP:.4g} {STOP:.4g} 0 {MAX_STEP:.4g}",
        f"wrdata {name} {vectors}",
        "quit", ".endc",
    ]
    return "\n".join(lines) + "\n"


def worst_error(values, nominal, floor=MISMATCH_FLOOR):
    """Return the largest departure of the samples from the nominal value and its sample's index."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"mismatch needs finite samples, got {values}")
    errors = [abs(value - nominal) for value in values]
    worst = max(range(len(errors)), key=errors.__getitem__)
    if errors[worst] < floor:
        raise ValueError("every sample equals the cell without mismatch, so the draws were not applied")
    return errors[worst], worst


def read_runs(path, count):
    """Return the time and the (vbg, supply current) pair of each of count references from a wrdata file."""
    columns = measure.load_waveform(path)
    if len(columns) != 1 + 2 * count:
        raise ValueError(f"{path}: {len(columns) - 1} vectors, expected vbg and a supply current for each "
                         f"of {count} references")
    return columns[0], [(columns[1 + 2 * index], columns[2 + 2 * index]) for index in range(count)]


def supply_current(t, current, start=None):
    """Return the mean current drawn from a supply source, over the last window or the half before start."""
    t = np.asarray(t, dtype=float)
    drawn = -np.asarray(current, dtype=float)
    if start is None:
        mask = t >= t[-1] - FINAL_WINDOW
    else:
        mask = (t >= start / 2) & (t < start)
    if not mask.any():
        raise ValueError("no samples in the current window")
    return float(drawn[mask].mean())


def main(argv):
    if argv:
        print(f"usage: python3 -m umbrack.bench reference (no options, got {' '.join(argv)})", file=sys.stderr)
        return 2
    corner = spice.corner()
    supply, temperature = float(corner["vdd"]), float(corner["temp"])
    supplies = sorted(set(SUPPLIES) | {supply})
    temperatures = sorted(set(TEMPERATURES) | {temperature})
    names = [f"reference_{label(value)}.txt" for value in temperatures]
    progress(f"corner {corner['name']}, {supply} V, {temperature:g} C; "
             f"supplies {supplies} V, temperatures {temperatures} C")

    # Remove old waveforms so that a failed run cannot pass on stale data
    folder = spice.work_dir()
    for name in names:
        (folder / name).unlink(missing_ok=True)

    # Run every supply at every temperature
    progress(f"running {len(temperatures)} transients of {STOP * 1e6:g} us")
    spice.run("reference", deck(supplies, temperatures, names), ["reference"])

    # Read the settled outputs
    values = {}
    corner_run = None
    for value, name in zip(temperatures, names):
        try:
            t, runs = read_runs(folder / name, len(supplies))
        except (ValueError, FileNotFoundError) as error:
            raise spice.SimulationError(str(error))
        for level, (vbg, current) in zip(supplies, runs):
            try:
                values[level, value] = final_value(t, vbg)
            except ValueError as error:
                raise spice.SimulationError(f"{level} V, {value:g} C: {error}")
            progress(f"{level} V, {value:g} C: vbg {values[level, value]:.5f} V")
            if level == supply and value == temperature:
                corner_run = (t, vbg, current)

    # Measure the corner's own point
    t, vbg, current = corner_run
    try:
        settle = settling_time(t, vbg, EN_RISE)
    except ValueError as error:
        raise spice.SimulationError(f"settling at {supply} V, {temperature:g} C: {error}")
    spread = spread_percent(values[key] for key in values
                            if key[0] in SUPPLIES and key[1] in TEMPERATURES)

    # Draw mismatch samples at the corner's own point
    name = "reference_mismatch.txt"
    (folder / name).unlink(missing_ok=True)
    progress(f"running {MISMATCH_SAMPLES} mismatch samples, seed {MISMATCH_SEED}")
    spice.run("reference_mismatch", mismatch_deck(supply, temperature, MISMATCH_SAMPLES, MISMATCH_SEED, name),
              ["reference"])
    try:
        columns = measure.load_waveform(folder / name)
        if len(columns) != 1 + MISMATCH_SAMPLES:
            raise ValueError(f"{name}: {len(columns) - 1} vectors, expected {MISMATCH_SAMPLES}")
        samples = []
        for index, vbg in enumerate(columns[1:]):
            samples.append(final_value(columns[0], vbg))
            progress(f"mismatch sample {index}: vbg {samples[-1]:.5f} V")
        error, worst = worst_error(samples, values[supply, temperature])
    except (ValueError, FileNotFoundError) as failure:
        raise spice.SimulationError(f"mismatch samples: {failure}")
    progress(f"worst mismatch sample {worst}: {samples[worst]:.5f} V")

    print(f"vbg_v = {values[supply, temperature]:.5f}")
    print(f"vbg_spread_pct = {spread:.3f}")
    print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"current_ua = {supply_current(t, current) * 1e6:.3f}")
    print(f"off_current_na = {supply_current(t, current, start=EN_RISE) * 1e9:.3f}")
    print(f"vbg_mismatch_mv = {error * 1e3:.2f}")
    print(f"vbg_mismatch_pct = {spread_percent(samples):.3f}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
