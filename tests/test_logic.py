"""Tests of the logic bench's measurements."""

import math

import pytest

from umbrack import spice
from umbrack.benches import logic

F_REF = 31.25e6


# Reset test log

def test_unknown_bits_read_from_log(cases):
    assert logic.unknown_bits((cases / "logic_reset_two.txt").read_text()) == 2


@pytest.mark.parametrize("name, message", [
    ("logic_reset_unfinished.txt", "did not finish"),
    ("logic_reset_garbled.txt", "found 0"),
    ("logic_reset_twice.txt", "found 2"),
    ("empty.txt", "found 0"),
])
def test_unknown_bits_refuses_bad_log(cases, name, message):
    with pytest.raises(ValueError, match=message):
        logic.unknown_bits((cases / name).read_text())


# Pump code

@pytest.mark.parametrize("dc, code", [
    (51, 18),     # 18.04
    (60, 15),     # 15.33
    (80, 12),     # 11.5 rounds up
    (47, 20),     # 19.57
    (79, 12),     # 11.65
    (30, 31),     # 30.7
    (29, 31),     # 31.7, clamped
    (8, 31),
    (1000, 1),    # 0.92
])
def test_pump_code_rounds_gain_over_dc(dc, code):
    assert logic.expected_pump_code(dc, gain=920) == code


@pytest.mark.parametrize("dc", [7, 0, -1, -40])
def test_pump_code_of_failed_calibration_is_31(dc):
    assert logic.expected_pump_code(dc, gain=920) == 31


def test_gain_read_from_rtl(cases):
    assert logic.rtl_gain(cases / "logic_pump_code_gain460.sv") == 460
    assert logic.expected_pump_code(51, gain=460) == 9
    assert logic.expected_pump_code(51) == logic.expected_pump_code(51, gain=logic.rtl_gain())


@pytest.mark.parametrize("name, message", [
    ("logic_pump_code_no_gain.sv", "found 0"),
    ("logic_pump_code_two_gains.sv", "found 2"),
    ("empty.txt", "found 0"),
])
def test_gain_refuses_bad_rtl(cases, name, message):
    with pytest.raises(spice.SimulationError, match=message):
        logic.rtl_gain(cases / name)


def test_gain_of_a_missing_file_fails(cases):
    with pytest.raises(OSError):
        logic.rtl_gain(cases / "logic_pump_code_missing.sv")


# Band choice

def table(first=1.6e9, ratio=0.9):
    return [first * ratio ** band for band in range(16)]


def test_count_distance_is_symmetric_and_scaled():
    assert logic.count_distance(1.1e9, 1.0e9) == pytest.approx(3.2)
    assert logic.count_distance(0.9e9, 1.0e9) == pytest.approx(3.2)
    assert logic.count_distance(1.0e9, 0.5e9) == pytest.approx(32.0)


@pytest.mark.parametrize("frequency, target", [(0.0, 1e9), (1e9, -1e9), (math.nan, 1e9)])
def test_count_distance_refuses_bad_frequency(frequency, target):
    with pytest.raises(ValueError):
        logic.count_distance(frequency, target)


def test_band_choice_nearest_and_close_neighbour():
    bands = table()
    # Band 4 is 1.0498 GHz and band 5 0.9448 GHz: 1.59 and 1.77 counts from 1 GHz
    best, allowed = logic.band_choices(bands, 1.0e9)
    assert best == 4
    assert allowed == {4, 5}


def test_band_choice_far_neighbour_refused_in_both_orders():
    bands = table()
    # 0.999 x band 4: band 4 is 0.03 counts off, band 5 and band 3 are more than one count further
    best, allowed = logic.band_choices(bands, bands[4] * 0.999)
    assert best == 4 and allowed == {4}
    reversed_bands = list(reversed(bands))
    best, allowed = logic.band_choices(reversed_bands, bands[4] * 0.999)
    assert best == 11 and allowed == {11}


def test_band_choice_at_either_end():
    bands = table()
    assert logic.band_choices(bands, 3e9) == (0, {0})
    assert logic.band_choices(bands, 0.1e9) == (15, {15})


def test_band_choice_needs_sixteen_bands():
    with pytest.raises(ValueError, match="16 band"):
        logic.band_choices(table()[:15], 1e9)


# Register reads

