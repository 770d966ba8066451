"""Waveform and edge measurements."""

import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")
WORST = ("high", "low", "magnitude")


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value}")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if len(t) != len(v):
        raise ValueError(f"time has {len(t)} points but value has {len(v)}")
    if len(t) < 2:
        raise ValueError(f"a waveform needs at least 2 points, got {len(t)}")
    if not np.all(np.isfinite(t)):
        raise ValueError(f"time holds NaN or infinity at index {np.flatnonzero(~np.isfinite(t))[0]}")
    if not np.all(np.isfinite(v)):
        raise ValueError(f"value holds NaN or infinity at index {np.flatnonzero(~np.isfinite(v))[0]}")
    steps = np.diff(t)
    if np.any(steps <= 0):
        index = np.flatnonzero(steps <= 0)[0]
        raise ValueError(f"time does not increase at index {index + 1} ({t[index]} then {t[index + 1]})")
    return t, v


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} holds NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return edges


def load_waveform(path):
    """Read an ngspice wrdata file (or CSV) and return (t, v) or (t, v1, v2, ...).

    Pairs of columns (time value time value ...) are read as wrdata writes them,
    and an odd column count as one time column followed by values (wr_singlescale).
    Lines starting with # or * are comments, and one header line of vector names
    may come before the data.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"waveform file not found: {path}")

    # Parse the rows
    rows = []
    header_width = None
    with path.open() as file:
        for number, line in enumerate(file, start=1):
            text = line.strip()
            if not text or text[0] in "#*":
                continue
            fields = [field.strip() for field in text.split(",")] if "," in text else text.split()
            try:
                row = [float(field) for field in fields]
            except ValueError:
                if not rows and header_width is None and not any(_is_number(field) for field in fields):
                    header_width = len(fields)
                    continue
                raise ValueError(f"{path}:{number}: garbled line {text!r}") from None
            if not all(math.isfinite(value) for value in row):
                raise ValueError(f"{path}:{number}: NaN or infinity in {text!r}")
            if rows and len(row) != len(rows[0]):
                raise ValueError(f"{path}:{number}: {len(row)} columns where earlier lines have {len(rows[0])}")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    width = data.shape[1]
    if width < 2:
        raise ValueError(f"{path}: one column only, expected time and value")
    if header_width is not None and header_width != width:
        raise ValueError(f"{path}: header has {header_width} names for {width} columns")

    # Split the columns
    if width % 2:
        return (data[:, 0],) + tuple(data[:, k] for k in range(1, width))
    for k in range(2, width, 2):
        if not np.array_equal(data[:, k], data[:, 0]):
            raise ValueError(f"{path}: time column {k + 1} differs from column 1")
    return (data[:, 0],) + tuple(data[:, k] for k in range(1, width, 2))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated, on rising or falling edges.

    A sample exactly at level counts as above it, so rising and falling
    crossings always alternate.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    t, v = _waveform(t, v)
    level = _finite(level, "level")

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def duty_cycle(t, v, threshold):
    """Mean duty cycle in percent over the whole periods of the record (rise to rise)."""
    rises = crossings(t, v, threshold, "rise")
    falls = crossings(t, v, threshold, "fall")
    if len(rises) < 3:
        raise ValueError(f"duty cycle needs 2 whole periods, the record holds {max(len(rises) - 1, 0)}")

    # Take the fall inside each period
    first = np.searchsorted(falls, rises[0])
    falls = falls[first:first + len(rises) - 1]
    high = falls - rises[:-1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])


def frequency(t, v, threshold, skip=0.0):
    """Mean frequency from the rising edges at or after time skip (seconds)."""
    rises = crossings(t, v, threshold, "rise")
    rises = rises[rises >= _finite(skip, "skip")]
    if len(rises) < 2:
        raise ValueError(f"frequency needs 2 rising edges after {skip} s, found {len(rises)}")
    return (len(rises) - 1) / (rises[-1] - rises[0])


class AmbiguousPairing(ValueError):
    pass


def _pair(ref, fb):
    """Pair each reference edge with the one feedback edge within half a period of it."""
    if len(ref) < 2:
        raise ValueError(f"pairing needs 2 reference edges, got {len(ref)}")
    half = 0.5 * (ref[-1] - ref[0]) / (len(ref) - 1)

    # Count feedback edges in each window
    low = np.searchsorted(fb, ref - half, side="left")
    high = np.searchsorted(fb, ref + half, side="right")
    count = high - low
    if np.any(count > 1):
        k = np.flatnonzero(count > 1)[0]
        raise AmbiguousPairing(f"{count[k]} feedback edges lie within half a period of the reference edge at {ref[k]} s")

    # Refuse a feedback edge shared by two windows
    paired = count == 1
    chosen = low[paired]
    if len(np.unique(chosen)) < len(chosen):
        raise AmbiguousPairing("a feedback edge lies half a period from two reference edges")
    return ref[paired], fb[chosen]


def edge_offsets(ref_edges, fb_edges):
    """Offsets fb minus ref (seconds) of the paired detector edges."""
    ref = _edges(ref_edges, "ref_edges")
    fb = _edges(fb_edges, "fb_edges")
    ref, fb = _pair(ref, fb)
    return fb - ref


def static_phase_error(ref_edges, fb_edges):
    """Mean offset fb minus ref in seconds, positive when fb lags ref."""
    offsets = edge_offsets(ref_edges, fb_edges)
    if len(offsets) < 2:
        raise ValueError(f"static phase error needs 2 paired edges, found {len(offsets)}")
    return float(offsets.mean())


def zero_charge_offset(offsets, charges):
    """Offset at which the pump's net charge per cycle is zero, and the charge's slope.

    A straight line is fitted to the charge of each cycle against its offset (fb
    minus ref). The slope is positive when a late fb draws net up charge, which is
    the sign that corrects it.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape:
        raise ValueError(f"offsets and charges must be equal 1-D arrays, got {offsets.shape} and {charges.shape}")
    if len(offsets) < 3:
        raise ValueError(f"a charge fit needs 3 cycles, got {len(offsets)}")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("offsets and charges must be finite")
    if np.ptp(offsets) == 0:
        raise ValueError("a charge fit needs at least two different offsets")
    if np.ptp(charges) == 0:
        raise ValueError("the charge does not change with the offset")
    slope, intercept = np.polyfit(offsets, charges, 1)
    return float(-intercept / slope), float(slope)


