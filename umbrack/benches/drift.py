"""Band drift with temperature and supply."""

import sys

import numpy as np

from umbrack import measure, spice

TARGETS = (0.5e9, 0.75e9, 1.0e9)
COLD, HOT = -40.0, 125.0
LOW, HIGH = 1.71, 1.89
# Each pairing joins one temperature end with one supply end, and each is run in both directions
PAIRINGS = (((COLD, LOW), (HOT, HIGH)), ((COLD, HIGH), (HOT, LOW)))
WINDOW = (0.45, 1.25)
BANDS = range(16)
FASTEST, SLOWEST = 0, 15
BITS = (8, 4, 2, 1)
SETTLE_CYCLES = 3
CYCLES = 4
STEPS_PER_CYCLE = 50
# Run each point this much longer than its period guess, so that a slow guess still gives its cycles
STRETCH = 1.35
RING_CELLS = ["bias", "ring", "prescaler", "dcc"]
TAP_CELLS = ["bias", "ladder"]


def speed(temperature):
    """Return a speed guess against band 0 at tt and 27 C, used only to size runs."""
    process = spice.corner()["process"]
    factor = {"ss": 0.75, "ff": 1.2}.get(process, 1.0)
    return factor * (1.0 + 0.0007 * (temperature - 27.0))


def directions():
    """Return every (search end, lock end) pair, each end a (temperature, supply) pair."""
    return [pair for first, second in PAIRINGS for pair in ((first, second), (second, first))]


def label(end):
    """Return a figure label for a (temperature, supply) end, such as cold_low."""
    temperature, supply = end
    names = ({COLD: "cold", HOT: "hot"}.get(temperature), {LOW: "low", HIGH: "high"}.get(supply))
    if None in names:
        raise ValueError(f"{temperature:g} C and {supply:g} V is not an end of temperature and supply")
    return "_".join(names)


def describe(end):
    """Return an end as text, such as -40 C and 1.71 V."""
    return f"{end[0]:g} C and {end[1]:g} V"


def alter(levels):
    """Return the control lines that set each named source to its level."""
    return [f"alter {name} dc={level:.6g}" for name, level in levels.items()]


def supply_levels(supply):
    """Return the level of each source of the ring deck that follows the supply."""
    return dict(vdd=supply, ven=supply, vbyp=supply, vpump=supply - 0.7, vladder=supply - 0.7, vret=supply / 2)


def toward(target, middle):
    """Return the window end on the target's side of the band's mid-tap frequency."""
    return WINDOW[1] if target >= middle else WINDOW[0]


def guess_frequency(band, temperature, control, middle=None):
    """Return a frequency guess for one point, from the band's mid-tap figure when known.

    The slope errs low: at 0.45 V and -40 C the drawn ring runs at 0.4 to 0.55 of its mid-tap frequency.
    """
    base = middle if middle is not None else speed(temperature) * 1.4e9 / (1.0 + 0.145 * band)
    return base * max(0.3, 1.0 + 1.2 * (control - 0.85))


def ladder_taps(ends):
    """Return the ladder's taps on ctrl at each (temperature, supply) end, as {end: {"mid", "a", "b"}}."""
    body = [
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vcal cal 0 {vdd}",
        "vt0 t0 0 0",
        "vt1 t1 0 0",
        "xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc ib_reg bias",
        "xladder vdd 0 cal t0 t1 ib_ladder ctrl ladder",
    ]
    for name in ("pump", "ring", "dcc", "reg"):
        body += [f"v{name} ib_{name}_load 0 {{vdd-0.7}}", f"r{name} ib_{name} ib_{name}_load 1k"]
    body += [".control"]
    for end in ends:
        temperature, supply = end
        levels = dict(vdd=supply, ven=supply, vcal=supply, vpump=supply - 0.7, vring=supply - 0.7,
                      vdcc=supply - 0.7, vreg=supply - 0.7)
        body += [f"option temp={temperature}"] + alter(levels)
        for tap, t0, t1 in (("mid", 0, 0), ("a", supply, 0), ("b", 0, supply)):
            body += [f"alter vt0 dc={t0}", f"alter vt1 dc={t1}", "op", f'echo "tap_{tap}_{label(end)} = $&v(ctrl)"']
    body += ["quit", ".endc"]
    figures, _ = spice.run("drift_taps", "\n".join(body), TAP_CELLS)
    try:
        return {end: {tap: figures[f"tap_{tap}_{label(end)}"] for tap in ("mid", "a", "b")} for end in ends}
    except KeyError as missing:
        raise spice.SimulationError(f"ladder tap {missing} was not measured")


