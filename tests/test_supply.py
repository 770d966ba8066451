"""Supply tone jitter tests."""

import math

import numpy as np
import pytest

from umbrack import supply
from umbrack.jitter import Loop

FREQUENCIES = np.array([50e3, 1e6, 10e6, 200e6])


class OpenLoop:
    """A loop that corrects nothing, so the ring's modulation reaches the output whole."""

    def open_loop(self, frequency):
        return np.zeros(len(np.atleast_1d(frequency)), dtype=complex)


def tt_loop():
    return Loop(icp=20e-6, r=12e3, c1=51e-12, c2=1.47e-12, kvco=1.1e9, n=32, t_ref=32e-9)


def test_open_loop_tone_gives_its_known_peak():
    print("open loop, 7 MHz/V flat, 10 mV tone")
    peak, tone = supply.tone_jitter(OpenLoop(), FREQUENCIES, np.full(4, 7e6), 1e9)

    # The lowest tone swings the phase most: K a / (2 pi f_m f_0)
    assert tone == pytest.approx(supply.TONE_LOW)
    assert peak == pytest.approx(7e6 * 10e-3 / (2 * math.pi * 100e3 * 1e9), rel=1e-9)


def test_closed_loop_peaks_near_its_bandwidth():
    print("closed loop at tt, 7 MHz/V flat")
    peak, tone = supply.tone_jitter(tt_loop(), FREQUENCIES, np.full(4, 7e6), 1e9)
    assert 0.3e6 < tone < 5e6
    open_peak, _ = supply.tone_jitter(OpenLoop(), FREQUENCIES, np.full(4, 7e6), 1e9)
    assert peak < open_peak / 2

    # At the peak the loop leaves about the open-loop error, within the peaking
    loop_error = abs(1 / (1 + tt_loop().open_loop(tone)[0]))
    assert peak == pytest.approx(7e6 * 10e-3 * loop_error / (2 * math.pi * tone * 1e9), rel=1e-9)
    assert 0.5 < loop_error < 2.0


def test_doubled_tone_doubles_the_error():
    single, _ = supply.tone_jitter(tt_loop(), FREQUENCIES, np.full(4, 7e6), 1e9, amplitude=10e-3)
    double, _ = supply.tone_jitter(tt_loop(), FREQUENCIES, np.full(4, 7e6), 1e9, amplitude=20e-3)
    assert double == pytest.approx(2 * single, rel=1e-12)


def test_doubled_sensitivity_doubles_the_error():
    single, _ = supply.tone_jitter(OpenLoop(), FREQUENCIES, np.full(4, 7e6), 1e9)
    double, _ = supply.tone_jitter(OpenLoop(), FREQUENCIES, np.full(4, 14e6), 1e9)
    assert double == pytest.approx(2 * single, rel=1e-12)


@pytest.mark.parametrize("sensitivity, low_tone", [([1e6, 1e6, 3e8, 3e8], False), ([1e8, 1e8, 1e6, 1e6], True)])
def test_worst_tone_is_found_at_either_end(sensitivity, low_tone):
    print(f"open loop, sensitivity {sensitivity} Hz/V")
    peak, tone = supply.tone_jitter(OpenLoop(), FREQUENCIES, sensitivity, 1e9)
    tones = np.logspace(5, 8, supply.POINTS)
    peaks = np.interp(np.log10(tones), np.log10(FREQUENCIES), sensitivity) * 10e-3 / (2 * math.pi * tones * 1e9)
    assert peak == pytest.approx(peaks.max(), rel=1e-9)
    assert (tone == pytest.approx(supply.TONE_LOW)) == low_tone


@pytest.mark.parametrize("frequencies, sensitivity", [
    ([], []),
    ([1e5], [7e6]),
    ([50e3, 10e6], [7e6, 7e6]),
    ([200e3, 200e6], [7e6, 7e6]),
    ([50e3, 200e6], [7e6, float("nan")]),
    ([200e6, 50e3], [7e6, 7e6]),
    ([50e3, 200e6], [7e6, -1.0]),
    ([50e3, 1e6, 200e6], [7e6, 7e6]),
])
def test_missing_or_garbled_sensitivity_fails(frequencies, sensitivity):
    with pytest.raises(ValueError):
        supply.tone_jitter(tt_loop(), frequencies, sensitivity, 1e9)


@pytest.mark.parametrize("carrier, amplitude", [(0.0, 10e-3), (1e9, 0.0), (float("nan"), 10e-3), (1e9, -1e-3)])
def test_bad_carrier_or_tone_fails(carrier, amplitude):
    with pytest.raises(ValueError):
        supply.tone_jitter(tt_loop(), FREQUENCIES, np.full(4, 7e6), carrier, amplitude)
