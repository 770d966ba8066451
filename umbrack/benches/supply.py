"""Supply sensitivity bench."""

import argparse
import math
import resource
import sys
from contextlib import redirect_stdout

import numpy as np

from umbrack import measure, spice, supply
from umbrack.benches import drift, logic, pump_amp
from umbrack.jitter import Loop
from umbrack.model import analysis
from umbrack.model import fit as model_fit

N = 32
F_REF = 31.25e6
TARGET = N * F_REF
MODES = ("regulated", "bypass")
WINDOW = (0.45, 1.25)
FIRST_TRIALS = (4, 8, 12)
STEP = 20e-12
# The ring's period settles by about 1.5 % over its first 15 ns while the open bank plates and
# the bias nodes find their running levels, so every frequency is read after SETTLE.
SETTLE = 16e-9
SHORT_STOP = 30e-9
# The gain points run longer, because the steps move the ring by only a few hundred ppm
LONG_STOP = 40e-9
DELTA_VREG = 20e-3
DELTA_VDD = 40e-3
# The ring's frequency follows vdd mostly through the summing node vbn, which the V-to-I and the filtered
# bias copy both feed and vbp follows. Its response is taken on AC and scaled by the ring's gain from ctrl.
PATH_NODES = ("vbn",)
# The ring's vreg current, for the operating point that sets the ring decks' vreg. A 0.5 mA error
# moves the bypassed vreg by a few mV through the pass device.
LOAD_GUESS = 0.5e-3
BYPASS_DROP = 50e-3
SENSITIVITY_BAND = (100e3, 10e6)
SWEEP_START = 10e3
# Start the rejection deck's sweep three decades lower, where the bias filter passes the DC slopes of
# the ring's nodes. The points from SWEEP_START on make the sensitivity.
PATH_DC = 10.0
PATH_SWEEP = f"dec 40 {PATH_DC:g} 1g"
CHECK_TONE = 1.5e6
# A second tone at the band's top rides on the same run, because the path through vbn peaks there.
# It came out 14 % above the product (run supply2/dev2-tt, schematic ring, tt).
CHECK_TONE_HIGH = 10e6
# The regulator takes about 30 ns to carry the running ring's current. A fit from 30 ns moved the
# deviation by 0.3 % against one from 40 ns (tone run tone-filter, schematic ring, tt).
CHECK_SETTLE = 40e-9
# The tone run, the bench's longest, takes half the ring points' steps a cycle. Its deviation moved
# by 0.4 % against 50 steps, and with no tone the fit found 1.4 kHz (tone runs tone-filter-25,
# tone-filter and tone-floor-25, schematic ring, tt). At 20 steps it lost 15 %, so keep at least 25.
CHECK_STEPS_PER_CYCLE = 25
CHECK_LIMIT = 25.0
CURVES = "supply_sensitivity.csv"
RING_CELLS = ["bias", "ring", "prescaler"]
SUPPLY_CELLS = ["bias", "reference", "regulator"]
OP_CELLS = ["bias", "ladder", "lpf", "reference", "regulator"]


def progress(text):
    print(f"supply: {text}", file=sys.stderr, flush=True)


def cpu_minutes(who=None):
    """Return the CPU time of this process, of its simulations, or of both, in minutes."""
    total = 0.0
    for part in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN) if who is None else (who,):
        usage = resource.getrusage(part)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def levels(value, width, high):
    return [high if (value >> bit) & 1 else 0.0 for bit in range(width)]


def bias_lines(suffix="", used=("ring", "reg"), supply="vdd"):
    """Return a bias block on the supply, enabled, with the outputs that nothing uses on a load."""
    lines = [
        f"vbias_load{suffix} bias_load{suffix} 0 {{vdd-0.7}}",
        f"xbias{suffix} {supply} 0 {supply} ib_pump{suffix} ib_ring{suffix} ib_ladder{suffix} ib_dcc{suffix} ib_reg{suffix} bias",
        f"cw_ib_ring{suffix} ib_ring{suffix} 0 8f",
        f"cw_ib_reg{suffix} ib_reg{suffix} 0 5f",
    ]
    lines += [f"r{name}{suffix} ib_{name}{suffix} bias_load{suffix} 1k"
              for name in ("pump", "ring", "ladder", "dcc", "reg") if name not in used]
    return "\n".join(lines) + "\n"


