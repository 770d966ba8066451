"""Measurement tests."""

import math

import numpy as np
import pytest

from umbrack import measure

F_REF = 31.25e6
T_REF = 1 / F_REF


def uneven_times(stop, step, seed, corners=()):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.4, 1.6, size=int(2 * stop / step) + 8)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return np.union1d(times[times < stop], [c for c in corners if 0 <= c < stop])


def triangle(times, period):
    return 1 - np.abs(2 * np.mod(times, period) / period - 1)


def fm_clock(times, carrier, beta, sharpness=3.0):
    phase = 2 * np.pi * carrier * times + beta * np.sin(2 * np.pi * F_REF * times + 0.7)
    return 0.9 + 0.9 * np.tanh(sharpness * np.sin(phase))


# crossings

def test_crossings_rise_and_fall_of_triangle():
    period = 1e-9
    times = uneven_times(5 * period, period / 37, 1, np.arange(11) * period / 2)
    values = triangle(times, period)
    rises = measure.crossings(times, values, 0.25, "rise")
    falls = measure.crossings(times, values, 0.25, "fall")
    assert rises == pytest.approx(period / 8 + period * np.arange(5), abs=1e-18)
    assert falls == pytest.approx(7 * period / 8 + period * np.arange(5), abs=1e-18)


def test_crossings_default_edge_is_rise():
    times = np.linspace(0, 2e-9, 201)
    values = triangle(times, 1e-9)
    assert measure.crossings(times, values, 0.5) == pytest.approx([0.25e-9, 1.25e-9], abs=1e-18)


def test_crossings_sample_on_level_counts_once():
    times = np.arange(7) * 1e-12
    values = [0.0, 0.5, 1.0, 0.5, 0.0, 0.5, 1.0]
    assert measure.crossings(times, values, 0.5, "rise") == pytest.approx([1e-12, 5e-12])
    assert measure.crossings(times, values, 0.5, "fall") == pytest.approx([3.5e-12])


@pytest.mark.parametrize("times, values, edge, message", [
    ([0, 1, 2], [0, 1], "rise", "3 points but value has 2"),
    ([0], [0], "rise", "at least 2 points"),
    ([], [], "rise", "at least 2 points"),
    ([0, 1, 2], [0, math.nan, 1], "rise", "value holds NaN"),
    ([0, math.nan, 2], [0, 1, 0], "rise", "time holds NaN"),
    ([0, 1, 1, 2], [0, 1, 0, 1], "rise", "does not increase"),
    ([0, 2, 1], [0, 1, 0], "fall", "does not increase"),
    ([0, 1, 2], [0, 1, 0], "rising", "edge must be one of"),
])
def test_crossings_rejects_bad_input(times, values, edge, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(times, values, 0.5, edge)


def test_crossings_rejects_nan_level():
    with pytest.raises(ValueError, match="level"):
        measure.crossings([0, 1], [0, 1], math.nan)


# duty cycle and frequency

def test_duty_cycle_of_30_percent_clock(cases):
    times, values = measure.load_waveform(cases / "clock_duty30.txt")
    assert measure.duty_cycle(times, values, 0.9) == pytest.approx(30.0, abs=0.01)


def test_duty_cycle_of_inverted_clock_is_70_percent(cases):
    times, values = measure.load_waveform(cases / "clock_duty30.txt")
    assert measure.duty_cycle(times, 1.8 - values, 0.9) == pytest.approx(70.0, abs=0.01)


def test_duty_cycle_starting_high(cases):
    times, values = measure.load_waveform(cases / "clock_duty30.txt")
    start = np.searchsorted(times, 0.5e-9)
    assert values[start] > 0.9
    assert measure.duty_cycle(times[start:], values[start:], 0.9) == pytest.approx(30.0, abs=0.01)


def test_duty_cycle_needs_two_whole_periods(cases):
    times, values = measure.load_waveform(cases / "clock_duty30.txt")
    keep = times < 4.0e-9
    with pytest.raises(ValueError, match="2 whole periods"):
        measure.duty_cycle(times[keep], values[keep], 0.9)


def test_frequency_of_500_mhz_clock(cases):
    times, values = measure.load_waveform(cases / "clock_duty30.txt")
    assert measure.frequency(times, values, 0.9) == pytest.approx(500e6, rel=1e-6)


def test_frequency_skips_the_start():
    times = uneven_times(60e-9, 20e-12, 2, np.arange(0, 60e-9, 0.5e-9))
    slow = triangle(times, 4e-9)
    fast = triangle(times, 2e-9)
    values = np.where(times < 20e-9, slow, fast)
    assert measure.frequency(times, values, 0.5, skip=21e-9) == pytest.approx(500e6, rel=1e-9)
    assert measure.frequency(times, values, 0.5, skip=0.0) < 450e6


def test_frequency_needs_two_edges():
    times = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError, match="2 rising edges"):
        measure.frequency(times, triangle(times, 4e-9), 0.5, skip=8e-9)


