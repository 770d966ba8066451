"""Jitter budget tests."""

import math

import numpy as np
import pytest

from umbrack import jitter
from umbrack.benches import jitter as bench

CARRIER = 1e9


def one_over_f2(level_at_1mhz, frequency):
    return level_at_1mhz - 20 * np.log10(frequency / 1e6)


def expected_jitter(level_at_1mhz, low=10e3, high=15e6):
    # Integrate 2 10^(L/10) (1 MHz / f)^2 from low to high
    variance = 2 * 10 ** (level_at_1mhz / 10) * 1e12 * (1 / low - 1 / high)
    return math.sqrt(variance) / (2 * math.pi * CARRIER)


# Integration
def test_one_over_f2_integrates_to_its_jitter():
    frequency = np.logspace(3, 8, 11)
    rms = jitter.rms_jitter(frequency, one_over_f2(-100, frequency), CARRIER)
    print(f"1/f^2 at -100 dBc/Hz at 1 MHz: {rms * 1e12:.4f} ps")
    assert rms == pytest.approx(expected_jitter(-100), rel=1e-6)
    assert rms == pytest.approx(22.50e-12, rel=1e-3)


def test_band_edges_between_grid_points():
    frequency = np.logspace(3, 8, 6)
    rms = jitter.rms_jitter(frequency, one_over_f2(-90, frequency), CARRIER, low=20e3, high=7e6)
    assert rms == pytest.approx(expected_jitter(-90, 20e3, 7e6), rel=1e-6)


def test_doubled_level_gives_3_db_more():
    frequency = np.logspace(3, 8, 21)
    level = one_over_f2(-95, frequency) + 10 * np.log10(1 + (1e5 / frequency))
    single = jitter.rms_jitter(frequency, level, CARRIER)
    double = jitter.rms_jitter(frequency, level + 10 * math.log10(2), CARRIER)
    gain = 20 * math.log10(double / single)
    print(f"doubled level: {gain:.4f} dB more jitter")
    assert gain == pytest.approx(3.0103, abs=1e-3)


def test_flat_density_integrates_to_its_width():
    frequency = np.array([1e3, 1e5, 1e8])
    assert jitter.integrate(frequency, np.full(3, 2.0)) == pytest.approx(2.0 * (15e6 - 10e3), rel=1e-9)


@pytest.mark.parametrize("frequency, level, message", [
    (np.array([1e5, 1e6, 1e8]), np.array([-90.0, -110.0, -150.0]), "spans"),
    (np.array([1e3, 1e6, 1e8]), np.array([-90.0, -110.0]), "points"),
    (np.array([1e3, 1e6, 1e8]), np.array([-90.0, np.nan, -150.0]), "NaN"),
    (np.array([1e3, 1e8, 1e6]), np.array([-90.0, -110.0, -150.0]), "rising"),
    (np.array([1e3]), np.array([-90.0]), "two"),
])
def test_bad_spectrum_fails(frequency, level, message):
    with pytest.raises(ValueError, match=message):
        jitter.rms_jitter(frequency, level, CARRIER)


# Spectra files
def test_spectra_file_round_trip(tmp_path, cases):
    frequency, columns = jitter.read_spectra(cases / "jitter_phase_noise.csv")
    assert list(columns) == ["ring", "pump", "total"]
    assert jitter.rms_jitter(frequency, columns["ring"], CARRIER) == pytest.approx(expected_jitter(-100), rel=1e-4)
    groups = {"ring": 2 * 10 ** (columns["ring"] / 10), "pump": 2 * 10 ** (columns["pump"] / 10)}
    jitter.write_spectra(tmp_path / "out.csv", frequency, groups)
    again, written = jitter.read_spectra(tmp_path / "out.csv")
    assert np.allclose(again, frequency)
    assert np.allclose(written["total"], columns["total"], atol=2e-3)


@pytest.mark.parametrize("name", ["jitter_garbled.csv", "empty.txt", "ragged.txt"])
def test_bad_spectra_file_fails(cases, name):
    with pytest.raises(ValueError):
        jitter.read_spectra(cases / name)