def ring_lines(bits, bias_bypass="vdd", suffix="", supply="vdd"):
    """Return the ring and its output loads, the band bits and the bias filter's bypass given as nets.

    The quasi-static points bypass the filter. At DC it passes the bias diode's level unchanged, so the
    gains are those of the running ring. The corrector is stood in for by its input inverter, because
    its integrator slews for 200 to 330 ns from the start and moves the ring by tens of ppm on the way.
    A suffix names a second ring's rail, ctrl, bias input and loads apart from the first's.
    """
    s, v = suffix, supply
    return f"""
xring{s} {v} 0 vreg{s} ctrl{s} {" ".join(bits)} ib_ring{s} {bias_bypass} osc{s} ring
cw_osc{s} osc{s} 0 10f
vmc{s} mc{s} 0 0
xprescaler{s} {v} 0 osc{s} mc{s} pre{s} prescaler
cw_pre{s} pre{s} 0 4f
xdl1{s} dl{s} osc{s} {v} {v} sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdl2{s} dl{s} osc{s} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_dl{s} dl{s} 0 2f
"""


def regulator_lines(suffix, reg_bypass, load, used=("reg",)):
    """Return the bandgap and regulator on vdd, fed by their own bias block and loaded by a current."""
    return bias_lines(suffix, used) + f"""
xref{suffix} vdd 0 vdd vbg{suffix} reference
cw_vbg{suffix} vbg{suffix} 0 5f
xreg{suffix} vdd 0 vdd {reg_bypass} 0 ib_reg{suffix} vbg{suffix} vreg{suffix} regulator
cw_vreg{suffix} vreg{suffix} 0 20f
iload{suffix} vreg{suffix} 0 {load:.6g}
"""


def operating_point(vdd):
    """Return the ladder's taps on ctrl and the regulator's vreg in each mode."""
    body = "vdd vdd 0 {vdd}\n" + regulator_lines("_op", "reg_bypass", LOAD_GUESS, used=("reg", "ladder")) + """
vcal cal 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
xladder vdd 0 cal t0 t1 ib_ladder_op filter_mid ladder
xlpf 0 ctrl filter_mid lpf
vby reg_bypass 0 0
"""
    body += ".control\noption numdgt=9\n"
    for name, t0, t1 in (("mid", 0, 0), ("a", vdd, 0), ("b", 0, vdd)):
        body += f"alter vt0 dc={t0}\nalter vt1 dc={t1}\nop\necho \"tap_{name} = $&v(ctrl)\"\n"
    body += "echo \"vreg_regulated = $&v(vreg_op)\"\necho \"vbg = $&v(vbg_op)\"\n"
    body += f"alter vby dc={vdd}\nop\necho \"vreg_bypass = $&v(vreg_op)\"\nquit\n.endc\n"
    figures, _ = spice.run("supply_op", body, OP_CELLS)
    missing = [key for key in ("tap_mid", "tap_a", "tap_b", "vreg_regulated", "vreg_bypass", "vbg")
               if key not in figures]
    if missing:
        raise spice.SimulationError(f"the operating point lost {', '.join(missing)}")
    for mode in MODES:
        level = figures[f"vreg_{mode}"]
        if not 0.5 * vdd < level <= vdd + 0.01:
            raise spice.SimulationError(f"the {mode} vreg is {level:.4f} V at the operating point, no rail for the ring")

    # Catch a failed op, which would leave the previous op's levels in place
    if vdd - figures["vreg_bypass"] > BYPASS_DROP:
        raise spice.SimulationError(f"the bypassed vreg is {figures['vreg_bypass']:.4f} V, more than "
                                    f"{BYPASS_DROP * 1e3:.0f} mV below vdd")
    if not figures["tap_a"] < figures["tap_mid"] < figures["tap_b"]:
        raise spice.SimulationError(f"the ladder's taps A {figures['tap_a']:.4f}, mid {figures['tap_mid']:.4f} and "
                                    f"B {figures['tap_b']:.4f} V do not rise")
    taps = {name: figures[f"tap_{name}"] for name in ("mid", "a", "b")}
    return taps, {mode: figures[f"vreg_{mode}"] for mode in MODES}, figures["vbg"]


def ring_deck(points, tag, stop):
    """Return a deck that runs each point (vdd, vreg, band, ctrl) of the ring in turn."""
    body = bias_lines(used=("ring",)) + "vdd vdd 0 {vdd}\nvreg vreg 0 1.4\nvctrl ctrl 0 0.85\n"
    body += "".join(f"vb{bit} b{bit} 0 0\n" for bit in range(4))
    body += ring_lines([f"b{bit}" for bit in range(4)])
    # Start the ring from n1 above its still level, as the other ring benches do
    body += ".ic v(xring.n1)={vdd/2}\n.option method=trap\n.control\noption numdgt=12\nset wr_singlescale\n"
    for index, (supply_level, rail, band, control) in enumerate(points):
        body += f"alter vdd dc={supply_level:.6f}\nalter vreg dc={rail:.6f}\nalter vctrl dc={control:.6f}\n"
        body += "".join(f"alter vb{bit} dc={level:.6f}\n" for bit, level in enumerate(levels(band, 4, supply_level)))
        body += f"tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}\nwrdata {tag}_{index}.txt v(osc) i(vreg)\ndestroy all\n"
    body += "quit\n.endc\n"
    return body


