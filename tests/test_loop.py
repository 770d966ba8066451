"""Loop bench trim and alignment"""

import numpy as np
import pytest

from umbrack import spice
from umbrack.benches import loop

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


# First fb edge of the model comparison
@pytest.mark.parametrize("lag, cycles", [(0.0, 0), (0.3e-9, 0), (-0.3e-9, 0), (0.992e-9, 1), (-0.992e-9, -1),
                                         (1.99e-9, 2)])
def test_missed_cycles_counts_whole_ring_cycles(lag, cycles):
    transistor = np.array([36.811e-9, 68.811e-9])
    assert loop.missed_cycles(transistor + lag, transistor, 1.0023e9) == cycles


def test_missed_cycles_follows_the_ring_frequency():
    assert loop.missed_cycles([40e-9], [36e-9], 0.5e9) == 2
    assert loop.missed_cycles([36e-9], [40e-9], 0.5e9) == -2


@pytest.mark.parametrize("model, transistor, frequency, message", [
    ([], [36e-9], 1e9, "no fb edge"),
    ([36e-9], [], 1e9, "no fb edge"),
    ([float("nan")], [36e-9], 1e9, "not finite"),
    ([36e-9], [36e-9], 0.0, "positive"),
])
def test_missed_cycles_rejects_missing_edges(model, transistor, frequency, message):
    with pytest.raises(ValueError, match=message):
        loop.missed_cycles(model, transistor, frequency)