# static phase error

def test_static_phase_error_of_lagging_fb(cases):
    times, ref, fb = measure.load_waveform(cases / "ref_fb_lag80.txt")
    ref_edges = measure.crossings(times, ref, 0.9)
    fb_edges = measure.crossings(times, fb, 0.9)
    assert measure.static_phase_error(ref_edges, fb_edges) == pytest.approx(80e-12, abs=0.1e-12)
    assert measure.static_phase_error(fb_edges, ref_edges) == pytest.approx(-80e-12, abs=0.1e-12)


def test_static_phase_error_pairs_nearest_edge():
    ref = np.arange(20) * T_REF
    assert measure.static_phase_error(ref, ref + 0.4 * T_REF) == pytest.approx(0.4 * T_REF, rel=1e-9)
    assert measure.static_phase_error(ref, ref + 0.6 * T_REF) == pytest.approx(-0.4 * T_REF, rel=1e-9)


def test_static_phase_error_skips_missing_fb_edges():
    ref = np.arange(20) * T_REF
    fb = np.delete(ref + 80e-12, [3, 11])
    assert measure.static_phase_error(ref, fb) == pytest.approx(80e-12, abs=1e-16)


def test_static_phase_error_rejects_two_fb_edges_in_a_window():
    ref = np.arange(20) * T_REF
    fb = np.sort(np.concatenate([ref + 0.1 * T_REF, ref + 0.6 * T_REF]))
    with pytest.raises(ValueError, match="within half a period"):
        measure.static_phase_error(ref, fb)


def test_static_phase_error_rejects_edge_half_a_period_away():
    period = 2.0 ** -25
    ref = np.arange(20) * period
    with pytest.raises(ValueError, match="half a period"):
        measure.static_phase_error(ref, ref + period / 2)


@pytest.mark.parametrize("ref, fb, message", [
    (np.arange(20) * T_REF, [5 * T_REF + 1e-11], "2 paired edges"),
    (np.arange(20) * T_REF, [], "2 paired edges"),
    ([0.0], [1e-11], "2 reference edges"),
    ([0.0, T_REF, math.nan], [1e-11, T_REF + 1e-11], "NaN"),
    ([0.0, 2 * T_REF, T_REF], [1e-11, T_REF + 1e-11], "increasing"),
])
def test_static_phase_error_rejects_bad_input(ref, fb, message):
    with pytest.raises(ValueError, match=message):
        measure.static_phase_error(ref, fb)


# zero-charge offset

def pump_charges(offsets, zero, gain):
    return gain * (np.asarray(offsets) - zero)


def test_zero_charge_offset_of_leading_fb():
    offsets = np.array([0, 300, 300, 300, -300, -300, -300, 0, 0]) * 1e-12 - 20e-12
    zero, slope = measure.zero_charge_offset(offsets, pump_charges(offsets, -35e-12, 3.7e-5 * 8))
    assert zero == pytest.approx(-35e-12, abs=1e-16)
    assert slope == pytest.approx(3.7e-5 * 8)


def test_zero_charge_offset_of_lagging_fb_is_not_halved_or_doubled():
    offsets = np.linspace(-250e-12, 310e-12, 9)
    zero, _ = measure.zero_charge_offset(offsets, pump_charges(offsets, 60e-12, 1e-4))
    assert zero == pytest.approx(60e-12, rel=1e-9)