def even_frequency(t, v, threshold, skip):
    """Return the mean frequency over an even number of whole periods after skip, and those edges.

    The prescaler loads the ring differently on alternate cycles, so its periods alternate by about 0.1 %,
    and an odd count would leave half of that step in the mean.
    """
    rises = measure.crossings(t, v, threshold, "rise")
    rises = rises[rises >= skip]
    if len(rises) < 3:
        raise ValueError(f"{len(rises)} rising edges after {skip * 1e9:.0f} ns, expected at least 3")
    if len(rises) % 2 == 0:
        rises = rises[:-1]
    return (len(rises) - 1) / (rises[-1] - rises[0]), rises


def ring_points(points, tag, stop):
    """Run the points in one deck and return the frequency and the vreg current of each."""
    folder = spice.work_dir()
    for old in folder.glob(f"{tag}_*.txt"):
        old.unlink()
    text = ring_deck(points, tag, stop)

    # Run the deck again with gear integration when trap gives up on a step, as the dcc bench does
    try:
        spice.run(tag, text, RING_CELLS)
    except spice.SimulationError:
        log = folder / f"{tag}.log"
        if not log.exists() or "Timestep too small" not in log.read_text(errors="replace"):
            raise
        progress(f"{tag}: time step too small with trap, running again with gear")
        spice.run(tag, text.replace(".option method=trap", ".option method=gear"), RING_CELLS)
    results = []
    for index, (supply_level, rail, band, control) in enumerate(points):
        try:
            t, v, current = measure.load_waveform(folder / f"{tag}_{index}.txt")
            frequency, rises = even_frequency(t, v, supply_level / 2, SETTLE)
        except (OSError, ValueError) as error:
            raise spice.SimulationError(f"band {band} at ctrl {control:.4f} V, vdd {supply_level:.4f} V and "
                                        f"vreg {rail:.4f} V: {error}") from None
        window = (t >= rises[0]) & (t <= rises[-1])
        tw, iw = t[window], current[window]
        drawn = -np.sum(np.diff(tw) * (iw[1:] + iw[:-1])) / 2 / (tw[-1] - tw[0])
        results.append((frequency, drawn))
    return results


def first_bits(middle, target):
    """Return the band after the search's first two trial bits, from mid-tap frequencies of bands 4, 8 and 12."""
    band = 0
    for bit in (8, 4):
        trial = band | bit
        if trial not in middle:
            raise ValueError(f"band {trial} has no mid-tap frequency")
        if middle[trial] > target:
            band = trial
    return band


def last_bands(base):
    """Return the bands that the last two trial bits and the counted neighbour need after the first two bits.

    Band 0 is among them only when both first bits fell, because bands 4, 8 and 12 are already measured.
    """
    return [band for band in range(base, base + 4) if band not in FIRST_TRIALS]


def search(vdd, rails, taps):
    """Return the band that the search keeps in each mode and every mid-tap frequency measured.

    Bands 4, 8 and 12 settle the first two trial bits, and the bands from the result up to three above it
    the last two and the neighbour that the search counts, so two decks give what the controller's five
    counts give.
    """
    middle = {mode: {} for mode in MODES}
    first = [(mode, band) for mode in MODES for band in FIRST_TRIALS]
    progress(f"band search, first two bits: bands {FIRST_TRIALS} at the mid tap {taps['mid']:.4f} V in each mode")
    results = ring_points([(vdd, rails[mode], band, taps["mid"]) for mode, band in first], "supply_search_a", SHORT_STOP)
    for (mode, band), (frequency, _) in zip(first, results):
        middle[mode][band] = frequency

    try:
        bases = {mode: first_bits(middle[mode], TARGET) for mode in MODES}
    except ValueError as error:
        raise spice.SimulationError(f"band search: {error}") from None
    second = [(mode, band) for mode in MODES for band in last_bands(bases[mode])]
    progress("band search, last two bits: " + ", ".join(
        f"{mode} bands {', '.join(str(band) for band in last_bands(bases[mode]))}" for mode in MODES))
    results = ring_points([(vdd, rails[mode], band, taps["mid"]) for mode, band in second], "supply_search_b", SHORT_STOP)
    for (mode, band), (frequency, _) in zip(second, results):
        middle[mode][band] = frequency

    kept = {}
    for mode in MODES:
        try:
            kept[mode] = drift.search(middle[mode], TARGET)
        except ValueError as error:
            raise spice.SimulationError(f"band search, {mode}: {error}") from None
        listed = ", ".join(f"{band} {middle[mode][band] / 1e9:.4f}" for band in sorted(middle[mode]))
        progress(f"{mode}: mid-tap GHz by band {listed}; the search keeps band {kept[mode]}")
    return kept, middle


