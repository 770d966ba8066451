"""Bandgap reference bench tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from umbrack.benches import reference

CASES = Path(__file__).resolve().parent / "cases"
EN_RISE = 100e-9
TAU = 100e-9


def test_exponential_settles_in_5_3_time_constants():
    # 1.2 V reached with a 100 ns time constant from en: within 0.5 % after 100 ns x ln(200)
    t, runs = reference.read_runs(CASES / "reference_settle.txt", 1)
    vbg, _ = runs[0]
    settle = reference.settling_time(t, vbg, EN_RISE)
    assert settle == pytest.approx(TAU * math.log(200), rel=2e-3)


def test_overshoot_counts_until_it_decays():
    # 5 % over at 200 ns, decaying with 100 ns: inside 0.5 % after a further 100 ns x ln(10)
    t, runs = reference.read_runs(CASES / "reference_overshoot.txt", 1)
    settle = reference.settling_time(t, runs[0][0], EN_RISE)
    assert settle == pytest.approx(EN_RISE + TAU * math.log(10), rel=2e-3)


def test_undershoot_settles_like_the_overshoot():
    # The same decay mirrored below 1.2 V gives the same time
    t, runs = reference.read_runs(CASES / "reference_overshoot.txt", 1)
    vbg = np.where(t >= 2 * EN_RISE, 2.4 - runs[0][0], runs[0][0])
    assert reference.settling_time(t, vbg, EN_RISE) == pytest.approx(EN_RISE + TAU * math.log(10), rel=2e-3)


def test_final_value_and_currents():
    t, runs = reference.read_runs(CASES / "reference_settle.txt", 1)
    vbg, current = runs[0]
    assert reference.final_value(t, vbg) == pytest.approx(1.2, rel=1e-6)
    assert reference.supply_current(t, current) == pytest.approx(40e-6)
    assert reference.supply_current(t, current, start=EN_RISE) == pytest.approx(1e-9)


def test_stuck_start_fails():
    t, runs = reference.read_runs(CASES / "reference_stuck.txt", 1)
    with pytest.raises(ValueError, match="did not start"):
        reference.settling_time(t, runs[0][0], EN_RISE)


def test_unsettled_end_fails():
    # Cut the record 300 ns after en, while vbg still climbs
    t, runs = reference.read_runs(CASES / "reference_settle.txt", 1)
    keep = t <= 4 * EN_RISE
    with pytest.raises(ValueError, match="still moves"):
        reference.final_value(t[keep], runs[0][0][keep])


def test_output_without_enable_step_fails():
    t = np.linspace(0, 3e-6, 601)
    with pytest.raises(ValueError, match="no effect"):
        reference.settling_time(t, np.full_like(t, 1.2), EN_RISE)


@pytest.mark.parametrize("values", [(1.19, 1.23), (1.23, 1.19)])
def test_spread_takes_the_high_worst_in_either_order(values):
    assert reference.spread_percent(values) == pytest.approx(2.5)


@pytest.mark.parametrize("values", [(1.17, 1.21), (1.21, 1.17)])
def test_spread_takes_the_low_worst_in_either_order(values):
    assert reference.spread_percent(values) == pytest.approx(2.5)


@pytest.mark.parametrize("values", [(), (1.2, float("nan"))])
def test_spread_without_finite_values_fails(values):
    with pytest.raises(ValueError):
        reference.spread_percent(values)


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="garbled"):
        reference.read_runs(CASES / "reference_garbled.txt", 1)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        reference.read_runs(CASES / "reference_none.txt", 1)


def test_wrong_vector_count_fails():
    with pytest.raises(ValueError, match="vectors"):
        reference.read_runs(CASES / "reference_settle.txt", 3)


@pytest.mark.parametrize("name", ["empty.txt", "nan.txt"])
def test_broken_file_fails(name):
    with pytest.raises(ValueError):
        reference.read_runs(CASES / name, 1)


def test_deck_runs_each_temperature_on_every_supply():
    text = reference.deck([1.71, 1.8, 1.89], [-40, 27, 125], ["a.txt", "b.txt", "c.txt"])
    assert "xref0 vdd0 0 en0 vbg0 reference" in text
    assert "ven2 en2 0 pwl(0 0 1e-07 0 1.001e-07 1.89)" in text
    for temperature, name in ((-40, "a.txt"), (27, "b.txt"), (125, "c.txt")):
        assert f"option temp={temperature}\n" in text
        assert f"wrdata {name} v(vbg0) i(vdd0) v(vbg1) i(vdd1) v(vbg2) i(vdd2)" in text


def test_worst_mismatch_sample_in_either_direction():
    error, worst = reference.worst_error([1.201, 1.187, 1.205], 1.2)
    assert error == pytest.approx(0.013)
    assert worst == 1
    assert reference.worst_error([1.187, 1.214], 1.2) == (pytest.approx(0.014), 1)


def test_mismatch_samples_without_draws_fail():
    with pytest.raises(ValueError, match="not applied"):
        reference.worst_error([1.2, 1.2, 1.2], 1.2)
    with pytest.raises(ValueError, match="finite"):
        reference.worst_error([1.2, math.nan], 1.2)
