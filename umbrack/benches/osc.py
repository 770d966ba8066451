"""Oscillator bench."""

import argparse
import sys

import numpy as np

from umbrack import measure, spice

BANDS = range(16)
CONTROLS = (0.45, 0.85, 1.25)
MID = 0.85
TAP_A, TAP_B = 0.6, 1.1
TARGETS = (0.5e9, 1.0e9)
IB_RING = 40e-6
IB_DCC = 10e-6
CYCLES = 6
SETTLE_CYCLES = 4
STEPS_PER_CYCLE = 50
# Run each point this much longer than its period guess
STRETCH = 1.3
STRETCH_MEASURED = 1.2
LOADS = ["prescaler", "dcc"]
CELLS = ["ring", "bias"] + LOADS


def guess_period(band, control):
    """Return a period guess for one point, used only to size its run."""
    speed = {"ss": 0.8, "ff": 1.3}.get(spice.corner()["name"], 1.0)

    # Slower bands tune further, and more below the mid tap than above it
    slope = (0.75 if control < MID else 0.55) + 0.025 * band
    frequency = speed * 1.47e9 / (1.0 + 0.19 * band) * (1.0 + slope * (control - MID))
    return 1.0 / frequency


def circuit(loads):
    """Return the ring with its loads and bench sources."""
    lines = [
        "vddr vddr 0 {vdd}",
        "vdd vdd 0 {vdd}",
        f"vctrl ctrl 0 {MID}",
        "vb0 b0 0 0",
        "vb1 b1 0 0",
        "vb2 b2 0 0",
        "vb3 b3 0 0",
        "vbyp bias_bypass 0 0",
        "ven en 0 {vdd}",
        f"iring ib 0 {IB_RING}",
        "vmreg vreg vreg_ring 0",
        "xring vddr 0 vreg_ring ctrl b0 b1 b2 b3 ib bias_bypass osc ring",
        "cw_osc osc 0 10f",
        "cw_ib ib 0 8f",
    ]

    # Hold vreg with the regulator on vdd, and probe the ring's share of its current
    lines += spice.ring_supply(own_bias=True).splitlines()

    # Load osc with the prescaler and the corrector input
    if "prescaler" in loads:
        lines += ["vmc mc 0 0", "xpre vdd 0 osc mc pre prescaler", "cw_pre pre 0 4f"]
    else:
        # Stand in for the prescaler's clocked gates
        lines += [
            "xpl1 pl1 osc vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62",
            "xpl2 pl2 osc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
            "xpl3 pl3 osc 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1",
            "xpl4 pl3 osc 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1",
            "rpl1 pl1 0 1meg",
            "rpl2 pl2 0 1meg",
            "rpl3 pl3 vdd 1meg",
        ]
    if "dcc" in loads:
        # Hold both buffer returns at one level, because only the corrector's input gate matters here
        lines += [
            f"idcc ibd 0 {IB_DCC}",
            "vret ret 0 {vdd/2}",
            "xdcc vdd 0 osc ibd ret ret dp dn dcc",
            "cw_dp dp 0 4f",
            "cw_dn dn 0 4f",
        ]
    else:
        # Stand in for the corrector's input inverter
        lines += [
            "xdl1 dl osc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "xdl2 dl osc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "cw_dl dl 0 2f",
        ]
    return "\n".join(lines) + "\n"


def deck(points, vdd, tag, periods):
    """Return a deck that runs every (band, ctrl) point in one ngspice process, each for its stretched period."""
    body = circuit(LOADS)
    # Start the ring from n1 at mid-supply. A start from 0 V lifts the node-1 plates through their
    # MIM, and the keepers take about 10 ns to pull them back, which read band 0 up to 0.5 % fast.
    body += ".ic v(xring.n1)={vdd/2}\n.option method=trap\n.control\nset wr_singlescale\nset wr_vecnames\n"
    body += "option numdgt=9\n"
    for index, ((band, control), period) in enumerate(zip(points, periods)):
        stop = period * (SETTLE_CYCLES + CYCLES)
        step = period / STRETCH / STEPS_PER_CYCLE
        body += f"echo \"point {index} band {band} ctrl {control}\"\n"
        for bit in range(4):
            level = vdd if (band >> bit) & 1 else 0.0
            body += f"alter vb{bit} dc={level}\n"
        body += f"alter vctrl dc={control}\n"
        body += f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
        body += "let ring_current = i(vddr) - i(vmreg)\n"
        body += f"wrdata {tag}_{index}.txt v(osc) ring_current\n"
        body += "destroy all\n"
    body += "quit\n.endc\n"
    return body


