"""Ring supply regulator bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from umbrack import spice
from umbrack.benches import pump_amp

VREG = 1.40
VBG = 1.2
# The drawn ring draws 0.96 mA from vdd at 1.04 GHz (band 3, ctrl 0.85 V, tt). The load is set at
# twice that, because the ring on vreg runs faster and is to be drawn again with more stage current.
LOAD_1GHZ = 2.0e-3
LOADS = (0.3e-3, 1.0e-3, 2.0e-3, 4.0e-3)
VDD_LOW = 1.71
BAND = (1e5, 1e7)
NOISE_AT = 1e6
SETTLE_TOLERANCE = 0.01
EN_RISE_NS = 100
STOP_NS = 3000
# The controller holds bias_bypass high for 32 reference cycles (1.02 us) of power-up before the
# band search, so vreg must settle within this time of en
SETTLE_LIMIT_NS = 1000
RELEASE_NS = EN_RISE_NS + 1020
# vbg is judged as in the reference bench
VBG_TOLERANCE = 0.005
# vreg may sit this far from 1.40 V, and this far from vbg times 1.4 / 1.2
VREG_ERROR = 0.03
RATIO_ERROR = 0.01
BYPASS_DROP = 0.05
OFF_LEVEL = 0.05
REJECTION = "regulator_rejection"
NOISE = "regulator_noise"
SETTLE = "regulator_settle"
SWEEP = "ac dec 40 1e3 1e10"
CELL = "regulator"
CELLS = ["bias", "regulator", "reference"]


def progress(text):
    print(f"regulator: {text}", file=sys.stderr, flush=True)


def bias(name, supply, ib):
    """Return a bias block whose ib_reg output feeds ib, with its other outputs on the supply."""
    unused = " ".join(f"{name}_{output}" for output in ("pump", "ring", "ladder", "dcc"))
    lines = [f"xbias{name} {supply} 0 en {unused} {ib} bias"]
    lines += [f"v{name}_{output} {name}_{output} {supply} 0" for output in ("pump", "ring", "ladder", "dcc")]
    return lines


def source_netlist():
    """Return the text that holds the regulator: signoff's netlist when given, else the cell's file."""
    if os.environ.get("SIGNOFF_NETLIST"):
        path = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        path = spice.cell_file(CELL)
    if not path.exists():
        raise spice.SimulationError(f"the regulator netlist {path} is missing")
    text = path.read_text()

    # Add the files that a netlist of includes names
    parts = [text]
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() in (".include", ".inc"):
            included = (path.parent / words[1].strip("'\"")).resolve()
            if included.exists():
                parts.append(included.read_text())
    return "\n".join(parts)


def rejection_min_db(frequency, response, low=BAND[0], high=BAND[1]):
    """Return the least rejection in dB (-20 log |response|) over low to high, and its frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape or len(frequency) < 2:
        raise ValueError("frequency and response must be one-dimensional, of one length, at least 2 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("frequency or response holds NaN or infinity")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise ValueError(f"the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover "
                         f"{low:.3g} to {high:.3g} Hz")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise ValueError("response is zero at some frequency")

    # Take the band's ends by interpolation and every point between them
    level = -20 * np.log10(magnitude)
    logf = np.log10(frequency)
    inside = (frequency > low) & (frequency < high)
    points = [(float(np.interp(math.log10(edge), logf, level)), edge) for edge in (low, high)]
    points += list(zip(level[inside].tolist(), frequency[inside].tolist()))
    return min(points)


def density_at(frequency, density, at=NOISE_AT):
    """Return a noise density at one frequency, interpolated on log axes."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or density.shape != frequency.shape or len(frequency) < 2:
        raise ValueError("frequency and density must be one-dimensional, of one length, at least 2 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("frequency or density holds NaN or infinity")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    if np.any(density <= 0):
        raise ValueError("a noise density must be positive")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.3g} Hz lies outside the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return float(10 ** np.interp(math.log10(at), np.log10(frequency), np.log10(density)))


def settle_time(t, v, start, tolerance=SETTLE_TOLERANCE):
    """Return the time from start after which v stays within tolerance of its last value.

    The last tenth of the record must already lie within the band, so a record that ends
    while still moving fails rather than reading short.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or len(t) < 10:
        raise ValueError("time and value must be one-dimensional, of one length, at least 10 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or value holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start:.3g} s lies outside the record")
    final = v[-1]
    if final == 0:
        raise ValueError("the output ends at zero, so it never came up")
    outside = np.abs(v - final) > tolerance * abs(final)
    tail = t >= t[-1] - 0.1 * (t[-1] - t[0])
    if np.any(outside & tail):
        raise ValueError("the output is still moving in the last tenth of the record")
    after = outside & (t >= start)
    if not np.any(after):
        return 0.0
    last = np.flatnonzero(after)[-1]
    return float(t[last + 1] - start)


