"""Supply sensitivity and tone jitter tests."""

import math

import numpy as np
import pytest

from umbrack import plots, supply
from umbrack.benches import drift, logic
from umbrack.benches import supply as bench
from umbrack.jitter import Loop

FREQUENCIES = np.array([50e3, 1e6, 10e6, 200e6])


class OpenLoop:
    """A loop that corrects nothing, so the ring's modulation reaches the output whole."""

    def open_loop(self, frequency):
        return np.zeros(len(np.atleast_1d(frequency)), dtype=complex)


def tt_loop():
    return Loop(icp=20e-6, r=12e3, c1=51e-12, c2=1.47e-12, kvco=1.1e9, n=32, t_ref=32e-9)


def test_open_loop_tone_gives_its_known_peak():
    print("open loop, 7 MHz/V flat, 10 mV tone")
    peak, tone = supply.tone_jitter(OpenLoop(), FREQUENCIES, np.full(4, 7e6), 1e9)

    # The lowest tone swings the phase most: K a / (2 pi f_m f_0)
    assert tone == pytest.approx(supply.TONE_LOW)
    assert peak == pytest.approx(7e6 * 10e-3 / (2 * math.pi * 100e3 * 1e9), rel=1e-9)


def test_closed_loop_peaks_near_its_bandwidth():
    print("closed loop at tt, 7 MHz/V flat")
    peak, tone = supply.tone_jitter(tt_loop(), FREQUENCIES, np.full(4, 7e6), 1e9)
    assert 0.3e6 < tone < 5e6
    open_peak, _ = supply.tone_jitter(OpenLoop(), FREQUENCIES, np.full(4, 7e6), 1e9)
    assert peak < open_peak / 2

    # At the peak the loop leaves about the open-loop error, within the peaking
    loop_error = abs(1 / (1 + tt_loop().open_loop(tone)[0]))
    assert peak == pytest.approx(7e6 * 10e-3 * loop_error / (2 * math.pi * tone * 1e9), rel=1e-9)
    assert 0.5 < loop_error < 2.0


def test_doubled_tone_doubles_the_error():
    single, _ = supply.tone_jitter(tt_loop(), FREQUENCIES, np.full(4, 7e6), 1e9, amplitude=10e-3)
    double, _ = supply.tone_jitter(tt_loop(), FREQUENCIES, np.full(4, 7e6), 1e9, amplitude=20e-3)
    assert double == pytest.approx(2 * single, rel=1e-12)


def test_doubled_sensitivity_doubles_the_error():
    single, _ = supply.tone_jitter(OpenLoop(), FREQUENCIES, np.full(4, 7e6), 1e9)
    double, _ = supply.tone_jitter(OpenLoop(), FREQUENCIES, np.full(4, 14e6), 1e9)
    assert double == pytest.approx(2 * single, rel=1e-12)


@pytest.mark.parametrize("sensitivity, low_tone", [([1e6, 1e6, 3e8, 3e8], False), ([1e8, 1e8, 1e6, 1e6], True)])
def test_worst_tone_is_found_at_either_end(sensitivity, low_tone):
    print(f"open loop, sensitivity {sensitivity} Hz/V")
    peak, tone = supply.tone_jitter(OpenLoop(), FREQUENCIES, sensitivity, 1e9)
    tones = np.logspace(5, 8, supply.POINTS)
    peaks = np.interp(np.log10(tones), np.log10(FREQUENCIES), sensitivity) * 10e-3 / (2 * math.pi * tones * 1e9)
    assert peak == pytest.approx(peaks.max(), rel=1e-9)
    assert (tone == pytest.approx(supply.TONE_LOW)) == low_tone


@pytest.mark.parametrize("frequencies, sensitivity", [
    ([], []),
    ([1e5], [7e6]),
    ([50e3, 10e6], [7e6, 7e6]),
    ([200e3, 200e6], [7e6, 7e6]),
    ([50e3, 200e6], [7e6, float("nan")]),
    ([200e6, 50e3], [7e6, 7e6]),
    ([50e3, 200e6], [7e6, -1.0]),
    ([50e3, 1e6, 200e6], [7e6, 7e6]),
])
def test_missing_or_garbled_sensitivity_fails(frequencies, sensitivity):
    with pytest.raises(ValueError):
        supply.tone_jitter(tt_loop(), frequencies, sensitivity, 1e9)