def solve_control(controls, frequencies, target, window=WINDOW):
    """Return the ctrl at which a band reaches target, and the gain there, from a quadratic through its points."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.shape != (3,) or frequencies.shape != (3,):
        raise ValueError("a band's curve needs exactly three points: taps A, mid and B")
    controls, frequencies = drift.rising_points(controls, frequencies)
    curve = np.polyfit(controls, frequencies, 2)
    roots = np.roots(curve - np.array([0.0, 0.0, target]))
    slope = np.polyder(curve)
    found = [float(root.real) for root in roots
             if abs(root.imag) < 1e-12 and window[0] <= root.real <= window[1] and np.polyval(slope, root.real) > 0]
    if not found:
        raise ValueError(f"the band reaches {target / 1e9:.4f} GHz nowhere in ctrl {window[0]} to {window[1]} V "
                         f"({frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz at the taps)")
    control = min(found, key=lambda root: abs(root - controls[1]))
    return control, float(np.polyval(slope, control))


def pump_code(f_a, f_b):
    """Return the pump code that the gain calibration sets from the band's frequencies at taps A and B."""
    difference = round((f_b - f_a) * logic.TAP_CYCLES / F_REF / N)
    if difference < logic.LEAST_DIFFERENCE:
        raise ValueError(f"tap count difference {difference} would set cal_fail")
    return logic.expected_pump_code(difference), difference


def lock_points(vdd, rails, taps, kept, middle):
    """Return the ctrl, pump code and gain of each mode at the target, from the kept band at taps A and B."""
    points = [(mode, tap) for mode in MODES for tap in ("a", "b")]
    progress("kept bands at taps A and B")
    results = ring_points([(vdd, rails[mode], kept[mode], taps[tap]) for mode, tap in points], "supply_taps", SHORT_STOP)
    at_taps = {point: frequency for point, (frequency, _) in zip(points, results)}
    locks = {}
    for mode in MODES:
        band = kept[mode]
        controls = [taps["a"], taps["mid"], taps["b"]]
        frequencies = [at_taps[(mode, "a")], middle[mode][band], at_taps[(mode, "b")]]
        try:
            control, kvco = solve_control(controls, frequencies, TARGET)
            code, difference = pump_code(frequencies[0], frequencies[2])
        except ValueError as error:
            raise spice.SimulationError(f"{mode}, band {band}: {error}") from None
        progress(f"{mode}: band {band} gives {frequencies[0] / 1e9:.4f}, {frequencies[1] / 1e9:.4f} and "
                 f"{frequencies[2] / 1e9:.4f} GHz at taps A, mid and B; ctrl {control:.4f} V for "
                 f"{TARGET / 1e9:g} GHz, K_vco {kvco / 1e6:.1f} MHz/V, count difference {difference}, pump code {code}")
        locks[mode] = dict(band=band, control=control, kvco=kvco, code=code)
    return locks


def ring_gains(vdd, rails, locks):
    """Return K_vreg and K_vdd (Hz/V), the frequency and the vreg current of each mode at its lock point.

    Each gain is a central difference with the other rail held, so vdd moves the bias, the V-to-I and its
    mirrors, the band bits and the second output inverter, and vreg the stages and their starving devices.
    """
    points, names = [], []
    for mode in MODES:
        band, control, rail = locks[mode]["band"], locks[mode]["control"], rails[mode]
        for name, supply_level, level in (("vreg_up", vdd, rail + DELTA_VREG), ("vreg_down", vdd, rail - DELTA_VREG),
                                          ("vdd_up", vdd + DELTA_VDD, rail), ("vdd_down", vdd - DELTA_VDD, rail)):
            points.append((supply_level, level, band, control))
            names.append((mode, name))
    progress(f"quasi-static gains: vreg +-{DELTA_VREG * 1e3:.0f} mV and vdd +-{DELTA_VDD * 1e3:.0f} mV at each lock point")
    results = dict(zip(names, ring_points(points, "supply_gain", LONG_STOP)))
    gains = {}
    for mode in MODES:
        f = {name: results[(mode, name)][0] for name in ("vreg_up", "vreg_down", "vdd_up", "vdd_down")}
        k_vreg = (f["vreg_up"] - f["vreg_down"]) / (2 * DELTA_VREG)
        k_vdd = (f["vdd_up"] - f["vdd_down"]) / (2 * DELTA_VDD)
        frequency = float(np.mean(list(f.values())))
        current = float(np.mean([results[(mode, name)][1] for name in f]))
        progress(f"{mode}: K_vreg {k_vreg / 1e6:.1f} MHz/V, K_vdd {k_vdd / 1e6:+.2f} MHz/V at "
                 f"{frequency / 1e9:.4f} GHz, vreg {rails[mode]:.4f} V, ring draws {current * 1e3:.3f} mA from vreg")
        gains[mode] = dict(k_vreg=k_vreg, k_vdd=k_vdd, frequency=frequency, current=current)
    return gains


