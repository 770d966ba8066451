"""Band drift with temperature."""

import sys

import numpy as np

from umbrack import measure, spice

TARGETS = (0.5e9, 0.75e9, 1.0e9)
COLD, HOT = -40.0, 125.0
WINDOW = (0.45, 1.25)
# Counts of 32 that the calibration allows the kept band to be off before it sets band_fail
BAND_FAIL_COUNTS = 5
BANDS = range(16)
BITS = (8, 4, 2, 1)
SETTLE_CYCLES = 3
CYCLES = 6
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


def guess_frequency(band, temperature, control, middle=None):
    """Return a frequency guess for one point, from the band's mid-tap figure when known."""
    base = middle if middle is not None else speed(temperature) * 1.4e9 / (1.0 + 0.145 * band)
    return base * (1.0 + 0.55 * (control - 0.85))


def ladder_taps(vdd):
    """Return the ladder's mid tap on ctrl at each temperature end."""
    body = [
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vcal cal 0 {vdd}",
        "xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc bias",
        "xladder vdd 0 cal 0 0 ib_ladder ctrl ladder",
    ]
    for name in ("pump", "ring", "dcc"):
        body += [f"v{name} ib_{name}_load 0 {{vdd-0.7}}", f"r{name} ib_{name} ib_{name}_load 1k"]
    body += [".control"]
    for label, temperature in (("cold", COLD), ("hot", HOT)):
        body += [f"option temp={temperature}", "op", f'echo "tap_mid_{label} = $&v(ctrl)"']
    body += ["quit", ".endc"]
    figures, _ = spice.run("drift_taps", "\n".join(body), TAP_CELLS)
    try:
        return {COLD: figures["tap_mid_cold"], HOT: figures["tap_mid_hot"]}
    except KeyError as missing:
        raise spice.SimulationError(f"ladder tap {missing} was not measured")


def circuit():
    """Return the ring, fed by the bias block, with the prescaler and corrector on its output."""
    lines = [
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc bias",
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
        "xring vdd 0 ctrl b0 b1 b2 b3 ib_ring bias_bypass osc ring",
        "cw_osc osc 0 10f",
        "vmc mc 0 0",
        "xpre vdd 0 osc mc pre prescaler",
        "cw_pre pre 0 4f",
        "vret ret 0 {vdd/2}",
        "xdcc vdd 0 osc ib_dcc ret ret dp dn dcc",
        "cw_dp dp 0 4f",
        "cw_dn dn 0 4f",
    ]
    return "\n".join(lines) + "\n"


def deck(points, vdd, tag):
    """Return a deck that runs every (band, temperature, ctrl, guess) point in one ngspice process.

    The corner gives process and supply, and each point sets its own temperature here.
    The bias filter stays bypassed, because its 1.6 us would otherwise hold the level of the still ring.
    """
    body = circuit()
    body += ".ic v(xring.n1)=0\n.option method=trap\n.control\nset wr_singlescale\noption numdgt=9\n"
    for index, (band, temperature, control, guess) in enumerate(points):
        period = 1.0 / guess
        stop = STRETCH * period * (SETTLE_CYCLES + CYCLES)
        step = period / STEPS_PER_CYCLE
        body += f"echo \"point {index} band {band} temp {temperature} ctrl {control:.4f}\"\n"
        body += f"option temp={temperature}\n"
        for bit in range(4):
            level = vdd if (band >> bit) & 1 else 0.0
            body += f"alter vb{bit} dc={level}\n"
        body += f"alter vctrl dc={control:.6f}\n"
        body += f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
        body += f"wrdata {tag}_{index}.txt v(osc)\n"
        body += "destroy all\n"
    body += "quit\n.endc\n"
    return body


def sweep(points, vdd, tag):
    """Run the points in one deck and return their frequencies in order."""
    print(f"running {len(points)} ring points ({tag})", flush=True)
    folder = spice.work_dir()

    # Remove old waveforms so that a skipped point cannot pass on stale data
    for old in folder.glob(f"{tag}_*.txt"):
        old.unlink()
    spice.run(tag, deck(points, vdd, tag), RING_CELLS)
    frequencies = []
    for index, (band, temperature, control, guess) in enumerate(points):
        t, v = measure.load_waveform(folder / f"{tag}_{index}.txt")
        rises = measure.crossings(t, v, vdd / 2, "rise")
        if len(rises) < SETTLE_CYCLES + CYCLES // 2:
            raise spice.SimulationError(f"band {band} at {temperature} C and ctrl {control:.3f} V gave "
                                        f"{len(rises)} rising edges, expected at least {SETTLE_CYCLES + CYCLES // 2}")
        frequencies.append(measure.frequency(t, v, vdd / 2, skip=rises[SETTLE_CYCLES - 1]))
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