def test_spectra_file_short_of_the_band_fails(cases):
    frequency, columns = jitter.read_spectra(cases / "jitter_short.csv")
    with pytest.raises(ValueError, match="spans"):
        jitter.rms_jitter(frequency, columns["total"], CARRIER)


# Budget
def test_budget_adds_sources_in_power():
    frequency = np.logspace(3, 8, 11)
    ring = 2 * 10 ** (one_over_f2(-100, frequency) / 10)
    pump = ring / 4
    first = jitter.budget(frequency, {"ring": ring, "pump": pump}, CARRIER)
    second = jitter.budget(frequency, {"pump": pump, "ring": ring}, CARRIER)
    assert first == second
    assert first["pump"] == pytest.approx(first["ring"] / 2, rel=1e-9)
    assert first["total"] == pytest.approx(math.hypot(first["ring"], first["pump"]), rel=1e-9)


@pytest.mark.parametrize("bad", [0.0, np.nan])
def test_budget_fails_on_a_source_without_density(bad):
    frequency = np.logspace(3, 8, 11)
    ring = 2 * 10 ** (one_over_f2(-100, frequency) / 10)
    missing = ring.copy()
    missing[4] = bad
    with pytest.raises(ValueError, match="pump"):
        jitter.budget(frequency, {"ring": ring, "pump": missing}, CARRIER)


def test_empty_budget_fails():
    with pytest.raises(ValueError):
        jitter.budget(np.logspace(3, 8, 11), {}, CARRIER)


# Impulse sensitivity
def test_kicks_give_phase_and_sign():
    period = 1e-9
    clean = np.arange(60) * period
    kicks = np.array([10.25, 30.5]) * period
    shifts = np.array([-1e-12, 2e-12])
    kicked = clean.copy()
    for kick, shift in zip(kicks, shifts):
        kicked[clean > kick] += shift
    phases, values, measured = jitter.impulse_sensitivity(kicks, clean, kicked, 1e-15)
    assert measured == pytest.approx(period)
    assert phases == pytest.approx([0.25, 0.5])

    # An edge pulled early is a phase lead
    assert values == pytest.approx(-2 * math.pi * shifts / period / 1e-15, rel=1e-9)
    assert values[0] > 0 > values[1]


def test_kicks_with_unpaired_edges_fail():
    clean = np.arange(20) * 1e-9
    with pytest.raises(ValueError, match="pair"):
        jitter.impulse_sensitivity([5e-9, 10e-9], clean, clean[:-1], 1e-15)


def test_kicks_too_large_fail():
    clean = np.arange(20) * 1e-9
    with pytest.raises(ValueError, match="small"):
        jitter.impulse_sensitivity([5.1e-9, 10.1e-9], clean, clean + 0.3e-9 * (clean > 5.1e-9), 1e-15)


def test_periodic_interpolation_wraps():
    assert jitter.periodic([0.1, 0.6], [1.0, 3.0], [0.35, 0.85, 1.1]) == pytest.approx([2.0, 2.0, 1.0])


# Ring and loop sources
def test_ring_density_white_and_flicker():
    frequency = np.array([1e4, 1e6])
    sensitivity = np.array([1e12, -1e12, 3e12, 1e12])
    white = np.full((4, 2), 4e-24)
    flicker = np.full((4, 2), 1e-22)
    density = jitter.ring_phase_density(frequency, sensitivity, white, flicker)
    rate = np.mean(sensitivity ** 2) * 4e-24 + (np.mean(sensitivity) * 1e-11) ** 2
    assert density == pytest.approx(rate / (2 * math.pi * frequency) ** 2, rel=1e-9)

    # A sensitivity with no mean leaves the flicker out
    even = jitter.ring_phase_density(frequency, [1e12, -1e12], np.zeros((2, 2)), np.full((2, 2), 1e-22))
    assert even == pytest.approx([0.0, 0.0], abs=1e-40)


def test_ring_density_needs_matching_points():
    with pytest.raises(ValueError):
        jitter.ring_phase_density([1e4], [1e12, 1e12], np.zeros((3, 1)), np.zeros((3, 1)))


