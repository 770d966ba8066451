"""Supply tone jitter."""

import math

import numpy as np

TONE_LOW = 100e3
TONE_HIGH = 100e6
TONE_PEAK = 10e-3
POINTS = 301


def tone_jitter(loop, frequencies, sensitivity, carrier, amplitude=TONE_PEAK):
    """Return the largest peak time error (s) at the output and the tone frequency (Hz) that gives it.

    A supply tone of the given peak amplitude at f_m moves the ring by K(f_m) a, so its phase swings
    by K a / f_m, and the loop leaves 1 / (1 + G) of that at the output: J = K a |S| / (2 pi f_m f_0).
    sensitivity holds K in Hz/V at the given frequencies, which must span the tone range.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != sensitivity.shape or len(frequencies) < 2:
        raise ValueError("the supply sensitivity needs at least two frequencies, one value each")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(sensitivity))):
        raise ValueError("the supply sensitivity holds a value that is not finite")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0) or np.any(sensitivity < 0):
        raise ValueError("the supply sensitivity needs rising positive frequencies and magnitudes of at least 0")
    if frequencies[0] > TONE_LOW * (1 + 1e-9) or frequencies[-1] < TONE_HIGH * (1 - 1e-9):
        raise ValueError(f"the supply sensitivity spans {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, "
                         f"short of {TONE_LOW:.4g} to {TONE_HIGH:.4g} Hz")
    for name, value in (("carrier", carrier), ("amplitude", amplitude)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"the {name} must be a positive finite number, got {value}")

    # Sweep the tone over the range, with K interpolated on a log scale
    tones = np.logspace(math.log10(TONE_LOW), math.log10(TONE_HIGH), POINTS)
    k = np.interp(np.log10(tones), np.log10(frequencies), sensitivity)
    error = np.abs(1 / (1 + loop.open_loop(tones)))
    peaks = k * amplitude * error / (2 * math.pi * tones * carrier)
    worst = int(np.argmax(peaks))
    return float(peaks[worst]), float(tones[worst])


def combined(k_vreg, k_vdd, response):
    """Return the ring's frequency response to vdd (Hz/V, complex) at each point of the regulator's response.

    k_vdd is the path around the regulator, one quasi-static number or one complex value a point.
    The gains keep their signs, so a path around the regulator that opposes the one through vreg
    reduces the sum, as it does on the transistors.
    """
    response = np.asarray(response, dtype=complex)
    if response.ndim != 1 or len(response) < 2 or not np.all(np.isfinite(response)):
        raise ValueError("the regulator's response needs at least two finite points")
    if not math.isfinite(k_vreg):
        raise ValueError(f"K_vreg must be finite, got {k_vreg}")
    k_vdd = np.asarray(k_vdd, dtype=complex)
    if k_vdd.ndim not in (0, 1) or (k_vdd.ndim == 1 and k_vdd.shape != response.shape):
        raise ValueError("K_vdd must be one number or one value for each point of the response")
    if not np.all(np.isfinite(k_vdd)):
        raise ValueError("K_vdd must be finite")
    return k_vreg * response + k_vdd


def through_node(k_vdd_static, paths):
    """Return the ring's gain from vdd around the regulator (Hz/V, complex, one value a point) and its direct part.

    Each path is a node that sets the ring's frequency as ctrl does: (k_vco, transfer, control_slope,
    static_transfer), with k_vco in Hz/V from ctrl, transfer the node's complex response to vdd at each
    point, control_slope the node's DC slope against ctrl and static_transfer its DC slope against vdd.
    A path then gives k_vco transfer / control_slope, and the direct part is what remains of the
    quasi-static gain once every path's DC share is taken out of it. A flat transfer at the DC slope
    gives the quasi-static gain back.
    """
    if not math.isfinite(k_vdd_static):
        raise ValueError(f"the quasi-static K_vdd must be finite, got {k_vdd_static}")
    if not paths:
        raise ValueError("the gain around the regulator needs at least one node's path")
    total, direct, length = 0, float(k_vdd_static), None
    for k_vco, transfer, control_slope, static_transfer in paths:
        transfer = np.asarray(transfer, dtype=complex)
        if transfer.ndim != 1 or len(transfer) < 2 or not np.all(np.isfinite(transfer)):
            raise ValueError("a node's transfer from vdd needs at least two finite points")
        if length is not None and len(transfer) != length:
            raise ValueError("every node's transfer must have one value for each point")
        length = len(transfer)
        for name, value in (("K_vco", k_vco), ("the slope against ctrl", control_slope),
                            ("the DC slope against vdd", static_transfer)):
            if value is None or not math.isfinite(value):
                raise ValueError(f"{name} must be finite, got {value}")
        if control_slope == 0:
            raise ValueError("a node that ctrl does not move cannot carry a path to the ring's frequency")
        total = total + k_vco * transfer / control_slope
        direct -= k_vco * static_transfer / control_slope
    return total + direct, direct


def largest(frequencies, values, low, high):
    """Return the largest magnitude over low to high, with the band's ends interpolated on a log scale, and its frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(values, dtype=complex))
    if frequencies.ndim != 1 or magnitude.shape != frequencies.shape or len(frequencies) < 2:
        raise ValueError("frequencies and values must be one-dimensional, of one length, at least 2 points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(magnitude))):
        raise ValueError("frequencies or values hold NaN or infinity")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if not 0 < low < high:
        raise ValueError(f"the band {low:.4g} to {high:.4g} Hz is empty")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise ValueError(f"the sweep {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz does not cover "
                         f"{low:.4g} to {high:.4g} Hz")

    # Take the band's ends by interpolation and every point between them
    logf = np.log10(frequencies)
    inside = (frequencies > low) & (frequencies < high)
    points = [(float(np.interp(math.log10(edge), logf, magnitude)), edge) for edge in (low, high)]
    points += list(zip(magnitude[inside].tolist(), frequencies[inside].tolist()))
    return max(points)


def tone_deviation(edges, tone, others=()):
    """Return the peak frequency deviation (Hz), its phase (rad) and the mean frequency of a ring under a tone.

    The edges are successive rising edges, one cycle apart. Their count is fitted as the phase
    f0 t + r t^2 / 2 + (D / w) sin(w t + phi), so a slow drift of the ring stays out of D. The deviation
    is D cos(w t + phi), and a tone a sin(w t) that gives it has phase phi + pi / 2 against the deviation.
    Other tones in the same run are fitted alongside and left out of the result.
    The edges must span at least one period of every tone.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 16 or not np.all(np.isfinite(edges)):
        raise ValueError("the tone fit needs at least 16 finite edges")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("the edges must rise")
    tones = [tone, *others]
    for value in tones:
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"the tone must be a positive finite frequency, got {value}")
    if len(set(tones)) != len(tones):
        raise ValueError("the tones must be distinct")
    span = edges[-1] - edges[0]
    if span * min(tones) < 1 - 1e-9:
        raise ValueError(f"the edges span {span * min(tones):.3f} periods of the lowest tone, not one")

    # Fit the cycle count on a centred, scaled time
    middle = (edges[0] + edges[-1]) / 2
    x = (edges - middle) / span
    columns = [np.ones_like(x), x, x ** 2]
    for value in tones:
        columns += [np.sin(2 * math.pi * value * edges), np.cos(2 * math.pi * value * edges)]
    cycles = np.arange(len(edges), dtype=float)
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), cycles, rcond=None)
    slope, sine, cosine = solution[1], solution[3], solution[4]
    w = 2 * math.pi * tone
    deviation = w * math.hypot(sine, cosine)
    return deviation, math.atan2(cosine, sine), slope / span