def band_fails(frequency, target):
    """Return True when the kept band's count at the mid tap is more than BAND_FAIL_COUNTS off 32."""
    if not (frequency > 0 and target > 0):
        raise ValueError("frequency and target must be positive")
    return abs(32 * frequency / target - 32) > BAND_FAIL_COUNTS


def solve(controls, frequencies, target):
    """Return the ctrl at which the band reaches target, by interpolation between measured points.

    Outside the measured span the end segment is extended, so a target out of reach gives a
    ctrl beyond the window.
    """
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.size < 2 or controls.size != frequencies.size:
        raise ValueError("solving needs at least two points of ctrl and frequency")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies))):
        raise ValueError("ctrl or frequency holds NaN or infinity")
    order = np.argsort(controls)
    controls, frequencies = controls[order], frequencies[order]
    if np.any(np.diff(controls) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequency must rise with ctrl at distinct points")
    k = int(np.clip(np.searchsorted(frequencies, target), 1, controls.size - 1))
    slope = (controls[k] - controls[k - 1]) / (frequencies[k] - frequencies[k - 1])
    return float(controls[k - 1] + (target - frequencies[k - 1]) * slope)


def margin(control):
    """Return the distance of ctrl inside the window, negative outside it."""
    return min(control - WINDOW[0], WINDOW[1] - control)


def main(argv=None):
    corner = spice.corner()
    vdd = corner["vdd"]
    print(f"drift bench at corner {corner['name']}, process {corner['process']}, vdd {vdd} V, "
          f"temperatures {COLD:g} and {HOT:g} C set in the decks", flush=True)

    # Measure the mid tap at both ends
    taps = ladder_taps(vdd)
    for temperature in (COLD, HOT):
        print(f"mid tap at {temperature:g} C: {taps[temperature]:.4f} V", flush=True)

    # Take every band at the mid tap at both ends
    points = [(band, temperature, taps[temperature], guess_frequency(band, temperature, 0.85))
              for temperature in (COLD, HOT) for band in BANDS]
    middle = {COLD: {}, HOT: {}}
    for (band, temperature, _, _), frequency in zip(points, sweep(points, vdd, "drift_bands")):
        middle[temperature][band] = frequency
    for temperature in (COLD, HOT):
        row = " ".join(f"{middle[temperature][band] / 1e9:.3f}" for band in BANDS)
        print(f"mid tap at {temperature:g} C, bands 0 to 15: {row} GHz", flush=True)

    # Search at one end, then lock at the other
    cases = []
    for start, end in ((COLD, HOT), (HOT, COLD)):
        for target in TARGETS:
            band = search(middle[start], target)
            print(f"target {target / 1e9:.2f} GHz: search at {start:g} C keeps band {band} "
                  f"({middle[start][band] / 1e9:.4f} GHz at the mid tap, {100 * (middle[start][band] / target - 1):+.1f} %)",
                  flush=True)
            if band_fails(middle[start][band], target):
                print(f"note: band {band} is more than {BAND_FAIL_COUNTS} counts off at {start:g} C, "
                      "so the calibration would set band_fail and stop", flush=True)
            cases.append((target, start, end, band))

    # Bracket each case with the window's ends and the mid tap
    points = []
    for target, _, end, band in cases:
        for control in (WINDOW[0], taps[end], WINDOW[1]):
            points.append((band, end, control, guess_frequency(band, end, control, middle[end][band])))
    frequencies = sweep(points, vdd, "drift_ctrl")
    measured = []
    for index, case in enumerate(cases):
        rows = list(zip([point[2] for point in points[3 * index:3 * index + 3]], frequencies[3 * index:3 * index + 3]))
        measured.append(rows)

    # Refine each case at its interpolated ctrl inside the window
    refine = []
    for (target, _, end, band), rows in zip(cases, measured):
        control = solve(*zip(*rows), target)
        if WINDOW[0] < control < WINDOW[1]:
            refine.append((band, end, control, target))
    if refine:
        for row, frequency in zip(refine, sweep(refine, vdd, "drift_refine")):
            for (target, _, end, band), rows in zip(cases, measured):
                if (band, end, target) == (row[0], row[1], row[3]):
                    rows.append((row[2], frequency))

    # Report each case and the least margin
    margins = []
    for (target, start, end, band), rows in zip(cases, measured):
        rows.sort()
        control = solve(*zip(*rows), target)
        margins.append(margin(control))
        span = ", ".join(f"{c:.3f} V {f / 1e9:.4f} GHz" for c, f in rows)
        print(f"target {target / 1e9:.2f} GHz, band {band} from {start:g} C, at {end:g} C needs ctrl {control:.4f} V "
              f"(margin {margins[-1]:+.4f} V; {span})", flush=True)
    print(f"drift_margin_v = {min(margins):.4f}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
