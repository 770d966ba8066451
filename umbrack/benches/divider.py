"""Divider bench: prescaler and counter over every N."""

import argparse
import sys

import numpy as np

from umbrack import spice

CELLS = ["prescaler", "counter"]
STEPS_PER_CYCLE = 50
FB_PERIODS = 3

# The counter reaches its first reload within 16 prescaler cycles from any
# power-up state, which is at most 48 clock cycles.
START_CYCLES = 48
OVERSPEED = 1.1


def bits(n):
    """Return the counter inputs (p0..p4, s) for a division ratio n."""
    p, s = divmod(n, 2)
    return [(p >> i) & 1 for i in range(5)] + [s]


def deck(f_ghz, n_values):
    """Return the deck body that runs one transient for each N."""
    period = 1e-9 / f_ghz
    edge = 0.2 * period
    lines = [
        "vdd vdd 0 {vdd}",
        "",
        "* clock through an inverter the size of the ring's output stage",
        f"vclk src 0 pulse(0 {{vdd}} 0 {edge:.4g} {edge:.4g} {0.5 * period - edge:.4g} {period:.4g})",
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
        "* division ratio controls",
    ]
    for name in ("p0", "p1", "p2", "p3", "p4", "s"):
        lines.append(f"v{name} {name} 0 0")
    lines += [
        "",
        ".option method=trap",
        f".tran {period / STEPS_PER_CYCLE:.4g} {period:.4g}",
        "",
        ".control",
        "set wr_singlescale",
    ]
    for n in n_values:
        cycles = START_CYCLES + FB_PERIODS * n + 4
        lines.append(f"echo \"divider: N = {n}\"")
        for name, value in zip(("p0", "p1", "p2", "p3", "p4", "s"), bits(n)):
            lines.append(f"alter v{name} dc = {value * spice.corner()['vdd']}")
        lines += [
            f"tran {period / STEPS_PER_CYCLE:.4g} {cycles * period:.4g} 0 {period / STEPS_PER_CYCLE:.4g}",
            f"wrdata divider_n{n}.txt v(osc) v(fb)",
            "destroy all",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def rising(time, wave, level):
    """Return the interpolated times at which wave rises through level."""
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def ratios(path, vdd):
    """Return the osc edge counts between consecutive fb rising edges."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 3 or len(data) < 10:
        raise spice.SimulationError(f"{path} holds no usable waveform")
    time, osc, fb = data[:, 0], data[:, 1], data[:, 2]
    osc_edges = rising(time, osc, 0.5 * vdd)
    fb_edges = rising(time, fb, 0.5 * vdd)
    return [int(np.count_nonzero((osc_edges > start) & (osc_edges <= stop)))
            for start, stop in zip(fb_edges[:-1], fb_edges[1:])]


def check(f_ghz, n_values=range(16, 33)):
    """Run the divider at f_ghz for every N and count the ratios it gives."""
    n_values = list(n_values)
    vdd = spice.corner()["vdd"]
    print(f"divider: {len(n_values)} ratios at {f_ghz:g} GHz, corner {spice.corner()['name']}",
          file=sys.stderr)
    spice.run("divider", deck(f_ghz, n_values), CELLS)

    errors = 0
    for n in n_values:
        counts = ratios(spice.work_dir() / f"divider_n{n}.txt", vdd)
        last = counts[-FB_PERIODS:]
        good = len(last) == FB_PERIODS and all(count == n for count in last)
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
