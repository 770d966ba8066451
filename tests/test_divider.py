"""Divider bench measurement tests."""

import shutil

import numpy as np
import pytest

from umbrack import spice
from umbrack.benches import divider

VDD = 1.8
PERIOD = 1e-9 / 2.0


def record(fb_cycles, cycles, points=20):
    """Return time, osc and fb with osc rising at every whole cycle and fb rising at fb_cycles."""
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    osc = VDD / 2 * (1 + np.sin(2 * np.pi * t / PERIOD))
    fb = np.zeros_like(t)
    for start in fb_cycles:
        fb += np.interp(t, np.array([start, start + 0.1, start + 1, start + 1.1]) * PERIOD,
                        [0.0, VDD, VDD, 0.0], left=0.0, right=0.0)
    return t, osc, fb


def edges(first, n, stop):
    """Return fb edges every n cycles from first, before stop."""
    return list(np.arange(first, stop, n))


def test_bits_of_known_ratios():
    assert divider.bits(16) == [0, 0, 0, 1, 0, 0]
    assert divider.bits(17) == [0, 0, 0, 1, 0, 1]
    assert divider.bits(32) == [0, 0, 0, 0, 1, 0]


def test_schedule_lengths():
    slots = divider.schedule([16, 17, 32])
    assert slots[0] == (0, divider.START_CYCLES + 3 * 16 + 4)
    assert slots[1][0] == slots[0][1]
    assert slots[1][1] - slots[1][0] == divider.LOAD_CYCLES + 17 + 1 + 3 * 17 + 2
    assert slots[2][1] - slots[2][0] == divider.LOAD_CYCLES + 32 + 1 + 3 * 32 + 2


def test_bit_source_holds_each_slot():
    n_values = [16, 17, 31]
    slots = divider.schedule(n_values)
    levels = list(zip(*(divider.bits(n) for n in n_values)))
    for name, level in zip(divider.BITS, levels):
        line = divider.bit_source(name, level, slots, PERIOD, VDD)
        values = [float(field) for field in line.split("pwl(")[1].rstrip(")").split()]
        times, volts = np.array(values[0::2]), np.array(values[1::2])
        for (start, stop), bit in zip(slots, level):
            middle = (start + stop) / 2 * PERIOD
            assert np.interp(middle, times, volts) == pytest.approx(bit * VDD)


def test_ratios_of_known_counts():
    t, osc, fb = record([10.5, 26.5, 43.5, 59.5], 70)
    assert divider.ratios(t, osc, fb, VDD) == [16, 17, 16]
    assert divider.ratios(t, osc, fb, VDD, start=20 * PERIOD) == [17, 16]


def slots_record(bad=None):
    """Return a record of N = 16 then 17, with one 17 period stretched to 18 if bad is given."""
    first, second = divider.schedule([16, 17])
    fb = edges(20.5, 16, first[1] + 1)
    tail = fb[-1] + 16
    later = [tail + 17 * k for k in range(5)]
    if bad is not None:
        later = later[:bad] + [edge + 1 for edge in later[bad:]]
    return record(fb + later, second[1])


def test_judge_passes_exact_slots():
    results = divider.judge(*slots_record(), VDD, [16, 17], PERIOD)
    assert [good for _, _, good in results] == [True, True]
    assert results[1][1][-3:] == [17, 17, 17]


def test_judge_fails_a_stretched_period():
    results = divider.judge(*slots_record(bad=3), VDD, [16, 17], PERIOD)
    assert [good for _, _, good in results] == [True, False]
    assert 18 in results[1][1]


def test_judge_ignores_the_period_at_the_change():
    # The second slot opens with a 16-cycle period that started before its load cycles
    t, osc, fb = slots_record()
    results = divider.judge(t, osc, fb, VDD, [16, 17], PERIOD)
    start = divider.schedule([16, 17])[1][0]
    assert divider.ratios(t, osc, fb, VDD, start * PERIOD, t[-1])[0] == 16
    assert 16 not in results[1][1]
    assert results[1][2]


def test_judge_refuses_a_short_record():
    t, osc, fb = slots_record()
    keep = t < t[-1] / 2
    with pytest.raises(spice.SimulationError, match="before its last slot"):
        divider.judge(t[keep], osc[keep], fb[keep], VDD, [16, 17], PERIOD)


def test_judge_fails_a_slot_without_edges():
    t, osc, _ = slots_record()
    results = divider.judge(t, osc, np.zeros_like(t), VDD, [16, 17], PERIOD)
    assert [good for _, _, good in results] == [False, False]


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_load_refuses_garbled_and_missing_records(tmp_path, cases):
    shutil.copy(cases / "garbled.txt", tmp_path / "divider.txt")
    with pytest.raises((ValueError, spice.SimulationError)):
        divider.load(tmp_path / "divider.txt")
    shutil.copy(cases / "empty.txt", tmp_path / "empty.txt")
    with pytest.raises((ValueError, spice.SimulationError)):
        divider.load(tmp_path / "empty.txt")
    with pytest.raises(OSError):
        divider.load(tmp_path / "missing.txt")


def test_clock_source_crosses_like_a_fifth_period_ramp():
    expression = divider.clock_source(2.0, VDD)
    t = np.linspace(0, 10 * PERIOD, 200001)
    v = eval(expression.replace("tanh", "np.tanh").replace("sin", "np.sin"), {"np": np, "time": t})
    rises = divider.rising(t, v, VDD / 2)
    assert np.diff(rises) == pytest.approx(PERIOD, rel=1e-6)
    assert np.mean(v > VDD / 2) == pytest.approx(0.5, abs=1e-3)
    slope = np.max(np.diff(v) / np.diff(t))
    assert slope == pytest.approx(VDD / (0.2 * PERIOD), rel=0.01)
    assert v.min() < 0.1 and v.max() > VDD - 0.1