@pytest.mark.parametrize("carrier, amplitude", [(0.0, 10e-3), (1e9, 0.0), (float("nan"), 10e-3), (1e9, -1e-3)])
def test_bad_carrier_or_tone_fails(carrier, amplitude):
    with pytest.raises(ValueError):
        supply.tone_jitter(tt_loop(), FREQUENCIES, np.full(4, 7e6), carrier, amplitude)


# Combined sensitivity

def test_combined_adds_the_path_around_the_regulator():
    response = np.array([0.01, 0.01j, -0.01])
    result = supply.combined(670e6, 2e6, response)
    assert result == pytest.approx(np.array([8.7e6, 2e6 + 6.7e6j, -4.7e6]), rel=1e-12)


def test_combined_keeps_the_signs_of_the_gains():
    response = np.full(3, 0.01 + 0j)
    aiding = np.abs(supply.combined(670e6, 2e6, response))
    opposing = np.abs(supply.combined(670e6, -2e6, response))
    assert aiding == pytest.approx(np.full(3, 8.7e6))
    assert opposing == pytest.approx(np.full(3, 4.7e6))


@pytest.mark.parametrize("k_vreg, k_vdd, response", [
    (670e6, 2e6, []),
    (670e6, 2e6, [0.01]),
    (670e6, 2e6, [0.01, float("nan")]),
    (670e6, 2e6, [[0.01, 0.01], [0.01, 0.01]]),
    (float("inf"), 2e6, [0.01, 0.01]),
    (670e6, float("nan"), [0.01, 0.01]),
])
def test_missing_or_garbled_gains_or_response_fail(k_vreg, k_vdd, response):
    with pytest.raises(ValueError):
        supply.combined(k_vreg, k_vdd, response)


def test_combined_takes_a_gain_around_the_regulator_at_each_point():
    response = np.array([0.01, 0.01j, -0.01])
    around = np.array([2e6, -1e6j, 3e6])
    result = supply.combined(670e6, around, response)
    assert result == pytest.approx(np.array([8.7e6, 5.7e6j, -3.7e6]), rel=1e-12)


@pytest.mark.parametrize("k_vdd", [np.array([2e6, 2e6]), np.array([2e6, float("nan"), 2e6]),
                                   np.array([[2e6, 2e6, 2e6]])])
def test_combined_with_a_mismatched_gain_around_the_regulator_fails(k_vdd):
    with pytest.raises(ValueError):
        supply.combined(670e6, k_vdd, np.full(3, 0.01 + 0j))


# Path around the regulator through the summing node

def test_known_transfer_and_slopes_give_a_known_gain():
    print("vbn at 10 mV/V from vdd at DC, rising to 30 mV/V at 90 deg; 0.5 V/V from ctrl, 800 MHz/V")
    transfer = np.array([0.010, 0.012 + 0.004j, 0.030j])
    k_vdd, direct = supply.through_node(-9e6, [(800e6, transfer, 0.5, 0.010)])

    # The DC share is 800 MHz/V x 10 mV/V / 0.5 = 16 MHz/V, so 25 MHz/V is direct
    assert direct == pytest.approx(-25e6, rel=1e-12)
    assert k_vdd == pytest.approx(np.array([-9e6, -5.8e6 + 6.4e6j, -25e6 + 48e6j]), rel=1e-12)


def test_flat_transfer_gives_the_quasi_static_gain_back():
    k_vdd, direct = supply.through_node(-9e6, [(800e6, np.full(5, 0.010 + 0j), 0.5, 0.010)])
    assert k_vdd == pytest.approx(np.full(5, -9e6), rel=1e-12)
    assert direct == pytest.approx(-25e6, rel=1e-12)


def test_two_nodes_add_their_paths():
    first = (800e6, np.array([0.010, 0.020]), 0.5, 0.010)
    second = (800e6, np.array([0.0, 0.005j]), 0.25, 0.0)
    k_vdd, direct = supply.through_node(-9e6, [first, second])
    assert direct == pytest.approx(-25e6, rel=1e-12)
    assert k_vdd == pytest.approx(np.array([-9e6, 7e6 + 16e6j]), rel=1e-12)


