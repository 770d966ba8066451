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


# Band 0 at tap B and band 15 at tap A
REACH = {0: 1.1e9, 15: 0.5e9}


@pytest.mark.parametrize("band, target, fails", [
    (0, 1.05e9, False),     # in reach below tap B
    (0, 1.15e9, True),      # beyond tap B
    (15, 0.55e9, False),    # in reach above tap A
    (15, 0.45e9, True),     # below tap A
    (1, 2.0e9, False),      # a band between never fails
    (14, 0.1e9, False),
])
def test_band_fail_only_at_the_ends(band, target, fails):
    assert drift.band_fails(band, target, REACH) is fails


@pytest.mark.parametrize("band, target, reach", [
    (16, 1.0e9, REACH),
    (0, 0.0, REACH),
    (0, 1.0e9, {0: 1.1e9}),
    (15, 1.0e9, {0: 1.1e9, 15: 0.0}),
])
def test_band_fail_refuses_bad_inputs(band, target, reach):
    with pytest.raises(ValueError):
        drift.band_fails(band, target, reach)


TAPS = {"a": 0.6, "mid": 0.85, "b": 1.1}


def test_search_into_band_fail_counts_as_negative_margin():
    # Slow and cold: band 0 at 0.75 GHz on the mid tap and 0.95 GHz on tap B, target 1 GHz
    middle = {band: 0.75e9 / (1.0 + 0.15 * band) for band in range(16)}
    reach = {0: 0.95e9, 15: 0.9 * middle[15]}
    band = drift.search(middle, 1.0e9)
    assert band == 0
    assert drift.band_fails(band, 1.0e9, reach)
    # 0.2 GHz over 0.25 V, so 1 GHz needs 0.0625 V beyond tap B
    assert drift.fail_margin(band, 1.0e9, TAPS, middle[0], reach[0]) == pytest.approx(-0.0625)


def test_slowest_band_fail_counts_as_negative_margin():
    middle = {band: 1.0e9 - 50e6 * band for band in range(16)}
    reach = {0: 1.2e9, 15: 0.2e9}
    band = drift.search(middle, 0.15e9)
    assert band == 15
    assert drift.band_fails(band, 0.15e9, reach)
    # 0.05 GHz over 0.25 V, so 0.15 GHz needs 0.25 V below tap A
    assert drift.fail_margin(band, 0.15e9, TAPS, middle[15], reach[15]) == pytest.approx(-0.25)


def test_fail_margin_only_for_end_bands():
    with pytest.raises(ValueError, match="band 7"):
        drift.fail_margin(7, 0.6e9, TAPS, 0.65e9, 0.7e9)


def test_every_end_searched_once_and_locked_once():
    pairs = drift.directions()
    assert len(pairs) == 4
    assert sorted(start for start, _ in pairs) == sorted(end for _, end in pairs)
    assert len({start for start, _ in pairs}) == 4

    # Each direction crosses both the temperature range and the supply range
    for (start_temperature, start_supply), (end_temperature, end_supply) in pairs:
        assert {start_temperature, end_temperature} == {drift.COLD, drift.HOT}
        assert {start_supply, end_supply} == {drift.LOW, drift.HIGH}


def test_both_pairings_both_ways():
    pairs = set(drift.directions())
    cold_low, hot_high = (drift.COLD, drift.LOW), (drift.HOT, drift.HIGH)
    cold_high, hot_low = (drift.COLD, drift.HIGH), (drift.HOT, drift.LOW)
    assert pairs == {(cold_low, hot_high), (hot_high, cold_low), (cold_high, hot_low), (hot_low, cold_high)}


def test_end_labels():
    assert drift.label((drift.COLD, drift.LOW)) == "cold_low"
    assert drift.label((drift.HOT, drift.HIGH)) == "hot_high"
    with pytest.raises(ValueError, match="27 C"):
        drift.label((27.0, drift.LOW))


def test_sources_follow_the_supply():
    levels = drift.supply_levels(1.71)
    assert levels["vdd"] == levels["ven"] == levels["vbyp"] == 1.71
    assert levels["vpump"] == pytest.approx(1.01)
    assert levels["vret"] == pytest.approx(0.855)
    deck = drift.deck([(5, (drift.HOT, drift.HIGH), 0.85, 0.7e9)], "check")
    assert "option temp=125" in deck
    assert "alter vdd dc=1.89" in deck
    # Band 5 sets bits 0 and 2 at the point's own supply
    assert "alter vb0 dc=1.89" in deck and "alter vb1 dc=0.0" in deck and "alter vb2 dc=1.89" in deck


@pytest.mark.parametrize("target, middle, end", [
    (1.0e9, 0.9e9, 1.25),    # faster than the mid tap: the top of the window
    (0.8e9, 0.9e9, 0.45),    # slower: the bottom
    (0.9e9, 0.9e9, 1.25),
])
def test_window_end_on_the_target_side(target, middle, end):
    assert drift.toward(target, middle) == end