def test_zero_charge_offset_reports_a_swapped_pump_as_negative_slope():
    offsets = np.linspace(-300e-12, 300e-12, 7)
    zero, slope = measure.zero_charge_offset(offsets, pump_charges(offsets, 40e-12, -1e-4))
    assert slope < 0
    assert zero == pytest.approx(40e-12, rel=1e-9)


def test_zero_charge_offset_ignores_the_order_of_cycles():
    offsets = np.array([300, -300, 0, 150, -150]) * 1e-12
    charges = pump_charges(offsets, -10e-12, 2e-4)
    forward = measure.zero_charge_offset(offsets, charges)
    backward = measure.zero_charge_offset(offsets[::-1], charges[::-1])
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("offsets, charges, message", [
    ([0.0, 1e-10], [0.0, 1e-15], "3 cycles"),
    ([0.0, 1e-10, 2e-10], [0.0, 1e-15], "equal 1-D"),
    ([1e-10, 1e-10, 1e-10], [0.0, 1e-15, 2e-15], "two different offsets"),
    ([0.0, math.nan, 2e-10], [0.0, 1e-15, 2e-15], "finite"),
    ([0.0, 1e-10, 2e-10], [1e-15, 1e-15, 1e-15], "does not change"),
])
def test_zero_charge_offset_rejects_bad_input(offsets, charges, message):
    with pytest.raises(ValueError, match=message):
        measure.zero_charge_offset(offsets, charges)


# lock

def lock_edges(cycles=64, offset=30e-12, wobble=20e-12, ppm=0.0):
    ref = np.arange(cycles + 1) * T_REF
    fb = ref * (1 + ppm * 1e-6) + offset + wobble * (-1.0) ** np.arange(cycles + 1)
    return ref, fb


def test_locked_with_steady_offset():
    assert measure.locked(*lock_edges())


def test_locked_spread_limit():
    assert measure.locked(*lock_edges(wobble=45e-12))
    assert not measure.locked(*lock_edges(wobble=55e-12))


def test_locked_looks_at_last_cycles_only():
    ref, fb = lock_edges()
    fb[20] += 200e-12
    assert measure.locked(ref, fb)
    fb[40] += 200e-12
    assert not measure.locked(ref, fb)


def test_locked_period_limit():
    assert measure.locked(*lock_edges(ppm=50), spread_s=1e-9)
    assert not measure.locked(*lock_edges(ppm=150), spread_s=1e-9)
    assert not measure.locked(*lock_edges(ppm=-150), spread_s=1e-9)


def test_locked_fails_on_missing_or_extra_fb_edges():
    ref, fb = lock_edges()
    assert not measure.locked(ref, np.delete(fb, 50))
    assert not measure.locked(ref, np.arange(100) * T_REF / 1.5 + 30e-12)


def test_locked_needs_enough_reference_edges():
    ref, fb = lock_edges(cycles=20)
    with pytest.raises(ValueError, match="33 reference edges"):
        measure.locked(ref, fb)


# spur

def test_spur_of_fm_clock_file(cases):
    times, values = measure.load_waveform(cases / "clock_fm40.csv")
    assert measure.spur_dbc(times, values, F_REF, 16 * F_REF) == pytest.approx(-40.0, abs=0.5)


def test_spur_of_fm_sine():
    carrier = 32 * F_REF
    times = uneven_times(5.3 * T_REF, 1 / carrier / 50, 3)
    phase = 2 * np.pi * carrier * times + 0.02 * np.sin(2 * np.pi * F_REF * times)
    assert measure.spur_dbc(times, np.sin(phase), F_REF, carrier) == pytest.approx(-40.0, abs=0.5)


def test_spur_of_am_sine():
    carrier = 32 * F_REF
    times = uneven_times(4.7 * T_REF, 1 / carrier / 50, 4)
    envelope = 1 + 0.02 * np.cos(2 * np.pi * F_REF * times)
    values = 0.9 + 0.9 * envelope * np.sin(2 * np.pi * carrier * times)
    assert measure.spur_dbc(times, values, F_REF, carrier) == pytest.approx(-40.0, abs=0.5)


