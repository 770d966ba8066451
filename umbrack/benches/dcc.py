"""Duty-cycle corrector bench."""

import argparse

import numpy as np

from umbrack import measure, spice

# Input cases: frequency in Hz and input duty cycle
CASES = ((1.0e9, 0.40), (1.0e9, 0.60), (0.5e9, 0.40), (0.5e9, 0.60))

# Run timing and bench sources
SETTLE = 2.0e-6
WINDOW = 0.2e-6
EDGE = 50e-12
LOAD = 100e-15
IB = 10e-6

# The corrector counts as settled once every later cycle of both outputs
# stays within this many percent of that output's settled duty cycle
SETTLE_BAND = 0.5


def cycle_duty(t, v, threshold):
    """Return the start time and duty cycle in percent of every whole cycle."""
    rises = measure.crossings(t, v, threshold, "rise")
    falls = measure.crossings(t, v, threshold, "fall")
    starts, duties = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) == 1:
            starts.append(start)
            duties.append(100.0 * (inside[0] - start) / (stop - start))
    return np.array(starts), np.array(duties)


def edge_time(t, v, vdd):
    """Return the mean 20 to 80 % rise and fall times of a record."""
    low_rises = measure.crossings(t, v, 0.2 * vdd, "rise")
    low_falls = measure.crossings(t, v, 0.2 * vdd, "fall")
    high_rises = measure.crossings(t, v, 0.8 * vdd, "rise")
    high_falls = measure.crossings(t, v, 0.8 * vdd, "fall")
    rises = [high_rises[high_rises > start][0] - start
             for start in low_rises if np.any(high_rises > start)]
    falls = [low_falls[low_falls > start][0] - start
             for start in high_falls if np.any(low_falls > start)]
    if not rises or not falls:
        raise ValueError("no whole edges in the record")
    return float(np.mean(rises)), float(np.mean(falls))


def settle_time(t, v, threshold, final):
    """Return the time after which every cycle stays within the settle band of final."""
    starts, duties = cycle_duty(t, v, threshold)
    outside = np.nonzero(np.abs(duties - final) > SETTLE_BAND)[0]
    if len(starts) == 0:
        return t[-1]
    if len(outside) == 0:
        return starts[0]
    if outside[-1] + 1 >= len(starts):
        return t[-1]
    return starts[outside[-1] + 1]


def deck(vdd, stop):
    """Return the bench deck that runs every case in one ngspice process."""
    lines = [
        "vdd vdd 0 {vdd}",
        f"vin src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} 1n 2n)",
        "rin src osc 50",
        "cw_osc osc 0 5f",
        f"iib ib 0 {IB}",
        "xdcc vdd 0 osc ib clk_p clk_n dp dn dcc",
        "xbuf vdd 0 dp dn clk_p clk_n clkbuf",
        f"cl_p clk_p 0 {LOAD}",
        f"cl_n clk_n 0 {LOAD}",
        ".option method=trap",
        ".save v(clk_p) v(clk_n) v(xdcc.vctl) i(vdd)",
        ".control",
    ]
    for number, (frequency, duty) in enumerate(CASES):
        period = 1.0 / frequency
        width = duty * period - EDGE
        lines += [
            f"echo \"case {number}: {frequency / 1e9:g} GHz, input duty {100 * duty:g} %\"",
            f"alter @vin[pulse] = [ 0 {vdd} 0 {EDGE} {EDGE} {width:.4e} {period:.4e} ]",
            f"tran {period / 50:.4e} {stop:.4e}",
            f"wrdata dcc_case{number}.dat v(clk_p) v(clk_n) v(xdcc.vctl) i(vdd)",
            "destroy all",
        ]
    lines += [".endc"]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m umbrack.bench dcc")
    parser.parse_args(argv)

    corner = spice.corner()
    vdd = corner["vdd"]
    stop = SETTLE + WINDOW
    print(f"dcc bench at corner {corner['name']}: {len(CASES)} cases, "
          f"settle {SETTLE * 1e6:g} us, window {WINDOW * 1e9:g} ns", flush=True)

    # Run every case
    spice.run("dcc", deck(vdd, stop), ["dcc", "clkbuf"])
    return report(spice.work_dir(), vdd)


def report(folder, vdd):
    """Measure every case's records and print the figures."""
    worst, worst_case, settle, power, edge = -1.0, None, 0.0, 0.0, 0.0
    for number, (frequency, duty) in enumerate(CASES):
        data = np.loadtxt(folder / f"dcc_case{number}.dat")

        # Drop the repeated time points that ngspice writes at breakpoints
        data = data[np.concatenate(([True], np.diff(data[:, 0]) > 0))]
        t = data[:, 0]
        clk_p, clk_n, vctl, supply = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
        window = t >= SETTLE
        duty_p = measure.duty_cycle(t[window], clk_p[window], vdd / 2)
        duty_n = measure.duty_cycle(t[window], clk_n[window], vdd / 2)
        error = max(abs(duty_p - 50.0), abs(duty_n - 50.0))
        case_settle = max(settle_time(t, clk_p, vdd / 2, duty_p),
                          settle_time(t, clk_n, vdd / 2, duty_n))
        settle = max(settle, case_settle)
        if frequency == 1.0e9:
            span = t[window]
            charge = np.sum(0.5 * (supply[window][1:] + supply[window][:-1]) * np.diff(span))
            current = charge / (span[-1] - span[0])
            power = max(power, -current * vdd)
            for record in (clk_p, clk_n):
                edge = max(edge, *edge_time(t[window], record[window], vdd))
        print(f"case {number}: {frequency / 1e9:g} GHz, input {100 * duty:g} %: "
              f"clk_p {duty_p:.2f} %, clk_n {duty_n:.2f} %, vctl {vctl[-1]:.3f} V, "
              f"settled at {case_settle * 1e9:.0f} ns", flush=True)
        if error > worst:
            worst, worst_case = error, (duty_p, duty_n)

    print(f"duty_error_pct = {worst:.3f}")
    print(f"duty_p_pct = {worst_case[0]:.3f}")
    print(f"duty_n_pct = {worst_case[1]:.3f}")
    print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"edge_ps = {edge * 1e12:.1f}")
    return 0