def rejection(rails, locks, gains):
    """Return the frequencies, the regulator's response from vdd to vreg and the ring's bias paths in each mode.

    The ring's current is drawn by a current source, which leaves the regulator its own output
    impedance alone, where the ring's rise of current with vreg would lower the response a little.
    The same deck holds a ring in each mode on an ideal vreg at its lock point, with its bias block and
    the bias filter in use, for the response of each node in PATH_NODES to vdd apart from the regulator's,
    and a second such ring on a still vdd whose ctrl carries the AC, for the nodes' response to ctrl.
    """
    body = "vdd vdd 0 dc {vdd} ac 1\nvby_on reg_on 0 {vdd}\nvdd_still vdd_still 0 {vdd}\n"
    body += regulator_lines("_regulated", "0", gains["regulated"]["current"])
    body += regulator_lines("_bypass", "reg_on", gains["bypass"]["current"])
    vectors = []
    for mode in MODES:
        bits = {supply: [supply if level else "0" for level in levels(locks[mode]["band"], 4, 1)]
                for supply in ("vdd", "vdd_still")}
        for source, supply, stimulus in (("supply", "vdd", ""), ("control", "vdd_still", " ac 1")):
            suffix = f"_{source}_{mode}"
            body += bias_lines(suffix, ("ring",), supply) + ring_lines(bits[supply], "0", suffix, supply)
            body += f"vreg{suffix} vreg{suffix} 0 {rails[mode]:.6f}\n"
            body += f"vctrl{suffix} ctrl{suffix} 0 dc {locks[mode]['control']:.6f}{stimulus}\n"
            vectors += [f"v(xring{suffix}.{node})" for node in PATH_NODES]
    body += f".control\noption numdgt=9\nac {PATH_SWEEP}\n"
    body += "wrdata supply_rejection.txt v(vreg_regulated) v(vreg_bypass)\n"
    body += f"wrdata supply_paths.txt {' '.join(vectors)}\nquit\n.endc\n"
    progress(f"regulator response from vdd to vreg, AC, loaded by the ring's current; the ring's "
             f"{', '.join(PATH_NODES)} from vdd and from ctrl on an ideal vreg, AC")
    spice.run("supply_rejection", body, SUPPLY_CELLS + ["ring", "prescaler"])
    folder = spice.work_dir()
    try:
        frequency, (regulated, bypass) = pump_amp.read_complex(folder / "supply_rejection.txt", 2)
        path_frequency, transfers = pump_amp.read_complex(folder / "supply_paths.txt", len(vectors))
    except ValueError as error:
        raise spice.SimulationError(f"regulator response or bias paths: {error}") from None
    if path_frequency.shape != frequency.shape or not np.array_equal(path_frequency, frequency):
        raise spice.SimulationError("the bias paths' sweep does not match the regulator's")

    # Read the DC slopes at the sweep's first point, far below the bias filter's corner
    if frequency[0] > PATH_DC * (1 + 1e-9):
        raise spice.SimulationError(f"the sweep starts at {frequency[0]:.4g} Hz, above {PATH_DC:.4g} Hz")
    kept = frequency >= SWEEP_START * (1 - 1e-9)
    paths, index = {mode: {} for mode in MODES}, 0
    for mode in MODES:
        from_supply = transfers[index:index + len(PATH_NODES)]
        from_control = transfers[index + len(PATH_NODES):index + 2 * len(PATH_NODES)]
        index += 2 * len(PATH_NODES)
        for node, supply_transfer, control_transfer in zip(PATH_NODES, from_supply, from_control):
            paths[mode][node] = dict(transfer=supply_transfer[kept], control_slope=float(control_transfer[0].real),
                                     static_transfer=float(supply_transfer[0].real))
    return frequency[kept], dict(regulated=regulated[kept], bypass=bypass[kept]), paths