def test_pump_density_with_duty():
    density, floor = np.array([5e-22, 1e-22]), 1e-22
    density_at_1pct = jitter.pump_phase_density(density, floor, 0.01, 30e-6)
    expected = (1e-4 * density + (0.01 - 1e-4) * floor) * (2 * math.pi / 30e-6) ** 2
    assert density_at_1pct == pytest.approx(expected, rel=1e-9)

    # A flat density carries duty of its power, slow noise above the floor duty squared
    assert density_at_1pct[1] == pytest.approx(0.01 * 1e-22 * (2 * math.pi / 30e-6) ** 2, rel=1e-9)
    at_2pct = jitter.pump_phase_density(density, floor, 0.02, 30e-6)
    assert at_2pct[1] / density_at_1pct[1] == pytest.approx(2.0, rel=1e-9)
    slow = at_2pct - jitter.pump_phase_density(np.full(2, floor), floor, 0.02, 30e-6)
    slow_1pct = density_at_1pct - jitter.pump_phase_density(np.full(2, floor), floor, 0.01, 30e-6)
    assert slow[0] / slow_1pct[0] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("duty, floor", [(1.2, 1e-22), (0.0, 1e-22), (0.01, np.nan), (0.01, -1e-22)])
def test_pump_density_bad_input_fails(duty, floor):
    with pytest.raises(ValueError):
        jitter.pump_phase_density(np.array([1e-22]), floor, duty, 30e-6)


def test_edge_jitter_known_stage():
    # 1e-23 A^2/Hz, 100 uA into 20 fF at 1.8 V: half swing 180 ps
    sigma = jitter.edge_jitter(1e-23, 100e-6, 20e-15, 1.8)
    assert sigma == pytest.approx(math.sqrt(0.5e-23 * 180e-12) / 100e-6, rel=1e-9)
    with pytest.raises(ValueError):
        jitter.edge_jitter(1e-23, 0.0, 20e-15, 1.8)


def test_loop_transfers_at_their_ends():
    loop = jitter.Loop(icp=27.7e-6, r=12e3, c1=51e-12, c2=1.47e-12, kvco=1.04e9, n=32, t_ref=32e-9)
    low, high = 1e3, 100e6
    assert loop.oscillator_transfer(low)[0] < 1e-3
    assert loop.oscillator_transfer(high)[0] == pytest.approx(1.0, abs=0.01)
    assert loop.input_transfer(low)[0] == pytest.approx(32 ** 2, rel=1e-3)
    assert loop.input_transfer(high)[0] < 1.0


# Plot
def test_plot_from_a_run_folder(tmp_path, cases):
    from umbrack import jitter_plot
    out = tmp_path / "jitter.png"
    jitter_plot.phase_noise(cases, "test case", out)
    assert out.stat().st_size > 1000


def test_plot_without_spectra_fails(tmp_path):
    from umbrack import jitter_plot
    with pytest.raises(SystemExit, match="missing"):
        jitter_plot.phase_noise(tmp_path, "empty run", tmp_path / "jitter.png")


@pytest.mark.parametrize("name", ["detector, divider", "total", ""])
def test_spectra_file_refuses_a_bad_name(tmp_path, name):
    frequency = np.logspace(3, 8, 3)
    with pytest.raises(ValueError, match="comma"):
        jitter.write_spectra(tmp_path / "out.csv", frequency, {name: np.ones(3)})


# Ring device groups by net
NAMED = {"vdd", "vss", "ctrl", "ib", "pt1", "vbp", "vbn", "nvi", "nvs", "pb", "pbf", "n1", "k1_0", "nout", "osc"}


def test_drawn_ring_devices_grouped_by_net(cases):
    groups = bench.device_groups((cases / "ring_groups_drawn.spice").read_text(), NAMED)
    assert groups == {"x0": "ring", "x1": "vtoi", "x2": "vtoi", "x3": "vtoi", "x4": "vtoi", "x5": "bias_path",
                      "x6": "bias_path", "x7": "ring", "x8": "bias_path", "x9": "ring"}


