"""Reference receiver bench."""

import sys

import numpy as np

from umbrack import measure, spice

F_REF = 31.25e6
T_REF = 1.0 / F_REF
EDGE = 300e-12
SOURCE_OHM = 50
PAD_CAP = 1e-12
FB_EDGE = 100e-12
CYCLES = 6
SETTLE_CYCLES = 2
MAX_STEP = 10e-12

# Own limits: clean single edges, rail-to-rail output, a duty cycle that leaves the
# logic's falling-edge sample half a cycle, and the receiver's line of the power budget
DUTY_RANGE = (40.0, 60.0)
SWING_SHARE = 0.05
POWER_LIMIT_UW = 300.0


def build(vdd):
    """Return the deck body: pad, receiver and the detector as its load."""
    half = T_REF / 2 - EDGE
    fb_half = T_REF / 2 - FB_EDGE
    stop = CYCLES * T_REF
    lines = [
        "vdd vdd 0 {vdd}",
        f"vsrc src 0 pulse(0 {vdd} {T_REF / 4:.6e} {EDGE} {EDGE} {half:.6e} {T_REF:.6e})",
        f"rsrc src ref_in {SOURCE_OHM}",
        f"cpad ref_in 0 {PAD_CAP:g}",
        "xrefrx vrx 0 ref_in ref refrx",
        "",
        "* detector, wire and the controller's clock input on ref",
        "cw_ref ref 0 15f",
        "clogic ref 0 5f",
        f"vfb fb 0 pulse(0 {vdd} {T_REF / 4 + 0.5e-9:.6e} {FB_EDGE} {FB_EDGE} {fb_half:.6e} {T_REF:.6e})",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "cw_up up 0 3f",
        "cw_upb upb 0 3f",
        "cw_dn dn 0 3f",
        "cw_dnb dnb 0 3f",
        "",
        "* receiver supply alone, for its power",
        "vrx vrx 0 {vdd}",
        "",
        ".option method=trap",
        ".save v(ref_in) v(ref) i(vrx)",
        ".control",
        f"tran {MAX_STEP:.3g} {stop:.6e} 0 {MAX_STEP:.3g}",
        "wrdata refrx_wave.txt v(ref_in) v(ref) i(vrx)",
        ".endc",
    ]
    return "\n".join(lines)


def edge_delays(t, source, output, level, edge, period):
    """Return the delay from each source crossing to the output crossing that follows it.

    Every source edge must be answered by exactly one output edge of the same direction
    within half a period, and no output edge may go unanswered.
    """
    inputs = measure.crossings(t, source, level, edge)
    outputs = measure.crossings(t, output, level, edge)
    if len(inputs) == 0:
        raise ValueError(f"the source has no {edge} crossings")
    delays = []
    for start in inputs:
        answer = outputs[(outputs > start) & (outputs < start + period / 2)]
        if len(answer) != 1:
            raise ValueError(f"{len(answer)} output {edge} edges follow the source {edge} at {start:.4e} s")
        delays.append(answer[0] - start)
    if len(outputs) != len(inputs):
        raise ValueError(f"{len(outputs)} output {edge} edges against {len(inputs)} source edges")
    return np.array(delays)


def edge_times(t, v, vdd):
    """Return the mean 20 to 80 % rise and fall times."""
    rises, falls = [], []
    for low, high, store, edge in ((0.2, 0.8, rises, "rise"), (0.8, 0.2, falls, "fall")):
        starts = measure.crossings(t, v, low * vdd, edge)
        ends = measure.crossings(t, v, high * vdd, edge)
        for start in starts:
            later = ends[ends > start]
            if len(later):
                store.append(later[0] - start)
    if not rises or not falls:
        raise ValueError("no whole edges in the record")
    return float(np.mean(rises)), float(np.mean(falls))


def evaluate(t, source, output, supply, vdd):
    """Return the receiver's figures from its waveforms after the settling cycles."""
    keep = t >= SETTLE_CYCLES * T_REF
    t, source, output, supply = t[keep], source[keep], output[keep], supply[keep]
    rise_delay = edge_delays(t, source, output, vdd / 2, "rise", T_REF)
    fall_delay = edge_delays(t, source, output, vdd / 2, "fall", T_REF)
    rise_time, fall_time = edge_times(t, output, vdd)
    charge = np.sum(0.5 * (supply[1:] + supply[:-1]) * np.diff(t))
    return dict(
        delay_rise_ps=float(np.mean(rise_delay)) * 1e12,
        delay_fall_ps=float(np.mean(fall_delay)) * 1e12,
        delay_spread_ps=float(np.ptp(np.concatenate((rise_delay, fall_delay)))) * 1e12,
        duty_pct=measure.duty_cycle(t, output, vdd / 2),
        duty_in_pct=measure.duty_cycle(t, source, vdd / 2),
        rise_ps=rise_time * 1e12,
        fall_ps=fall_time * 1e12,
        out_low_v=float(np.min(output)),
        out_high_v=float(np.max(output)),
        edges=len(rise_delay),
        power_uw=-charge / (t[-1] - t[0]) * vdd * 1e6,
    )


def failures(figures, vdd):
    """Return the receiver's misses against its own limits."""
    found = []
    if not DUTY_RANGE[0] <= figures["duty_pct"] <= DUTY_RANGE[1]:
        found.append(f"output duty {figures['duty_pct']:.2f} % outside {DUTY_RANGE[0]:g} to {DUTY_RANGE[1]:g} %")
    if figures["out_low_v"] > SWING_SHARE * vdd or figures["out_high_v"] < (1 - SWING_SHARE) * vdd:
        found.append(f"output swings only {figures['out_low_v']:.3f} to {figures['out_high_v']:.3f} V")
    if not figures["power_uw"] < POWER_LIMIT_UW:
        found.append(f"power {figures['power_uw']:.1f} uW above {POWER_LIMIT_UW:g} uW")
    return found


def main(argv=None):
    name = spice.select_corner(argv, "python3 -m umbrack.benches.refrx")
    vdd = spice.corner()["vdd"]

    # Run the bench
    print(f"refrx bench at {name}, vdd {vdd} V: {CYCLES} reference cycles", file=sys.stderr, flush=True)
    record = spice.work_dir() / "refrx_wave.txt"
    record.unlink(missing_ok=True)
    spice.run(f"refrx_{name}", build(vdd), ["refrx", "pfd"])

    # Measure the output against the pad
    try:
        t, source, output, supply = measure.load_waveform(record)
        figures = evaluate(t, source, output, supply, vdd)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"refrx record {record}: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}", flush=True)

    # Check the figures
    found = failures(figures, vdd)
    for message in found:
        print(f"fail: {message}", file=sys.stderr, flush=True)
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