READS = [
    (1.0e-6, 2, 0b0010000),
    (1.5e-6, 3, 7),
    (2.0e-6, 2, 0b0000001),
    (2.5e-6, 2, 0b0100001),
    (3.0e-6, 2, 0b0000001),
    (3.5e-6, 4, 0xF6),
]


def test_status_seen_finds_first_set_bit():
    assert logic.status_seen(READS, "locked") == 2.0e-6
    assert logic.status_seen(READS, "n_error") == 2.5e-6
    assert logic.status_seen(READS, "busy") == 1.0e-6
    assert logic.status_seen(READS, "busy", 1.1e-6) is None
    assert logic.status_seen(READS, "band_fail") is None


def test_last_read_and_signed_gain():
    assert logic.last_read(READS, 2) == 1
    assert logic.last_read(READS, 2, 2.9e-6) == 0b0100001
    assert logic.signed_byte(logic.last_read(READS, 4)) == -10
    assert logic.signed_byte(0x7F) == 127
    assert logic.signed_byte(0x80) == -128


def test_missing_read_fails():
    with pytest.raises(ValueError, match="register 5"):
        logic.last_read(READS, 5)
    with pytest.raises(ValueError, match="register 3"):
        logic.last_read(READS, 3, 1.0e-6)


def test_signed_byte_refuses_out_of_range():
    with pytest.raises(ValueError):
        logic.signed_byte(256)
    with pytest.raises(ValueError):
        logic.signed_byte(-1)


def test_changes_window_and_missing_signal():
    outputs = {"cal": [(0.2e-6, 1), (17e-6, 0), (26e-6, 1)]}
    assert logic.changes(outputs, "cal", 17e-6, 26e-6) == [(17e-6, 0)]
    assert logic.changes(outputs, "cal", 0.0, 30e-6) == outputs["cal"]
    with pytest.raises(ValueError, match="band"):
        logic.changes(outputs, "band", 0.0, 1.0)


# Tap spans and counts

def test_high_spans_pair_rises_with_falls():
    outputs = {"t1": [(0.0, 0), (12e-6, 1), (16e-6, 0), (30e-6, 1), (34e-6, 0), (40e-6, 1)]}
    assert logic.high_spans(outputs, "t1", 0.0, 50e-6) == [(12e-6, 16e-6), (30e-6, 34e-6)]
    # A span already high at the start, or still high at the end, is left out
    assert logic.high_spans(outputs, "t1", 14e-6, 50e-6) == [(30e-6, 34e-6)]
    with pytest.raises(ValueError, match="t0"):
        logic.high_spans(outputs, "t0", 0.0, 50e-6)


def tap_edges(rate, rise, fall):
    """fb edges at rate over a tap span, at twice the rate while the ladder settles and the count hands back."""
    period = 1 / F_REF
    settled, handed = rise + 12 * period, fall - 8 * period
    fast = edges(1 / (2 * rate), int((settled - rise) * 2 * rate), rise)
    steady = edges(1 / rate, int((handed - settled) * rate) + 1, settled + 1e-12)
    tail = edges(1 / (2 * rate), int((fall - handed) * 2 * rate), handed + 1e-12)
    return fast + steady + tail


def test_tap_count_from_settled_rate():
    period = 1 / F_REF
    rise, fall = 10e-6, 10e-6 + 150 * period
    assert logic.tap_count(tap_edges(1.1 * F_REF, rise, fall), (rise, fall)) == pytest.approx(140.8, abs=0.01)
    assert logic.tap_count(tap_edges(0.45 * F_REF, rise, fall), (rise, fall)) == pytest.approx(57.6, abs=0.01)


def test_tap_count_needs_a_long_span_with_edges():
    period = 1 / F_REF
    rise = 10e-6
    with pytest.raises(ValueError, match="too short"):
        logic.tap_count(tap_edges(F_REF, rise, rise + 80 * period), (rise, rise + 80 * period))
    with pytest.raises(ValueError, match="too few fb edges"):
        logic.tap_count([rise + 5 * period, rise + 150 * period], (rise, rise + 150 * period))


# Slip rate

def edges(period, count, start=0.0):
    return [start + period * index for index in range(count)]


def test_slip_interval_fast_and_slow_fb():
    period = 1 / F_REF
    refs = edges(period, 400)
    assert logic.slip_interval(refs, edges(period * 74 / 75, 400, 3e-9), 0.0, 350 * period) == pytest.approx(74, rel=1e-3)
    assert logic.slip_interval(refs, edges(period * 74 / 73, 400, 3e-9), 0.0, 350 * period) == pytest.approx(74, rel=1e-3)
    assert logic.slip_interval(refs, edges(period * 37 / 38, 400, 3e-9), 0.0, 350 * period) == pytest.approx(37, rel=1e-3)