@pytest.mark.parametrize("k_vdd_static, paths", [
    (float("nan"), [(800e6, [0.01, 0.01], 0.5, 0.01)]),
    (-9e6, []),
    (-9e6, [(800e6, [], 0.5, 0.01)]),
    (-9e6, [(800e6, [0.01], 0.5, 0.01)]),
    (-9e6, [(800e6, [0.01, float("nan")], 0.5, 0.01)]),
    (-9e6, [(800e6, [[0.01, 0.01]], 0.5, 0.01)]),
    (-9e6, [(float("inf"), [0.01, 0.01], 0.5, 0.01)]),
    (-9e6, [(800e6, [0.01, 0.01], float("nan"), 0.01)]),
    (-9e6, [(800e6, [0.01, 0.01], 0.0, 0.01)]),
    (-9e6, [(800e6, [0.01, 0.01], 0.5, None)]),
    (-9e6, [(800e6, [0.01, 0.01], 0.5, float("nan"))]),
    (-9e6, [(800e6, [0.01, 0.01], 0.5, 0.01), (800e6, [0.01, 0.01, 0.01], 0.5, 0.01)]),
])
def test_missing_or_garbled_node_paths_fail(k_vdd_static, paths):
    with pytest.raises(ValueError):
        supply.through_node(k_vdd_static, paths)


# Largest value in a band

SWEEP = np.array([1e4, 1e5, 1e6, 1e7, 1e8])


def test_largest_finds_the_peak_inside_the_band():
    value, at = supply.largest(SWEEP, [1, 2, 5, 3, 10], 1e5, 1e7)
    assert (value, at) == (5, 1e6)


def test_largest_interpolates_the_band_ends_on_a_log_scale():
    value, at = supply.largest(SWEEP, [1, 1, 1, 100, 1], 1e5, 3e6)
    assert at == 3e6
    assert value == pytest.approx(1 + 99 * math.log10(3), rel=1e-9)


def test_largest_takes_magnitudes():
    value, _ = supply.largest(SWEEP, [1, -4j, 2, 1, 1], 1e5, 1e7)
    assert value == pytest.approx(4)


@pytest.mark.parametrize("frequencies, values, low, high", [
    (SWEEP, [1, 1, 1, 1, 1], 1e3, 1e7),
    (SWEEP, [1, 1, 1, 1, 1], 1e5, 1e9),
    (SWEEP, [1, 1, 1, 1, 1], 1e6, 1e5),
    (SWEEP, [1, 1, 1, 1], 1e5, 1e7),
    (SWEEP, [1, 1, float("nan"), 1, 1], 1e5, 1e7),
    (SWEEP[::-1], [1, 1, 1, 1, 1], 1e5, 1e7),
])
def test_largest_without_a_covering_sweep_fails(frequencies, values, low, high):
    with pytest.raises(ValueError):
        supply.largest(frequencies, values, low, high)


# Frequency deviation under a tone

def modulated_edges(carrier, deviation, tone, phase, count, drift=0.0):
    """Return the rising edges of a ring whose phase is f0 t + r t^2 / 2 + (D / w) sin(w t + phase)."""
    w = 2 * math.pi * tone
    cycles = np.arange(count, dtype=float)
    t = cycles / carrier
    for _ in range(20):
        t = (cycles - drift * t ** 2 / 2 - deviation / w * np.sin(w * t + phase)) / carrier
    return t


def test_tone_deviation_recovers_a_known_modulation():
    edges = modulated_edges(1e9, 70e3, 1.5e6, 0.7, 700)
    deviation, phase, mean = supply.tone_deviation(edges, 1.5e6)
    assert deviation == pytest.approx(70e3, rel=1e-4)
    assert phase == pytest.approx(0.7, abs=1e-3)
    assert mean == pytest.approx(1e9, rel=1e-6)


def test_tone_deviation_leaves_a_drift_out():
    edges = modulated_edges(1e9, 70e3, 1.5e6, -1.2, 700, drift=2e12)
    deviation, phase, _ = supply.tone_deviation(edges, 1.5e6)
    assert deviation == pytest.approx(70e3, rel=1e-3)
    assert phase == pytest.approx(-1.2, abs=1e-3)