def circuit():
    """Return the ring on vreg, fed by the bias block, with the prescaler and corrector on its output."""
    lines = [
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc ib_reg bias",
        "cw_ib ib_ring 0 8f",
        "vpump ib_pump_load 0 {vdd-0.7}",
        "rpump ib_pump ib_pump_load 1k",
        "vladder ib_ladder_load 0 {vdd-0.7}",
        "rladder ib_ladder ib_ladder_load 1k",
        "vctrl ctrl 0 0.85",
        "vb0 b0 0 0",
        "vb1 b1 0 0",
        "vb2 b2 0 0",
        "vb3 b3 0 0",
        "vbyp bias_bypass 0 {vdd}",
        "xring vdd 0 vreg ctrl b0 b1 b2 b3 ib_ring bias_bypass osc ring",
        "cw_osc osc 0 10f",
        "vmc mc 0 0",
        "xpre vdd 0 osc mc pre prescaler",
        "cw_pre pre 0 4f",
        "vret ret 0 {vdd/2}",
        "xdcc vdd 0 osc ib_dcc ret ret dp dn dcc",
        "cw_dp dp 0 4f",
        "cw_dn dn 0 4f",
    ]
    return "\n".join(lines) + "\n" + spice.ring_supply()


def deck(points, tag):
    """Return a deck that runs every (band, end, ctrl, guess) point in one ngspice process.

    The corner gives the process, and each point sets its own temperature and supply here.
    The bias filter stays bypassed, because its 1.6 us would otherwise hold the level of the still ring.
    """
    body = circuit()
    # Start the ring from n1 at mid-supply. A start from 0 V lifts the node-1 plates through their
    # MIM, and the keepers take about 10 ns to pull them back, which read band 0 up to 0.5 % fast.
    body += ".ic v(xring.n1)={vdd/2}\n.option method=trap\n.control\nset wr_singlescale\noption numdgt=9\n"
    for index, (band, (temperature, supply), control, guess) in enumerate(points):
        period = 1.0 / guess
        stop = STRETCH * period * (SETTLE_CYCLES + CYCLES)
        step = period / STEPS_PER_CYCLE
        body += f"echo \"point {index} band {band} temp {temperature} supply {supply} ctrl {control:.4f}\"\n"
        body += f"option temp={temperature}\n"
        body += "".join(line + "\n" for line in alter(supply_levels(supply)))
        for bit in range(4):
            level = supply if (band >> bit) & 1 else 0.0
            body += f"alter vb{bit} dc={level}\n"
        body += f"alter vctrl dc={control:.6f}\n"
        body += f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
        body += f"wrdata {tag}_{index}.txt v(osc)\n"
        body += "destroy all\n"
    body += "quit\n.endc\n"
    return body


def sweep(points, tag):
    """Run the points in one deck and return their frequencies in order."""
    print(f"running {len(points)} ring points ({tag})", flush=True)
    folder = spice.work_dir()

    # Remove old waveforms so that a skipped point cannot pass on stale data
    for old in folder.glob(f"{tag}_*.txt"):
        old.unlink()
    spice.run(tag, deck(points, tag), RING_CELLS)
    frequencies = []
    for index, (band, end, control, guess) in enumerate(points):
        t, v = measure.load_waveform(folder / f"{tag}_{index}.txt")
        rises = measure.crossings(t, v, end[1] / 2, "rise")
        if len(rises) < SETTLE_CYCLES + CYCLES // 2:
            raise spice.SimulationError(f"band {band} at {describe(end)} and ctrl {control:.3f} V gave "
                                        f"{len(rises)} rising edges, expected at least {SETTLE_CYCLES + CYCLES // 2}")
        frequencies.append(measure.frequency(t, v, end[1] / 2, skip=rises[SETTLE_CYCLES - 1]))
    return frequencies