def locked(ref_edges, fb_edges, cycles=32, spread_s=50e-12, ppm=100):
    """True when the last cycles reference cycles show a steady offset and equal periods."""
    ref = _edges(ref_edges, "ref_edges")
    fb = _edges(fb_edges, "fb_edges")
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, got {cycles}")
    if len(ref) < cycles + 1:
        raise ValueError(f"lock over {cycles} cycles needs {cycles + 1} reference edges, got {len(ref)}")
    ref = ref[-(cycles + 1):]

    # Pair every edge of the window
    try:
        paired_ref, paired_fb = _pair(ref, fb)
    except AmbiguousPairing:
        return False
    if len(paired_ref) < len(ref):
        return False

    # Check the spread and the period
    offsets = paired_fb - paired_ref
    if np.max(np.abs(offsets - offsets.mean())) > spread_s:
        return False
    ref_period = (paired_ref[-1] - paired_ref[0]) / cycles
    fb_period = (paired_fb[-1] - paired_fb[0]) / cycles
    return bool(abs(fb_period / ref_period - 1.0) <= ppm * 1e-6)


def _whole_cycles(t, v, f_ref, points_per_cycle):
    """Resample the last whole reference cycles of a record onto a uniform grid.

    ngspice steps are not uniform, so the record is interpolated linearly
    before any FFT.
    """
    t, v = _waveform(t, v)
    f_ref = _positive(f_ref, "f_ref")

    # Round up by one part in 1e9 so that a record of exactly n cycles is not cut to n - 1.
    cycles = int(math.floor((t[-1] - t[0]) * f_ref * (1 + 1e-9)))
    if cycles < 2:
        raise ValueError(f"the record holds {cycles} whole reference cycles, at least 2 are needed")
    points = cycles * int(points_per_cycle)
    span = cycles / f_ref
    grid = t[-1] - span + np.arange(points) * (span / points)
    return np.interp(grid, t, v), cycles


