"""Replica amplifier loop-gain measurement."""

import math
from pathlib import Path

import numpy as np
import pytest

from umbrack import spice
from umbrack.benches import pump, pump_amp

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(2, 9, 281)


def two_pole(a0, f1, f2):
    """Return a two-pole loop gain over FREQUENCY and its margin worked out in closed form."""
    s = 2j * np.pi * FREQUENCY
    gain = a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))

    # Solve |T|^2 = 1 for w^2, a quadratic
    a, b = 1 / (2 * np.pi * f1) ** 2, 1 / (2 * np.pi * f2) ** 2
    w2 = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - a0 ** 2))) / (2 * a * b)
    w = math.sqrt(w2)
    margin = 180 - math.degrees(math.atan(w * math.sqrt(a)) + math.atan(w * math.sqrt(b)))
    return gain, margin, w / (2 * math.pi)


def injections(gain):
    """Return the voltage and current ratios that a break with finite impedances gives for gain."""
    s = 2j * np.pi * FREQUENCY
    source = 20e3 + 0 * s
    load = 1 / (s * 100e-15 + 1e-9)
    forward = gain * (source + load) / load
    return forward + source / load, (1 + forward) * load / source


def write_point(folder, code, ctrl, gain):
    """Write the three wrdata files of one point, as ngspice would for this loop gain."""
    tv, ti = injections(gain)
    load = 1 / (1 + tv)
    driver = load - 1
    through = -1 / (1 + ti)
    closed = gain / (1 + gain)
    point = pump_amp.tag(code, ctrl)
    for name, vectors in (("v", (driver, load)), ("i", (through,)), ("c", (closed,))):
        columns = []
        for vector in vectors:
            columns += [FREQUENCY, vector.real, vector.imag]
        np.savetxt(folder / f"pump_amp_{name}_{point}.txt", np.column_stack(columns), fmt="%.12e")


def test_two_pole_loop_gives_its_margin():
    gain, margin, crossover = two_pole(1e4, 300.0, 3e6)
    measured, at = pump_amp.phase_margin(FREQUENCY, gain)
    print(f"margin {measured:.2f} against {margin:.2f} degrees")
    assert measured == pytest.approx(margin, abs=0.3)
    assert at == pytest.approx(crossover, rel=0.02)


def test_twice_the_gain_reads_a_smaller_margin():
    gain, margin, _ = two_pole(1e4, 300.0, 3e6)
    doubled, _ = pump_amp.phase_margin(FREQUENCY, 2 * gain)
    assert margin - doubled > 5


def test_injections_recover_the_loop_gain():
    gain, margin, _ = two_pole(1e4, 300.0, 3e6)
    tv, ti = injections(gain)
    assert np.allclose(pump_amp.loop_gain(tv, ti), gain, rtol=1e-9)
    assert not np.allclose(tv, gain, rtol=0.05)
    measured, _ = pump_amp.phase_margin(FREQUENCY, pump_amp.loop_gain(tv, ti))
    assert measured == pytest.approx(margin, abs=0.3)


def test_positive_feedback_fails():
    gain, _, _ = two_pole(1e4, 300.0, 3e6)
    with pytest.raises(ValueError, match="negative feedback"):
        pump_amp.phase_margin(FREQUENCY, -gain)


def test_loop_that_never_crosses_unity_fails():
    gain, _, _ = two_pole(1e4, 300.0, 3e6)
    with pytest.raises(ValueError, match="never falls"):
        pump_amp.phase_margin(FREQUENCY[:120], gain[:120])
    with pytest.raises(ValueError, match="not above unity"):
        pump_amp.phase_margin(FREQUENCY, gain / 1e5)


def test_garbled_gain_fails():
    gain, _, _ = two_pole(1e4, 300.0, 3e6)
    gain[40] = np.nan
    with pytest.raises(ValueError):
        pump_amp.phase_margin(FREQUENCY, gain)
    with pytest.raises(ValueError):
        pump_amp.phase_margin(FREQUENCY[::-1], gain[::-1])
    with pytest.raises(ValueError):
        pump_amp.phase_margin(FREQUENCY[:10], gain[:11])


def test_least_margin_is_picked_in_both_orders():
    points = {(1, 0.45): 62.0, (31, 0.85): 41.5, (16, 1.25): 75.0}
    assert pump_amp.least(points) == ((31, 0.85), 41.5)
    assert pump_amp.least(dict(reversed(list(points.items())))) == ((31, 0.85), 41.5)


def test_least_refuses_no_points_or_nan():
    with pytest.raises(ValueError):
        pump_amp.least({})
    with pytest.raises(ValueError):
        pump_amp.least({(1, 0.45): 60.0, (31, 0.85): float("nan")})