def search(middle, target):
    """Return the band the calibration keeps for target, from mid-tap frequencies by band.

    A trial bit is kept when the ring is still too fast with it, then the next slower band
    is counted and the band nearer the target is kept.
    """
    band = 0
    for bit in BITS:
        trial = band | bit
        if trial not in middle:
            raise ValueError(f"band {trial} has no mid-tap frequency")
        if middle[trial] > target:
            band = trial
    candidates = [band] + ([band + 1] if band + 1 in BANDS else [])
    for candidate in candidates:
        if candidate not in middle:
            raise ValueError(f"band {candidate} has no mid-tap frequency")

    # Keep the first on a tie, as the count comparison keeps the band already held
    return min(candidates, key=lambda candidate: abs(middle[candidate] - target))


def band_fails(band, target, reach):
    """Return True when the calibration would set band_fail for the kept band.

    reach holds band 0's frequency at tap B and band 15's at tap A. Only an end band can
    fail, when the target lies beyond the reach between the taps. Any band between is
    the nearer of a pair that brackets the target.
    """
    if band not in BANDS:
        raise ValueError(f"band {band} is not a band")
    if not (target > 0 and all(reach.get(end, 0) > 0 for end in (FASTEST, SLOWEST))):
        raise ValueError("target and the reach of bands 0 and 15 must be positive")
    if band == FASTEST:
        return target > reach[FASTEST]
    if band == SLOWEST:
        return target < reach[SLOWEST]
    return False


def fail_margin(band, target, taps, middle, reach):
    """Return how far ctrl would have to go beyond the tap of an end band to reach target, as a negative margin.

    The band is solved between the mid tap and the tap at its end and extended beyond it.
    """
    if band == FASTEST:
        control = solve([taps["mid"], taps["b"]], [middle, reach], target)
        return taps["b"] - control
    if band == SLOWEST:
        control = solve([taps["a"], taps["mid"]], [reach, middle], target)
        return control - taps["a"]
    raise ValueError(f"band {band} can't set band_fail")



