"""Tests of the loop model's measurements."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from umbrack import measure, spice
from umbrack.model import analysis, fit, run

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
US = 1e-6


# shell log
def test_shell_log_reads_edges_reads_and_outputs():
    log = analysis.parse_shell_log(CASES / "model_shell.log")
    assert np.allclose(log["ref"], [16 * NS, 48 * NS, 80 * NS, 112 * NS])
    assert np.allclose(log["fb"], [48.15 * NS, 79.92 * NS, 112 * NS])
    assert log["reads"][0] == pytest.approx((520 * NS, 2, 0b00010001))
    assert log["reads"][1][1:] == (5, None)
    assert log["outputs"][1][1]["band"] == "8"
    assert log["resets"] == pytest.approx([100 * NS])


@pytest.mark.parametrize("name", ["model_shell_garbled.log", "model_shell_empty.log", "model_shell_missing.log"])
def test_shell_log_that_is_garbled_empty_or_missing_fails(name):
    with pytest.raises(analysis.LogError):
        analysis.parse_shell_log(CASES / name)


# phase error and counts
def test_phase_error_has_the_sign_of_fb_minus_ref():
    log = analysis.parse_shell_log(CASES / "model_shell.log")
    errors = analysis.phase_errors(log["ref"], log["fb"], 32 * NS)
    assert math.isnan(errors[0])
    assert errors[1:] == pytest.approx([150 * PS, -80 * PS, 0.0], abs=1e-3 * PS)


def test_phase_error_without_fb_is_nan():
    assert np.all(np.isnan(analysis.phase_errors([0.0, 32 * NS], [], 32 * NS)))


def test_fb_counts_per_reference_cycle():
    ref = [0, 32 * NS, 64 * NS, 96 * NS]
    fb = [1 * NS, 33 * NS, 40 * NS, 97 * NS]
    assert analysis.fb_counts(ref, fb) == [1, 2, 0]


# lock time
def test_lock_time_takes_the_later_of_phase_and_locked_bit():
    times = np.arange(7) * US
    errors = np.array([500, 300, 150, 90, -80, 50, 20]) * PS
    late_bit = [(1 * US, 0), (4.5 * US, 1), (6 * US, 1)]
    early_bit = [(1 * US, 0), (2 * US, 1), (6 * US, 1)]
    assert analysis.lock_time(0.5 * US, times, errors, late_bit) == pytest.approx(4.0 * US)
    assert analysis.lock_time(0.5 * US, times, errors, early_bit) == pytest.approx(2.5 * US)


def test_lock_time_is_infinite_when_the_bit_or_the_phase_leaves():
    times = np.arange(4) * US
    settled = np.array([300, 50, 40, 30]) * PS
    leaves = np.array([300, 50, 40, 130]) * PS
    assert math.isinf(analysis.lock_time(0.0, times, settled, [(1 * US, 1), (3 * US, 0)]))
    assert math.isinf(analysis.lock_time(0.0, times, leaves, [(1 * US, 1)]))
    assert math.isinf(analysis.lock_time(0.0, times, settled, []))


def test_lock_time_rejects_a_cycle_without_fb():
    times = np.arange(4) * US
    errors = np.array([300, 50, np.nan, 30]) * PS
    assert analysis.lock_time(0.0, times, errors, [(0.5 * US, 1)]) == pytest.approx(3 * US)


# loop gain
def second_order(icp, r, c1, kvco, n):
    """Unity gain and margin of the loop without C2 and without delay, in closed form."""
    a = icp * kvco / (n * c1)
    tau = r * c1
    omega = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * tau))


def test_bandwidth_and_margin_match_the_closed_form():
    icp, r, c1, kvco, n = 30e-6, 12e3, 51e-12, 800e6, 32
    expected_f, expected_pm = second_order(icp, r, c1, kvco, n)
    f, pm = analysis.bandwidth_and_margin(icp, r, c1, 1e-18, kvco, n, 1e-15)
    assert f == pytest.approx(expected_f, rel=1e-3)
    assert pm == pytest.approx(expected_pm, abs=0.05)
    assert 1.3e6 < f < 1.6e6


def test_sampling_delay_and_ripple_capacitor_cost_margin():
    icp, r, c1, kvco, n = 30e-6, 12e3, 51e-12, 800e6, 32
    f, pm = analysis.bandwidth_and_margin(icp, r, c1, 1e-18, kvco, n, 1e-15)
    f_delay, pm_delay = analysis.bandwidth_and_margin(icp, r, c1, 1e-18, kvco, n, 32e-9)
    assert pm - pm_delay == pytest.approx(math.degrees(2 * math.pi * f_delay * 16e-9), abs=0.5)
    _, pm_c2 = analysis.bandwidth_and_margin(icp, r, c1, 1.47e-12, kvco, n, 32e-9)
    assert pm_c2 < pm_delay - 5


def test_bandwidth_scales_with_pump_current():
    low, _ = analysis.bandwidth_and_margin(15e-6, 12e3, 51e-12, 1.47e-12, 800e6, 32, 32e-9)
    high, _ = analysis.bandwidth_and_margin(30e-6, 12e3, 51e-12, 1.47e-12, 800e6, 32, 32e-9)
    assert 1.7 < high / low < 2.1


@pytest.mark.parametrize("icp", [0.0, -1e-6, float("nan")])
def test_bandwidth_rejects_a_bad_pump_current(icp):
    with pytest.raises(ValueError):
        analysis.bandwidth_and_margin(icp, 12e3, 51e-12, 1.47e-12, 800e6, 32, 32e-9)


def test_control_pole_costs_its_own_phase_at_the_crossing():
    loop = (30e-6, 12e3, 51e-12, 1.47e-12, 800e6, 32, 32e-9)
    f, pm = analysis.bandwidth_and_margin(*loop)
    f_pole, pm_pole = analysis.bandwidth_and_margin(*loop, pole=47e6)
    assert f_pole == pytest.approx(f, rel=0.01)
    assert pm - pm_pole == pytest.approx(math.degrees(math.atan(f_pole / 47e6)), abs=0.1)
    _, pm_low = analysis.bandwidth_and_margin(*loop, pole=23.5e6)
    assert pm - pm_low == pytest.approx(2 * (pm - pm_pole), rel=0.05)


@pytest.mark.parametrize("pole", [0.0, -47e6, float("nan"), float("inf")])
def test_bandwidth_rejects_a_bad_control_pole(pole):
    with pytest.raises(ValueError):
        analysis.bandwidth_and_margin(30e-6, 12e3, 51e-12, 1.47e-12, 800e6, 32, 32e-9, pole=pole)


# model agreement
def test_agreement_is_the_largest_difference_as_a_share_of_the_step():
    model = np.array([0, 100, 90, -5]) * PS
    transistor = np.array([0, 95, 110, 0]) * PS
    assert analysis.agreement_pct(model, transistor, 100 * PS) == pytest.approx(20.0)
    assert analysis.agreement_pct(transistor, model, 100 * PS) == pytest.approx(20.0)


@pytest.mark.parametrize("model, transistor", [
    ([0, 1e-10], [0]),
    ([0, float("nan")], [0, 1e-10]),
    ([], []),
])
def test_agreement_rejects_unequal_or_missing_cycles(model, transistor):
    with pytest.raises(ValueError):
        analysis.agreement_pct(model, transistor, 100 * PS)


# block fit
def test_ladder_step_gives_conductance_and_limit():
    tau, capacitance, start = 50 * NS, 52e-12, 50 * NS
    t = np.linspace(0, 1 * US, 5001)
    v = 0.85 - 0.25 * (1 - np.exp(-np.clip(t - start, 0, None) / tau))
    g, i_max, settle = fit.fit_ladder_step(t, v, start, capacitance)
    assert g == pytest.approx(capacitance / tau, rel=0.03)
    assert i_max == pytest.approx(capacitance * 0.25 / tau, rel=0.03)
    assert settle == pytest.approx(tau * math.log(100), rel=0.03)


def test_ladder_step_up_and_down_give_the_same_buffer():
    tau, capacitance, start = 40 * NS, 52.7e-12, 50 * NS
    t = np.linspace(0, 1 * US, 5001)
    rise = 1 - np.exp(-np.clip(t - start, 0, None) / tau)
    up = fit.fit_ladder_step(t, 0.6 + 0.5 * rise, start, capacitance)
    down = fit.fit_ladder_step(t, 1.1 - 0.5 * rise, start, capacitance)
    assert up == pytest.approx(down, rel=1e-6)
    assert up[0] == pytest.approx(capacitance / tau, rel=0.03)


def test_ladder_step_that_does_not_move_fails():
    t = np.linspace(0, 1 * US, 101)
    with pytest.raises(spice.SimulationError):
        fit.fit_ladder_step(t, np.full_like(t, 0.85), 50 * NS, 52e-12)


# stimuli and event listings
def test_event_listing_gives_rising_edges_of_each_node():
    ref, fb = run.read_edges(CASES / "model_eprint.txt")
    assert ref == pytest.approx([16 * NS, 48 * NS])
    assert fb == pytest.approx([16.15 * NS, 47.92 * NS])


def test_host_accesses_take_one_cycle_each_and_times_increase():
    case = run.Case(name="host", n=24, stop=2 * US, reads=[(0.2 * US, 2), (0.2 * US, 3)])
    edges = run.reference_edges(case)
    text, accesses = run.host_source(case, edges)
    times = [float(line.split()[0]) for line in text.splitlines()]
    assert all(b > a for a, b in zip(times, times[1:]))
    sampled = [edge for edge, *_ in accesses]
    assert len(set(sampled)) == len(sampled) == 4
    assert [kind for *_, kind in accesses] == ["w", "w", "r", "r"]
    assert all(b - a == pytest.approx(run.T_REF) for a, b in zip(sampled[1:], sampled[2:]))


def test_reference_jump_moves_later_edges_only():
    case = run.Case(name="jump", stop=1 * US, ref_jumps=[(0.5 * US, 2 * NS)])
    edges = run.reference_edges(case)
    periods = np.diff(edges)
    assert np.count_nonzero(np.abs(periods - run.T_REF) > 1e-15) == 1
    assert periods.max() == pytest.approx(run.T_REF + 2 * NS)


# charge near lock
def charges(line, code=16, skew=0.0):
    raw = {fit.charge_key(code, shift): line(shift + skew) for shift in fit.CHARGE_SHIFTS}
    raw.update({fit.offset_key(code, shift): shift + skew for shift in fit.CHARGE_SHIFTS})
    return raw


def test_charge_fit_gives_slope_offset_and_lock_point_of_a_line():
    held, slope, zero = 30e-6, 45e-6, -15 * PS
    gain, offset, lock = fit.charge_fit(charges(lambda t: slope * (t - zero)), [0.0, held / 16], [0.0, held / 16],
                                        250 * PS, 16)
    assert gain == pytest.approx(1.5)
    assert lock == pytest.approx(zero)
    assert offset == pytest.approx(slope * 15 * PS / fit.T_REF)


def test_charge_fit_takes_the_slope_at_the_lock_point_not_far_from_it():
    held, zero = 30e-6, 12 * PS

    # Steep within 30 ps of the lock point, half as steep beyond
    def bent(t):
        u = t - zero
        return 60e-6 * u if abs(u) <= 30 * PS else 60e-6 * math.copysign(30 * PS, u) + 30e-6 * (u - math.copysign(30 * PS, u))
    gain, _, lock = fit.charge_fit(charges(bent), [0.0, held / 16], [0.0, held / 16], 250 * PS, 16)
    assert lock == pytest.approx(zero)
    assert gain == pytest.approx(2.0, rel=0.02)


def test_charge_fit_offset_carries_the_mismatch_times_the_gain():
    up, dn, slope = 31e-6, 29e-6, 45e-6
    _, offset, _ = fit.charge_fit(charges(lambda t: slope * t), [0.0, up / 16], [0.0, dn / 16], 250 * PS, 16)
    assert offset == pytest.approx(-1.5 * 2e-6 * 250 * PS / fit.T_REF)


@pytest.mark.parametrize("line", [
    lambda t: -45e-6 * t,
    lambda t: 45e-6 * (t + 200 * PS),
    lambda t: 45e-6 * (t - 55 * PS),
    lambda t: float("nan"),
])
def test_charge_fit_with_falling_charge_or_no_lock_point_fails(line):
    with pytest.raises(spice.SimulationError):
        fit.charge_fit(charges(line), [0.0, 1.85e-6], [0.0, 1.85e-6], 250 * PS, 16)


def test_charge_fit_offset_takes_out_the_model_detector_skew():
    slope, zero, skew = 45e-6, -20 * PS, -42 * PS
    _, offset, _ = fit.charge_fit(charges(lambda t: slope * (t - zero)), [0.0, 30e-6 / 16], [0.0, 30e-6 / 16],
                                  250 * PS, 16, skew)
    assert offset * fit.T_REF == pytest.approx(-slope * (zero + skew))
    assert offset > 0


def test_charge_fit_takes_the_offsets_measured_at_the_detector():
    held, slope, zero = 30e-6, 45e-6, -15 * PS
    line = lambda t: slope * (t - zero)
    _, _, lock = fit.charge_fit(charges(line, skew=-8 * PS), [0.0, held / 16], [0.0, held / 16], 250 * PS, 16)
    assert lock == pytest.approx(zero)


def test_charge_fit_with_offsets_out_of_order_fails():
    raw = charges(lambda t: 45e-6 * t)
    raw[fit.offset_key(16, fit.CHARGE_SHIFTS[2])], raw[fit.offset_key(16, fit.CHARGE_SHIFTS[3])] = \
        raw[fit.offset_key(16, fit.CHARGE_SHIFTS[3])], raw[fit.offset_key(16, fit.CHARGE_SHIFTS[2])]
    with pytest.raises(spice.SimulationError):
        fit.charge_fit(raw, [0.0, 1.85e-6], [0.0, 1.85e-6], 250 * PS, 16)


def test_charge_fit_without_the_code_fails():
    with pytest.raises(spice.SimulationError, match="code 13"):
        fit.charge_fit(charges(lambda t: 45e-6 * t, 16), [0.0, 1.85e-6], [0.0, 1.85e-6], 250 * PS, 13)


# ring control pole
FREQUENCIES = np.logspace(5, 9, 81)


def poles(*values):
    return np.prod([1 / (1 + 1j * FREQUENCIES / p) for p in values], axis=0)


def test_control_pole_of_a_single_pole():
    pole, corner = fit.fit_control_pole(FREQUENCIES, 0.3 * poles(47e6), -0.5 * poles(47e6))
    assert pole == pytest.approx(47e6, rel=1e-3)
    assert corner == pytest.approx(47e6, rel=0.02)


def test_control_pole_adds_the_lags_of_two_poles():
    expected = 5e6 / math.tan(math.atan(5e6 / 90e6) + math.atan(5e6 / 50e6))
    pole, corner = fit.fit_control_pole(FREQUENCIES, poles(90e6, 50e6), poles(90e6, 50e6))
    assert pole == pytest.approx(expected, rel=1e-3)
    assert 35e6 < corner < 45e6


def test_control_pole_averages_the_two_gates_in_either_order():
    first = fit.fit_control_pole(FREQUENCIES, poles(30e6), -poles(120e6))
    second = fit.fit_control_pole(FREQUENCIES, poles(120e6), -poles(30e6))
    assert first == pytest.approx(second)
    assert 30e6 < first[0] < 120e6


@pytest.mark.parametrize("vbn, vbp", [
    (np.full(81, np.nan), poles(47e6)),
    (np.zeros(81), poles(47e6)),
    (1 + 1j * FREQUENCIES / 47e6, poles(47e6)),
    (poles(47e6)[:40], poles(47e6)),
])
def test_control_pole_of_a_garbled_transfer_fails(vbn, vbp):
    with pytest.raises(ValueError):
        fit.fit_control_pole(FREQUENCIES, vbn, vbp)


def test_control_pole_needs_frequencies_around_the_fit():
    low = np.logspace(5, 6, 11)
    with pytest.raises(ValueError):
        fit.fit_control_pole(low, np.ones(11), np.ones(11))


# first fb edge of the comparison run
@pytest.mark.parametrize("trigger, shift, count", [
    (10.25 * NS, 0.0, 21),
    (10.5 * NS, 0.75 * NS, 20),
    (10.0 * NS, 0.25 * NS, 21),
    (40.25 * NS, 0.0, 55),
])
def test_first_fb_delays_the_run_and_sets_the_start_count(trigger, shift, count):
    delay, start = run.first_fb(trigger + 0.38 * NS, 0.38 * NS, 1e9, 32)
    assert delay == pytest.approx(shift, abs=1e-15)
    assert start == count


@pytest.mark.parametrize("fb_time", [20.3 * NS, 35.95 * NS, 36.811 * NS, 41.2 * NS])
def test_first_fb_puts_a_ring_rise_on_the_trigger(fb_time):
    frequency, delay = 1.0023e9, 0.38 * NS
    shift, count = run.first_fb(fb_time, delay, frequency, 32)
    assert 0 <= shift < 1 / frequency
    rises = (32 - count) % 64
    assert 1 / (4 * frequency) + (rises - 1) / frequency - shift == pytest.approx(fb_time - delay, abs=1e-15)


def test_first_fb_starts_the_ring_low_a_quarter_cycle_before_a_rise():
    assert math.cos(run.START_PHASE) == pytest.approx(0.0, abs=1e-12)
    assert math.sin(run.START_PHASE) == pytest.approx(-1.0)


@pytest.mark.parametrize("fb_time, frequency", [(0.2 * NS, 1e9), (70 * NS, 1e9), (20 * NS, 0.0),
                                                (20 * NS, float("nan"))])
def test_first_fb_out_of_reach_fails(fb_time, frequency):
    with pytest.raises(spice.SimulationError):
        run.first_fb(fb_time, 0.38 * NS, frequency, 32)


# early end at tap A
def test_early_stop_reads_the_band_and_the_end_of_a_stopped_run(cases):
    band, ended = run.early_stop((cases / "model_tap_a_stopped.log").read_text())
    assert band == 5
    assert ended == pytest.approx(8.49703 * US)


def test_early_stop_of_a_resumed_run_gives_no_end(cases):
    assert run.early_stop((cases / "model_tap_a_resumed.log").read_text()) == (1, None)


def test_early_stop_without_the_band_fails(cases):
    with pytest.raises(spice.SimulationError):
        run.early_stop((cases / "model_tap_a_garbled.log").read_text())


def test_tap_a_check_resumes_only_for_the_allowed_bands():
    class Levels:
        vdd = 1.8
    lines = run.tap_a_check(Levels, run.Case(name="check", stop=26 * US, bands=frozenset({3, 2}))).splitlines()
    assert "stop when v(t0_a) > 0.9" in lines
    assert "  if band eq 2 or band eq 3" in lines
    assert "  let band = 1*(v(b0_a)[last] gt 0.9) + 2*(v(b1_a)[last] gt 0.9) + 4*(v(b2_a)[last] gt 0.9) + " \
           "8*(v(b3_a)[last] gt 0.9)" in lines
    assert lines.index("    resume") < lines.index("  else")


# ring fit without the ctrl shapes
def test_ring_fit_without_shapes_gives_band_table_and_bias_copy():
    mid = 0.8
    points = [(band, mid, None) for band in range(16)] + [(3, mid, gate) for gate in fit.GATES]
    frequencies = [1e9 / (1 + 0.1 * band) for band in range(16)] + [0.5e9 * (1 + gate) / 2.2 for gate in fit.GATES]
    band_mid, shape, shape_points, gates, ratios = fit.fit_ring(points, frequencies, (mid, 0.6, 1.0), 1.8, 1.2)
    assert band_mid[0] == pytest.approx(1e9) and band_mid[15] == pytest.approx(0.4e9)
    assert shape == [] and shape_points == {}
    assert gates == list(fit.GATES)
    assert ratios[0] == pytest.approx(1 / 2.2) and ratios[-1] == pytest.approx(2.4 / 2.2)


def test_fit_without_shapes_needs_a_base():
    with pytest.raises(ValueError):
        fit.fit_blocks(shapes=False)


# model detector and pump against the fit
def fitted(**changes):
    values = json.loads((CASES / "model_fit_tt.json").read_text())
    values.update(changes)
    return fit.Fit(**values)


def model_zero(blocks, tmp_path, monkeypatch):
    monkeypatch.setenv("UMBRACK_DIR", str(tmp_path))
    shifts = blocks.lock_point_s + np.asarray(run.CHARGE_SPAN)
    return measure.zero_charge_offset(shifts, run.model_charge(blocks, 11, shifts))


def test_model_pump_settles_at_the_fitted_lock_point_with_the_loop_step_limit(tmp_path, monkeypatch):
    blocks = fitted()
    zero, slope = model_zero(blocks, tmp_path, monkeypatch)
    assert zero == pytest.approx(blocks.lock_point_s, abs=1 * PS)
    assert slope == pytest.approx(blocks.charge_slope(11), rel=0.03)


def test_model_pump_lock_point_moves_against_its_offset_charge(tmp_path, monkeypatch):
    base = fitted()
    shift = 10 * PS
    moved = fitted(pump_offset_a=base.pump_offset_a + base.charge_slope(11) * shift / run.T_REF,
                   lock_point_s=base.lock_point_s - shift)
    zero, _ = model_zero(moved, tmp_path, monkeypatch)
    assert zero == pytest.approx(base.lock_point_s - shift, abs=1 * PS)


@pytest.mark.parametrize("shifts", [[0.0], [0.0, float("nan")], []])
def test_model_charge_with_too_few_or_garbled_shifts_fails(shifts, tmp_path, monkeypatch):
    monkeypatch.setenv("UMBRACK_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        run.model_charge(fitted(), 11, shifts)


def test_ring_standing_still_is_stopped_and_a_short_run_is_not():
    t = np.linspace(0, 20e-9, 401)
    assert fit.stopped(t, np.full(t.size, 1e-4), 0.9)
    # One edge is a run too short for a frequency, not a stopped ring
    assert not fit.stopped(t, np.where(t > 15e-9, 1.8, 0.0), 0.9)
    # A ring still settling toward the level has not stopped
    assert not fit.stopped(t, 0.8 * t / t[-1], 0.9)