def measure_point(path, vdd, period):
    """Return frequency, duty and ring supply current (on vdd and through vreg) of one waveform file."""
    t, v, i = measure.load_waveform(path)
    skip = SETTLE_CYCLES * period
    frequency = measure.frequency(t, v, vdd / 2, skip=skip)
    rises = measure.crossings(t, v, vdd / 2, "rise")
    rises = rises[rises >= skip]
    if len(rises) < CYCLES // 2:
        raise ValueError(f"{len(rises)} rising edges after start-up, expected at least {CYCLES // 2}")
    window = (t >= rises[0]) & (t <= rises[-1])
    duty = measure.duty_cycle(t[window], v[window], vdd / 2)
    tw, iw = t[window], i[window]
    current = -np.sum(np.diff(tw) * (iw[1:] + iw[:-1])) / 2 / (rises[-1] - rises[0])
    return frequency, duty, current


def sweep(points, vdd, tag, frequencies=None):
    """Run the points in one deck and return their figures in order.

    Points with a frequency already measured near them run for STRETCH_MEASURED times its period,
    the others for STRETCH times the period guess.
    """
    print(f"running {len(points)} ring points ({tag})", flush=True)
    if frequencies is None:
        periods = [STRETCH * guess_period(band, control) for band, control in points]
    else:
        periods = [STRETCH_MEASURED / frequency for frequency in frequencies]

    results = run_points(points, vdd, tag, periods)

    # Run points whose record held too few cycles once more at twice the length, because a guess
    # can run fast where process, temperature and passives combine the other way
    short = [index for index, result in enumerate(results) if isinstance(result, ValueError)]
    if short:
        print(f"running {len(short)} ring points again at twice the length ({tag})", flush=True)
        again = run_points([points[index] for index in short], vdd, f"{tag}_again",
                           [2.0 * periods[index] for index in short])
        for index, result in zip(short, again):
            results[index] = result
    for (band, control), result in zip(points, results):
        if isinstance(result, ValueError):
            raise spice.SimulationError(f"band {band} at ctrl {control} V gave no clean oscillation: {result}")
    return results


def run_points(points, vdd, tag, periods):
    """Run the points in one deck and return their figures, or the ValueError of a point that could not be measured."""
    folder = spice.work_dir()

    # Remove old waveforms so that a skipped point cannot pass on stale data
    for old in folder.glob(f"{tag}_*.txt"):
        old.unlink()
    spice.run(tag, deck(points, vdd, tag, periods), CELLS)
    results = []
    for index, period in enumerate(periods):
        try:
            results.append(measure_point(folder / f"{tag}_{index}.txt", vdd, period))
        except ValueError as error:
            results.append(error)
    return results


