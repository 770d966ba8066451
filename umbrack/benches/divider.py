"""Divider bench: prescaler and counter over every N."""

import argparse
import sys

import numpy as np

from umbrack import spice

CELLS = ["prescaler", "counter"]
BITS = ("p0", "p1", "p2", "p3", "p4", "s")
FB_PERIODS = 3

# Take 15 steps a cycle. At ss, N = 17 and 31 between 2.3 and 2.6 GHz gave the same counts
# at 15 and at 50 steps a cycle, including the ratio of each failure past the limit.
STEPS_PER_CYCLE = 15

# The counter reaches its first reload within 16 prescaler cycles from any
# power-up state, which is at most 48 clock cycles.
START_CYCLES = 48

# After a ratio change, only fb periods that start this many clock cycles later
# are judged. The counter loads P at its terminal count and reads s near the end
# of a period, so the period running at the change can mix the two ratios.
LOAD_CYCLES = 8
OVERSPEED = 1.1

# Shape of the clock at the driver's gate, 5/pi for the slope of a 0.2-period ramp at vdd/2
CLOCK_SHAPE = 5 / np.pi


def bits(n):
    """Return the counter inputs (p0..p4, s) for a division ratio n."""
    p, s = divmod(n, 2)
    return [(p >> i) & 1 for i in range(5)] + [s]


def schedule(n_values):
    """Return the start and end of each ratio's slot, in clock cycles.

    The first ratio starts from the operating point. Each later one waits for the
    period running at the change, which is at most one cycle longer than the larger
    of the two ratios, and then for FB_PERIODS whole periods.
    """
    slots, start, previous = [], 0, None
    for n in n_values:
        if previous is None:
            length = START_CYCLES + FB_PERIODS * n + 4
        else:
            length = LOAD_CYCLES + max(n, previous) + 1 + FB_PERIODS * n + 2
        slots.append((start, start + length))
        start += length
        previous = n
    return slots


def bit_source(name, levels, slots, period, vdd):
    """Return a PWL source that holds each slot's level of one ratio bit."""
    edge = 0.2 * period
    points = [f"0 {levels[0] * vdd:g}"]
    for (start, _), before, after in zip(slots[1:], levels[:-1], levels[1:]):
        if before != after:
            points += [f"{start * period:.6e} {before * vdd:g}", f"{start * period + edge:.6e} {after * vdd:g}"]
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def clock_source(f_ghz, vdd):
    """Return the behavioural expression of the clock at the driver's gate.

    A tanh of a sine crosses vdd/2 with the slope of a ramp over a fifth of the period
    and swings to within 0.08 V of the rails. Unlike a pulse it sets no breakpoints,
    which doubled the time points of the run.
    """
    return f"{vdd / 2:g}*(1+tanh({CLOCK_SHAPE:.6g}*sin({2 * np.pi * f_ghz * 1e9:.9g}*time)))"


def deck(f_ghz, n_values, vdd):
    """Return the deck body that runs every N in turn in one transient."""
    period = 1e-9 / f_ghz
    slots = schedule(n_values)
    levels = list(zip(*(bits(n) for n in n_values)))
    step = period / STEPS_PER_CYCLE
    lines = [
        "vdd vdd 0 {vdd}",
        "",
        "* clock through an inverter the size of the ring's output stage",
        f"bclk src 0 v = {clock_source(f_ghz, vdd)}",
        "xdrv_p osc src vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62",
        "xdrv_n osc src 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1",
        "",
        "* divider under test",
        "xpre vdd 0 osc mc pre prescaler",
        "xcnt vdd 0 pre p0 p1 p2 p3 p4 s mc fb counter",
        "",
        "* next stages: dcc input on osc, pfd and logic inputs on fb",
        "cload_osc osc 0 5f",
        "cload_fb fb 0 6f",
        "",
        "* division ratio controls, stepped at each slot",
    ]
    lines += [bit_source(name, level, slots, period, vdd) for name, level in zip(BITS, levels)]
    lines += [
        "",
        ".option method=trap",
        ".control",
        "set wr_singlescale",
        f"tran {step:.6e} {slots[-1][1] * period:.6e} 0 {step:.6e}",
        "wrdata divider.txt v(osc) v(fb)",
        ".endc",
    ]
    return "\n".join(lines)