def release_step(t, v, at):
    """Return the largest departure of v from its value at time at, over the record after it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or len(t) < 2:
        raise ValueError("time and value must be one-dimensional, of one length, at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or value holds NaN or infinity")
    if not t[0] < at < t[-1]:
        raise ValueError(f"the release at {at:.3g} s lies outside the record")
    before = float(np.interp(at, t, v))
    return float(np.max(np.abs(v[t >= at] - before)))


def read_real(path, count):
    """Return the columns of a wrdata file of count real vectors: x and each vector."""
    data = pump_amp.read_rows(path, 2 * count, "a curve")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def loop_margin(folder, tag):
    """Return the margin and crossover of one load's loop from its two injection files."""
    frequency, (driver, load) = pump_amp.read_complex(Path(folder) / f"{tag}_v.txt", 2)
    frequency_i, (through,) = pump_amp.read_complex(Path(folder) / f"{tag}_i.txt", 1)
    if not np.array_equal(frequency, frequency_i):
        raise ValueError(f"the two sweeps of {tag} have different frequencies")
    if np.any(load == 0) or np.any(through == 0):
        raise ValueError(f"a zero at the break makes the ratios undefined in {tag}")
    tv = -driver / load
    ti = -(1 + through) / through
    return pump_amp.phase_margin(frequency, pump_amp.loop_gain(tv, ti))


def load_tag(load):
    return f"regulator_loop_{int(round(load * 1e6))}ua"


def small_signal_deck(vdd, probe):
    """Return the deck of the operating points, rejection, loop gains and noise."""
    lines = [
        probe,

        # Regulator with the bandgap, at the 1 GHz load
        f"vdd vdd 0 dc {vdd} ac 0",
        f"vddb vddb 0 {vdd}",
        f"ven en 0 {vdd}",
        "vby reg_bypass 0 0",
        "vbb bias_bypass 0 0",
        *bias("main", "vddb", "ib"),
        "xref vddb 0 en vbg reference",
        f"iload vreg 0 {LOAD_1GHZ}",
        f"xreg vdd 0 en reg_bypass bias_bypass ib vbg vreg {CELL}",
        "cw_vbg vbg 0 5f",
        "cw_vreg vreg 0 20f",

        # Regulator alone for the rejection, from a 1.2 V reference
        f"vddj vddj 0 dc {vdd} ac 1",
        f"vbgj vbgj 0 {VBG}",
        *bias("rej", "vddj", "ibj"),
        f"iloadj vregj 0 {LOAD_1GHZ}",
        f"xrej vddj 0 en reg_bypass bias_bypass ibj vbgj vregj {CELL}",
        "cw_vregj vregj 0 20f",

        # Regulator with its loop broken at the feedback gate
        f"vddl vddl 0 {vdd}",
        f"vbgl vbgl 0 {VBG}",
        *bias("loop", "vddl", "ibl"),
        f"iloadl vregl 0 {LOAD_1GHZ}",
        f"vbreak {pump_amp.BREAK} fbl dc 0 ac 0",
        "iinject 0 fbl dc 0 ac 0",
        f"xloop vddl 0 en reg_bypass bias_bypass ibl vbgl vregl fbl {pump_amp.BREAK} {pump_amp.PROBE}",
        "cw_vregl vregl 0 20f",
        ".options sparse",
        ".control",
        "option numdgt=9",
    ]

    # Operating point at the 1 GHz load
    lines += [
        "op",
        'echo "vreg_v = $&v(vreg)"',
        'echo "vbg_v = $&v(vbg)"',
        'echo "vreg_alone_v = $&v(vregj)"',
        f"let power = -i(vdd) * v(vdd) - v(vreg) * {LOAD_1GHZ}",
        'echo "power_w = $&power"',
        "destroy all",

        # Filter node against vbg while the start-up buffer holds it
        f"alter vbb dc={vdd}",
        "op",
        "let offset = (v(xreg.vref) - v(vbg)) * 1e3",
        'echo "filter_offset_mv = $&offset"',
        "alter vbb dc=0",
        "destroy all",
    ]

    # Noise on vreg at the 1 GHz load
    lines += [
        "noise v(vreg) vdd dec 20 1e5 1e7",
        "setplot noise1",
        "wrdata regulator_noise.txt onoise_spectrum",
        "destroy all",
    ]

    # Rejection at the 1 GHz load
    lines += [SWEEP, "wrdata regulator_rejection.txt v(vregj)", "destroy all"]

    # Loop gain at every load
    for load in LOADS:
        tag = load_tag(load)
        lines += [f"alter iloadl dc={load}"]
        for name, voltage, current, vectors in (("v", 1, 0, f"v(fbl) v({pump_amp.BREAK})"),
                                                ("i", 0, 1, "i(vbreak)")):
            lines += [
                f"alter @vbreak[acmag]={voltage}",
                f"alter @iinject[acmag]={current}",
                SWEEP,
                f"wrdata {tag}_{name}.txt {vectors}",
                "destroy all",
            ]
        lines.append(f'echo "done_{int(round(load * 1e6))} = 1"')


    # Pass device headroom at the low supply and the largest load
    lines += [
        f"alter vdd dc={VDD_LOW}",
        f"alter vddb dc={VDD_LOW}",
        f"alter ven dc={VDD_LOW}",
        f"alter iload dc={max(LOADS)}",
        "op",
        "let vds = abs(@m.xreg.xpass.msky130_fd_pr__pfet_01v8[vds])",
        "let vdsat = abs(@m.xreg.xpass.msky130_fd_pr__pfet_01v8[vdsat])",
        'echo "pass_vds_v = $&vds"',
        'echo "pass_vdsat_v = $&vdsat"',
        'echo "vreg_low_v = $&v(vreg)"',

        # Bypass, then off
        f"alter vby dc={VDD_LOW}",
        "op",
        'echo "vreg_bypass_v = $&v(vreg)"',
        "alter vby dc=0",
        "alter ven dc=0",
        "alter iload dc=0",
        "op",
        'echo "vreg_off_v = $&v(vreg)"',
        "quit",
        ".endc",
    ]
    return "\n".join(lines)