def test_schematic_ring_groups_match_names():
    text = (bench.spice.ROOT / "spice" / "ring.spice").read_text()
    named = {net for nets in bench.subcircuit_devices(text, "ring").values() for net in nets}
    groups = bench.device_groups(text, named)
    # The V-to-I's two cascodes go with it, the bias copy's with the bias path
    assert {name for name, group in groups.items() if group == "vtoi"} == {"xmvi", "xrvi", "xmvd", "xmvm", "xmvk",
                                                                         "xmvc"}
    assert groups["xmcopy"] == groups["xmcc"] == groups["xmsum"] == groups["xrfilt"] == "bias_path"
    assert groups["xmps1"] == groups["xs3_3"] == groups["xmop2"] == "ring"


def test_unknown_ring_device_fails():
    with pytest.raises(bench.spice.SimulationError, match="does not hold"):
        bench.ring_group("xring_lock.x99", {"x0": "ring"})
    assert bench.ring_group("xprescaler_lock.xm1", {}) is None


def test_ring_netlist_without_end_fails():
    with pytest.raises(bench.spice.SimulationError, match="ends"):
        bench.subcircuit_devices(".subckt ring a b\nX0 a b vss sky130_fd_pr__res_high_po_0p35 l=1\n", "ring")


def test_cascode_bias_takes_its_neighbours_group():
    text = """.subckt ring vdd vss vreg ctrl osc
xmvm nc nvi vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1
xmcas vbn vcas nc vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5
xmcb vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xmsum vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=5
xmvi nvi ctrl nvs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1
xmps1 pt1 vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=50 l=0.3
xcd vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends ring
"""
    named = {net for nets in bench.subcircuit_devices(text, "ring").values() for net in nets}
    groups = bench.device_groups(text, named)
    print(f"groups with a cascode: {groups}")
    assert groups == {"xmvm": "vtoi", "xmcas": "bias_path", "xmcb": "bias_path", "xmsum": "bias_path",
                      "xmvi": "vtoi", "xmps1": "ring", "xcd": "ring"}


@pytest.mark.parametrize("lines", [("xmq nq nvi vdd vdd", "xmr vbn nq vss vss"),
                                   ("xmr vbn nq vss vss", "xmq nq nvi vdd vdd")])
def test_unknown_net_between_groups_takes_the_first_in_order(lines):
    devices = "\n".join(f"{line} sky130_fd_pr__nfet_01v8 w=1 l=1" for line in lines)
    text = f".subckt ring vdd vss\n{devices}\nxms ns ns vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1\n" \
           "xmt ns nq vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends ring\n"
    named = {net for nets in bench.subcircuit_devices(text, "ring").values() for net in nets}
    groups = bench.device_groups(text, named)
    assert groups["xmq"] == "vtoi" and groups["xmr"] == "bias_path"
    assert groups["xmt"] == groups["xms"] == "vtoi"


def test_device_with_no_group_fails():
    text = """.subckt ring vdd vss osc
xmps1 pt1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.3
xstray q1 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends ring
"""
    named = {net for nets in bench.subcircuit_devices(text, "ring").values() for net in nets}
    with pytest.raises(bench.spice.SimulationError, match="xstray on q1 q2 vss"):
        bench.device_groups(text, named)


# Regulator and reference
def test_supply_gain_from_two_rail_points():
    low, high = (1.38, 0.986e9), (1.42, 1.014e9)
    assert jitter.supply_gain(low, high) == pytest.approx(700e6, rel=1e-9)
    assert jitter.supply_gain(high, low) == pytest.approx(700e6, rel=1e-9)

    # A ring that slows as its rail rises keeps its sign
    assert jitter.supply_gain((1.38, 1.014e9), (1.42, 0.986e9)) == pytest.approx(-700e6, rel=1e-9)


