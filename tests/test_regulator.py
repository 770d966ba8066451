"""Regulator bench measurements."""

import math

import numpy as np
import pytest

from umbrack.benches import regulator

FREQUENCY = np.logspace(3, 10, 281)


def progress(text):
    print(f"test_regulator: {text}", flush=True)


def one_pole(a0, f1):
    """Return a one-pole loop gain over FREQUENCY, its crossover and its margin in closed form."""
    gain = a0 / (1 + 1j * FREQUENCY / f1)
    crossover = f1 * math.sqrt(a0 ** 2 - 1)
    return gain, crossover, 180 - math.degrees(math.atan(crossover / f1))


def two_pole(a0, f1, f2):
    """Return a two-pole loop gain over FREQUENCY and its margin in closed form."""
    s = 2j * np.pi * FREQUENCY
    gain = a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))
    a, b = 1 / (2 * np.pi * f1) ** 2, 1 / (2 * np.pi * f2) ** 2
    w = math.sqrt((-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - a0 ** 2))) / (2 * a * b))
    return gain, 180 - math.degrees(math.atan(w * math.sqrt(a)) + math.atan(w * math.sqrt(b)))


def write_loop(folder, tag, gain):
    """Write the two injection files of one load as ngspice's wrdata would for this loop gain."""
    s = 2j * np.pi * FREQUENCY
    source = 3e3 + 0 * s
    load_impedance = 1 / (s * 1e-12 + 1e-9)
    forward = gain * (source + load_impedance) / load_impedance
    tv = forward + source / load_impedance
    ti = (1 + forward) * load_impedance / source
    load = 1 / (1 + tv)
    driver = load - 1
    through = -1 / (1 + ti)
    for name, vectors in (("v", (driver, load)), ("i", (through,))):
        columns = []
        for vector in vectors:
            columns += [FREQUENCY, vector.real, vector.imag]
        np.savetxt(folder / f"{tag}_{name}.txt", np.column_stack(columns), fmt="%.12e")


# Rejection

def test_flat_transfer_gives_its_rejection():
    rejection, _ = regulator.rejection_min_db(FREQUENCY, np.full(len(FREQUENCY), 0.01 + 0j))
    progress(f"flat 0.01: {rejection:.3f} dB")
    assert rejection == pytest.approx(40.0, abs=1e-9)


def test_rising_transfer_is_worst_at_the_band_top():
    # 0.01 (1 + j f / 1 MHz) rises to 0.01 sqrt(101) at 10 MHz
    response = 0.01 * (1 + 1j * FREQUENCY / 1e6)
    rejection, at = regulator.rejection_min_db(FREQUENCY, response)
    progress(f"rising: {rejection:.3f} dB at {at:.4g} Hz")
    assert rejection == pytest.approx(40 - 10 * math.log10(101), abs=0.01)
    assert at == pytest.approx(1e7, rel=1e-6)

    # Twice the ripple reads 6 dB less, not more
    doubled, _ = regulator.rejection_min_db(FREQUENCY, 2 * response)
    assert rejection - doubled == pytest.approx(20 * math.log10(2), abs=0.01)


def test_worst_peak_is_picked_in_either_order():
    # Peaks of 0.02 at 300 kHz and 0.05 at 3 MHz, then the same swapped
    def peaks(low, high):
        level = np.full(len(FREQUENCY), 0.005)
        level[np.argmin(abs(FREQUENCY - 3e5))] = low
        level[np.argmin(abs(FREQUENCY - 3e6))] = high
        return level + 0j

    first, first_at = regulator.rejection_min_db(FREQUENCY, peaks(0.02, 0.05))
    second, second_at = regulator.rejection_min_db(FREQUENCY, peaks(0.05, 0.02))
    assert first == pytest.approx(second) == pytest.approx(-20 * math.log10(0.05))
    assert first_at == pytest.approx(3e6, rel=0.03)
    assert second_at == pytest.approx(3e5, rel=0.03)