def around_regulator(mode, frequency, gain, lock, nodes):
    """Return the ring's gain from vdd around the regulator at each frequency, and its direct part (Hz/V)."""
    try:
        k_vdd, direct = supply.through_node(gain["k_vdd"], [
            (lock["kvco"], node["transfer"], node["control_slope"], node["static_transfer"])
            for node in nodes.values()])
    except ValueError as error:
        raise spice.SimulationError(f"the path around the regulator: {error}") from None
    at_tone = np.log10(CHECK_TONE), np.log10(frequency)
    for name, node in nodes.items():
        value = complex(np.interp(*at_tone, node["transfer"].real), np.interp(*at_tone, node["transfer"].imag))
        progress(f"{mode}: {name} {node['static_transfer'] * 1e3:+.3f} mV/V from vdd and {node['control_slope']:+.4f} V/V "
                 f"from ctrl at DC, {abs(value) * 1e3:.3f} mV/V at {math.degrees(np.angle(value)):+.0f} deg from vdd "
                 f"at {CHECK_TONE / 1e6:g} MHz")
    tone = complex(np.interp(*at_tone, k_vdd.real), np.interp(*at_tone, k_vdd.imag))
    progress(f"{mode}: K_vdd {gain['k_vdd'] / 1e6:+.3f} MHz/V quasi-static, {direct / 1e6:+.3f} MHz/V of it direct; "
             f"{abs(tone) / 1e6:.3f} MHz/V at {math.degrees(np.angle(tone)):+.0f} deg at {CHECK_TONE / 1e6:g} MHz")
    return k_vdd, direct


def loops(vdd, locks):
    """Return the model's loop at N = 32 after calibration in each mode.

    R, C1, C2 and the pump's current against code come from the regulated lock point's ctrl. The bypassed
    ring locks at another ctrl, which moves the pump's output current by well under a percent.
    """
    control = locks["regulated"]["control"]
    with redirect_stdout(sys.stderr):
        r, c1, c2 = model_fit.filter_values(vdd, control)
        raw = model_fit.pump(vdd, control, charge_codes=())
    up = np.polyfit(model_fit.CODES, [raw[f"i_up_{code}"] for code in model_fit.CODES], 1)
    down = np.polyfit(model_fit.CODES, [-raw[f"i_dn_{code}"] for code in model_fit.CODES], 1)
    result = {}
    for mode in MODES:
        code, kvco = locks[mode]["code"], locks[mode]["kvco"]
        icp = float(np.polyval(up, code) + np.polyval(down, code)) / 2
        result[mode] = Loop(icp=icp, r=r, c1=c1, c2=c2, kvco=kvco, n=N, t_ref=1 / F_REF)
        bandwidth, margin = analysis.bandwidth_and_margin(icp, r, c1, c2, kvco, N, 1 / F_REF)
        progress(f"{mode} loop: I_cp {icp * 1e6:.2f} uA (code {code}), R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, "
                 f"C2 {c2 * 1e12:.3f} pF, K_vco {kvco / 1e6:.1f} MHz/V, bandwidth {bandwidth / 1e6:.3f} MHz, "
                 f"margin {margin:.1f} deg")
    return result


def write_curves(path, frequency, curves):
    """Write the sensitivity magnitude of each mode against ripple frequency."""
    with open(path, "w") as out:
        out.write("frequency_hz," + ",".join(f"{mode}_mhz_per_v" for mode in curves) + "\n")
        for index, value in enumerate(frequency):
            out.write(f"{value:.6g}," + ",".join(f"{abs(curve[index]) / 1e6:.6g}" for curve in curves.values()) + "\n")


