"""Oscillator bench operating point tests."""

import math

import pytest

from umbrack.benches import osc

CONTROLS = (0.45, 0.85, 1.25)


def line(middle, slope):
    """Return the points of a band that is linear in ctrl around its mid-tap frequency."""
    return [(control, middle * (1.0 + slope * (control - 0.85))) for control in CONTROLS]


def test_point_on_a_line():
    # Band 3 spans 0.6 to 1.0 GHz, so 0.9 GHz lies 0.1 GHz above its middle: 0.2 V above 0.85 V
    curves = {2: line(1.2e9, 0.5), 3: line(0.8e9, 0.625), 4: line(0.3e9, 0.5)}
    band, control = osc.operating_point(curves, 0.9e9)
    assert band == 3
    assert control == pytest.approx(1.05, abs=1e-9)


def test_point_below_the_middle_uses_the_lower_segment():
    # Lower segment 0.3 GHz over 0.4 V, upper 0.1 GHz over 0.4 V
    curves = {0: [(0.45, 0.7e9), (0.85, 1.0e9), (1.25, 1.1e9)]}
    _, control = osc.operating_point(curves, 0.85e9)
    assert control == pytest.approx(0.65, abs=1e-9)
    _, control = osc.operating_point(curves, 1.05e9)
    assert control == pytest.approx(1.05, abs=1e-9)


@pytest.mark.parametrize("order", [(5, 6), (6, 5)])
def test_nearer_middle_wins_in_either_order(order):
    # Both bands reach 0.5 GHz; band 6's middle (0.52 GHz) is nearer than band 5's (0.6 GHz)
    bands = {5: line(0.6e9, 0.6), 6: line(0.52e9, 0.6)}
    curves = {band: bands[band] for band in order}
    band, control = osc.operating_point(curves, 0.5e9)
    assert band == 6
    assert control == pytest.approx(0.85 - 0.02 / 0.52 / 0.6, abs=1e-9)


def test_target_out_of_reach_fails():
    curves = {0: line(1.0e9, 0.5), 1: line(0.8e9, 0.5)}
    with pytest.raises(ValueError, match="no band reaches"):
        osc.operating_point(curves, 2.0e9)


@pytest.mark.parametrize("points, message", [
    ([(0.45, 0.9e9), (0.85, 0.8e9), (1.25, 1.0e9)], "rise"),
    ([(0.45, 0.9e9), (0.45, 1.0e9)], "rise"),
    ([(0.45, math.nan), (0.85, 1.0e9)], "finite"),
    ([(0.85, 1.0e9)], "two"),
    ([], "two"),
])
def test_garbled_curve_fails(points, message):
    with pytest.raises(ValueError, match=message):
        osc.operating_point({0: points}, 0.95e9)


@pytest.fixture
def fake_sweep(tmp_path, monkeypatch):
    """Answer each deck's points from a queue of results, one entry a measured point."""
    monkeypatch.setattr(osc.spice, "work_dir", lambda: tmp_path)
    monkeypatch.setattr(osc.spice, "corner", lambda: {"name": "tt", "vdd": 1.8})
    answers, decks = [], []

    def run(tag, body, cells):
        decks.append((tag, body))

    def measure_point(path, vdd, period):
        answer = answers.pop(0)
        if isinstance(answer, ValueError):
            raise answer
        return answer, 50.0, 1e-3

    monkeypatch.setattr(osc.spice, "run", run)
    monkeypatch.setattr(osc, "measure_point", measure_point)
    return answers, decks


def test_short_point_runs_again_at_twice_the_length(fake_sweep):
    answers, decks = fake_sweep
    answers += [1.0e9, ValueError("2 rising edges after start-up, expected at least 3"), 0.4e9]
    results = osc.sweep([(0, 0.85), (5, 0.45)], 1.8, "osc")
    assert [result[0] for result in results] == [1.0e9, 0.4e9]
    assert [tag for tag, _ in decks] == ["osc", "osc_again"]
    first_stop = 2 * osc.STRETCH * osc.guess_period(5, 0.45) * (osc.SETTLE_CYCLES + osc.CYCLES)
    assert decks[1][1].count("tran ") == 1
    assert f"{first_stop:.4g}" in decks[1][1]


def test_point_short_twice_fails(fake_sweep):
    answers, decks = fake_sweep
    answers += [ValueError("0 rising edges"), 1.0e9, ValueError("0 rising edges")]
    with pytest.raises(osc.spice.SimulationError, match="band 0 at ctrl 0.45"):
        osc.sweep([(0, 0.45), (0, 0.85)], 1.8, "osc")
    assert len(decks) == 2


def test_clean_sweep_runs_one_deck(fake_sweep):
    answers, decks = fake_sweep
    answers += [1.2e9, 0.9e9]
    osc.sweep([(0, 0.85), (3, 0.85)], 1.8, "osc")
    assert len(decks) == 1