def test_peak_outside_the_band_is_ignored():
    level = np.full(len(FREQUENCY), 0.005) + 0j
    level[np.argmin(abs(FREQUENCY - 1e8))] = 0.5
    rejection, _ = regulator.rejection_min_db(FREQUENCY, level)
    assert rejection == pytest.approx(-20 * math.log10(0.005))


def test_rejection_refuses_bad_sweeps():
    response = np.full(len(FREQUENCY), 0.01 + 0j)
    short = FREQUENCY < 5e6
    with pytest.raises(ValueError, match="does not cover"):
        regulator.rejection_min_db(FREQUENCY[short], response[short])
    broken = response.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        regulator.rejection_min_db(FREQUENCY, broken)
    with pytest.raises(ValueError, match="rising"):
        regulator.rejection_min_db(FREQUENCY[::-1], response)
    with pytest.raises(ValueError):
        regulator.rejection_min_db(FREQUENCY, response[:-1])


# Loop margin

def test_one_pole_loop_gives_its_margin(tmp_path):
    gain, crossover, margin = one_pole(1000.0, 1e5)
    write_loop(tmp_path, "one", gain)
    measured, at = regulator.loop_margin(tmp_path, "one")
    progress(f"one pole: {measured:.2f} against {margin:.2f} degrees at {at:.4g} Hz")
    assert measured == pytest.approx(margin, abs=0.3)
    assert at == pytest.approx(crossover, rel=0.02)


def test_two_pole_loop_gives_its_margin(tmp_path):
    gain, margin = two_pole(1000.0, 1e5, 60e6)
    write_loop(tmp_path, "two", gain)
    measured, _ = regulator.loop_margin(tmp_path, "two")
    progress(f"two poles: {measured:.2f} against {margin:.2f} degrees")
    assert measured == pytest.approx(margin, abs=0.3)

    # Twice the gain crosses later with clearly less margin
    write_loop(tmp_path, "twice", 2 * gain)
    doubled, _ = regulator.loop_margin(tmp_path, "twice")
    assert margin - doubled > 8


def test_positive_feedback_fails(tmp_path):
    gain, _, _ = one_pole(1000.0, 1e5)
    write_loop(tmp_path, "flipped", -gain)
    with pytest.raises(ValueError, match="negative feedback"):
        regulator.loop_margin(tmp_path, "flipped")


def test_least_margin_over_loads_in_either_order():
    margins = {0.3e-3: 74.0, 1e-3: 61.5, 4e-3: 44.0, 2e-3: 55.0}
    assert regulator.pump_amp.least(margins) == (4e-3, 44.0)
    assert regulator.pump_amp.least(dict(reversed(list(margins.items())))) == (4e-3, 44.0)


def test_missing_or_garbled_loop_file_fails(tmp_path):
    gain, _, _ = one_pole(1000.0, 1e5)
    write_loop(tmp_path, "cut", gain)
    (tmp_path / "cut_i.txt").unlink()
    with pytest.raises(ValueError, match="missing"):
        regulator.loop_margin(tmp_path, "cut")
    write_loop(tmp_path, "bad", gain)
    text = (tmp_path / "bad_v.txt").read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    (tmp_path / "bad_v.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError, match="not numbers"):
        regulator.loop_margin(tmp_path, "bad")


# Noise

def test_noise_density_at_one_megahertz(cases):
    frequency, (density,) = regulator.read_real(cases / "regulator_noise.txt", 1)
    value = regulator.density_at(frequency, density)
    progress(f"noise at 1 MHz: {value * 1e9:.3f} nV/rtHz")
    assert value == pytest.approx(12e-9, rel=1e-6)

    # A flicker slope interpolates exactly between points
    off_grid = regulator.density_at(frequency, density, at=1.05e6)
    assert off_grid == pytest.approx(12e-9 / math.sqrt(1.05), rel=1e-6)


def test_noise_outside_the_sweep_or_garbled_fails(cases):
    frequency, (density,) = regulator.read_real(cases / "regulator_noise.txt", 1)
    with pytest.raises(ValueError, match="outside"):
        regulator.density_at(frequency[frequency > 2e6], density[frequency > 2e6])
    with pytest.raises(ValueError, match="positive"):
        regulator.density_at(frequency, -density)
    with pytest.raises(ValueError, match="not numbers"):
        regulator.read_real(cases / "regulator_noise_garbled.txt", 1)
    with pytest.raises(ValueError, match="columns"):
        regulator.read_real(cases / "regulator_noise_ragged.txt", 1)
    with pytest.raises(ValueError, match="missing"):
        regulator.read_real(cases / "regulator_noise_none.txt", 1)


# Settling

def step(tau, start=100e-9, stop=3e-6, points=6001, final=1.4):
    t = np.linspace(0, stop, points)
    v = np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))
    return t, v


