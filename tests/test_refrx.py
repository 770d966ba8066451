"""Reference receiver bench measurement tests."""

import numpy as np
import pytest

from umbrack import measure
from umbrack.benches import refrx

VDD = 1.8
PERIOD = refrx.T_REF


def square(cycles, rise_delay=0.0, fall_delay=0.0, duty=0.5, edge=100e-12, points=4000, invert=False):
    """Return a sampled clock with linear edges, its rises and falls shifted by the delays."""
    corners_t, corners_v = [0.0], [0.0]
    for number in range(cycles):
        rise = number * PERIOD + PERIOD / 4 + rise_delay
        fall = number * PERIOD + PERIOD / 4 + duty * PERIOD + fall_delay
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    corners_t.append(cycles * PERIOD)
    corners_v.append(0.0)
    t = np.linspace(0.0, cycles * PERIOD, cycles * points + 1)
    v = np.interp(t, corners_t, corners_v)
    return t, (VDD - v if invert else v)


def test_delays_of_known_shift():
    t, source = square(6)
    _, output = square(6, rise_delay=200e-12, fall_delay=300e-12)
    rises = refrx.edge_delays(t, source, output, VDD / 2, "rise", PERIOD)
    falls = refrx.edge_delays(t, source, output, VDD / 2, "fall", PERIOD)
    assert np.allclose(rises, 200e-12, atol=2e-12)
    assert np.allclose(falls, 300e-12, atol=2e-12)


def test_inverted_output_fails():
    t, source = square(6)
    _, output = square(6, rise_delay=200e-12, fall_delay=200e-12, invert=True)
    with pytest.raises(ValueError):
        refrx.edge_delays(t, source, output, VDD / 2, "rise", PERIOD)


def test_extra_output_edge_fails():
    t, source = square(6)
    _, output = square(6, rise_delay=200e-12, fall_delay=200e-12)

    # Add a glitch in the third cycle's high phase
    glitch = (t > 2 * PERIOD + 0.5 * PERIOD) & (t < 2 * PERIOD + 0.5 * PERIOD + 1e-9)
    output = np.where(glitch, 0.0, output)
    with pytest.raises(ValueError):
        refrx.edge_delays(t, source, output, VDD / 2, "rise", PERIOD)


def test_missing_output_edge_fails():
    t, source = square(6)
    _, output = square(6, rise_delay=200e-12, fall_delay=200e-12)
    output = np.where(t > 3 * PERIOD, 0.0, output)
    with pytest.raises(ValueError):
        refrx.edge_delays(t, source, output, VDD / 2, "rise", PERIOD)


def test_evaluate_figures():
    t, source = square(6)
    _, output = square(6, rise_delay=200e-12, fall_delay=400e-12, edge=60e-12)
    supply = np.full_like(t, -10e-6)
    figures = refrx.evaluate(t, source, output, supply, VDD)
    assert figures["delay_rise_ps"] == pytest.approx(200, abs=2)
    assert figures["delay_fall_ps"] == pytest.approx(400, abs=2)
    assert figures["delay_spread_ps"] == pytest.approx(200, abs=4)

    # A 0.6 ns wider high phase in a 32 ns cycle
    assert figures["duty_pct"] == pytest.approx(50 + 0.2e-9 / PERIOD * 100, abs=0.02)
    assert figures["rise_ps"] == pytest.approx(0.6 * 60, abs=2)
    assert figures["power_uw"] == pytest.approx(10e-6 * VDD * 1e6, rel=1e-3)
    assert figures["edges"] == refrx.CYCLES - refrx.SETTLE_CYCLES


def test_limits_both_sides():
    good = dict(duty_pct=50.0, out_low_v=0.0, out_high_v=VDD, power_uw=5.0)
    assert refrx.failures(good, VDD) == []
    for duty in (38.0, 62.0):
        assert len(refrx.failures(dict(good, duty_pct=duty), VDD)) == 1
    assert len(refrx.failures(dict(good, out_high_v=1.5), VDD)) == 1
    assert len(refrx.failures(dict(good, out_low_v=0.3), VDD)) == 1
    assert len(refrx.failures(dict(good, power_uw=600.0), VDD)) == 1


def test_missing_and_garbled_records_fail(cases, tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.load_waveform(tmp_path / "refrx_wave.txt")
    with pytest.raises(ValueError):
        measure.load_waveform(cases / "garbled.txt")
    t = np.linspace(0, 1e-9, 10)
    with pytest.raises(ValueError):
        refrx.edge_delays(t, np.zeros(10), np.zeros(10), VDD / 2, "rise", PERIOD)