def settle_deck(vdd):
    """Return the start-up transient: en rises with bias_bypass high, which falls 1.02 us later as
    in the controller, with the 1 GHz load as a resistor.

    One regulator takes vbg from the bandgap and ib from a bias block, both starting with en, as
    in the core. A second takes vbg from a 1.2 V source that steps with en, so the regulator's own
    settling shows apart from the bandgap's.
    """
    resistance = VREG / LOAD_1GHZ
    lines = [
        f"vdd vdd 0 {vdd}",
        f"ven en 0 pwl(0 0 {EN_RISE_NS}n 0 {EN_RISE_NS + 0.1}n {vdd})",
        "vby reg_bypass 0 0",
        f"vbb bias_bypass 0 pwl(0 {vdd} {RELEASE_NS}n {vdd} {RELEASE_NS + 0.1}n 0)",
        *bias("main", "vdd", "ib"),
        "xref vdd 0 en vbg reference",
        f"rload vreg 0 {resistance:.6g}",
        f"xreg vdd 0 en reg_bypass bias_bypass ib vbg vreg {CELL}",
        "cw_vbg vbg 0 5f",
        "cw_vreg vreg 0 20f",
        f"vbga vbga 0 pwl(0 0 {EN_RISE_NS}n 0 {EN_RISE_NS + 0.1}n {VBG})",
        *bias("alone", "vdd", "iba"),
        f"rloada vrega 0 {resistance:.6g}",
        f"xrega vdd 0 en reg_bypass bias_bypass iba vbga vrega {CELL}",
        "cw_vrega vrega 0 20f",
        ".option method=trap",
        ".control",
        "option numdgt=9",
        f"tran 0.5n {STOP_NS}n 0 1n",
        f"wrdata {SETTLE}.txt v(vreg) v(vrega) v(vbg)",
        "quit",
        ".endc",
    ]
    return "\n".join(lines)