def test_first_order_step_settles_in_its_known_time():
    t, v = step(100e-9)
    settle = regulator.settle_time(t, v, 100e-9)
    progress(f"first order, tau 100 ns: {settle * 1e9:.1f} ns")
    assert settle == pytest.approx(100e-9 * math.log(100), abs=1e-9)

    # Twice the time constant takes twice as long
    t, v = step(200e-9)
    assert regulator.settle_time(t, v, 100e-9) == pytest.approx(200e-9 * math.log(100), abs=1e-9)


def test_ringing_counts_its_last_excursion():
    t = np.linspace(0, 3e-6, 6001)
    rel = np.clip(t - 100e-9, 0, None)
    v = 1.4 * (1 - np.exp(-rel / 150e-9) * np.cos(2 * np.pi * rel / 200e-9))
    settle = regulator.settle_time(t, v, 100e-9)
    outside = (np.abs(v - v[-1]) > 0.014) & (t >= 100e-9)
    assert settle == pytest.approx(t[np.flatnonzero(outside)[-1] + 1] - 100e-9)
    assert 400e-9 < settle < 700e-9


def test_record_still_moving_or_never_up_fails():
    t, v = step(1e-6)
    with pytest.raises(ValueError, match="still moving"):
        regulator.settle_time(t, v, 100e-9)
    with pytest.raises(ValueError, match="never came up"):
        regulator.settle_time(t, np.zeros_like(t), 100e-9)
    t, v = step(100e-9)
    v[300] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        regulator.settle_time(t, v, 100e-9)


def test_release_step_takes_the_largest_departure():
    # A 2 mV dip 1.2 us in that recovers, then a 0.5 mV rise that stays
    t = np.linspace(0, 3e-6, 3001)
    v = 1.4 - 0.002 * np.exp(-((t - 1.3e-6) / 20e-9) ** 2) + 0.0005 * (t > 2e-6)
    step = regulator.release_step(t, v, 1.2e-6)
    progress(f"release step: {step * 1e3:.3f} mV")
    assert step == pytest.approx(0.002, rel=1e-3)

    # A release outside the record fails
    with pytest.raises(ValueError, match="outside"):
        regulator.release_step(t, v, 4e-6)


# Figures and checks

def test_missing_figure_fails(tmp_path):
    with pytest.raises(ValueError, match="printed no"):
        regulator.evaluate(tmp_path, {"vreg_v": 1.4})


def good_figures():
    return dict(vreg_v=1.40, vbg_v=1.2, dropout_v=0.1, vreg_bypass_v=1.68, vreg_off_v=0.0, settle_ns=400.0)


def test_checks_pass_a_good_regulator():
    assert regulator.check(good_figures()) == []


def test_checks_fail_a_regulator_off_target():
    for key, value, words in (("vreg_v", 1.30, "within"), ("vbg_v", 1.15, "times vbg"),
                              ("dropout_v", -0.02, "saturation"), ("vreg_bypass_v", 1.50, "bypass"),
                              ("vreg_off_v", 0.7, "not off"), ("settle_ns", 1200.0, "power-up")):
        figures = good_figures()
        figures[key] = value
        failures = regulator.check(figures)
        assert any(words in failure for failure in failures), (key, failures)