def test_doubled_modulation_gives_twice_the_deviation():
    single, _, _ = supply.tone_deviation(modulated_edges(1e9, 50e3, 1.5e6, 0.0, 700), 1.5e6)
    double, _, _ = supply.tone_deviation(modulated_edges(1e9, 100e3, 1.5e6, 0.0, 700), 1.5e6)
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_tone_deviation_separates_two_tones_in_one_run():
    print("70 kHz at 1.5 MHz and 300 kHz at 10 MHz on one ring")
    w_low, w_high = 2 * math.pi * 1.5e6, 2 * math.pi * 10e6
    cycles = np.arange(700, dtype=float)
    t = cycles / 1e9
    for _ in range(20):
        t = (cycles - 70e3 / w_low * np.sin(w_low * t + 0.7) - 300e3 / w_high * np.sin(w_high * t - 0.4)) / 1e9
    low, low_phase, _ = supply.tone_deviation(t, 1.5e6, [10e6])
    high, high_phase, _ = supply.tone_deviation(t, 10e6, [1.5e6])
    assert low == pytest.approx(70e3, rel=1e-3)
    assert low_phase == pytest.approx(0.7, abs=1e-3)
    assert high == pytest.approx(300e3, rel=1e-3)
    assert high_phase == pytest.approx(-0.4, abs=1e-3)


@pytest.mark.parametrize("others", [[1.5e6], [float("nan")], [-10e6], [0.5e6]])
def test_tone_deviation_with_a_bad_second_tone_fails(others):
    with pytest.raises(ValueError):
        supply.tone_deviation(modulated_edges(1e9, 70e3, 1.5e6, 0.7, 700), 1.5e6, others)


@pytest.mark.parametrize("edges, tone", [
    (np.arange(10) * 1e-9, 1.5e6),
    (np.arange(400) * 1e-9, 1.5e6),
    (np.arange(700)[::-1] * 1e-9, 1.5e6),
    (np.arange(700) * 1e-9, 0.0),
    (np.append(np.arange(699) * 1e-9, float("nan")), 1.5e6),
])
def test_short_or_garbled_edges_fail_the_tone_fit(edges, tone):
    with pytest.raises(ValueError):
        supply.tone_deviation(edges, tone)


# Bench steps

def triangle(rises, high):
    """Return a waveform that crosses high / 2 rising exactly at each of the given times."""
    t, v = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        edge = (stop - start) / 10
        t += [start - edge, start + edge, (start + stop) / 2 - edge, (start + stop) / 2 + edge]
        v += [0.0, high, high, 0.0]
    return np.array(t), np.array(v)


def test_even_frequency_keeps_an_even_count_of_alternating_periods():
    print("periods alternate between 1.000 and 1.002 ns")
    periods = np.tile([1.000e-9, 1.002e-9], 20)
    rises = np.concatenate([[0.0], np.cumsum(periods)])
    t, v = triangle(rises, 1.8)
    frequency, used = bench.even_frequency(t, v, 0.9, 3.5e-9)
    assert (len(used) - 1) % 2 == 0
    assert frequency == pytest.approx(1 / 1.001e-9, rel=1e-9)


def test_even_frequency_without_edges_fails():
    t, v = triangle(np.array([0.0, 1e-9, 2e-9, 3e-9]), 1.8)
    with pytest.raises(ValueError):
        bench.even_frequency(t, v, 0.9, 1.5e-9)


# Mid-tap frequencies falling 50 MHz a band from 1 GHz in band 0
LINEAR = {band: 1.0e9 - 50e6 * band for band in range(16)}


@pytest.mark.parametrize("target, base", [(0.62e9, 4), (0.5e9, 8), (0.95e9, 0), (0.3e9, 12)])
def test_first_bits_settle_bits_8_and_4(target, base):
    middle = {band: LINEAR[band] for band in bench.FIRST_TRIALS}
    assert bench.first_bits(middle, target) == base


def test_first_bits_without_a_trial_band_fails():
    with pytest.raises(ValueError):
        bench.first_bits({4: 0.8e9, 12: 0.4e9}, 0.5e9)


@pytest.mark.parametrize("target", np.linspace(0.2e9, 1.1e9, 37))
def test_two_decks_give_the_band_of_the_whole_search(target):
    middle = {band: LINEAR[band] for band in bench.FIRST_TRIALS}
    base = bench.first_bits(middle, target)
    middle.update({band: LINEAR[band] for band in bench.last_bands(base)})
    assert drift.search(middle, target) == drift.search(LINEAR, target)


def test_solve_control_finds_a_known_quadratic():
    print("f = 0.5 GHz + 0.8 GHz/V (c - 0.6) + 0.2 GHz/V^2 (c - 0.6)^2")
    controls = np.array([0.6, 0.85, 1.1])
    frequencies = 0.5e9 + 0.8e9 * (controls - 0.6) + 0.2e9 * (controls - 0.6) ** 2
    control, gain = bench.solve_control(controls, frequencies, 0.9e9)
    x = control - 0.6
    assert 0.5e9 + 0.8e9 * x + 0.2e9 * x ** 2 == pytest.approx(0.9e9, rel=1e-9)
    assert gain == pytest.approx(0.8e9 + 0.4e9 * x, rel=1e-9)