def evaluate(folder, raw):
    """Return the bench's figures from the printed values and the files in folder."""
    for key in ("vreg_v", "vbg_v", "power_w", "filter_offset_mv", "pass_vds_v", "pass_vdsat_v", "vreg_bypass_v", "vreg_off_v"):
        if key not in raw or not math.isfinite(raw[key]):
            raise ValueError(f"the deck printed no {key}")
    missing = [load for load in LOADS if raw.get(f"done_{int(round(load * 1e6))}") != 1]
    if missing:
        raise ValueError(f"the deck stopped before the loop at {missing[0] * 1e3:.1f} mA")
    folder = Path(folder)

    frequency, (response,) = pump_amp.read_complex(folder / f"{REJECTION}.txt", 1)
    rejection, at = rejection_min_db(frequency, response)
    progress(f"least rejection {rejection:.1f} dB at {at / 1e6:.3f} MHz")

    margins = {}
    for load in LOADS:
        try:
            margin, crossover = loop_margin(folder, load_tag(load))
        except ValueError as error:
            raise ValueError(f"loop at {load * 1e3:.1f} mA: {error}") from None
        progress(f"load {load * 1e3:.1f} mA: {margin:.1f} degrees at {crossover / 1e6:.1f} MHz")
        margins[load] = margin
    worst, margin = pump_amp.least(margins)
    progress(f"least margin at {worst * 1e3:.1f} mA")

    frequency, (density,) = read_real(folder / f"{NOISE}.txt", 1)
    noise = density_at(frequency, density)

    time, (vreg, alone, vbg) = read_real(folder / f"{SETTLE}.txt", 3)
    settle = settle_time(time, vreg, EN_RISE_NS * 1e-9)
    settle_alone = settle_time(time, alone, EN_RISE_NS * 1e-9)
    held = time < RELEASE_NS * 1e-9
    settle_vbg = settle_time(time[held], vbg[held], EN_RISE_NS * 1e-9, VBG_TOLERANCE)
    step = release_step(time, vreg, RELEASE_NS * 1e-9)

    return dict(vreg_v=raw["vreg_v"], vbg_v=raw["vbg_v"], rejection_min_db=rejection,
                phase_margin_deg=margin, noise_nv_rthz_1mhz=noise * 1e9,
                dropout_v=raw["pass_vds_v"] - raw["pass_vdsat_v"], power_mw=raw["power_w"] * 1e3,
                settle_ns=settle * 1e9, settle_alone_ns=settle_alone * 1e9, settle_vbg_ns=settle_vbg * 1e9,
                release_step_mv=step * 1e3, filter_offset_mv=raw["filter_offset_mv"],
                vreg_bypass_v=raw["vreg_bypass_v"], vreg_off_v=raw["vreg_off_v"])


def check(figures):
    """Return the failures of the bench's own checks."""
    failures = []
    vreg, vbg = figures["vreg_v"], figures["vbg_v"]
    if abs(vreg - VREG) > VREG_ERROR * VREG:
        failures.append(f"vreg {vreg:.4f} V is not within {VREG_ERROR:.0%} of {VREG} V")
    if abs(vreg / (vbg * VREG / VBG) - 1) > RATIO_ERROR:
        failures.append(f"vreg {vreg:.4f} V is not within {RATIO_ERROR:.0%} of {VREG / VBG:.4f} times vbg")
    if figures["vreg_bypass_v"] < VDD_LOW - BYPASS_DROP:
        failures.append(f"bypass leaves vreg at {figures['vreg_bypass_v']:.3f} V, more than "
                        f"{BYPASS_DROP} V below {VDD_LOW} V at {max(LOADS) * 1e3:.0f} mA")
    if abs(figures["vreg_off_v"]) > OFF_LEVEL:
        failures.append(f"with en low vreg is {figures['vreg_off_v']:.3f} V, not off")
    if figures["dropout_v"] <= 0:
        failures.append("the pass device leaves saturation at the low supply and the largest load")
    if figures["settle_ns"] > SETTLE_LIMIT_NS:
        failures.append(f"vreg settles {figures['settle_ns']:.0f} ns after en, later than the "
                        f"{SETTLE_LIMIT_NS} ns of power-up")
    return failures


def main(argv=None):
    name = spice.select_corner(argv, "python3 -m umbrack.bench regulator")
    vdd = spice.corner()["vdd"]
    progress(f"bench at {name}, vdd {vdd} V")
    folder = spice.work_dir()
    for old in [*folder.glob("regulator_*.txt")]:
        old.unlink()

    # Break the loop at the feedback gate
    try:
        probe, moved = pump_amp.broken(source_netlist(), "fb", CELL)
    except ValueError as error:
        raise spice.SimulationError(f"regulator: {error}") from None
    progress(f"loop broken at {moved} gate on fb")

    # Run the small-signal deck and the start-up
    progress("operating points, rejection, loop gains and noise")
    raw, _ = spice.run("regulator_ac", small_signal_deck(vdd, probe), CELLS)
    progress("start-up transient")
    spice.run("regulator_settle", settle_deck(vdd), CELLS)

    # Reduce
    try:
        figures = evaluate(folder, raw)
    except ValueError as error:
        raise spice.SimulationError(f"regulator: {error}") from None
    progress(f"vreg at the low supply and {max(LOADS) * 1e3:.0f} mA: {raw.get('vreg_low_v', float('nan')):.4f} V")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}", flush=True)

    failures = check(figures)
    for message in failures:
        print(f"fail: {message}", file=sys.stderr, flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
