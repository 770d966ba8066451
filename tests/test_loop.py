"""Loop bench trim and alignment"""

import numpy as np
import pytest

from umbrack import spice
from umbrack.benches import loop
from umbrack.model import analysis

CONTROLS = [0.48, 0.65, 0.79, 1.05, 1.095]


def curve(c, scale=1.0):
    return scale * (0.95e9 + 700e6 * (c - 0.8) - 230e6 * (c - 0.8) ** 2)


# Trim on the quadratic
def test_trim_solves_the_quadratic_at_the_target():
    fit, control = loop.fit_oscillator(CONTROLS, [curve(c) for c in CONTROLS], 0.8, curve(0.8))
    assert curve(control) == pytest.approx(loop.TARGET, rel=1e-7)
    assert control == pytest.approx(0.873189, abs=2e-6)
    assert fit["k1"] == pytest.approx(700e6, rel=1e-6)


def test_trim_scales_the_curve_to_the_open_loop_run():
    open_frequency = 1.006 * curve(0.8)
    _, control = loop.fit_oscillator(CONTROLS, [curve(c) for c in CONTROLS], 0.8, open_frequency)
    assert curve(control, 1.006) == pytest.approx(loop.TARGET, rel=1e-7)

    # A straight line from the preset, or the scale turned over, misses by far more
    assert abs(curve(control) - loop.TARGET) > 1e6


def test_trim_ignores_the_order_of_the_sweep():
    forward = loop.fit_oscillator(CONTROLS, [curve(c) for c in CONTROLS], 0.8, curve(0.8))[1]
    backward = loop.fit_oscillator(CONTROLS[::-1], [curve(c) for c in CONTROLS[::-1]], 0.8, curve(0.8))[1]
    assert forward == pytest.approx(backward, abs=1e-9)


def test_trim_takes_the_root_nearer_the_preset():
    controls = [0.5, 0.6, 0.7, 0.8, 0.9]
    bowed = [1.0e9 + 4e9 * (c - 0.7) ** 2 - 0.02e9 for c in controls]
    _, low = loop.fit_oscillator(controls, bowed, 0.6, np.polyval(np.polyfit(controls, bowed, 2), 0.6))
    _, high = loop.fit_oscillator(controls, bowed, 0.8, np.polyval(np.polyfit(controls, bowed, 2), 0.8))
    assert low == pytest.approx(0.7 - np.sqrt(0.005), abs=1e-5)
    assert high == pytest.approx(0.7 + np.sqrt(0.005), abs=1e-5)


def test_trim_fails_when_the_target_is_out_of_reach():
    with pytest.raises(spice.SimulationError, match="does not reach"):
        loop.fit_oscillator(CONTROLS, [curve(c, 0.5) for c in CONTROLS], 0.8, curve(0.8, 0.5))


# Probe against a linear loop
def linear_loop(offsets, gain=1.0, icp=13 * 1.862e-6 * 1.6, r=12.5e3, c1=51.0e-12, c2=1.5e-12, kvco=1.217e9):
    """Return fb - ref of a linear charge-pump loop at N = 32, cycle by cycle, for the given reference moves.

    The defaults are the loop bench's at tt: code 13, the charge slope at the lock point, the fitted filter
    and the ring's gain at 1.0 GHz.
    """
    period = loop.T_REF
    system = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0],
                       [1 / (r * c2), -1 / (r * c2), 0.0],
                       [0.0, -kvco / loop.TARGET, 0.0]])

    # Take the filter and ring over one reference cycle by scaling and squaring
    scaled = system * period / 2 ** 12
    step, term = np.eye(3), np.eye(3)
    for k in range(1, 16):
        term = term @ scaled / k
        step = step + term
    for _ in range(12):
        step = step @ step

    # Start in lock: mid, ctrl and the fb edge's shift all at zero
    state = np.zeros(3)
    errors = []
    for offset in offsets:
        error = state[2] + offset
        errors.append(error)
        state[1] += gain * icp * error / c2
        state = step @ state
    return np.array(errors)


def test_linear_loop_corrects_a_late_fb():
    errors = linear_loop([0, 20e-12] + [20e-12] * 20)
    assert errors[1] == pytest.approx(20e-12)
    assert 0 < errors[2] < errors[1]
    assert abs(errors[-1]) < 3e-12