@pytest.mark.parametrize("controls, frequencies", [
    ([0.6, 0.85, 1.1], [0.5e9, 0.6e9, 0.7e9]),
    ([0.6, 0.85, 1.1], [0.9e9, 0.8e9, 1.1e9]),
    ([0.6, 1.1], [0.5e9, 1.2e9]),
    ([0.6, 0.85, float("nan")], [0.5e9, 0.9e9, 1.2e9]),
])
def test_solve_control_out_of_reach_or_garbled_fails(controls, frequencies):
    with pytest.raises(ValueError):
        bench.solve_control(controls, frequencies, 1.0e9)


def test_pump_code_follows_the_controllers_rounding():
    print(f"G = {logic.rtl_gain()}, taps 400 MHz apart")
    code, difference = bench.pump_code(0.8e9, 1.2e9)
    assert difference == round(400e6 * logic.TAP_CYCLES / bench.F_REF / bench.N)
    assert code == (2 * logic.rtl_gain() + difference) // (2 * difference)


def test_pump_code_of_a_flat_band_fails():
    with pytest.raises(ValueError):
        bench.pump_code(1.0e9, 1.05e9)


def test_levels_drive_the_band_bits():
    assert bench.levels(5, 4, 1.8) == [1.8, 0.0, 1.8, 0.0]


def test_second_ring_keeps_its_own_nets():
    lines = bench.ring_lines(["vdd_still", "0", "0", "0"], "0", "_control_bypass", "vdd_still")
    assert "xring_control_bypass vdd_still 0 vreg_control_bypass ctrl_control_bypass vdd_still 0 0 0 " \
           "ib_ring_control_bypass 0 osc_control_bypass ring" in lines
    assert " vdd " not in lines
    assert "xbias_control_bypass vdd_still 0 vdd_still " in bench.bias_lines("_control_bypass", ("ring",), "vdd_still")


def test_tone_deck_puts_both_tones_on_vdd():
    deck = bench.tone_deck(1.8, dict(band=4, control=0.9), 712e-9, 40e-12)
    assert f"sin({{vdd}} {supply.TONE_PEAK} {bench.CHECK_TONE})" in deck
    assert f"vtone vdd vdd_low dc 0 sin(0 {supply.TONE_PEAK} {bench.CHECK_TONE_HIGH})" in deck


def test_tone_window_spans_one_period_of_the_tone():
    edges = np.arange(801) * 1e-9
    window = bench.tone_window(edges, 40e-9, 1.5e6)
    assert window[0] == pytest.approx(40e-9)
    assert window[-1] == pytest.approx(707e-9)
    assert window[-1] - window[0] >= 1 / 1.5e6


def test_tone_window_of_a_short_run_fails():
    with pytest.raises(ValueError):
        bench.tone_window(np.arange(600) * 1e-9, 40e-9, 1.5e6)


# Curves and their plot

def test_curves_draw_the_sensitivity_plot(tmp_path):
    frequency = np.logspace(4, 9, 21)
    response = 0.01 / (1 + 1j * frequency / 50e6)
    curves = {"regulated": supply.combined(670e6, 2e6, response),
              "bypass": supply.combined(670e6, 2e6, np.ones(21))}
    bench.write_curves(tmp_path / bench.CURVES, frequency, curves)
    rows = plots.read(tmp_path / bench.CURVES)
    assert len(rows) == 21
    assert float(rows[0]["regulated_mhz_per_v"]) == pytest.approx(abs(curves["regulated"][0]) / 1e6, rel=1e-5)
    assert float(rows[0]["bypass_mhz_per_v"]) == pytest.approx(672, rel=1e-5)

    # Draw it as the command line does
    out = tmp_path / "plots"
    assert plots.main(["--supply", str(tmp_path), "--label", "known curves", "--out", str(out)]) == 0
    picture = out / "supply_sensitivity.png"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 200_000


def test_plot_without_its_curves_fails(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--supply", str(tmp_path), "--label", "none", "--out", str(tmp_path)])
    (tmp_path / bench.CURVES).write_text("frequency_hz,regulated_mhz_per_v\n1e5,3.0\n")
    with pytest.raises(SystemExit):
        plots.main(["--supply", str(tmp_path), "--label", "one mode", "--out", str(tmp_path)])
