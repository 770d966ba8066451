"""Pump bench measurements."""

import math

import pytest

from umbrack import spice
from umbrack.benches import pump

FULL_SCALE = 30e-6 * pump.T_REF


def synthetic_raw(dead_zone_codes=(), offset=0.0, current=None):
    """Return echoed values of a pump that follows I_cp/2pi, with a dead zone of 10 degrees at some codes."""
    raw = {}
    for code in pump.CODES:
        unit_current = current if current is not None else code * pump.UNIT
        for ctrl in pump.CONTROLS:
            tag = f"{code}_{int(round(ctrl * 100))}"
            raw[f"i_up_{tag}"] = unit_current
            raw[f"i_dn_{tag}"] = -unit_current
        for phase in pump.PHASES:
            seen = phase
            if code in dead_zone_codes:
                seen = math.copysign(max(abs(phase) - 10, 0), phase)
            raw[f"q_{code}_{pump.label(phase)}"] = unit_current * pump.T_REF * seen / 360.0 + offset
    near_current = current if current is not None else pump.NEAR_CODE * pump.UNIT
    raw.update(q_near_lead=near_current * pump.NEAR + offset, q_near_lag=-near_current * pump.NEAR + offset)
    raw.update(reset_s=250e-12, supply_a=-100e-6, q_lock=offset)
    return raw


def test_step_gain_reads_one_on_an_ideal_pump():
    ideal = FULL_SCALE * 5 / 360
    assert pump.step_gain(ideal, -ideal, ideal, -ideal) == pytest.approx(1.0)


def test_step_gain_ignores_an_offset():
    ideal = FULL_SCALE * 5 / 360
    assert pump.step_gain(ideal + 2e-15, -ideal + 2e-15, ideal, -ideal) == pytest.approx(1.0)


def test_step_gain_reads_half_and_a_swapped_sign():
    ideal = FULL_SCALE * 5 / 360
    assert pump.step_gain(ideal / 2, -ideal / 2, ideal, -ideal) == pytest.approx(0.5)
    assert pump.step_gain(-ideal, ideal, ideal, -ideal) == pytest.approx(-1.0)


def test_step_gain_refuses_garbled_input():
    with pytest.raises(ValueError):
        pump.step_gain(float("nan"), 0.0, 1.0, -1.0)
    with pytest.raises(ValueError):
        pump.step_gain(1.0, -1.0, -1.0, 1.0)


def test_near_lock_gain_reads_one_on_an_ideal_pump():
    current = 29.6e-6
    charge = current * pump.NEAR
    assert pump.near_lock_gain(charge, -charge, current, current, pump.NEAR) == pytest.approx(1.0)


def test_near_lock_gain_reads_an_excess_and_ignores_an_offset():
    current = 29.6e-6
    charge = 1.58 * current * pump.NEAR
    assert pump.near_lock_gain(charge + 0.5e-15, -charge + 0.5e-15, current, current,
                               pump.NEAR) == pytest.approx(1.58)


def test_near_lock_gain_divides_by_the_mean_held_current():
    charge = 30e-6 * pump.NEAR
    assert pump.near_lock_gain(charge, -charge, 20e-6, 40e-6, pump.NEAR) == pytest.approx(1.0)
    assert pump.near_lock_gain(charge, -charge, 30e-6, 30e-6, 2 * pump.NEAR) == pytest.approx(0.5)


def test_near_lock_gain_keeps_a_swapped_sign():
    current = 29.6e-6
    charge = current * pump.NEAR
    assert pump.near_lock_gain(-charge, charge, current, current, pump.NEAR) == pytest.approx(-1.0)


@pytest.mark.parametrize("values", [
    (float("nan"), 0.0, 1e-6, 1e-6, 20e-12),
    (1e-16, -1e-16, -1e-6, 1e-6, 20e-12),
    (1e-16, -1e-16, 1e-6, 0.0, 20e-12),
    (1e-16, -1e-16, 1e-6, 1e-6, 0.0),
])
def test_near_lock_gain_refuses_garbled_input(values):
    with pytest.raises(ValueError):
        pump.near_lock_gain(*values)


def test_gain_error_scales_small_phases_by_a_quarter_cycle():
    assert pump.gain_error(FULL_SCALE / 8, 0.0, FULL_SCALE) == pytest.approx(50.0)
    assert pump.gain_error(FULL_SCALE, FULL_SCALE / 2, FULL_SCALE) == pytest.approx(100.0)


def test_window_counts_the_second_cycle_only_near_a_whole_cycle():
    first = pump.window(270)
    second = pump.window(-350)
    assert first[1] - first[0] == pytest.approx(pump.T_REF)
    assert second[0] == pytest.approx(first[0] + pump.T_REF)
    assert pump.window(0) == first


def test_is_sample_follows_the_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert not pump.is_sample()
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert pump.is_sample()
    monkeypatch.delenv("SIGNOFF_SEED")
    assert not pump.is_sample()


def test_evaluate_reads_an_ideal_pump():
    figures = pump.evaluate(synthetic_raw(), 1.8)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["small_phase_gain"] == pytest.approx(1.0)
    assert figures["near_lock_gain"] == pytest.approx(1.0)
    assert figures["mismatch_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["i_cp_ua"] == pytest.approx(16 * pump.UNIT * 1e6)


@pytest.mark.parametrize("codes", [(pump.CODES[0],), (pump.CODES[-1],)])
def test_evaluate_finds_a_dead_zone_at_either_end(codes):
    figures = pump.evaluate(synthetic_raw(dead_zone_codes=codes), 1.8)
    assert figures["small_phase_gain"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("worse", [0, -1])
def test_evaluate_keeps_the_worst_match_in_either_order(worse):
    raw = synthetic_raw()
    code = pump.CODES[worse]
    raw[f"i_dn_{code}_45"] = -code * pump.UNIT * 1.03
    other = pump.CODES[-1 - worse]
    raw[f"i_dn_{other}_125"] = -other * pump.UNIT * 1.01
    assert pump.evaluate(raw, 1.8)["mismatch_pct"] == pytest.approx(3.0)


def test_evaluate_of_a_sample_prints_only_held_currents():
    raw = synthetic_raw()
    held = {key: value for key, value in raw.items() if key.startswith("i_")}
    figures = pump.evaluate(held, 1.8, sample=True)
    assert set(figures) == {"mismatch_pct", "i_cp_ua"}


def test_evaluate_reads_the_slope_near_lock_against_the_held_current():
    raw = synthetic_raw()
    raw["q_near_lead"] *= 1.5
    raw["q_near_lag"] *= 1.5
    assert pump.evaluate(raw, 1.8)["near_lock_gain"] == pytest.approx(1.5)


@pytest.mark.parametrize("key", ["q_near_lead", "q_near_lag"])
def test_evaluate_fails_without_a_near_lock_charge(key):
    raw = synthetic_raw()
    del raw[key]
    with pytest.raises(spice.SimulationError):
        pump.evaluate(raw, 1.8)


def test_evaluate_fails_on_a_lost_measurement():
    raw = synthetic_raw()
    del raw[f"q_{pump.CODES[1]}_{pump.label(pump.SMALL)}"]
    with pytest.raises(spice.SimulationError):
        pump.evaluate(raw, 1.8)


def test_evaluate_fails_on_a_value_that_is_not_a_number():
    raw = synthetic_raw()
    raw[f"i_up_{pump.CODES[0]}_85"] = float("nan")
    with pytest.raises(spice.SimulationError):
        pump.evaluate(raw, 1.8, sample=True)
