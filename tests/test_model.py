"""Tests of the loop model's measurements."""

import math
from pathlib import Path

import numpy as np
import pytest

from umbrack import spice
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
def test_charge_fit_gives_gain_and_offset_of_the_line():
    held, slope, zero = 30e-6, 45e-6, -15 * PS
    raw = {f"charge_{name}": slope * (shift - zero) for name, shift in
           (("early", -100 * PS), ("on_time", 0.0), ("late", 100 * PS))}
    gain, offset = fit.charge_fit(raw, [0.0, held / 16], [0.0, held / 16], 250 * PS, 16)
    assert gain == pytest.approx(1.5)
    assert offset == pytest.approx(slope * 15 * PS / fit.T_REF)


def test_charge_fit_with_falling_charge_fails():
    raw = {"charge_early": 3e-15, "charge_on_time": 0.0, "charge_late": -3e-15}
    with pytest.raises(spice.SimulationError):
        fit.charge_fit(raw, [0.0, 1.85e-6], [0.0, 1.85e-6], 250 * PS, 16)


# first fb edge of the comparison run
@pytest.mark.parametrize("fb_time, first, count", [(35.95 * NS, 0.6398 * NS, 59), (20.3 * NS, 0.9576 * NS, 11)])
def test_first_fb_sets_the_ring_phase_and_the_start_count(fb_time, first, count):
    phase, start = run.first_fb(fb_time, 0.38 * NS, 1.002e9, 32)
    assert -phase / (2 * math.pi * 32 * run.F_REF) == pytest.approx(first, abs=0.001 * NS)
    assert start == count


def test_first_fb_before_the_divider_delay_fails():
    with pytest.raises(spice.SimulationError):
        run.first_fb(0.2 * NS, 0.38 * NS, 1e9, 32)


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