@pytest.mark.xfail(reason="listed miss: edges shorter than the time step scatter the sidebands by up to 2 dB", strict=False)
def test_spur_of_sharp_edged_fm_clock():
    carrier = 32 * F_REF
    times = uneven_times(4.2 * T_REF, 1 / carrier / 50, 5)
    values = fm_clock(times, carrier, 0.02, sharpness=40.0)
    assert measure.spur_dbc(times, values, F_REF, carrier) == pytest.approx(-40.0, abs=0.5)


def test_spur_of_sharp_edged_fm_clock_finely_sampled():
    carrier = 32 * F_REF
    times = uneven_times(4.2 * T_REF, 1 / carrier / 500, 5)
    values = fm_clock(times, carrier, 0.02, sharpness=40.0)
    assert measure.spur_dbc(times, values, F_REF, carrier) == pytest.approx(-40.0, abs=0.5)


def test_spur_of_ring_like_edges_at_50_steps():
    carrier = 32 * F_REF
    times = uneven_times(4.2 * T_REF, 1 / carrier / 50, 5)
    values = fm_clock(times, carrier, 0.02, sharpness=10.0)
    assert measure.spur_dbc(times, values, F_REF, carrier) == pytest.approx(-40.0, abs=0.5)


@pytest.mark.parametrize("upper, lower", [(0.01, 0.001), (0.001, 0.01)])
def test_spur_takes_larger_sideband(upper, lower):
    carrier = 16 * F_REF
    times = uneven_times(3.5 * T_REF, 1 / carrier / 50, 6)
    omega = 2 * np.pi * carrier
    offset = 2 * np.pi * F_REF
    values = (np.sin(omega * times) + upper * np.sin((omega + offset) * times + 0.3)
              + lower * np.sin((omega - offset) * times + 1.9))
    assert measure.spur_dbc(times, values, F_REF, carrier) == pytest.approx(-40.0, abs=0.1)


def test_spur_matches_nbfm_prediction():
    kvco = 450e6
    ripple = 2.5e-3
    carrier = 32 * F_REF
    times = uneven_times(6.1 * T_REF, 1 / carrier / 50, 8)
    ctrl = 0.8 + ripple * np.sin(2 * np.pi * F_REF * times)
    phase = 2 * np.pi * carrier * times - kvco * ripple / F_REF * np.cos(2 * np.pi * F_REF * times)
    values = 0.9 + 0.9 * np.tanh(3 * np.sin(phase))
    predicted = measure.nbfm_spur_dbc(measure.ripple_amplitude(times, ctrl, F_REF), kvco, F_REF)
    assert measure.spur_dbc(times, values, F_REF, carrier) == pytest.approx(predicted, abs=0.2)


def bessel(order, x):
    return sum((-1) ** m / (math.factorial(m) * math.factorial(m + order)) * (x / 2) ** (2 * m + order)
               for m in range(20))


def four_cycles(step, seed):
    return uneven_times(4 * T_REF + 1e-12, step, seed, [4 * T_REF])


def offset_clock(times, carrier, ppm, beta=0.0, drift_ppm=0.0, span=4 * T_REF):
    cycles = carrier * (times * (1 + ppm * 1e-6) + drift_ppm * 1e-6 * (times * times / (2 * span) - times / 2))
    phase = 2 * np.pi * cycles + beta * np.sin(2 * np.pi * F_REF * times + 0.7)
    return 0.9 + 0.9 * np.tanh(3 * np.sin(phase))


@pytest.mark.parametrize("ppm", [-500, -214, 214, 500])
def test_spur_of_clean_carrier_off_its_bin(ppm):
    carrier = 32 * F_REF
    times = four_cycles(1 / carrier / 50, 11)
    assert measure.spur_dbc(times, offset_clock(times, carrier, ppm), F_REF, carrier) < -60