def test_peaking_of_an_underdamped_loop():
    # A second-order loop at damping 0.12 peaks by 1 / (2 zeta sqrt(1 - zeta^2)), 12.4 dB
    zeta = 0.12
    s = 2j * np.pi * FREQUENCY / 3e6
    closed = 1 / (s ** 2 + 2 * zeta * s + 1)
    expected = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2))
    assert pump_amp.peaking_db(FREQUENCY, closed) == pytest.approx(expected, abs=0.1)


def test_points_read_back_from_files(tmp_path):
    margins = {}
    for code, a0 in ((1, 1e4), (31, 3e4)):
        for ctrl in (0.45, 0.85):
            gain, margin, _ = two_pole(a0 * (1 + ctrl), 300.0, 3e6)
            write_point(tmp_path, code, ctrl, gain)
            margins[(code, ctrl)] = margin
    results = pump_amp.evaluate(tmp_path, codes=(1, 31), controls=(0.45, 0.85))
    for key, margin in margins.items():
        print(f"point {key}: {results[key]['margin']:.2f} against {margin:.2f} degrees")
        assert results[key]["margin"] == pytest.approx(margin, abs=0.3)
        assert results[key]["peaking"] > 0
    worst = min(margins, key=margins.get)
    assert pump_amp.least({key: result["margin"] for key, result in results.items()})[0] == worst


def test_missing_point_file_fails(tmp_path):
    gain, _, _ = two_pole(1e4, 300.0, 3e6)
    write_point(tmp_path, 1, 0.45, gain)
    (tmp_path / "pump_amp_i_1_45.txt").unlink()
    with pytest.raises(ValueError, match="missing"):
        pump_amp.evaluate(tmp_path, codes=(1,), controls=(0.45,))


def test_garbled_file_fails(cases):
    with pytest.raises(ValueError, match="not numbers"):
        pump_amp.read_complex(cases / "pump_amp_garbled.txt", 2)
    with pytest.raises(ValueError, match="columns"):
        pump_amp.read_complex(cases / "pump_amp_garbled.txt", 1)
    with pytest.raises(ValueError, match="too few"):
        pump_amp.read_complex(cases / "pump_amp_one_point.txt", 1)
    with pytest.raises(ValueError, match="missing"):
        pump_amp.read_complex(cases / "pump_amp_none.txt", 1)


def test_break_moves_only_the_gates_on_the_node(cases):
    probe, moved = pump_amp.broken((cases / "pump_amp_cell.spice").read_text(), "rep", "cell")
    lines = probe.splitlines()
    assert moved == 1
    assert lines[0] == f".subckt {pump_amp.PROBE} vdd vss ctrl out rep {pump_amp.BREAK}"
    assert any(line.startswith(f"xin1 m {pump_amp.BREAK} t ") for line in lines)
    assert any(line.startswith("xrep rep g vdd vdd") and "l=5.6" in line for line in lines)
    assert any(line.startswith("xcc g rep ") for line in lines)


def test_break_of_the_pump_takes_both_input_pairs():
    _, moved = pump_amp.broken((ROOT / "spice" / "pump.spice").read_text())
    assert moved == 2
    _, moved = pump_amp.broken((ROOT / "spice" / "pump.spice").read_text(), "dummy")
    assert moved == 2


def test_break_without_a_loop_fails(cases):
    text = (cases / "pump_amp_cell.spice").read_text()
    with pytest.raises(ValueError, match="no transistor gate"):
        pump_amp.broken(text, "nowhere", "cell")
    with pytest.raises(ValueError, match="no complete subcircuit"):
        pump_amp.broken(text, "rep", "pump")
    with pytest.raises(ValueError, match="no complete subcircuit"):
        pump_amp.broken(text.replace(".ends cell", ""), "rep", "cell")
    with pytest.raises(ValueError, match="already a net"):
        pump_amp.broken(text.replace(" t vss", f" {pump_amp.BREAK} vss"), "rep", "cell")


def test_points_cover_the_pump_bench():
    assert pump_amp.tag(31, 0.85) == "31_85"
    assert tuple(pump.CODES) == (1, 16, 31) and tuple(pump.CONTROLS) == (0.45, 0.85, 1.25)


def test_netlist_of_includes_is_followed(cases, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "pump_amp_includes.spice"))
    _, moved = pump_amp.broken(pump_amp.source_netlist())
    assert moved == 2


def test_missing_netlist_fails(cases, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "pump_amp_no_netlist.spice"))
    with pytest.raises(spice.SimulationError, match="missing"):
        pump_amp.source_netlist()
