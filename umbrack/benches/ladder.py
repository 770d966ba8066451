"""Ladder bench."""

import sys

import numpy as np

from umbrack import spice

# Tap sequence of the calibration: code (t1, t0), name
STEPS = (((0, 0), "mid"), ((0, 1), "a"), ((1, 0), "b"), ((0, 0), "mid"))
WINDOW_NS = 1500
TOLERANCE_MV = 2.0
CELLS = ["bias", "ladder", "lpf"]

# Hold check point and the pump's unit current
HOLD_V = 0.85
PUMP_UNIT_NA = 925

# Pump and ring on ctrl, less the top wire (ctrl_cap bench, tt)
LOAD_FF = 120


def pwl(bits):
    """Return a PWL source text for one control bit over the steps."""
    vdd = spice.corner()["vdd"]
    points = ["0", f"{bits[0] * vdd}"]
    for index in range(1, len(bits)):
        edge = index * WINDOW_NS
        points += [f"{edge}n", f"{bits[index - 1] * vdd}", f"{edge + 0.1}n", f"{bits[index] * vdd}"]
    return "pwl(" + " ".join(points) + ")"


def build():
    """Return the deck body of the ladder bench."""
    vdd = spice.corner()["vdd"]
    stop = len(STEPS) * WINDOW_NS
    lines = [
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "xbias vdd 0 en vdd vdd ib_ladder vdd vdd bias",
        "cw_ib ib_ladder 0 20f",
        f"vcal cal 0 {vdd}",
        "vt1 t1 0 " + pwl([code[0] for code, _ in STEPS]),
        "vt0 t0 0 " + pwl([code[1] for code, _ in STEPS]),
        "xladder vdd 0 cal t0 t1 ib_ladder mid ladder",
        "xlpf 0 ctrl mid lpf",
        "cw_mid mid 0 10f",
        "cw_ctrl ctrl 0 20f",
        f"cload ctrl 0 {LOAD_FF}f",
    ]

    # Second copy with the buffer off, its output held by a source, for leakage
    lines += [
        "xbias2 vdd 0 en vdd vdd ib2 vdd vdd bias",
        f"vhold hold 0 {HOLD_V}",
        "xladder2 vdd 0 0 0 0 ib2 hold ladder",
    ]

    control = [".control", "option method=trap"]

    # Hold current and static taps
    control += [
        "op",
        "let leak = -i(vhold) * 1e9",
        'echo "ctrl_leak_na = $&leak"',
        "let mid = v(xladder.tm)",
        "let tapa = v(xladder.ta)",
        "let tapb = v(xladder.tb)",
        'echo "tap_mid_v = $&mid"',
        'echo "tap_a_v = $&tapa"',
        'echo "tap_b_v = $&tapb"',
        "let spacing_low = (mid - tapa) * 1000",
        "let spacing_high = (tapb - mid) * 1000",
        'echo "spacing_low_mv = $&spacing_low"',
        'echo "spacing_high_mv = $&spacing_high"',
        "let isupply = -i(vdd) * 1e6",
        'echo "supply_cal_ua = $&isupply"',
    ]

    # Tap steps into the filter, settling taken on ctrl
    control += [
        f"tran 0.2n {stop}n",
        "wrdata ladder_settle.txt v(ctrl) v(mid)",
    ]
    control.append(".endc")
    return "\n".join(lines + control)


def settle_times(time, ctrl):
    """Return the settled level and settle time of each step after the first."""
    time, ctrl = np.asarray(time, dtype=float), np.asarray(ctrl, dtype=float)
    if time.shape != ctrl.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(ctrl))):
        raise spice.SimulationError("ladder transient is ragged or holds a value that is not a number")
    results = []
    for index in range(1, len(STEPS)):
        start = index * WINDOW_NS * 1e-9
        end = (index + 1) * WINDOW_NS * 1e-9
        window = (time >= start) & (time <= end)
        if window.sum() < 10 or time[window][-1] < end - 0.01 * WINDOW_NS * 1e-9:
            raise spice.SimulationError(f"ladder transient does not cover the step window after {start * 1e9:.0f} ns")
        final = ctrl[window][-1]
        outside = np.abs(ctrl[window] - final) > TOLERANCE_MV * 1e-3
        late = time[window][outside]
        settle = (late[-1] - start) if late.size else 0.0
        results.append((STEPS[index - 1][1], STEPS[index][1], final, settle * 1e9))
    return results


def load_settle(path):
    """Return time and ctrl from the bench's transient listing."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"ladder transient {path} is missing or garbled: {error}")
    if data.shape[1] < 2:
        raise spice.SimulationError(f"ladder transient {path} has no ctrl column")
    return data[:, 0], data[:, 1]


def measure(tag):
    """Run the bench deck and return its figures, the settle times included."""
    figures, _ = spice.run(tag, build(), CELLS)
    figures = {key: value for key, value in figures.items() if key.endswith(("_v", "_mv", "_na", "_ua"))}
    for previous, tap, final, settle in settle_times(*load_settle(spice.work_dir() / "ladder_settle.txt")):
        figures[f"ctrl_{tap}_after_{previous}_v"] = final
        figures[f"settle_{previous}_{tap}_ns"] = settle
    return figures


def main(argv=None):
    name = spice.select_corner(argv, "python3 -m umbrack.benches.ladder")

    # Run the bench
    print(f"ladder bench at {name}", file=sys.stderr, flush=True)
    figures = measure(f"ladder_{name}")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}", flush=True)

    # Check the hold leakage against the pump unit
    leak = abs(figures.get("ctrl_leak_na", float("inf")))
    if not leak <= PUMP_UNIT_NA / 100:
        print(f"fail: ctrl leakage {leak:.1f} nA with the buffer off", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