def test_spur_of_clean_carrier_slowing_down():
    carrier = 32 * F_REF
    times = four_cycles(1 / carrier / 50, 12)
    values = offset_clock(times, carrier, -214, drift_ppm=-300)
    assert measure.spur_dbc(times, values, F_REF, carrier) < -60


def test_spur_of_clean_carrier_settling():
    carrier = 32 * F_REF
    times = four_cycles(1 / carrier / 50, 13)
    shift = -23e-12 * (1 - np.exp(-times / 100e-9))
    values = 0.9 + 0.9 * np.tanh(3 * np.sin(2 * np.pi * carrier * (times + shift)))
    assert measure.spur_dbc(times, values, F_REF, carrier) < -60


@pytest.mark.parametrize("beta", [0.004, 0.02, 0.1])
@pytest.mark.parametrize("ppm", [-500, -214, 0, 214, 500])
def test_spur_of_pm_carrier_off_its_bin(ppm, beta):
    carrier = 32 * F_REF
    times = four_cycles(1 / carrier / 50, 14)
    expected = 20 * math.log10(bessel(1, beta) / bessel(0, beta))
    values = offset_clock(times, carrier, ppm, beta)
    assert measure.spur_dbc(times, values, F_REF, carrier) == pytest.approx(expected, abs=0.5)


def test_spur_of_slow_clock_file(cases):
    times, values = measure.load_waveform(cases / "clock_slow214.txt")
    assert measure.spur_dbc(times, values, F_REF, 32 * F_REF) == pytest.approx(-54.0, abs=0.5)


@pytest.mark.parametrize("upper, lower", [(0.01, 0.001), (0.001, 0.01)])
def test_spur_takes_larger_sideband_of_offset_carrier(upper, lower):
    carrier = 16 * F_REF
    times = uneven_times(3.5 * T_REF, 1 / carrier / 50, 15)
    omega = 2 * np.pi * carrier * (1 - 300e-6)
    offset = 2 * np.pi * F_REF
    values = (np.sin(omega * times) + upper * np.sin((omega + offset) * times + 0.3)
              + lower * np.sin((omega - offset) * times + 1.9))
    assert measure.spur_dbc(times, values, F_REF, carrier) == pytest.approx(-40.0, abs=0.1)


def test_spur_needs_two_reference_cycles():
    carrier = 16 * F_REF
    times = uneven_times(1.9 * T_REF, 1 / carrier / 50, 9)
    with pytest.raises(ValueError, match="2 are needed"):
        measure.spur_dbc(times, fm_clock(times, carrier, 0.02), F_REF, carrier)


@pytest.mark.parametrize("make, message", [
    (lambda times: np.full_like(times, 0.9), "no carrier"),
    (lambda times: np.where(np.abs(times - 2 * T_REF) < 2e-9, 0.0, offset_clock(times, 32 * F_REF, 0)), "cannot be counted"),
    (lambda times: offset_clock(times, 16 * F_REF, 0), "cannot be counted"),
])
def test_spur_rejects_a_missing_or_broken_carrier(make, message):
    times = four_cycles(1 / (32 * F_REF) / 50, 16)
    with pytest.raises(ValueError, match=message):
        measure.spur_dbc(times, make(times), F_REF, 32 * F_REF)


def test_spur_rejects_nan_and_a_carrier_below_the_reference():
    times = four_cycles(1 / (32 * F_REF) / 50, 17)
    values = offset_clock(times, 32 * F_REF, 0)
    values[100] = math.nan
    with pytest.raises(ValueError, match="value holds NaN"):
        measure.spur_dbc(times, values, F_REF, 32 * F_REF)
    with pytest.raises(ValueError, match="must be above f_ref"):
        measure.spur_dbc(times, offset_clock(times, 32 * F_REF, 0), F_REF, F_REF)


# carrier trend

@pytest.mark.parametrize("ppm, drift", [(-214, 0), (300, 0), (-50, -300), (80, 250)])
def test_carrier_trend_reads_offset_and_drift(ppm, drift):
    carrier = 32 * F_REF
    times = four_cycles(1 / carrier / 200, 18)
    values = offset_clock(times, carrier, ppm, beta=0.02, drift_ppm=drift)
    offset, change = measure.carrier_trend(times, values, F_REF, carrier)
    assert offset == pytest.approx(ppm, abs=5)
    assert change == pytest.approx(drift, abs=10)