def rising(time, wave, level):
    """Return the interpolated times at which wave rises through level."""
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def load(path):
    """Return time, osc and fb of the run's record."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 3 or len(data) < 10:
        raise spice.SimulationError(f"{path} holds no usable waveform")
    return data[:, 0], data[:, 1], data[:, 2]


def ratios(time, osc, fb, vdd, start=-np.inf, stop=np.inf):
    """Return the osc edge counts between consecutive fb rising edges inside [start, stop]."""
    osc_edges = rising(time, osc, 0.5 * vdd)
    fb_edges = rising(time, fb, 0.5 * vdd)
    fb_edges = fb_edges[(fb_edges >= start) & (fb_edges <= stop)]
    return [int(np.count_nonzero((osc_edges > first) & (osc_edges <= second)))
            for first, second in zip(fb_edges[:-1], fb_edges[1:])]


def judge(time, osc, fb, vdd, n_values, period):
    """Return the counts judged in each slot and whether each slot divides exactly."""
    if time[-1] < schedule(n_values)[-1][1] * period * (1 - 1e-6):
        raise spice.SimulationError(f"the divider record ends at {time[-1]:.4g} s, before its last slot")
    results = []
    for number, (n, (start, stop)) in enumerate(zip(n_values, schedule(n_values))):
        skip = 0 if number == 0 else LOAD_CYCLES
        counts = ratios(time, osc, fb, vdd, (start + skip) * period, stop * period)
        last = counts[-FB_PERIODS:]
        good = len(last) == FB_PERIODS and all(count == n for count in last)
        results.append((n, counts, good))
    return results


def check(f_ghz, n_values=range(16, 33)):
    """Run the divider at f_ghz for every N and count the ratios it gives."""
    n_values = list(n_values)
    vdd = spice.corner()["vdd"]
    period = 1e-9 / f_ghz
    cycles = schedule(n_values)[-1][1]
    print(f"divider: {len(n_values)} ratios at {f_ghz:g} GHz, corner {spice.corner()['name']}, "
          f"{cycles} clock cycles in one run", file=sys.stderr, flush=True)
    record = spice.work_dir() / "divider.txt"
    record.unlink(missing_ok=True)
    spice.run("divider", deck(f_ghz, n_values, vdd), CELLS)

    errors = 0
    for n, counts, good in judge(*load(record), vdd, n_values, period):
        errors += not good
        print(f"divider: N = {n} counts {counts} {'ok' if good else 'FAIL'}", file=sys.stderr)
    return dict(divider_ok=int(errors == 0), divider_errors=errors, divider_f_ghz=f_ghz)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m umbrack.bench divider")
    parser.add_argument("--f-ghz", type=float,
                        help="clock frequency in GHz; by default 1.1 times the ring's with ctrl at vdd in band 0")
    parser.add_argument("--n", type=int, nargs="*", default=list(range(16, 33)), help="division ratios")
    args = parser.parse_args(argv)

    # Take the clock above the ring's top frequency at the corner
    f_ghz = args.f_ghz
    if f_ghz is None:
        from umbrack.benches import osc
        vdd = spice.corner()["vdd"]
        f_max = osc.sweep([(0, vdd)], vdd, "ring_top")[0][0]
        f_ghz = OVERSPEED * f_max / 1e9
        print(f"f_max_ghz = {f_max / 1e9:.4f}")
    result = check(f_ghz, args.n)
    for name, value in result.items():
        print(f"{name} = {value:g}")
    return 0
