"""Measurements on the loop model's runs."""

import cmath
import math
import re
from pathlib import Path

import numpy as np

LINE = re.compile(r"^(?P<time>[0-9.]+) (?P<kind>ref|fb|out|read|reset)(?: (?P<rest>.*))?$")
FIELD = re.compile(r"(\w+)=(\S+)")


class LogError(ValueError):
    pass


def parse_shell_log(path):
    """Read the controller shell's log into edges, output changes, reads and resets (times in s)."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"controller log not found: {path}")
    ref, fb, outputs, reads, resets = [], [], [], [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise LogError(f"{path}:{number}: unparsed line {line!r}")
        time = float(match["time"]) * 1e-9
        kind, rest = match["kind"], match["rest"] or ""
        if kind == "ref":
            ref.append(time)
        elif kind == "fb":
            fb.append(time)
        elif kind == "reset":
            resets.append(time)
        else:
            fields = dict(FIELD.findall(rest))
            if not fields:
                raise LogError(f"{path}:{number}: no fields in {line!r}")
            if kind == "out":
                outputs.append((time, fields))
            else:
                if "addr" not in fields or "data" not in fields:
                    raise LogError(f"{path}:{number}: read without addr or data")
                data = fields["data"]
                value = int(data, 2) if set(data) <= {"0", "1"} else None
                reads.append((time, int(fields["addr"]), value))
    if not ref:
        raise LogError(f"{path}: no reference edges")
    return dict(ref=np.array(ref), fb=np.array(fb), outputs=outputs, reads=reads, resets=resets)


def phase_errors(ref_edges, fb_edges, period):
    """Return fb - ref for each reference edge, from the fb edge within half a period, or nan."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    errors = np.full(len(ref_edges), np.nan)
    if len(fb_edges) == 0:
        return errors
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges) - 1) if len(fb_edges) > 1 else None
    for k, edge in enumerate(ref_edges):
        if index is None:
            nearest = fb_edges[0]
        else:
            i = index[k]
            nearest = min(fb_edges[i - 1], fb_edges[i], key=lambda t: abs(t - edge))
        if abs(nearest - edge) < period / 2:
            errors[k] = nearest - edge
    return errors


def fb_counts(ref_edges, fb_edges):
    """Return the fb rising edges counted in each reference cycle."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    return [int(np.count_nonzero((fb_edges >= a) & (fb_edges < b))) for a, b in zip(ref_edges[:-1], ref_edges[1:])]


def settled_from(times, errors, tolerance):
    """Return the first time from which every error lies within tolerance, or None."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) == 0:
        return None
    bad = ~(np.abs(errors) <= tolerance)
    if bad[-1]:
        return None
    last_bad = np.flatnonzero(bad)
    return float(times[0] if len(last_bad) == 0 else times[last_bad[-1] + 1])


def bit_settled_from(samples):
    """Return the time of the last rise of a bit that is high at the end, or None: samples are (time, 0 or 1)."""
    if not samples or not samples[-1][1]:
        return None
    rise = samples[-1][0]
    for time, value in reversed(samples):
        if not value:
            break
        rise = time
    return rise


def lock_time(start, ref_edges, errors, locked_samples, tolerance=100e-12):
    """Return the time from start to lock: the later of the phase error settling and the locked bit."""
    phase = settled_from(np.asarray(ref_edges), errors, tolerance)
    bit = bit_settled_from(locked_samples)
    if phase is None or bit is None:
        return math.inf
    return max(phase, bit) - start


def open_loop_gain(frequency, icp, r, c1, c2, kvco, n, t_ref, pole=None):
    """Return the open-loop gain of the charge-pump loop at a frequency, with the detector's sampling delay
    and, when given, the ring's control pole (Hz)."""
    s = 2j * math.pi * frequency
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    gain = icp / (2 * math.pi) * impedance * 2 * math.pi * kvco / (s * n) * cmath.exp(-s * t_ref / 2)
    if pole is not None:
        gain /= 1 + s / (2 * math.pi * pole)
    return gain


def bandwidth_and_margin(icp, r, c1, c2, kvco, n, t_ref, pole=None):
    """Return the unity-gain frequency (Hz) and phase margin (degrees) of the open loop."""
    values = [("icp", icp), ("r", r), ("c1", c1), ("c2", c2), ("kvco", kvco), ("n", n), ("t_ref", t_ref)]
    if pole is not None:
        values.append(("pole", pole))
    for name, value in values:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite number, got {value}")

    def gain(f):
        return open_loop_gain(f, icp, r, c1, c2, kvco, n, t_ref, pole)
    grid = np.logspace(3, math.log10(0.5 / t_ref), 2000)
    magnitude = np.array([abs(gain(f)) for f in grid])
    above = np.flatnonzero(magnitude >= 1)
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise ValueError("the open-loop gain does not cross unity below half the reference frequency")
    low, high = grid[above[-1]], grid[above[-1] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) >= 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    phase = math.degrees(cmath.phase(gain(crossing)))
    margin = 180 + phase if phase <= 0 else phase - 180
    return crossing, margin


def agreement_pct(model_offsets, transistor_offsets, step):
    """Return the largest cycle-by-cycle difference of two fb - ref responses, as a share of the step (%)."""
    model_offsets = np.asarray(model_offsets, dtype=float)
    transistor_offsets = np.asarray(transistor_offsets, dtype=float)
    if step <= 0:
        raise ValueError(f"step must be positive, got {step}")
    if len(model_offsets) != len(transistor_offsets) or len(model_offsets) == 0:
        raise ValueError(f"responses differ in length: {len(model_offsets)} and {len(transistor_offsets)} cycles")
    if not (np.all(np.isfinite(model_offsets)) and np.all(np.isfinite(transistor_offsets))):
        raise ValueError("a response holds a cycle without an fb edge")
    return float(np.max(np.abs(model_offsets - transistor_offsets)) / step * 100)