def operating_point(curves, target):
    """Return (band, ctrl) at which a band gives target, from tuning curves by band.

    curves maps each band to its (ctrl, frequency) points. Of the bands whose span holds
    target, the one whose middle point lies nearest it is taken, and ctrl is interpolated
    between its points.
    """
    inside = []
    for band, points in curves.items():
        points = sorted(points)
        if len(points) < 2 or not np.all(np.isfinite(points)):
            raise ValueError(f"band {band} needs at least two finite points")
        controls, frequencies = zip(*points)
        if np.any(np.diff(controls) <= 0) or np.any(np.diff(frequencies) <= 0):
            raise ValueError(f"band {band} does not rise with ctrl at distinct points")
        if frequencies[0] <= target <= frequencies[-1]:
            middle = frequencies[len(frequencies) // 2]
            inside.append((abs(middle - target), band, controls, frequencies))
    if not inside:
        raise ValueError(f"no band reaches {target / 1e9:.3f} GHz")
    _, band, controls, frequencies = min(inside)
    control = float(np.interp(target, frequencies, controls))
    return band, control


def main(argv):
    parser = argparse.ArgumentParser(prog="osc")
    parser.add_argument("--bands", type=int, nargs="*", default=list(BANDS))
    args = parser.parse_args(argv)
    vdd = spice.corner()["vdd"]
    bands = args.bands
    print(f"osc bench at corner {spice.corner()['name']}, vdd {vdd} V", flush=True)

    # Sweep bands at the window's ends and middle
    points = [(band, control) for band in bands for control in CONTROLS]
    points.append((0, vdd))
    results = sweep(points, vdd, "osc")
    table = dict(zip(points[:-1], results[:-1]))
    f_max = results[-1][0]
    print(f"ctrl {' '.join(f'{control:.2f}' for control in CONTROLS)} V", flush=True)
    for band in bands:
        row = " ".join(f"{table[(band, control)][0] / 1e9:.3f}" for control in CONTROLS)
        print(f"band {band:2d}: {row} GHz", flush=True)

    # Keep the tuning curves for the datasheet plots
    with open(spice.work_dir() / "osc_bands.csv", "w") as out:
        out.write("band,ctrl_v,f_ghz,duty_pct\n")
        for (band, control), (frequency, duty, _) in table.items():
            out.write(f"{band},{control},{frequency / 1e9:.6f},{duty:.3f}\n")

    # Reduce bands to ranges and reach
    ranges = []
    reach_low = []
    reach_high = []
    for band in bands:
        values = [table[(band, control)][0] for control in CONTROLS]
        middle = table[(band, MID)][0]
        ranges.append((min(values), max(values)))
        reach_low.append(100.0 * (1.0 - table[(band, CONTROLS[0])][0] / middle))
        reach_high.append(100.0 * (table[(band, CONTROLS[-1])][0] / middle - 1.0))

    # Place the gain points at the taps and the duty points at 0.5 and 1.0 GHz
    curves = {band: [(control, table[(band, control)][0]) for control in CONTROLS] for band in bands}
    gain_band = min(bands, key=lambda band: abs(table[(band, MID)][0] - 1e9))
    extra = [(gain_band, TAP_A), (gain_band, TAP_B)]
    for target in TARGETS:
        try:
            band, control = operating_point(curves, target)
        except ValueError as error:
            raise spice.SimulationError(f"duty point: {error}")
        extra.append((band, control))
    guesses = [float(np.interp(control, *zip(*curves[band]))) for band, control in extra]
    measured = sweep(extra, vdd, "osc_points", guesses)

    # Reduce the gain between the taps
    kvco = (measured[1][0] - measured[0][0]) / (TAP_B - TAP_A)
    print(f"gain measured in band {gain_band}", flush=True)

    # Take duty at 0.5 and 1.0 GHz, and power at 1.0 GHz
    duties = []
    for (band, control), (frequency, duty, _) in zip(extra[2:], measured[2:]):
        duties.append(duty)
        print(f"duty point: band {band} ctrl {control:.3f} V, {frequency / 1e9:.3f} GHz, duty {duty:.2f} %",
              flush=True)
    power = measured[-1][2] * vdd

    print(f"f_low_ghz = {min(low for low, _ in ranges) / 1e9:.4f}")
    print(f"f_high_ghz = {max(high for _, high in ranges) / 1e9:.4f}")
    if len(ranges) > 1:
        print(f"overlap_pct = {measure.band_overlap(ranges):.2f}")
    print(f"reach_low_pct = {min(reach_low):.2f}")
    print(f"reach_high_pct = {min(reach_high):.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"kvco_per_v = {kvco / table[(gain_band, MID)][0]:.3f}")
    print(f"f_max_ghz = {f_max / 1e9:.4f}")
    print(f"ring_duty_min_pct = {min(duties):.2f}")
    print(f"ring_duty_max_pct = {max(duties):.2f}")
    print(f"ring_power_mw = {power * 1e3:.3f}")
    sys.stdout.flush()
    return 0