# ripple and narrowband FM

def test_ripple_amplitude_from_file(cases):
    times, ctrl = measure.load_waveform(cases / "ctrl_ripple.txt")
    assert measure.ripple_amplitude(times, ctrl, F_REF) == pytest.approx(1.6e-3, rel=0.01)


def test_ripple_amplitude_ignores_harmonics_and_offset():
    times = uneven_times(8.6 * T_REF, T_REF / 80, 10)
    omega = 2 * np.pi * F_REF
    ctrl = 1.1 + 3e-3 * np.sin(omega * times + 2.0) + 5e-3 * np.sin(2 * omega * times)
    assert measure.ripple_amplitude(times, ctrl, F_REF) == pytest.approx(3e-3, rel=0.01)


@pytest.mark.parametrize("slope", [-4e-3, 4e-3])
def test_ripple_amplitude_ignores_a_settling_level(slope):
    times = uneven_times(4.3 * T_REF, T_REF / 80, 19)
    omega = 2 * np.pi * F_REF
    ctrl = 0.75 + slope * times / T_REF - 2e-4 * (times / T_REF) ** 2 + 0.5e-3 * np.sin(omega * times + 0.4)
    assert measure.ripple_amplitude(times, ctrl, F_REF) == pytest.approx(0.5e-3, rel=0.01)


def test_ripple_amplitude_of_pump_spikes():
    times = uneven_times(4.0 * T_REF + 1e-12, T_REF / 400, 20, [4 * T_REF])
    phase = np.mod(times, T_REF) / T_REF
    ctrl = 0.75 + 2e-3 * np.exp(-phase * T_REF / 3e-9)
    coefficient = 2e-3 * (3e-9 / T_REF) / np.sqrt(1 + (2 * np.pi * 3e-9 / T_REF) ** 2) * 2
    assert measure.ripple_amplitude(times, ctrl, F_REF) == pytest.approx(coefficient, rel=0.02)


def test_ripple_amplitude_needs_two_reference_cycles():
    times = np.linspace(0, 1.5 * T_REF, 301)
    with pytest.raises(ValueError, match="2 are needed"):
        measure.ripple_amplitude(times, np.sin(2 * np.pi * F_REF * times), F_REF)


def test_nbfm_spur_known_values():
    # 1.6 mV at 450 MHz/V gives beta 0.02304 (about -39 dBc)
    assert measure.nbfm_spur_dbc(1.6e-3, 450e6, F_REF) == pytest.approx(-38.770, abs=0.01)
    assert measure.nbfm_spur_dbc(0.02 * F_REF / 450e6, 450e6, F_REF) == pytest.approx(-40.0, abs=0.01)


def test_nbfm_spur_limits():
    assert measure.nbfm_spur_dbc(0.0, 450e6, F_REF) == -math.inf
    with pytest.raises(ValueError, match="must not be negative"):
        measure.nbfm_spur_dbc(-1e-3, 450e6, F_REF)
    with pytest.raises(ValueError, match="finite"):
        measure.nbfm_spur_dbc(math.nan, 450e6, F_REF)
    with pytest.raises(ValueError, match="positive"):
        measure.nbfm_spur_dbc(1e-3, 450e6, 0.0)


# band overlap

BANDS = [(0.90e9, 1.20e9), (0.75e9, 1.00e9), (0.60e9, 0.80e9)]


def test_band_overlap_smallest_last():
    assert measure.band_overlap(BANDS) == pytest.approx(25.0, rel=1e-9)


def test_band_overlap_smallest_first():
    bands = [(0.90e9, 1.20e9), (0.60e9, 0.95e9), (0.50e9, 0.80e9)]
    assert measure.band_overlap(bands) == pytest.approx(100 * 0.05 / 0.3, rel=1e-9)