@pytest.mark.parametrize("gain", [1.25, 1 / 1.25])
def test_probe_reads_a_quarter_gain_error_above_the_limit(gain):
    transistor = linear_loop(loop.PROBE_OFFSETS)
    model = linear_loop(loop.PROBE_OFFSETS, gain=gain)
    assert analysis.agreement_pct(model, transistor, loop.PROBE_STEP) > 20
    assert analysis.agreement_pct(transistor, model, loop.PROBE_STEP) > 20


@pytest.mark.parametrize("slope", [1.0, 1.6, 2.4])
def test_probe_reads_the_same_gain_under_five_percent(slope):
    transistor = linear_loop(loop.PROBE_OFFSETS, icp=13 * 1.862e-6 * slope)
    model = linear_loop(loop.PROBE_OFFSETS, icp=13 * 1.862e-6 * slope, c2=1.4e-12)
    assert analysis.agreement_pct(model, transistor, loop.PROBE_STEP) < 5
    assert analysis.agreement_pct(model, linear_loop(loop.PROBE_OFFSETS, icp=13 * 1.862e-6 * slope * 1.25),
                                  loop.PROBE_STEP) > 20


def test_probe_steps_the_reference_and_holds_it():
    moves = np.diff(loop.PROBE_OFFSETS)
    assert np.count_nonzero(moves) == loop.PROBE_RAMP
    assert np.allclose(moves[:loop.PROBE_RAMP], loop.PROBE_STEP)
    assert len(loop.PROBE_OFFSETS) == loop.PROBE_CYCLES




# Lead cycles and the probe's start
def test_run_leads_the_probe_with_quiet_cycles_that_hold_the_spur_window():
    assert loop.RUN_OFFSETS[:loop.LEAD_CYCLES] == (0.0,) * loop.LEAD_CYCLES
    assert loop.RUN_OFFSETS[loop.LEAD_CYCLES:] == loop.PROBE_OFFSETS
    assert loop.LEAD_CYCLES >= loop.QUIET_CYCLES + 2


def square(t, rises, vdd=1.8, edge=20e-12):
    """Return a clock that rises at each of rises and falls half a reference cycle later."""
    level = np.zeros_like(t)
    for rise in rises:
        level += np.interp(t, [rise - edge / 2, rise + edge / 2], [0.0, vdd])
        level -= np.interp(t, [rise + loop.T_REF / 2 - edge / 2, rise + loop.T_REF / 2 + edge / 2], [0.0, vdd])
    return level


def probe_waves(fb_minus_ref, count=len(loop.RUN_OFFSETS)):
    t = np.arange(0.0, 30e-9 + loop.T_REF * (count + 1), 5e-12)
    ref = 30e-9 + loop.T_REF * np.arange(count)
    return dict(t=t, ref=square(t, ref), fb=square(t, ref + fb_minus_ref), ctrl=0.8 + 1e3 * t, mid=0.9 - 1e3 * t), ref


@pytest.mark.parametrize("fb_minus_ref", [-20e-12, 35e-12])
def test_probe_start_takes_the_cycles_after_the_lead_and_the_filter_before_the_earlier_edge(fb_minus_ref):
    waves, ref = probe_waves(fb_minus_ref)
    ref_edges, fb_edges, origin, ctrl, mid = loop.probe_start(1.8, waves)
    assert len(ref_edges) == len(loop.PROBE_OFFSETS)
    assert ref_edges[0] == pytest.approx(ref[loop.LEAD_CYCLES], abs=1e-13)
    assert fb_edges[0] - ref_edges[0] == pytest.approx(fb_minus_ref, abs=1e-13)
    assert origin == pytest.approx(ref_edges[0] + min(fb_minus_ref, 0.0) - loop.SAMPLE_LEAD, abs=1e-13)
    assert ctrl == pytest.approx(0.8 + 1e3 * origin, abs=1e-9)
    assert mid == pytest.approx(0.9 - 1e3 * origin, abs=1e-9)


def test_probe_start_with_a_missing_reference_edge_fails():
    waves, _ = probe_waves(-20e-12, count=len(loop.RUN_OFFSETS) - 1)
    with pytest.raises(spice.SimulationError, match="reference edges"):
        loop.probe_start(1.8, waves)
