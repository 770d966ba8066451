"""Band drift search and solve tests."""

import math

import pytest

from umbrack.benches import drift

# Mid-tap frequencies falling 50 MHz a band from 1 GHz in band 0
LINEAR = {band: 1.0e9 - 50e6 * band for band in range(16)}


@pytest.mark.parametrize("target, band", [
    (0.62e9, 8),     # band 7 at 0.65 GHz is kept by the bits, band 8 at 0.60 GHz is nearer
    (0.635e9, 7),    # band 7 is nearer than band 8
    (0.905e9, 2),    # band 1 at 0.95 GHz kept, band 2 at 0.90 GHz nearer
    (1.2e9, 0),      # above band 0: nothing kept
    (0.1e9, 15),     # below band 15: every bit kept
])
def test_search_keeps_the_nearer_band(target, band):
    assert drift.search(LINEAR, target) == band


def test_search_does_not_need_every_band():
    visited = {8: 0.6e9, 4: 0.8e9, 6: 0.7e9, 7: 0.65e9}
    assert drift.search(visited, 0.68e9) == 6


def test_search_without_a_band_fails():
    partial = {band: value for band, value in LINEAR.items() if band != 8}
    with pytest.raises(ValueError, match="band 8"):
        drift.search(partial, 0.62e9)


def test_solve_on_a_line():
    controls = [0.45, 0.85, 1.25]
    frequencies = [1e9 + 0.8e9 * (c - 0.85) for c in controls]
    assert drift.solve(controls, frequencies, 1.0e9) == pytest.approx(0.85)
    assert drift.solve(controls, frequencies, 1.08e9) == pytest.approx(0.95)

    # Points in either order give the same answer
    assert drift.solve(controls[::-1], frequencies[::-1], 0.84e9) == pytest.approx(0.65)


def test_solve_extends_beyond_the_window():
    controls = [0.45, 0.85, 1.25]
    frequencies = [0.68e9, 1.0e9, 1.24e9]
    # Above: the upper segment's slope, 0.24 GHz in 0.4 V
    assert drift.solve(controls, frequencies, 1.3e9) == pytest.approx(1.35)
    # Below: the lower segment's slope, 0.32 GHz in 0.4 V
    assert drift.solve(controls, frequencies, 0.6e9) == pytest.approx(0.35)


@pytest.mark.parametrize("controls, frequencies, message", [
    ([0.45, 0.85], [1e9, 0.9e9], "rise"),
    ([0.45, 0.45], [0.9e9, 1e9], "rise"),
    ([0.45, 0.85], [math.nan, 1e9], "NaN"),
    ([0.45], [1e9], "two"),
    ([0.45, 0.85, 1.25], [0.9e9, 1e9], "two"),
])
def test_solve_fails_on_bad_points(controls, frequencies, message):
    with pytest.raises(ValueError, match=message):
        drift.solve(controls, frequencies, 0.95e9)


@pytest.mark.parametrize("control, expected", [
    (0.5, 0.05), (1.2, 0.05), (0.85, 0.4), (0.3, -0.15), (1.3, -0.05),
])
def test_margin_inside_and_outside(control, expected):
    assert drift.margin(control) == pytest.approx(expected)


@pytest.mark.parametrize("frequency, fails", [
    (1.15e9, False),    # 36.8 counts, 4.8 off
    (1.17e9, True),     # 37.4 counts
    (0.85e9, False),    # 27.2 counts, 4.8 off
    (0.83e9, True),     # 26.6 counts
])
def test_band_fail_either_side(frequency, fails):
    assert drift.band_fails(frequency, 1.0e9) is fails


def test_band_fail_needs_positive_frequencies():
    with pytest.raises(ValueError):
        drift.band_fails(0.0, 1.0e9)
