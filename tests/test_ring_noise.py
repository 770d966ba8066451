"""Ring noise reduction tests."""

import math

import numpy as np
import pytest

from umbrack.benches import ring_noise


def test_noise_parts_are_referred_and_ordered(cases):
    columns = ring_noise.read_columns(cases / "noise_spectra.txt")
    total, gain, parts = ring_noise.referred_to_ctrl(columns, 1e6)
    assert gain == pytest.approx(0.5, rel=1e-4)
    assert total == pytest.approx(6.4032e-8, rel=1e-6)
    assert [device for device, _, _ in parts] == ["xring.xmsum", "xring.xmpm", "xring.xrvi"]
    values = {device: (value, flicker) for device, value, flicker in parts}
    assert values["xring.xmsum"] == pytest.approx((6e-8, 4e-8), rel=1e-6)
    assert values["xring.xmpm"] == pytest.approx((2e-8, 1.2e-8), rel=1e-6)

    # Body and heads of one resistor add as powers
    assert values["xring.xrvi"] == pytest.approx((1e-8, 0.0), abs=1e-15)


def test_noise_parts_at_another_offset(cases):
    columns = ring_noise.read_columns(cases / "noise_spectra.txt")
    total, gain, parts = ring_noise.referred_to_ctrl(columns, 1e5)
    assert gain == pytest.approx(0.5)
    assert parts[0][0] == "xring.xmsum"
    assert parts[0][1] == pytest.approx(1.8e-7)


def test_noise_without_the_offset_fails(cases):
    columns = ring_noise.read_columns(cases / "noise_spectra_no_1mhz.txt")
    with pytest.raises(ValueError, match="no noise point"):
        ring_noise.referred_to_ctrl(columns, 1e6)


@pytest.mark.parametrize("name", ["noise_spectra_ragged.txt", "empty.txt"])
def test_bad_noise_file_fails(cases, name):
    with pytest.raises(ValueError):
        ring_noise.read_columns(cases / name)


def test_noise_without_totals_fails():
    columns = {"frequency": np.array([1e6]), "onoise_spectrum": np.array([1e-8])}
    with pytest.raises(ValueError, match="lacks"):
        ring_noise.referred_to_ctrl(columns, 1e6)


def test_zero_noise_fails():
    columns = {"frequency": np.array([1e6]), "onoise_spectrum": np.array([0.0]),
               "inoise_spectrum": np.array([0.0])}
    with pytest.raises(ValueError, match="positive"):
        ring_noise.referred_to_ctrl(columns, 1e6)


@pytest.mark.parametrize("vector, expected", [
    ("onoise.m.xring.xmsum.msky130_fd_pr__nfet_01v8", ("xring.xmsum", "total")),
    ("onoise.m.xring.xmsum.msky130_fd_pr__nfet_01v8.1overf", ("xring.xmsum", "flicker")),
    ("onoise.m.xring.xmsum.msky130_fd_pr__nfet_01v8.id", None),
    ("onoise_r.xbias.xrs.x0.rhead", ("xbias.xrs", "total")),
    ("onoise_r.xbias.xrs.x0.rhead_1overf", ("xbias.xrs", "flicker")),
    ("onoise_r.xbias.xrs.x0.rhead_thermal", None),
    ("onoise_q.xreference.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40", ("xreference.xq1", "total")),
    ("onoise_q.xreference.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf", ("xreference.xq1", "flicker")),
    ("onoise_q.xreference.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic", None),
    ("onoise_q.xreference.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_rb", None),
    ("onoise_spectrum", None),
    ("inoise_spectrum", None),
])
def test_device_part_names(vector, expected):
    assert ring_noise.device_part(vector) == expected


def test_phase_noise_of_ctrl_noise():
    # 400 nV/rtHz at 820 MHz/V is 328 Hz/rtHz of frequency noise, -72.7 dBc/Hz at 1 MHz
    assert ring_noise.phase_noise_dbc(400e-9, 820e6, 1e6) == pytest.approx(-72.69, abs=0.02)
    assert ring_noise.phase_noise_dbc(200e-9, 820e6, 1e6) == pytest.approx(-78.71, abs=0.02)


def test_corner_of_single_pole():
    frequency = np.logspace(3, 9, 121)
    magnitude = 0.6 / np.sqrt(1 + (frequency / 50e6) ** 2)
    assert ring_noise.corner_frequency(frequency, magnitude) == pytest.approx(50e6, rel=0.02)


def test_corner_of_two_poles_is_below_either():
    frequency = np.logspace(3, 9, 121)
    magnitude = 1 / np.sqrt((1 + (frequency / 80e6) ** 2) * (1 + (frequency / 120e6) ** 2))
    corner = ring_noise.corner_frequency(frequency, magnitude)
    assert 55e6 < corner < 70e6


@pytest.mark.parametrize("frequency, magnitude, message", [
    ([1e3, 1e6], [1.0, 0.9], "within 3 dB"),
    ([1e3, 1e6], [1.0, math.nan], "finite"),
    ([1e3], [1.0], "two"),
    ([1e3, 1e6], [0.0, 0.0], "zero"),
])
def test_corner_fails_on_bad_transfer(frequency, magnitude, message):
    with pytest.raises(ValueError, match=message):
        ring_noise.corner_frequency(frequency, magnitude)
