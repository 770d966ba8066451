"""Jitter budget."""

import math
from dataclasses import dataclass

import numpy as np

from umbrack.model import analysis

BAND_LOW = 10e3
BAND_HIGH = 15e6


@dataclass
class Loop:
    """Loop values after calibration, as the model holds them."""

    icp: float
    r: float
    c1: float
    c2: float
    kvco: float
    n: int
    t_ref: float

    def open_loop(self, frequency):
        return np.array([analysis.open_loop_gain(f, self.icp, self.r, self.c1, self.c2, self.kvco, self.n,
                                                 self.t_ref) for f in np.atleast_1d(frequency)])

    def oscillator_transfer(self, frequency):
        """Return |1 / (1 + G)|^2, which shapes noise that starts in the ring."""
        return np.abs(1 / (1 + self.open_loop(frequency))) ** 2

    def input_transfer(self, frequency):
        """Return |N G / (1 + G)|^2, which shapes phase noise at the detector's inputs."""
        gain = self.open_loop(frequency)
        return np.abs(self.n * gain / (1 + gain)) ** 2


def _grid(frequency, *arrays):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("a spectrum needs at least two frequencies")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive, finite and rising")
    result = []
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.shape != frequency.shape:
            raise ValueError(f"spectrum has {array.size} points for {frequency.size} frequencies")
        if not np.all(np.isfinite(array)):
            raise ValueError("spectrum holds a NaN or an infinity")
        result.append(array)
    return frequency, result