def test_band_overlap_slowest_band_first():
    assert measure.band_overlap(BANDS[::-1]) == pytest.approx(25.0, rel=1e-9)


def test_band_overlap_gap_is_negative():
    assert measure.band_overlap([(0.90e9, 1.20e9), (0.60e9, 0.85e9)]) == pytest.approx(-20.0, rel=1e-9)


@pytest.mark.parametrize("bands, message", [
    ([(0.9e9, 1.2e9)], "2 bands"),
    ([], "2 bands"),
    ([(0.9e9, 1.2e9), (1.0e9, 0.7e9)], "above f_max"),
    ([(0.9e9, 1.2e9), (math.nan, 1.0e9)], "finite"),
    ([(0.9e9, 1.2e9), (0.8e9, 0.8e9)], "no span"),
])
def test_band_overlap_rejects_bad_input(bands, message):
    with pytest.raises(ValueError, match=message):
        measure.band_overlap(bands)


# worst

@pytest.mark.parametrize("values", [[-40.5, -33.0, -38.0], [-33.0, -38.0, -40.5]])
def test_worst_high_in_either_order(values):
    assert measure.worst(values, "high") == -33.0


@pytest.mark.parametrize("values", [[12.0, 25.0, 18.0], [25.0, 18.0, 12.0]])
def test_worst_low_in_either_order(values):
    assert measure.worst(values, "low") == 12.0


@pytest.mark.parametrize("values", [[40e-12, -90e-12, 60e-12], [-90e-12, 60e-12, 40e-12], [60e-12, 40e-12, -90e-12]])
def test_worst_magnitude_keeps_sign(values):
    assert measure.worst(values, "magnitude") == -90e-12


@pytest.mark.parametrize("values, by, message", [
    ([], "high", "no values"),
    ([1.0, math.nan], "high", "NaN"),
    ([1.0], "largest", "by must be one of"),
])
def test_worst_rejects_bad_input(values, by, message):
    with pytest.raises(ValueError, match=message):
        measure.worst(values, by)


# waveform files

def test_load_waveform_reads_pairs(cases):
    times, ref, fb = measure.load_waveform(cases / "ref_fb_lag80.txt")
    assert len(times) == len(ref) == len(fb) > 100
    assert np.all(np.diff(times) > 0)


def test_load_waveform_reads_csv_with_header(cases):
    times, values = measure.load_waveform(cases / "clock_fm40.csv")
    assert times[0] == 0.0
    assert 0.0 < values.min() < 0.1 and 1.7 < values.max() < 1.8


def test_load_waveform_reads_single_scale(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text("0 1 2\n1e-9 3 4\n")
    times, first, second = measure.load_waveform(path)
    assert list(times) == [0, 1e-9] and list(first) == [1, 3] and list(second) == [2, 4]


def test_load_waveform_missing_file(cases):
    with pytest.raises(FileNotFoundError, match="missing.txt"):
        measure.load_waveform(cases / "missing.txt")


def test_load_waveform_file_without_data(cases):
    with pytest.raises(ValueError, match="no data"):
        measure.load_waveform(cases / "empty.txt")


def test_load_waveform_zero_byte_file(tmp_path):
    path = tmp_path / "zero.txt"
    path.write_text("")
    with pytest.raises(ValueError, match="no data"):
        measure.load_waveform(path)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", r"garbled.txt:7: garbled line"),
    ("nan.txt", r"nan.txt:5: NaN"),
    ("ragged.txt", r"ragged.txt:10: 1 columns"),
])
def test_load_waveform_broken_files(cases, name, message):
    with pytest.raises(ValueError, match=message):
        measure.load_waveform(cases / name)


def test_load_waveform_time_columns_differ(tmp_path):
    path = tmp_path / "pairs.txt"
    path.write_text("0 1 0 2\n1e-9 3 2e-9 4\n")
    with pytest.raises(ValueError, match="time column 3 differs"):
        measure.load_waveform(path)


def test_load_waveform_header_width(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text("time\n0 1\n1e-9 2\n")
    with pytest.raises(ValueError, match="header has 1 names for 2 columns"):
        measure.load_waveform(path)
