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