def integrate(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    """Return the integral of a positive density from low to high, piecewise power law in frequency."""
    frequency, (density,) = _grid(frequency, density)
    if np.any(density <= 0):
        raise ValueError("density must be positive to integrate on log axes")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"spectrum spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"not {low:.4g} to {high:.4g} Hz")

    # Cut the grid at the band's ends by log-log interpolation
    inside = (frequency > low) & (frequency < high)
    x = np.log(frequency)
    y = np.log(density)
    ends = np.interp(np.log([low, high]), x, y)
    f = np.concatenate([[low], frequency[inside], [high]])
    s = np.exp(np.concatenate([[ends[0]], y[inside], [ends[1]]]))

    # Sum each piece as s0 (f / f0)^k
    total = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        k = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(k + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (k + 1) * ((f1 / f0) ** (k + 1) - 1)
    return total


def rms_jitter(frequency, phase_noise_dbc, carrier, low=BAND_LOW, high=BAND_HIGH):
    """Return the rms jitter in seconds of a single-sideband phase noise L(f) in dBc/Hz."""
    frequency, (level,) = _grid(frequency, phase_noise_dbc)
    if not carrier > 0:
        raise ValueError(f"carrier must be positive, got {carrier}")
    phase = 2 * 10 ** (level / 10)
    return math.sqrt(integrate(frequency, phase, low, high)) / (2 * math.pi * carrier)


def dbc(phase_density):
    """Return L(f) in dBc/Hz of a one-sided phase density in rad^2/Hz."""
    return 10 * np.log10(np.asarray(phase_density) / 2)


def impulse_sensitivity(kicks, clean_edges, kicked_edges, charge, settle=1.5):
    """Return the phase in the cycle of each kick and the phase shift per charge it gave (rad/C).

    Edges are rising edges of the clean and the kicked ring's output, one for one. A kick's phase is
    its time after the clean ring's last rise, as a fraction of the period. Its shift is read from
    the edges that follow it, settle periods on, against those that follow the kick before.
    """
    clean = np.asarray(clean_edges, dtype=float)
    kicked = np.asarray(kicked_edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if clean.size < 4 or clean.size != kicked.size:
        raise ValueError(f"edges do not pair: {clean.size} clean and {kicked.size} kicked")
    if not (np.all(np.isfinite(clean)) and np.all(np.isfinite(kicked))):
        raise ValueError("an edge is not finite")
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kicks must be at least two, in rising order")
    if charge == 0 or not math.isfinite(charge):
        raise ValueError(f"kick charge must be finite and non-zero, got {charge}")
    period = float(np.median(np.diff(clean)))
    if np.max(np.abs(kicked - clean)) > period / 4:
        raise ValueError("the kicked ring moved by more than a quarter period; kicks are not small")

    # Average the offset over the edges between each kick and the next
    bounds = np.concatenate([[clean[0] - period], kicks, [clean[-1] + period]])
    offsets = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        window = (clean > start + settle * period) & (clean < stop)
        if not np.any(window):
            raise ValueError(f"no edge between {start:.4g} s and {stop:.4g} s to read a kick from")
        offsets.append(float(np.mean(kicked[window] - clean[window])))
    shifts = np.diff(offsets)

    # An edge that arrives early is a phase lead
    phases = []
    for kick in kicks:
        before = clean[clean <= kick]
        if before.size == 0:
            raise ValueError(f"kick at {kick:.4g} s comes before the first edge")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases), -2 * math.pi * shifts / period / charge, period


def periodic(phases, values, at):
    """Interpolate samples over one cycle (phases in [0, 1)) at other phases."""
    phases = np.asarray(phases, dtype=float)
    order = np.argsort(phases)
    x, y = phases[order], np.asarray(values, dtype=float)[order]
    return np.interp(np.asarray(at) % 1.0, np.concatenate([x - 1, x, x + 1]), np.concatenate([y, y, y]))


def ring_phase_density(frequency, sensitivity, white, flicker):
    """Return the free-running phase density (rad^2/Hz) of one noise current on a ring node.

    sensitivity holds the phase shift per charge (rad/C) at each of the cycle's bias points, and white
    and flicker hold the current density there (A^2/Hz), one row a bias point and one column a
    frequency. White noise adds over the cycle in power, while flicker, slow against the cycle, adds
    in amplitude through the sensitivity's mean.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)[:, None]
    white = np.clip(np.asarray(white, dtype=float), 0, None)
    flicker = np.clip(np.asarray(flicker, dtype=float), 0, None)
    if white.shape != flicker.shape or white.shape[0] != sensitivity.shape[0]:
        raise ValueError("sensitivity, white and flicker noise do not share their bias points")
    rate = np.mean(sensitivity ** 2 * white, axis=0) + np.mean(sensitivity * np.sqrt(flicker), axis=0) ** 2
    return rate / (2 * math.pi * np.asarray(frequency)) ** 2


def control_phase_density(frequency, control_density, kvco):
    """Return the free-running phase density of a noise voltage density (V^2/Hz) on a tuning node.

    kvco is the ring's gain from that node in Hz/V: K_vco for ctrl, K_vreg for vreg.
    """
    frequency, (density,) = _grid(frequency, control_density)
    if np.any(density < 0):
        raise ValueError("a noise density can't be negative")
    if not math.isfinite(kvco):
        raise ValueError(f"the ring's gain must be finite, got {kvco}")
    return kvco ** 2 * density / frequency ** 2


def supply_gain(first, second):
    """Return the ring's quasi-static sensitivity (Hz/V) to its rail from two (volts, hertz) points."""
    (v1, f1), (v2, f2) = first, second
    values = (v1, f1, v2, f2)
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"rail points must be finite, got {values}")
    if f1 <= 0 or f2 <= 0:
        raise ValueError(f"ring frequencies must be positive, got {f1} and {f2} Hz")
    if v1 == v2:
        raise ValueError(f"both rail points sit at {v1} V")
    if f1 == f2:
        raise ValueError(f"the ring does not move between {v1} and {v2} V, so its rail is not connected")
    return (f2 - f1) / (v2 - v1)


def cycle_mean(t, value, edges):
    """Return the mean of a waveform over the whole cycles between its first and last edge."""
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.ndim != 1 or value.shape != t.shape or t.size < 2:
        raise ValueError("time and value must be one-dimensional, of one length, at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(value))):
        raise ValueError("time or value holds a NaN or an infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("a mean over whole cycles needs at least two rising edges")
    start, stop = edges[0], edges[-1]
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"edges from {start:.4g} to {stop:.4g} s lie outside the record")

    # Integrate by trapezoids, with the ends cut at the edges
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    samples = np.interp(grid, t, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def pump_phase_density(density, floor, duty, icp):
    """Return the phase density at the detector's input of the pump's noise in lock.

    The pump conducts for duty of each reference cycle. Noise that is slow against the reference
    carries duty squared of its power. The wideband floor (A^2/Hz) also folds down from every harmonic
    of the reference and so carries duty in all.
    """
    if not 0 < duty < 1:
        raise ValueError(f"duty must lie between 0 and 1, got {duty}")
    density = np.asarray(density, dtype=float)
    if not (np.all(np.isfinite(density)) and math.isfinite(floor) and floor >= 0):
        raise ValueError("pump noise must be finite and not negative")
    return (duty ** 2 * density + (duty - duty ** 2) * floor) * (2 * math.pi / icp) ** 2


def edge_jitter(white, drive, load, vdd):
    """Return the rms jitter (s) that white current noise (A^2/Hz) adds to one switching stage.

    The noise charges the load for the half swing's time, C vdd / (2 I), and the edge moves by that
    charge over the drive current.
    """
    for name, value in (("white", white), ("drive", drive), ("load", load), ("vdd", vdd)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value}")
    half_swing = load * vdd / (2 * drive)
    return math.sqrt(white / 2 * half_swing) / drive


def edge_phase_density(sigma, f_ref, frequency):
    """Return the phase density at the detector's input of white edge jitter sigma (s) once a cycle."""
    variance = (2 * math.pi * f_ref * sigma) ** 2
    return np.full(np.shape(frequency), 2 * variance / f_ref)


def budget(frequency, groups, carrier, low=BAND_LOW, high=BAND_HIGH):
    """Return the rms jitter (s) of each group's output phase density and of their sum."""
    frequency = np.asarray(frequency, dtype=float)
    if not groups:
        raise ValueError("the budget holds no source")
    result = {}
    total = np.zeros_like(frequency)
    for name, density in groups.items():
        density = np.asarray(density, dtype=float)
        if density.shape != frequency.shape or not np.all(np.isfinite(density)) or np.any(density <= 0):
            raise ValueError(f"source {name!r} has no positive, finite density at every frequency")
        result[name] = math.sqrt(integrate(frequency, density, low, high)) / (2 * math.pi * carrier)
        total = total + density
    result["total"] = math.sqrt(integrate(frequency, total, low, high)) / (2 * math.pi * carrier)
    return result


def write_spectra(path, frequency, groups):
    """Write L(f) in dBc/Hz by source, one column a source."""
    names = list(groups)
    if any("," in name or not name for name in names) or "total" in names:
        raise ValueError("source names must be non-empty, hold no comma and not be 'total'")
    total = sum(np.asarray(groups[name]) for name in names)
    with open(path, "w") as out:
        out.write("frequency_hz," + ",".join(names) + ",total\n")
        for k, f in enumerate(frequency):
            row = [dbc(groups[name][k]) for name in names] + [dbc(total[k])]
            out.write(f"{f:.6e}," + ",".join(f"{value:.3f}" for value in row) + "\n")


def read_spectra(path):
    """Read a file of L(f) by source and return frequency and a dict of columns."""
    with open(path) as handle:
        header = handle.readline().strip().split(",")
        rows = [line.strip().split(",") for line in handle if line.strip()]
    if len(header) < 2 or header[0] != "frequency_hz":
        raise ValueError(f"{path} does not start with a frequency_hz column")
    if not rows or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path} has no rows or rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path} holds a field that is not a number") from None
    return data[:, 0], {name: data[:, index] for index, name in enumerate(header) if index}
