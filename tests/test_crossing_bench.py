"""Crossing bench tests."""

import math
import os

import numpy as np
import pytest

from umbrack import bench, crossings, spice
from umbrack.benches import crossing, dcc, ladder

CASES = os.path.join(os.path.dirname(__file__), "cases")
NS = 1e-9
TAU = (20 * NS, 30 * NS, 25 * NS)
LEVELS = (0.84, 0.64, 1.04, 0.84)


def tap_steps(taus=TAU, stop=None):
    """Return ctrl stepping through the ladder's taps, each step an exponential of its own time constant."""
    window = ladder.WINDOW_NS * NS
    time = np.arange(0, stop or len(ladder.STEPS) * window, 0.2 * NS)
    ctrl = np.full_like(time, LEVELS[0])
    for index, tau in enumerate(taus, start=1):
        after = time >= index * window
        ctrl[after] = LEVELS[index] + (LEVELS[index - 1] - LEVELS[index]) * np.exp(-(time[after] - index * window) / tau)
    return time, ctrl


def expected_settle_ns(index, tau):
    step = abs(LEVELS[index] - LEVELS[index - 1])
    return tau * math.log(step / (ladder.TOLERANCE_MV * 1e-3)) / NS


def test_settle_of_known_exponentials():
    results = ladder.settle_times(*tap_steps())
    assert [(previous, tap) for previous, tap, _, _ in results] == [("mid", "a"), ("a", "b"), ("b", "mid")]
    for index, (_, _, final, settle) in enumerate(results, start=1):
        assert final == pytest.approx(LEVELS[index], abs=1e-4)
        assert settle == pytest.approx(expected_settle_ns(index, TAU[index - 1]), rel=0.01)
    print(f"settle times {[round(r[3], 1) for r in results]} ns")


@pytest.mark.parametrize("taus, worst", [((20 * NS, 50 * NS, 25 * NS), "a_b"), ((20 * NS, 25 * NS, 50 * NS), "b_mid"),
                                         ((50 * NS, 25 * NS, 20 * NS), "mid_a")])
def test_longest_of_three_steps_in_any_order(taus, worst):
    results = ladder.settle_times(*tap_steps(taus))
    figures = {f"settle_{previous}_{tap}_ns": settle for previous, tap, _, settle in results}
    assert crossing.ladder_settle(figures) == figures[f"settle_{worst}_ns"]
    index = {"mid_a": 1, "a_b": 2, "b_mid": 3}[worst]
    assert crossing.ladder_settle(figures) == pytest.approx(expected_settle_ns(index, 50 * NS), rel=0.01)


def test_cut_off_transient_fails():
    time, ctrl = tap_steps(stop=3.5 * ladder.WINDOW_NS * NS)
    with pytest.raises(spice.SimulationError):
        ladder.settle_times(time, ctrl)


def test_transient_with_a_gap_fails():
    time, ctrl = tap_steps()
    ctrl[len(ctrl) // 2] = float("nan")
    with pytest.raises(spice.SimulationError):
        ladder.settle_times(time, ctrl)


@pytest.mark.parametrize("name", ["ladder_settle_garbled.txt", "ladder_settle_missing.txt"])
def test_garbled_or_missing_listing_fails(name):
    with pytest.raises(spice.SimulationError):
        ladder.load_settle(os.path.join(CASES, name))


@pytest.mark.parametrize("figures", [dict(settle_a_b_ns=120.0, settle_b_mid_ns=110.0),
                                     dict(settle_mid_a_ns=90.0, settle_a_b_ns=120.0, settle_b_mid_ns=float("nan"))])
def test_missing_settle_figure_fails(figures):
    with pytest.raises(spice.SimulationError):
        crossing.ladder_settle(figures)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    for key in list(os.environ):
        if key.startswith(("SIGNOFF_", "UMBRACK_")):
            monkeypatch.delenv(key)
    monkeypatch.setenv("UMBRACK_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def fake_measure(seen, settle_b_mid=150.0):
    def measure(tag):
        seen.update(corner=spice.corner(), header=str(spice.header()), netlist=spice.netlist(["ladder"]))
        (spice.work_dir() / f"{tag}.spice").write_text(f"* {tag}\n.include {spice.header()}\n")
        return dict(settle_mid_a_ns=90.0, settle_a_b_ns=180.0, settle_b_mid_ns=settle_b_mid)
    return measure


def test_bench_runs_at_the_crossing(run_folder, monkeypatch, capsys):
    seen = {}
    monkeypatch.setattr(ladder, "measure", fake_measure(seen, settle_b_mid=210.0))
    monkeypatch.setattr(dcc, "duty_error_at", lambda frequency: 1.25 if frequency == 1e9 else float("nan"), raising=False)
    assert bench.main(["crossing"]) == 0
    output = capsys.readouterr().out
    assert "ladder_settle_ns = 210.0" in output and "duty_error_pct = 1.250" in output
    assert seen["corner"]["vdd"] == 1.71 and seen["corner"]["temp"] == -40 and seen["corner"]["process"] == "ss"
    assert seen["header"] == str(run_folder / "ss_cold" / "header.spice")
    assert str(run_folder / "cells.spice") in seen["netlist"]
    assert ".temp -40" in (run_folder / "ss_cold" / "header.spice").read_text()
    assert "SIGNOFF_HEADER" not in os.environ and os.environ["UMBRACK_DIR"] == str(run_folder)


def test_bench_fails_when_a_simulation_fails(run_folder, monkeypatch):
    def broken(tag):
        raise spice.SimulationError("ngspice failed")
    monkeypatch.setattr(ladder, "measure", broken)
    monkeypatch.setattr(dcc, "duty_error_at", lambda frequency: 1.0, raising=False)
    assert bench.main(["crossing"]) == 1


def test_bench_fails_without_a_duty_figure(run_folder, monkeypatch):
    monkeypatch.setattr(ladder, "measure", fake_measure({}))
    monkeypatch.setattr(dcc, "duty_error_at", lambda frequency: float("nan"), raising=False)
    assert bench.main(["crossing"]) == 1


def test_bench_fails_on_a_deck_off_the_header(run_folder, monkeypatch):
    def stray(tag):
        (spice.work_dir() / "stray.spice").write_text(f"* stray\n.include {run_folder / 'header_tt.spice'}\n")
        return dict(settle_mid_a_ns=90.0, settle_a_b_ns=180.0, settle_b_mid_ns=150.0)
    monkeypatch.setattr(ladder, "measure", stray)
    monkeypatch.setattr(dcc, "duty_error_at", lambda frequency: 1.0, raising=False)
    assert bench.main(["crossing"]) == 1


def test_crossing_is_slow_and_cold():
    chosen = crossings.CROSSINGS[crossing.CROSSING]
    assert (chosen.process, chosen.vdd, chosen.temp) == ("ss", 1.71, -40)