@pytest.mark.parametrize("first, second, message", [
    ((1.40, 1.0e9), (1.40, 1.1e9), "both"),
    ((1.38, 1.0e9), (1.42, 1.0e9), "not connected"),
    ((1.38, np.nan), (1.42, 1.0e9), "finite"),
    ((1.38, 0.0), (1.42, 1.0e9), "positive"),
])
def test_supply_gain_bad_points_fail(first, second, message):
    with pytest.raises(ValueError, match=message):
        jitter.supply_gain(first, second)


def test_cycle_mean_over_whole_cycles():
    t = np.linspace(0, 20e-9, 4001)
    current = 0.4e-3 + 0.3e-3 * np.sin(2 * math.pi * 1e9 * t) + 0.1e-3 * np.sin(2 * math.pi * 2e9 * t)
    edges = np.arange(2, 18) * 1e-9 + 0.37e-9
    assert jitter.cycle_mean(t, current, edges) == pytest.approx(0.4e-3, rel=1e-4)

    # Part of a cycle would bias the mean
    partial = jitter.cycle_mean(t, current, [2e-9, 2.25e-9])
    assert partial == pytest.approx(0.4e-3 + 0.4e-3 / math.pi * 2, rel=1e-3)


@pytest.mark.parametrize("edges, message", [([1e-9], "two"), ([1e-9, 30e-9], "outside"), ([2e-9, 1e-9], "two")])
def test_cycle_mean_bad_edges_fail(edges, message):
    t = np.linspace(0, 20e-9, 101)
    with pytest.raises(ValueError, match=message):
        jitter.cycle_mean(t, np.ones_like(t), edges)


def test_flat_vreg_noise_gives_its_phase_density(cases):
    # 3, 12 and 4 nV/rtHz from the reference, regulator and bias, 13 nV/rtHz in all. The parts that
    # ngspice lists beside each device and the bias load's 1 nV/rtHz stay out of it.
    frequency, density, parts = bench.read_supply_noise(cases / "jitter_supply_noise.txt")
    assert density == pytest.approx(np.full(6, 169e-18), rel=1e-6)
    assert parts["reference"] == pytest.approx(np.full(6, 9e-18), rel=1e-6)
    assert parts["regulator"] == pytest.approx(np.full(6, 144e-18), rel=1e-6)
    assert parts["bias"] == pytest.approx(np.full(6, 16e-18), rel=1e-6)

    # 700 MHz/V turns it into K^2 S / f^2, -103.8 dBc/Hz at 1 MHz
    k_vreg = 700e6
    phase = jitter.control_phase_density(frequency, density, k_vreg)
    assert phase[3] == pytest.approx(700e6 ** 2 * 169e-18 / 1e12, rel=1e-6)
    assert jitter.dbc(phase[3]) == pytest.approx(-103.83, abs=0.01)
    rms = jitter.budget(frequency, {"supply": phase}, CARRIER)["supply"]
    expected = k_vreg * 13e-9 * math.sqrt(1 / 10e3 - 1 / 15e6) / (2 * math.pi * CARRIER)
    print(f"13 nV/rtHz through 700 MHz/V, open loop: {rms * 1e12:.3f} ps")
    assert rms == pytest.approx(expected, rel=1e-6)

    # Half the gain gives half the jitter
    half = jitter.budget(frequency, {"supply": jitter.control_phase_density(frequency, density, k_vreg / 2)},
                         CARRIER)["supply"]
    assert half == pytest.approx(rms / 2, rel=1e-9)


def test_missing_vreg_noise_file_fails(tmp_path):
    with pytest.raises(bench.spice.SimulationError, match="missing"):
        bench.read_supply_noise(tmp_path / "jitter_supply_noise.txt")


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "ragged.txt"])
def test_bad_vreg_noise_file_fails(cases, name):
    with pytest.raises(bench.spice.SimulationError):
        bench.read_supply_noise(cases / name)