def rising_points(controls, frequencies):
    """Return ctrl and frequency sorted by ctrl, failing unless both are finite and rise together."""
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies))):
        raise ValueError("ctrl or frequency holds NaN or infinity")
    order = np.argsort(controls)
    controls, frequencies = controls[order], frequencies[order]
    if np.any(np.diff(controls) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequency must rise with ctrl at distinct points")
    return controls, frequencies

def solve(controls, frequencies, target):
    """Return the ctrl at which the band reaches target, by interpolation between measured points.

    Outside the measured span the end segment is extended, so a target out of reach gives a
    ctrl beyond the window.
    """
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.size < 2 or controls.size != frequencies.size:
        raise ValueError("solving needs at least two points of ctrl and frequency")
    controls, frequencies = rising_points(controls, frequencies)
    k = int(np.clip(np.searchsorted(frequencies, target), 1, controls.size - 1))
    slope = (controls[k] - controls[k - 1]) / (frequencies[k] - frequencies[k - 1])
    return float(controls[k - 1] + (target - frequencies[k - 1]) * slope)


def margin(control):
    """Return the distance of ctrl inside the window, negative outside it."""
    return min(control - WINDOW[0], WINDOW[1] - control)


def main(argv=None):
    corner = spice.corner()
    ends = sorted({end for pair in directions() for end in pair})
    print(f"drift bench at corner {corner['name']}, process {corner['process']}, temperatures {COLD:g} and {HOT:g} C "
          f"and supplies {LOW:g} and {HIGH:g} V set in the decks", flush=True)

    # Measure the ladder's taps at every end
    ladder = ladder_taps(ends)
    for end in ends:
        print(f"taps at {describe(end)}: A {ladder[end]['a']:.4f} V, mid {ladder[end]['mid']:.4f} V, "
              f"B {ladder[end]['b']:.4f} V", flush=True)

    # Take every band at the mid tap at every end
    points = [(band, end, ladder[end]["mid"], guess_frequency(band, end[0], 0.85)) for end in ends for band in BANDS]
    middle = {end: {} for end in ends}
    for (band, end, _, _), frequency in zip(points, sweep(points, "drift_bands")):
        middle[end][band] = frequency
    for end in ends:
        row = " ".join(f"{middle[end][band] / 1e9:.3f}" for band in BANDS)
        print(f"mid tap at {describe(end)}, bands 0 to 15: {row} GHz", flush=True)

    # Search at one end of each direction
    cases = []
    for start, end in directions():
        for target in TARGETS:
            band = search(middle[start], target)
            print(f"target {target / 1e9:.2f} GHz: search at {describe(start)} keeps band {band} "
                  f"({middle[start][band] / 1e9:.4f} GHz at the mid tap, {100 * (middle[start][band] / target - 1):+.1f} %)",
                  flush=True)
            cases.append((target, start, end, band))

    # Take the reach of bands 0 and 15 only at a search end that kept one of them. The mid tap at the
    # lock end was measured with the bands, so each case needs only the window end on its target's side.
    reached = sorted({start for _, start, _, band in cases if band in (FASTEST, SLOWEST)})
    reach_points = [(band, start, ladder[start][tap], guess_frequency(band, start[0], ladder[start][tap], middle[start][band]))
                    for start in reached for band, tap in ((FASTEST, "b"), (SLOWEST, "a"))]
    window_points = []
    for target, _, end, band in cases:
        control = toward(target, middle[end][band])
        window_points.append((band, end, control, guess_frequency(band, end[0], control, middle[end][band])))
    frequencies = sweep(reach_points + window_points, "drift_ctrl")
    reach = {start: {} for start in reached}
    for (band, start, _, _), frequency in zip(reach_points, frequencies):
        reach[start][band] = frequency
    for start in reached:
        print(f"reach at {describe(start)}: band 0 {reach[start][FASTEST] / 1e9:.4f} GHz at tap B, "
              f"band 15 {reach[start][SLOWEST] / 1e9:.4f} GHz at tap A", flush=True)
    measured = [[(ladder[end]["mid"], middle[end][band]), (point[2], frequency)]
                for (_, _, end, band), point, frequency in zip(cases, window_points, frequencies[len(reach_points):])]

    # Count a search that stops at band_fail as a negative margin
    failures = []
    for target, start, _, band in cases:
        failed = None
        if band in reach.get(start, {}) and band_fails(band, target, reach[start]):
            failed = fail_margin(band, target, ladder[start], middle[start][band], reach[start][band])
            tap = "B" if band == FASTEST else "A"
            print(f"band_fail: band {band} gives {reach[start][band] / 1e9:.4f} GHz at tap {tap} at {describe(start)}, "
                  f"so the calibration stops for {target / 1e9:.2f} GHz; counted as margin {failed:+.4f} V", flush=True)
        failures.append(failed)

    # Refine each case at its interpolated ctrl inside the window
    refine = []
    for index, ((target, _, end, band), rows) in enumerate(zip(cases, measured)):
        control = solve(*zip(*rows), target)
        if WINDOW[0] < control < WINDOW[1]:
            refine.append((index, (band, end, control, guess_frequency(band, end[0], control, middle[end][band]))))
    if refine:
        for (index, point), frequency in zip(refine, sweep([point for _, point in refine], "drift_refine")):
            measured[index].append((point[2], frequency))

    # Report each case, the least margin of each direction and the least of all
    margins = {}
    for (target, start, end, band), failed, rows in zip(cases, failures, measured):
        rows.sort()
        control = solve(*zip(*rows), target)
        value = margin(control) if failed is None else failed
        margins.setdefault((start, end), []).append(value)
        span = ", ".join(f"{c:.3f} V {f / 1e9:.4f} GHz" for c, f in rows)
        stopped = "" if failed is None else ", band_fail at the search"
        print(f"target {target / 1e9:.2f} GHz, band {band} from {describe(start)}, at {describe(end)} needs ctrl "
              f"{control:.4f} V (margin {value:+.4f} V{stopped}; {span})", flush=True)
    for (start, end), values in margins.items():
        print(f"drift_margin_{label(start)}_to_{label(end)}_v = {min(values):.4f}")
    print(f"drift_margin_v = {min(min(values) for values in margins.values()):.4f}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