def tone_window(edges, start, tone):
    """Return the rising edges from start that span one period of the tone, the last edge the first one past it."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} rising edges after {start * 1e9:.0f} ns")
    past = np.flatnonzero(edges - edges[0] >= 1 / tone * (1 - 1e-12))
    if len(past) == 0:
        raise ValueError(f"the edges after {start * 1e9:.0f} ns span {(edges[-1] - edges[0]) * tone:.3f} periods "
                         f"of the tone, not one")
    return edges[:past[0] + 1]


def tone_deck(vdd, lock, stop, step):
    """Return the ring on the regulator and bandgap, open loop, with a 10 mV peak tone on vdd at each check frequency."""
    band, control = lock["band"], lock["control"]
    bits = ["vdd" if level else "0" for level in levels(band, 4, 1)]
    body = f"vdd vdd_low 0 dc {{vdd}} sin({{vdd}} {supply.TONE_PEAK} {CHECK_TONE})\n"
    body += f"vtone vdd vdd_low dc 0 sin(0 {supply.TONE_PEAK} {CHECK_TONE_HIGH})\nvctrl ctrl 0 {control:.6f}\n"

    # Run the bias filter as in lock, where its 100 kHz corner holds the bias copy against the tone.
    # Bypassed, its switch and capacitor put a pole near 3 MHz in that path, which started a 45 ns
    # transient and set the deviation 30 degrees late (run dev1-tt, schematic ring, tt).
    body += bias_lines() + ring_lines(bits, "0")
    body += "xref vdd 0 vdd vbg reference\ncw_vbg vbg 0 5f\n"
    body += "xreg vdd 0 vdd 0 0 ib_reg vbg vreg regulator\ncw_vreg vreg 0 20f\n"
    # Write a time column for each vector, because three vectors on one time column would read as pairs
    body += ".ic v(xring.n1)={vdd/2}\n.option method=trap\n.control\noption numdgt=12\n"
    body += f"tran {step:.4g} {stop:.6g} 0 {step:.4g}\nwrdata supply_tone.txt v(osc) v(vdd) v(vreg)\nquit\n.endc\n"
    return body


def tone_check(vdd, lock, predicted):
    """Run the tone transient and return the measured peak deviation (Hz), its phase and the vreg ripple (V) of each tone."""
    stop = CHECK_SETTLE + 1 / CHECK_TONE + 5 / TARGET
    step = 1 / TARGET / CHECK_STEPS_PER_CYCLE
    tones = (CHECK_TONE, CHECK_TONE_HIGH)
    progress(f"tone check: {supply.TONE_PEAK * 1e3:.0f} mV peak at {CHECK_TONE / 1e6:g} and {CHECK_TONE_HIGH / 1e6:g} MHz "
             f"on vdd, ring on the regulator, {stop * 1e9:.0f} ns at {step * 1e12:.0f} ps; the product predicts "
             f"{predicted[0] / 1e3:.2f} and {predicted[1] / 1e3:.2f} kHz")
    spice.run("supply_tone", tone_deck(vdd, lock, stop, step), ["bias", "reference", "regulator", "ring", "prescaler"])

    # Read edges against the rippling supply's mid-level, where the next stage switches
    try:
        t, osc, supply_level, rail = measure.load_waveform(spice.work_dir() / "supply_tone.txt")
        edges = tone_window(measure.crossings(t, osc - supply_level / 2, 0.0, "rise"), CHECK_SETTLE, CHECK_TONE)
        fits = [supply.tone_deviation(edges, tone, [other for other in tones if other != tone]) for tone in tones]
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"tone check: {error}") from None

    # Take vreg's ripple at both tones over the same window
    window = (t >= edges[0]) & (t <= edges[-1])
    columns = [np.ones(window.sum()), t[window] - t[window].mean()]
    for tone in tones:
        columns += [np.sin(2 * math.pi * tone * t[window]), np.cos(2 * math.pi * tone * t[window])]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), rail[window], rcond=None)
    results = []
    for index, (tone, (deviation, phase, mean)) in enumerate(zip(tones, fits)):
        ripple = math.hypot(solution[2 + 2 * index], solution[3 + 2 * index])
        progress(f"tone check at {tone / 1e6:g} MHz: {len(edges)} edges, ring at {mean / 1e9:.4f} GHz, deviation "
                 f"{deviation / 1e3:.2f} kHz peak at {math.degrees(phase + math.pi / 2):+.0f} deg against the tone, "
                 f"vreg ripple {ripple * 1e6:.1f} uV peak")
        results.append((deviation, phase, ripple))
    return results


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m umbrack.bench supply").parse_args(argv)
    corner = spice.corner()
    vdd = corner["vdd"]
    progress(f"corner {corner['name']}, vdd {vdd} V, N = {N}, {TARGET / 1e9:g} GHz")
    folder = spice.work_dir()
    for pattern in ("supply_*.txt", CURVES):
        for old in folder.glob(pattern):
            old.unlink()

    # Find the lock point in each mode as the search and the calibration would
    taps, rails, vbg = operating_point(vdd)
    progress(f"ladder taps A {taps['a']:.4f}, mid {taps['mid']:.4f}, B {taps['b']:.4f} V; vbg {vbg:.4f} V; vreg "
             f"{rails['regulated']:.4f} V regulated and {rails['bypass']:.4f} V bypassed")
    kept, middle = search(vdd, rails, taps)
    locks = lock_points(vdd, rails, taps, kept, middle)

    # Measure the ring's gains and the regulator's response
    gains = ring_gains(vdd, rails, locks)
    frequency, responses, paths = rejection(rails, locks, gains)
    around = {}
    for mode in MODES:
        around[mode], gains[mode]["k_direct"] = around_regulator(mode, frequency, gains[mode], locks[mode],
                                                                      paths[mode])
    progress(f"{cpu_minutes():.2f} min of CPU so far")

    # Combine them into the sensitivity and the tone jitter
    loop_models = loops(vdd, locks)
    curves, figures = {}, {}
    for mode in MODES:
        gain = gains[mode]
        curves[mode] = supply.combined(gain["k_vreg"], around[mode], responses[mode])
        peak, at = supply.largest(frequency, curves[mode], *SENSITIVITY_BAND)
        bound, _ = supply.largest(frequency, abs(gain["k_vreg"] * responses[mode]) + np.abs(around[mode]),
                                  *SENSITIVITY_BAND)
        jitter, tone = supply.tone_jitter(loop_models[mode], frequency, np.abs(curves[mode]), TARGET)
        worst, _ = supply.largest(frequency, responses[mode], *SENSITIVITY_BAND)
        progress(f"{mode}: sensitivity at most {peak / 1e6:.3f} MHz/V at {at / 1e6:.3f} MHz ({bound / 1e6:.3f} with the "
                 f"magnitudes added), least rejection {-20 * math.log10(worst):.1f} dB; tone jitter {jitter * 1e12:.3f} ps "
                 f"at {tone / 1e6:.3f} MHz, a model estimate")
        figures[mode] = (peak, jitter)
    write_curves(folder / CURVES, frequency, curves)

    # Check the product on the transistors near the loop's bandwidth and at the band's top
    at_tone = np.log10(CHECK_TONE), np.log10(frequency)
    products = [np.interp(np.log10(tone), np.log10(frequency), np.abs(curves["regulated"])) * supply.TONE_PEAK
                for tone in (CHECK_TONE, CHECK_TONE_HIGH)]
    through = np.interp(*at_tone, np.abs(responses["regulated"])) * abs(gains["regulated"]["k_vreg"]) * supply.TONE_PEAK
    beside = np.interp(*at_tone, np.abs(around["regulated"])) * supply.TONE_PEAK
    progress(f"tone check: the product's parts are {through / 1e3:.2f} kHz through vreg and "
             f"{beside / 1e3:.2f} kHz around the regulator")
    measured = tone_check(vdd, locks["regulated"], products)
    checks = [100 * (deviation / product - 1) for (deviation, _, _), product in zip(measured, products)]
    for tone, (deviation, _, _), product, check in zip((CHECK_TONE, CHECK_TONE_HIGH), measured, products, checks):
        progress(f"tone check at {tone / 1e6:g} MHz: measured {deviation / 1e3:.2f} kHz against "
                 f"{product / 1e3:.2f} kHz, {check:+.1f} %")
    progress(f"CPU {cpu_minutes():.2f} min in all at {corner['name']}, {cpu_minutes(resource.RUSAGE_CHILDREN):.2f} "
             f"of it in ngspice")

    print(f"sensitivity_mhz_per_v = {figures['regulated'][0] / 1e6:.4f}")
    print(f"tone_jitter_ps = {figures['regulated'][1] * 1e12:.4f}")
    print(f"sensitivity_mhz_per_v_bypass = {figures['bypass'][0] / 1e6:.4f}")
    print(f"tone_jitter_ps_bypass = {figures['bypass'][1] * 1e12:.4f}")
    print(f"tone_check_pct = {checks[0]:.2f}")
    print(f"tone_check_high_pct = {checks[1]:.2f}")
    print(f"k_vreg_mhz_per_v = {gains['regulated']['k_vreg'] / 1e6:.2f}")
    print(f"k_vdd_mhz_per_v = {gains['regulated']['k_vdd'] / 1e6:.3f}")
    print(f"k_direct_mhz_per_v = {gains['regulated']['k_direct'] / 1e6:.3f}")
    print(f"band = {locks['regulated']['band']}")
    print(f"ctrl_v = {locks['regulated']['control']:.4f}")
    sys.stdout.flush()
    failed = False
    for tone, check in zip((CHECK_TONE, CHECK_TONE_HIGH), checks):
        if abs(check) > CHECK_LIMIT:
            print(f"fail: the tone transient's deviation at {tone / 1e6:g} MHz differs from the product by "
                  f"{check:+.1f} %, beyond {CHECK_LIMIT:.0f} %", file=sys.stderr, flush=True)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