def _carrier(t, v, f_ref, f_carrier):
    """Fit the carrier's phase over the last whole reference cycles of a record.

    The phase at each rising mid-level crossing is fitted by a quadratic trend plus
    the first harmonics of f_ref, so that the ripple's modulation does not bias the
    trend. Returns the window and the trend's coefficients.
    """
    t, v = _waveform(t, v)
    f_ref = _positive(f_ref, "f_ref")
    f_carrier = _positive(f_carrier, "f_carrier")
    ratio = f_carrier / f_ref
    if ratio <= 1:
        raise ValueError(f"f_carrier {f_carrier} must be above f_ref {f_ref}")

    # Take the last whole reference cycles, rounding up by one part in 1e9 so that
    # a record of exactly n cycles is not cut to n - 1
    cycles = int(math.floor((t[-1] - t[0]) * f_ref * (1 + 1e-9)))
    if cycles < 2:
        raise ValueError(f"the record holds {cycles} whole reference cycles, at least 2 are needed")
    stop = t[-1]
    start = max(stop - cycles / f_ref, t[0])
    inside = t >= start
    level = 0.5 * (v[inside].max() + v[inside].min())
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]

    # Check that every carrier cycle has one edge
    expected = ratio * cycles
    if len(edges) < 0.5 * expected:
        raise ValueError(f"no carrier at {f_carrier} Hz: {len(edges)} rising edges where {expected:.0f} are expected")
    periods = np.diff(edges) * f_carrier
    if np.any(periods < 0.5) or np.any(periods > 1.5):
        raise ValueError(f"carrier periods from {periods.min():.3f} to {periods.max():.3f} of 1/f_carrier, "
                         "so the edges cannot be counted")

    # Fit the trend with the ripple's harmonics below the edges' Nyquist rate
    harmonics = max(0, min(3, int((ratio - 1) // 2)))
    center = 0.5 * (start + stop)
    half = 0.5 * (stop - start)
    x = (edges - center) / half
    columns = [np.ones_like(x), x, x * x]
    for h in range(1, harmonics + 1):
        angle = 2 * np.pi * h * f_ref * edges
        columns += [np.cos(angle), np.sin(angle)]
    if len(edges) < 2 * len(columns):
        raise ValueError(f"{len(edges)} carrier edges are too few for the phase fit")
    trend = np.linalg.lstsq(np.column_stack(columns), 2 * np.pi * np.arange(len(edges)), rcond=None)[0][:3]
    return dict(t=t, v=v, start=start, stop=stop, center=center, half=half, trend=trend)


def carrier_trend(t, v, f_ref, f_carrier):
    """Carrier frequency over the last whole reference cycles, as ppm from f_carrier.

    Returns the offset at the middle of the window and the drift from its start to
    its end, both in ppm of f_carrier.
    """
    fit = _carrier(t, v, f_ref, f_carrier)
    _, slope, curve = fit["trend"]
    scale = 1e6 / (2 * np.pi * fit["half"] * f_carrier)
    return float((slope - 2 * np.pi * fit["half"] * f_carrier) * scale), float(4 * curve * scale)


def spur_dbc(t, v, f_ref, f_carrier, points_per_carrier=256):
    """Larger reference sideband relative to the carrier, in dBc, by FFT.

    The record's time base is first warped so that the carrier's fitted phase trend
    runs at a whole number of cycles over the window, and a Hann window is applied.
    A carrier that is off its nominal frequency, or drifts steadily, then leaks
    nothing into the sideband bins, which a rectangular window over whole reference
    cycles would read as a spur.
    """
    fit = _carrier(t, v, f_ref, f_carrier)
    t, v, half, center = fit["t"], fit["v"], fit["half"], fit["center"]
    c0, c1, c2 = fit["trend"]

    def trend(x):
        return c0 + (c1 + c2 * x) * x

    # Keep a whole number of carrier cycles of the trend, ending at the record's end
    end = trend(1.0)
    count = int(math.floor((end - trend(-1.0)) / (2 * np.pi) * (1 + 1e-9)))
    if count < 2:
        raise ValueError(f"the window holds {count} carrier cycles")
    points = count * int(points_per_carrier)
    phase = end - 2 * np.pi * count + 2 * np.pi * count * np.arange(points) / points

    # Invert the trend by Newton steps from the straight line
    x = (phase - c0) / c1
    for _ in range(4):
        x -= (trend(x) - phase) / (c1 + 2 * c2 * x)
    times = center + half * x
    if times[0] < t[0] - 1e-3 / f_carrier:
        raise ValueError("the warped window starts before the record")

    # A dense grid keeps the folded harmonics of sharp clock edges far below the sidebands.
    samples = np.interp(times, t, v)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    spectrum = np.abs(np.fft.rfft(samples * window))

    # Read the carrier and its sidebands
    offset = int(round(count * f_ref / (c1 / (2 * np.pi * half))))
    if offset < 2 or count - offset < 2:
        raise ValueError(f"sidebands {offset} bins from the carrier cannot be read")
    if spectrum[count] == 0 or spectrum[count] < spectrum[3:].max():
        raise ValueError(f"no carrier at {f_carrier} Hz")
    sideband = worst([spectrum[count - offset], spectrum[count + offset]], "high")
    return 20.0 * math.log10(sideband / spectrum[count])


def ripple_amplitude(t, v, f_ref, points_per_cycle=4096, harmonics=16):
    """Amplitude (peak) of the fundamental at f_ref over the last whole reference cycles.

    A quadratic trend is fitted together with the harmonics, so that a level that is
    still settling does not read as ripple.
    """
    samples, cycles = _whole_cycles(t, v, f_ref, points_per_cycle)
    x = np.linspace(-1, 1, len(samples), endpoint=False)
    angle = np.pi * cycles * (x + 1)
    columns = [np.ones_like(x), x, x * x]
    for h in range(1, int(harmonics) + 1):
        columns += [np.cos(h * angle), np.sin(h * angle)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    return float(math.hypot(coefficients[3], coefficients[4]))


def nbfm_spur_dbc(ripple_v, kvco_hz_per_v, f_ref):
    """Narrowband-FM spur beta/2 in dBc, with beta = K_vco a_m / f_ref."""
    ripple_v = _finite(ripple_v, "ripple_v")
    if ripple_v < 0:
        raise ValueError(f"ripple_v is an amplitude and must not be negative, got {ripple_v}")
    beta = _positive(kvco_hz_per_v, "kvco_hz_per_v") * ripple_v / _positive(f_ref, "f_ref")
    if beta == 0:
        return -math.inf
    return 20.0 * math.log10(beta / 2.0)


def band_overlap(bands):
    """Least overlap of adjacent bands, in percent of the narrower span (negative for a gap)."""
    bands = [tuple(band) for band in bands]
    if len(bands) < 2:
        raise ValueError(f"band overlap needs 2 bands, got {len(bands)}")
    for k, band in enumerate(bands):
        if len(band) != 2:
            raise ValueError(f"band {k} must be (f_min, f_max), got {band}")
        low = _finite(band[0], f"band {k} f_min")
        high = _finite(band[1], f"band {k} f_max")
        if low > high:
            raise ValueError(f"band {k} has f_min {low} above f_max {high}")
        if low == high:
            raise ValueError(f"band {k} has no span")

    # Overlap each adjacent pair
    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(bands, bands[1:]):
        common = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        overlaps.append(100.0 * common / narrower)
    return worst(overlaps, "low")


def worst(values, by="high"):
    """Worst of values: the highest, the lowest, or the largest in magnitude (sign kept)."""
    if by not in WORST:
        raise ValueError(f"by must be one of {WORST}, got {by!r}")
    values = np.asarray(values, dtype=float).ravel()
    if len(values) == 0:
        raise ValueError("worst of no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinity")
    if by == "high":
        return float(values.max())
    if by == "low":
        return float(values.min())
    return float(values[np.argmax(np.abs(values))])