def test_slip_interval_of_locked_fb_is_infinite():
    period = 1 / F_REF
    assert logic.slip_interval(edges(period, 100), edges(period, 100, 1e-9), 0.0, 90 * period) > 1e6


def test_slip_interval_needs_edges():
    period = 1 / F_REF
    with pytest.raises(ValueError, match="too few edges"):
        logic.slip_interval(edges(period, 100), [], 0.0, 90 * period)


class LineRing:
    """Ring whose frequency rises 0.8 of itself per volt about the mid tap."""

    tap_mid, tap_a, tap_b = 0.85, 0.6, 1.1
    band_mid_hz = [1.2e9] * 16

    def frequency(self, band, ctrl, scale=1.0, gain=1.0):
        return scale * self.band_mid_hz[band] * (1.0 + gain * 0.8 * (ctrl - self.tap_mid))


def test_reach_gain_puts_the_target_between_the_taps():
    ring = LineRing()
    scale = 0.75 * 1.0e9 / 1.2e9
    gain = logic.reach_gain(ring, 0, scale, 1.0e9, 0.8)
    assert ring.frequency(0, 0.85 + 0.8 * 0.25, scale, gain) == pytest.approx(1.0e9, rel=1e-6)
    assert ring.frequency(0, ring.tap_b, scale, gain) > 1.0e9


def test_reach_gain_refuses_a_target_out_of_range():
    with pytest.raises(ValueError, match="gain_scale"):
        logic.reach_gain(LineRing(), 0, 0.1, 1.0e9, 0.8)


# Restart on a change of reg_bypass

def bypass_run(restarts=True, bypass=True):
    """Return a run in which reg_bypass rises at 10 us, with or without the restart that must follow."""
    from umbrack.model.run import Case, Result

    period = 1 / F_REF
    start = 10e-6
    close = start + 550 * period
    outputs = {"t0": [(0.0, 0)], "t1": [(0.0, 0)]}
    if bypass:
        outputs["reg_bypass"] = [(0.0, 0), (start + period, 1)]
    if restarts:
        outputs.update(cal=[(0.0, 0), (start + 4 * period, 1), (close, 0)],
                       loop_en=[(0.0, 1), (start + 4 * period, 0), (close, 1)],
                       band=[(0.0, 4), (start + 3 * period, 0), (start + 40 * period, 8), (start + 200 * period, 4)])
        status = [(start + 10 * period, 0b0010000), (start + 300 * period, 0b0010000), (close + 150 * period, 0b0000001)]
    else:
        outputs.update(cal=[(0.0, 0)], loop_en=[(0.0, 1)], band=[(0.0, 4)])
        status = [(start + 10 * period, 0b0000001), (start + 300 * period, 0b0000001)]
    stop = close + 200 * period
    reads = [(time, logic.STATUS, data) for time, data in status]
    reads += [(stop - 0.6e-6, logic.BAND, 4), (stop - 0.5e-6, logic.GAIN_REGISTER, 67),
              (stop - 0.4e-6, logic.PUMP, logic.expected_pump_code(67))]
    result = Result(case=Case(name="bypass", n=32), ref_edges=[], fb_edges=[], outputs=outputs, reads=reads,
                    ctrl=([], []), cpu_s=0.0)
    return result, start, stop


def test_bypass_restart_passes_a_restart_and_lock():
    result, start, stop = bypass_run()
    case = logic.Case("bypass")
    logic.check_bypass_restart(case, result, table(), 1, start, stop)
    assert case.checks >= 8 and case.failures == 0


def test_bypass_restart_fails_without_restart_or_with_the_wrong_level():
    result, start, stop = bypass_run(restarts=False)
    case = logic.Case("bypass")
    logic.check_bypass_restart(case, result, table(), 1, start, stop)
    assert case.failures == 3

    result, start, stop = bypass_run()
    case = logic.Case("bypass")
    logic.check_bypass_restart(case, result, table(), 0, start, stop)
    assert case.failures == 2


def test_bypass_restart_needs_the_output():
    result, start, stop = bypass_run(bypass=False)
    with pytest.raises(ValueError, match="reg_bypass"):
        logic.check_bypass_restart(logic.Case("bypass"), result, table(), 1, start, stop)