def test_vreg_noise_without_the_reference_fails(tmp_path, cases):
    # Drop the reference's vector and the frequency column before it
    lines = (cases / "jitter_supply_noise.txt").read_text().splitlines()
    names = lines[0].split()
    dropped = {index for index, name in enumerate(names) if "xreference" in name}
    keep = [index for index in range(len(names)) if index not in dropped and index + 1 not in dropped]
    rows = [" ".join(line.split()[index] for index in keep) for line in lines]
    (tmp_path / "noise.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(bench.spice.SimulationError, match="reference"):
        bench.read_supply_noise(tmp_path / "noise.txt")


def test_noise_parts_are_not_sources():
    names = ["frequency", "onoise_spectrum", "onoise_q.xreference.xq1.qpnp", "onoise_q.xreference.xq1.qpnp_ib",
             "onoise_q.xreference.xq1.qpnp_1overf", "onoise.m.xregulator.xinr.mnfet",
             "onoise.m.xregulator.xinr.mnfet.1overf", "onoise.m.xregulator.xinr.mnfet.rd",
             "onoise_r.xbias.xrs.x0.rbody", "onoise_r.xbias.xrs.x0.rbody_thermal", "onoise_r.xbias.xrs.x0.rhead",
             "onoise_rpump_load", "onoise_rpump_load_thermal"]
    assert bench.noise_sources(names) == sorted([
        "onoise_q.xreference.xq1.qpnp", "onoise.m.xregulator.xinr.mnfet", "onoise_r.xbias.xrs.x0.rbody",
        "onoise_r.xbias.xrs.x0.rhead", "onoise_rpump_load"])


def test_non_finite_vreg_noise_fails(cases):
    with pytest.raises(bench.spice.SimulationError, match="not finite"):
        bench.read_supply_noise(cases / "jitter_supply_noise_nan.txt")


def rewrite_column(source, target, name, value):
    """Write the case file with one column set to value."""
    lines = source.read_text().splitlines()
    index = lines[0].split().index(name)
    rows = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[index] = value
        rows.append(" ".join(words))
    target.write_text("\n".join(rows) + "\n")


def test_vreg_noise_that_misses_its_total_fails(tmp_path, cases):
    # A total of 20 nV/rtHz, which the sources do not reach
    rewrite_column(cases / "jitter_supply_noise.txt", tmp_path / "noise.txt", "onoise_spectrum", "2e-08")
    with pytest.raises(bench.spice.SimulationError, match="miss onoise_spectrum"):
        bench.read_supply_noise(tmp_path / "noise.txt")


def test_vreg_noise_of_a_stray_block_fails(tmp_path, cases):
    text = (cases / "jitter_supply_noise.txt").read_text().replace("xbias.xrs", "xpump.xrs")
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(bench.spice.SimulationError, match="no supply block"):
        bench.read_supply_noise(tmp_path / "noise.txt")


@pytest.mark.parametrize("density, message", [
    (np.array([169e-18, np.nan, 169e-18]), "NaN"),
    (np.array([169e-18, np.inf, 169e-18]), "NaN"),
    (np.array([169e-18, 169e-18]), "points"),
    (None, "points"),
    (np.array([169e-18, -1e-18, 169e-18]), "negative"),
])
def test_bad_vreg_density_fails(density, message):
    frequency = np.array([1e4, 1e5, 1e6])
    with pytest.raises(ValueError, match=message):
        jitter.control_phase_density(frequency, density, 700e6)


def test_non_finite_vreg_gain_fails():
    frequency = np.array([1e4, 1e5, 1e6])
    with pytest.raises(ValueError, match="finite"):
        jitter.control_phase_density(frequency, np.full(3, 169e-18), math.nan)


def test_silent_device_ranks_at_zero():
    frequency = np.logspace(3, 8, 6)
    assert bench.device_jitter(frequency, np.zeros(6)) == 0.0
    level = bench.device_jitter(frequency, np.full(6, 1e-12) * (1e6 / frequency) ** 2)
    assert level == pytest.approx(math.sqrt(1e-12 * 1e12 * (1 / 10e3 - 1 / 15e6)) / (2 * math.pi * CARRIER), rel=1e-6)
    with pytest.raises(ValueError, match="positive"):
        bench.device_jitter(frequency, np.array([1e-12, 0, 1e-12, 1e-12, 1e-12, 1e-12]))
