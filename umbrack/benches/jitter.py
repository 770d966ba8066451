"""Jitter bench."""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from umbrack import jitter, measure, spice
from umbrack.benches import loop, regulator, ring_noise
from umbrack.model import analysis
from umbrack.model import fit as model_fit

N = 32
F_REF = 31.25e6
CARRIER = N * F_REF
RINGS = ("clean", "kick1", "kick2", "kick3")
KICKS = 20
KICK_CHARGE = 2e-15
KICK_WIDTH = 20e-12
KICK_SPACING = 2
KICK_SETTLE = 1.0
SETTLE = 8e-9
STEPS_PER_CYCLE = 200
BIAS_POINTS = 12
NOISE_SWEEP = "dec 10 1k 100meg"
PUMP_STATES = ("on", "off")
VREG = 1.40
VREG_ERROR = 0.03
VREG_STEP = 10e-3
# The ring's period settles by about 1.5 % over its first 15 ns while the open bank plates and the
# bias nodes find their running levels. That is of the order of the split between the two rails,
# so both rings are read after SUPPLY_SETTLE.
SUPPLY_SETTLE = 16e-9
SUPPLY_STOP = 40e-9
SUPPLY_STEPS_PER_CYCLE = 50
SUPPLY_BLOCKS = dict(xreference="reference", xregulator="regulator", xbias="bias")
SUPPLY_LOADS = {"rpump_load", "rring_load", "rladder_load", "rdcc_load"}
# Share by which the device sum may miss onoise_spectrum
SUPPLY_SUM_TOLERANCE = 0.01
# The presets place the lock point on the ring with its regulator, and the ring decks hold vreg
# at that regulator's level, so the two rings must agree within this share
LOCK_ERROR = 0.03

# Output stage of each block on the edge paths, held at mid-supply
EDGE_NODES = dict(ref="ref_out", up="up", dn="dn", pre="pre_out", fb="fb_out")

# Stages a reference or fb edge passes in each block. Every stage is taken to add the jitter of
# its block's output stage, since the inner stages are no larger.
EDGE_STAGES = dict(ref=2, up=5, dn=5, pre=3, fb=3)

# Nets that put a ring device in a group. Groups go by nets, not names, because an extracted ring
# numbers its devices. A device on none of them takes the group of a neighbour that shares a net
# other than a rail, such as a cascode's bias, and one with no such neighbour stops the bench.
SWITCHING_NETS = {"n1", "n2", "n3", "pt1", "pt2", "pt3", "nb1", "nb2", "nb3", "nout", "osc"}
SWITCHING_PREFIX = "k"
VTOI_NETS = {"nvi", "nvs", "nvd", "nvc"}
BIAS_NETS = {"ib", "tgate", "ta", "tb", "pb", "pbf", "vbn", "vbp", "bias_bypass", "bypass_b"}
RAILS = {"vdd", "vss", "vreg", "0"}
GROUP_ORDER = ("vtoi", "ring", "bias_path")
GROUPS = dict(ring="ring switches and starving devices", bias_path="ring bias path and mirrors", vtoi="V-to-I",
              filter="filter resistor", pump="pump in lock", edges="detector, divider and reference receiver",
              supply="regulator and reference")


def progress(text):
    print(f"jitter: {text}", flush=True)


def cpu_minutes():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60


def ring_copy(name, bypass, rail="vreg"):
    """Return one bias, ring and load set with its own node names."""
    return f"""
xbias_{name} vdd 0 en ib_pump_{name} ib_ring_{name} ib_ladder_{name} ib_dcc_{name} ib_reg_{name} bias
rpump_{name} ib_pump_{name} bias_load 1k
rladder_{name} ib_ladder_{name} bias_load 1k
rreg_{name} ib_reg_{name} bias_load 1k
cw_ib_{name} ib_ring_{name} 0 8f
xring_{name} vdd 0 {rail} ctrl b0 b1 b2 b3 ib_ring_{name} {bypass} osc_{name} ring
xprescaler_{name} vdd 0 osc_{name} mc pre_{name} prescaler
xdcc_{name} vdd 0 osc_{name} ib_dcc_{name} ret ret dp_{name} dn_{name} dcc
cw_osc_{name} osc_{name} 0 10f
cw_pre_{name} pre_{name} 0 4f
cw_dp_{name} dp_{name} 0 4f
cw_dn_{name} dn_{name} 0 4f
"""


def common_sources(band, control, vdd, rail, ac=""):
    bits = "\n".join(f"vb{bit} b{bit} 0 {level}" for bit, level in enumerate(loop.levels(band, 4, vdd)))

    # Hold vreg with an ideal source at the regulator's level, so that the ring's decks give the
    # ring's own noise. The regulator and reference are a group of their own.
    return f"""
vdd vdd 0 {{vdd}}
vvreg vreg 0 {rail:.6f}
ven en 0 {{vdd}}
vctrl ctrl 0 dc {control:.6f} {ac}
{bits}
vbyp_on bypass_on 0 {{vdd}}
vbyp_off bypass_off 0 0
vmc mc 0 0
vret ret 0 {{vdd/2}}
vbias_load bias_load 0 {{vdd-0.7}}
"""


def kick_times(period):
    return [SETTLE + j * (KICK_SPACING + 1 / KICKS) * period for j in range(KICKS)]


def kick_source(times):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def sensitivity_run(band, control, vdd, rail):
    """Run the clean ring and one kicked ring a node in one transient, and return the waveforms."""
    period = 1 / CARRIER
    times = kick_times(period)
    stop = times[-1] + (KICK_SPACING + 0.5) * period
    step = period / STEPS_PER_CYCLE
    body = common_sources(band, control, vdd, rail)

    # Run the rings with the bias filter bypassed, as the loop's presets do, so that they start settled
    for name in RINGS:
        body += ring_copy(name, "bypass_on")
    for node in (1, 2, 3):
        body += f"ikick{node} 0 xring_kick{node}.n{node} {kick_source(times)}\n"
    starts = " ".join(f"v(xring_{name}.n1)={vdd / 2:g}" for name in RINGS)
    vectors = " ".join(f"v(osc_{name})" for name in RINGS) + " v(xring_clean.n1) v(xring_clean.n2) v(xring_clean.n3)"
    body += f""".ic {starts}
.option method=trap
.control
option numdgt=12
set wr_singlescale
save {vectors}
tran {step:.4g} {stop:.6e} 0 {step:.4g}
wrdata jitter_isf.txt {vectors}
quit
.endc
"""
    progress(f"impulse sensitivity: {KICKS} kicks of {KICK_CHARGE * 1e15:g} fC on each ring node, band {band}, "
             f"ctrl {control:.4f} V")
    spice.run("jitter_isf", body, ["bias", "ring", "prescaler", "dcc"])
    names = [f"osc_{name}" for name in RINGS] + ["n1", "n2", "n3"]
    try:
        data = np.loadtxt(spice.work_dir() / "jitter_isf.txt", ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"jitter_isf.txt: {error}")
    if data.shape[1] != len(names) + 1 or data.shape[0] < STEPS_PER_CYCLE:
        raise spice.SimulationError(f"jitter_isf.txt holds {data.shape} values, expected {len(names) + 1} columns")
    t = data[:, 0]
    waves = dict(zip(names, data[:, 1:].T))
    return t, waves, times


def sensitivities(t, waves, times, vdd):
    """Return the period, the kick phases and the sensitivity of each node, and the clean ring's edges."""
    clean = measure.crossings(t, waves["osc_clean"], vdd / 2)
    clean = clean[clean > SETTLE / 2]
    result = {}
    period = None
    for node in (1, 2, 3):
        kicked = measure.crossings(t, waves[f"osc_kick{node}"], vdd / 2)
        kicked = kicked[kicked > SETTLE / 2]
        count = min(len(clean), len(kicked))
        try:
            phases, values, period = jitter.impulse_sensitivity(times, clean[:count], kicked[:count], KICK_CHARGE,
                                                                    KICK_SETTLE)
        except ValueError as error:
            raise spice.SimulationError(f"node {node} sensitivity: {error}")
        result[node] = (phases, values)
        rms = np.sqrt(np.mean(values ** 2))
        progress(f"node n{node}: phase shift per charge rms {rms / 1e12:.4f} rad/pC, mean {np.mean(values) / 1e12:+.4f} "
                 f"rad/pC over {len(values)} kicks")
    progress(f"clean ring period {period * 1e12:.2f} ps ({1 / period / 1e9:.5f} GHz)")
    return period, result, clean


def bias_points(t, waves, clean, period):
    """Return the cycle's phases and the ring node levels there, over the last whole cycle before the kicks."""
    start = clean[clean < SETTLE - period][-1]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    levels = [[float(np.interp(start + x * period, t, waves[f"n{node}"])) for node in (1, 2, 3)] for x in phases]
    return phases, levels


def ring_noise_run(band, control, vdd, rail, levels):
    """Run .noise at each bias point with the ring nodes held, into each node and onto the starving gates."""
    body = common_sources(band, control, vdd, rail, ac="ac 1") + ring_copy("lock", "bypass_off")
    for node in (1, 2, 3):
        body += f"vhold{node} xring_lock.n{node} 0 dc {vdd / 2:g}\nhsense{node} sense{node} 0 vhold{node} 1\n"
    body += ".options sparse\n.control\nset wr_vecnames\n"
    for index, point in enumerate(levels):
        for node, level in zip((1, 2, 3), point):
            body += f"alter vhold{node} dc={level:.6f}\n"
        outputs = [f"v(sense{node})" for node in (1, 2, 3)] + ["v(xring_lock.vbn, xring_lock.vbp)"]
        for output, tag in zip(outputs, ("n1", "n2", "n3", "gates")):
            body += (f"noise {output} vctrl {NOISE_SWEEP} 1\nsetplot noise1\n"
                     f"wrdata jitter_noise_{index}_{tag}.txt all\ndestroy all\n")
    body += "quit\n.endc\n"
    progress(f".noise at {len(levels)} bias points of the cycle, ring nodes held, bias filter in")
    spice.run("jitter_ring_noise", body, ["bias", "ring", "prescaler", "dcc"])
    folder = spice.work_dir()
    return [{tag: ring_noise.read_columns(folder / f"jitter_noise_{index}_{tag}.txt")
             for tag in ("n1", "n2", "n3", "gates")} for index in range(len(levels))]


def device_densities(columns, scale=None):
    """Return frequency and per-device (white, flicker) densities, divided by scale^2 where given."""
    frequency = columns.get("frequency")
    if frequency is None:
        raise spice.SimulationError("noise data lacks its frequency")
    totals, flickers = {}, {}
    for vector, values in columns.items():
        found = ring_noise.device_part(vector)
        if found is None:
            continue
        device, part = found
        table = totals if part == "total" else flickers
        table[device] = table.get(device, 0.0) + values ** 2 / (1.0 if scale is None else scale ** 2)
    if not totals:
        raise spice.SimulationError("noise data holds no per-device vectors")
    result = {}
    for device, total in totals.items():
        flicker = np.minimum(flickers.get(device, np.zeros_like(total)), total)
        result[device] = (total - flicker, flicker)
    return frequency, result


def subcircuit_devices(text, name):
    """Return {instance: nets} of the X lines of one subcircuit, with the model and parameters left out."""
    devices, inside = {}, False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
            continue
        if words[0].lower() == ".ends":
            if inside:
                return devices
            continue
        if inside and words[0].lower().startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 2:
                raise spice.SimulationError(f"ring netlist: can't read the nets of {words[0]}")
            devices[words[0].lower()] = {net.lower() for net in nets[:-1]}
    raise spice.SimulationError(f"ring netlist: no subcircuit {name} closed by .ends")


def net_group(nets):
    """Return the group that a set of named nets puts a device in, or None."""
    if nets & VTOI_NETS:
        return "vtoi"
    if nets & SWITCHING_NETS or any(net.startswith(SWITCHING_PREFIX) for net in nets):
        return "ring"
    if nets & BIAS_NETS:
        return "bias_path"
    return None


def device_groups(text, named):
    """Return the group of each device of the ring, from the nets that it and its series parts touch.

    Nets outside named join a drawn resistor's segments, so each chain takes one group.
    """
    devices = subcircuit_devices(text, "ring")
    owner = {device: device for device in devices}

    def root(device):
        while owner[device] != device:
            owner[device] = owner[owner[device]]
            device = owner[device]
        return device

    by_net = {}
    for device, nets in devices.items():
        for net in nets - named:
            by_net.setdefault(net, []).append(device)
    for members in by_net.values():
        for device in members[1:]:
            owner[root(device)] = root(members[0])

    # Place each chain by its named nets
    touched = {}
    for device, nets in devices.items():
        touched.setdefault(root(device), set()).update(nets)
    placed = {chain: net_group(nets & named) for chain, nets in touched.items()}

    # Decoupling on the rails alone goes with the switching devices that it feeds
    for chain, nets in touched.items():
        if placed[chain] is None and nets <= RAILS:
            placed[chain] = "ring"

    # Give the rest the group of a placed neighbour, in group order where neighbours differ
    changed = True
    while changed:
        changed = False
        for chain, nets in touched.items():
            if placed[chain] is not None:
                continue
            shared = nets - RAILS
            found = {placed[other] for other, others in touched.items()
                     if placed[other] is not None and shared & others}
            if found:
                placed[chain] = next(group for group in GROUP_ORDER if group in found)
                changed = True
    stray = sorted(device for device in devices if placed[root(device)] is None)
    if stray:
        raise spice.SimulationError("ring netlist: no noise group for " + "; ".join(
            f"{device} on {' '.join(sorted(devices[device]))}" for device in stray))
    return {device: placed[root(device)] for device in devices}


def ring_groups():
    """Return the groups of the simulated ring's devices: signoff's netlist, else the project's."""
    schematic = (spice.ROOT / "spice" / "ring.spice").read_text()
    named = {net for nets in subcircuit_devices(schematic, "ring").values() for net in nets}
    netlist = os.environ.get("SIGNOFF_NETLIST")
    text = Path(netlist).read_text(errors="replace") if netlist else spice.cell_file("ring").read_text()
    return device_groups(text, named)


def ring_group(device, groups):
    """Return the group of a device in the ring noise deck, or None for the loads."""
    parts = device.split(".")
    if parts[0] == "xring_lock":
        name = parts[1] if len(parts) > 1 else ""
        if name not in groups:
            raise spice.SimulationError(f"noise of {device}, which the ring's netlist does not hold")
        return groups[name]
    if parts[0] == "xbias_lock":
        return "bias_path"
    return None


def ring_sources(noise, sensitivity, phases, kvco):
    """Return the free-running phase density of the ring's three groups, and the device ranking."""
    frequency = noise[0]["n1"]["frequency"]
    groups = {name: np.zeros_like(frequency) for name in ("ring", "bias_path", "vtoi")}
    devices = {}
    owners = ring_groups()

    # Switching devices through each node's sensitivity
    for node in (1, 2, 3):
        tag = f"n{node}"
        weights = jitter.periodic(*sensitivity[node], phases)
        per_point = [device_densities(point[tag])[1] for point in noise]
        names = {d for densities in per_point for d in densities if ring_group(d, owners) == "ring"}
        for device in names:
            white = np.array([densities.get(device, (0 * frequency, 0 * frequency))[0] for densities in per_point])
            flicker = np.array([densities.get(device, (0 * frequency, 0 * frequency))[1] for densities in per_point])
            density = jitter.ring_phase_density(frequency, weights, white, flicker)
            groups["ring"] += density
            devices[device] = devices.get(device, 0) + density

    # Bias path and V-to-I referred to ctrl through the starving gates, averaged over the cycle
    for point in noise:
        columns = point["gates"]
        gain = columns["onoise_spectrum"] / columns["inoise_spectrum"]
        _, densities = device_densities(columns, gain)
        for device, (white, flicker) in densities.items():
            group = ring_group(device, owners)
            if group in ("bias_path", "vtoi"):
                density = jitter.control_phase_density(frequency, (white + flicker) / len(noise), kvco)
                groups[group] += density
                devices[device] = devices.get(device, 0) + density
    return frequency, groups, devices


def filter_noise(control, vdd):
    """Return the filter's open-loop noise density on ctrl (V^2/Hz) by .noise."""
    body = f"""
vlock lock 0 dc {control:.6f} ac 1
rdc ctrl lock 1e12
xlpf 0 ctrl filter_mid lpf
.options sparse
.control
set wr_vecnames
noise v(ctrl) vlock {NOISE_SWEEP} 1
setplot noise1
wrdata jitter_filter_noise.txt all
quit
.endc
"""
    progress("filter noise on ctrl, pump and ladder open")
    spice.run("jitter_filter_noise", body, ["lpf"])
    columns = ring_noise.read_columns(spice.work_dir() / "jitter_filter_noise.txt")
    frequency, densities = device_densities(columns)
    parts = [white + flicker for device, (white, flicker) in densities.items() if device.startswith("xlpf")]
    if not parts:
        raise spice.SimulationError("the filter noise run lists no device of the filter")
    return frequency, sum(parts)


def supply_sensitivity(band, control, vdd):
    """Return the ring's gain from vreg (Hz/V) and its mean vreg current (A), from two rings at 1.40 V +-10 mV."""
    period = 1 / CARRIER
    step = period / SUPPLY_STEPS_PER_CYCLE
    rails = dict(low=VREG - VREG_STEP, high=VREG + VREG_STEP)
    body = common_sources(band, control, vdd, VREG)
    for name, level in rails.items():
        body += f"vvreg_{name} vreg_{name} 0 {level:.4f}\n" + ring_copy(name, "bypass_on", f"vreg_{name}")
    starts = " ".join(f"v(xring_{name}.n1)={vdd / 2:g}" for name in rails)
    vectors = " ".join(f"v(osc_{name}) i(vvreg_{name})" for name in rails)
    body += f""".ic {starts}
.option method=trap
.control
option numdgt=12
set wr_singlescale
save {vectors}
tran {step:.4g} {SUPPLY_STOP:.4g} 0 {step:.4g}
wrdata jitter_supply_gain.txt {vectors}
quit
.endc
"""
    progress(f"ring on vreg {rails['low']:.2f} and {rails['high']:.2f} V, band {band}, ctrl {control:.4f} V")
    spice.run("jitter_supply_gain", body, ["bias", "ring", "prescaler", "dcc"])
    try:
        data = np.loadtxt(spice.work_dir() / "jitter_supply_gain.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"jitter_supply_gain.txt: {error}")
    if data.shape[1] != 2 * len(rails) + 1:
        raise spice.SimulationError(f"jitter_supply_gain.txt holds {data.shape} values, "
                                    f"expected {2 * len(rails) + 1} columns")
    t = data[:, 0]
    points, currents = [], []
    for index, (name, level) in enumerate(rails.items()):
        osc, current = data[:, 1 + 2 * index], -data[:, 2 + 2 * index]
        edges = measure.crossings(t, osc, vdd / 2, "rise")
        edges = edges[edges >= SUPPLY_SETTLE]

        # Keep an even number of periods, since the prescaler loads alternate cycles differently
        if len(edges) % 2 == 0:
            edges = edges[:-1]
        if len(edges) < 3:
            raise spice.SimulationError(f"ring on vreg {level:.2f} V: {len(edges)} rising edges after "
                                        f"{SUPPLY_SETTLE * 1e9:.0f} ns, expected at least 3")
        frequency = (len(edges) - 1) / (edges[-1] - edges[0])
        try:
            currents.append(jitter.cycle_mean(t, current, edges))
        except ValueError as error:
            raise spice.SimulationError(f"ring on vreg {level:.2f} V: {error}")
        progress(f"vreg {level:.2f} V: {frequency / 1e9:.5f} GHz over {len(edges) - 1} periods, "
                 f"{currents[-1] * 1e3:.3f} mA from vreg")
        points.append((level, frequency))
    try:
        gain = jitter.supply_gain(*points)
    except ValueError as error:
        raise spice.SimulationError(f"ring gain from vreg: {error}")
    load = float(np.mean(currents))
    if not load > 0:
        raise spice.SimulationError(f"the ring draws {load * 1e3:.3f} mA from vreg")
    return gain, load


def noise_sources(names):
    """Return the per-device noise vectors among names, without the parts that ngspice also lists.

    A part's name extends its device's by a dot or an underscore, as in ".1overf" on a MOSFET and
    "_ic" or "_1overf" on a bipolar transistor, so each device is counted once.
    """
    vectors = {name for name in names if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    sources = []
    for name in sorted(vectors):
        cuts = [index for index, character in enumerate(name) if character in "._" and index > len("onoise")]
        if not any(name[:index] in vectors for index in cuts):
            sources.append(name)
    return sources


def read_supply_noise(path):
    """Return frequency, the noise density on vreg (V^2/Hz) and its part from each block."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"the vreg noise file {path} is missing")
    try:
        columns = ring_noise.read_columns(path)
    except ValueError as error:
        raise spice.SimulationError(f"vreg noise: {error}")
    frequency, total = columns.get("frequency"), columns.get("onoise_spectrum")
    if frequency is None or total is None:
        raise spice.SimulationError(f"the vreg noise in {path} lacks its frequency or onoise_spectrum")

    # Sum each source into its block, and the deck's bias loads apart
    parts, loads = {}, np.zeros_like(frequency)
    for name in noise_sources(columns):
        density = columns[name] ** 2
        if not np.all(np.isfinite(density)):
            raise spice.SimulationError(f"the vreg noise of {name} in {path} is not finite")
        words = name[len("onoise."):].split(".")
        instance = next((word for word in words if word.startswith("x")), None)
        if instance in SUPPLY_BLOCKS:
            block = SUPPLY_BLOCKS[instance]
            parts[block] = parts.get(block, 0) + density
        elif instance is None and words[0] in SUPPLY_LOADS:
            loads = loads + density
        else:
            raise spice.SimulationError(f"the vreg noise in {path} lists {name}, which is in no supply block")
    missing = [block for block in SUPPLY_BLOCKS.values() if block not in parts]
    if missing:
        raise spice.SimulationError(f"the vreg noise in {path} lists no device of the {' or '.join(missing)}")

    # Check the sources against the run's own total
    density = sum(parts.values())
    if not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise spice.SimulationError(f"the vreg onoise_spectrum in {path} is not finite and positive")
    error = np.max(np.abs((density + loads) / total ** 2 - 1))
    if not error <= SUPPLY_SUM_TOLERANCE:
        raise spice.SimulationError(f"the vreg noise sources in {path} miss onoise_spectrum by {error:.1%}")
    return frequency, density, parts


def supply_noise(load, vdd):
    """Return the noise on vreg of the reference, regulator and bias, loaded by the ring's current, and vreg."""
    body = f"""
vdd vdd 0 dc {{vdd}} ac 1
ven en 0 {{vdd}}
vreg_bypass reg_bypass 0 0
vbias_bypass bias_bypass 0 0
xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc ib_reg bias
xreference vdd 0 en vbg reference
xregulator vdd 0 en reg_bypass bias_bypass ib_reg vbg vreg regulator
iring vreg 0 {load:.6e}
vbias_load bias_load 0 {{vdd-0.7}}
rpump_load ib_pump bias_load 1k
rring_load ib_ring bias_load 1k
rladder_load ib_ladder bias_load 1k
rdcc_load ib_dcc bias_load 1k
cw_ib_reg ib_reg 0 5f
cw_vbg vbg 0 5f
cw_vreg vreg 0 20f
.options sparse
.control
set wr_vecnames
option numdgt=9
op
echo "supply_vbg = $&v(vbg)"
echo "supply_vreg = $&v(vreg)"
noise v(vreg) vdd {NOISE_SWEEP} 1
setplot noise1
wrdata jitter_supply_noise.txt all
quit
.endc
"""
    progress(f"noise on vreg from the reference, regulator and bias, {load * 1e3:.3f} mA load")
    figures, _ = spice.run("jitter_supply_noise", body, ["bias", "reference", "regulator"])
    level, reference = figures.get("supply_vreg"), figures.get("supply_vbg")
    if level is None or reference is None:
        raise spice.SimulationError("the vreg noise run printed no operating point")
    progress(f"operating point: vbg {reference:.4f} V, vreg {level:.4f} V")
    if abs(level - VREG) > VREG_ERROR * VREG:
        raise spice.SimulationError(f"vreg sits at {level:.4f} V, not within {VREG_ERROR:.0%} of {VREG} V")
    return (*read_supply_noise(spice.work_dir() / "jitter_supply_noise.txt"), level)


def pump_noise(code, control, vdd):
    """Return the pump's output current noise (A^2/Hz) with both switches on and off."""
    codes = "\n".join(f"vc{bit} c{bit} 0 {level}" for bit, level in enumerate(loop.levels(code, 5, vdd)))
    body = f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vloop loop_en 0 {{vdd}}
vup up 0 dc {{vdd}} ac 1
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
{codes}
xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc ib_reg bias
xpump vdd 0 up upb dn dnb loop_en c0 c1 c2 c3 c4 ib_pump ctrl pump
cw_ib_pump ib_pump 0 5f
vbias_load bias_load 0 {{vdd-0.7}}
rring_load ib_ring bias_load 1k
rladder_load ib_ladder bias_load 1k
rdcc_load ib_dcc bias_load 1k
rreg_load ib_reg bias_load 1k
vhold ctrl 0 dc {control:.6f}
hsense sense 0 vhold 1
.options sparse
.control
set wr_vecnames
noise v(sense) vup {NOISE_SWEEP} 1
setplot noise1
wrdata jitter_pump_on.txt all
destroy all
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc=0
alter vdnb dc={vdd}
noise v(sense) vup {NOISE_SWEEP} 1
setplot noise1
wrdata jitter_pump_off.txt all
quit
.endc
"""
    progress(f"pump noise at code {code}, both switches on and both off")
    spice.run("jitter_pump_noise", body, ["bias", "pump"])
    result = {}
    for state in PUMP_STATES:
        columns = ring_noise.read_columns(spice.work_dir() / f"jitter_pump_{state}.txt")
        frequency, densities = device_densities(columns)
        result[state] = sum(white + flicker for white, flicker in densities.values())
    return frequency, result


def edge_noise(code, control, vdd):
    """Return the jitter (s) of the detector's edges from .noise at each block's output stage as it switches."""
    codes = "\n".join(f"vc{bit} c{bit} 0 {level}" for bit, level in enumerate(loop.levels(code, 5, vdd)))
    p, s = divmod(N, 2)
    divide = "\n".join(f"v{name} {name} 0 {level}" for name, level in
                       zip(("p0", "p1", "p2", "p3", "p4", "s"), loop.levels(p, 5, vdd) + [vdd if s else 0]))
    holds = "".join(f"vhold_{name} {node} 0 dc {vdd / 2:g} ac 1\nhsense_{name} sense_{name} 0 vhold_{name} 1\n"
                    for name, node in EDGE_NODES.items())
    body = f"""
vdd vdd 0 {{vdd}}
vref_in ref_src 0 dc {{vdd}} ac 1
rref ref_src ref_in 50
cpad ref_in 0 1p
vref ref 0 0
vfb fb 0 0
vosc osc 0 0
vmc mc 0 0
{divide}
xrefrx vdd 0 ref_in ref_out refrx
cw_ref ref_out 0 15f
xpfd vdd 0 ref fb up upb dn dnb pfd
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
ven en 0 {{vdd}}
vloop loop_en 0 {{vdd}}
{codes}
xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc ib_reg bias
xpump vdd 0 up upb dn dnb loop_en c0 c1 c2 c3 c4 ib_pump ctrl pump
vctrl ctrl 0 {control:.6f}
vbias_load bias_load 0 {{vdd-0.7}}
rring_load ib_ring bias_load 1k
rladder_load ib_ladder bias_load 1k
rdcc_load ib_dcc bias_load 1k
rreg_load ib_reg bias_load 1k
xpre vdd 0 osc mc pre_out prescaler
cw_pre pre_out 0 4f
xpre_fb vdd 0 osc mc pre_fb prescaler
xcounter vdd 0 pre_fb p0 p1 p2 p3 p4 s mc_fb fb_out counter
cw_fb fb_out 0 10f
{holds}.options sparse
.control
set wr_vecnames
op
"""
    for name in EDGE_NODES:
        body += f"let drive = abs(i(vhold_{name}))\necho \"drive_{name} = $&drive\"\n"
    body += "ac lin 1 1g 1g\n"
    for name in EDGE_NODES:
        body += f"let load = abs(imag(i(vhold_{name}))) / (2 * pi * 1e9)\necho \"load_{name} = $&load\"\n"
    body += "destroy all\n"
    for name in EDGE_NODES:
        body += (f"noise v(sense_{name}) vref_in {NOISE_SWEEP} 1\nsetplot noise1\n"
                 f"wrdata jitter_edge_{name}.txt all\ndestroy all\n")
    body += "quit\n.endc\n"
    progress("edge noise at the output stages of the receiver, detector, prescaler and counter")
    figures, _ = spice.run("jitter_edge_noise", body, ["bias", "refrx", "pfd", "pump", "prescaler", "counter"])
    sigma = {}
    for name in EDGE_NODES:
        drive, load = figures.get(f"drive_{name}"), figures.get(f"load_{name}")
        if not (drive and load and drive > 0 and load > 0):
            raise spice.SimulationError(f"edge stage {name}: drive {drive} A, load {load} F not measured")
        columns = ring_noise.read_columns(spice.work_dir() / f"jitter_edge_{name}.txt")
        _, densities = device_densities(columns)
        white = sum(w[-1] for w, _ in densities.values())
        sigma[name] = jitter.edge_jitter(white, drive, load, vdd)
        progress(f"edge stage {name}: {drive * 1e6:.1f} uA into {load * 1e15:.1f} fF, "
                 f"{np.sqrt(white) * 1e12:.2f} pA/rtHz, {sigma[name] * 1e15:.1f} fs a stage")
    reference = np.sqrt(EDGE_STAGES["ref"] * sigma["ref"] ** 2 + EDGE_STAGES["up"] * sigma["up"] ** 2)
    feedback = np.sqrt(sum(EDGE_STAGES[name] * sigma[name] ** 2 for name in ("pre", "fb", "dn")))
    return float(np.hypot(reference, feedback))


def device_jitter(frequency, density):
    """Return one device's rms jitter (s), zero for a device that is silent at every frequency.

    Decoupling between two held rails is silent, while a device silent at only some frequencies
    stops the bench, as it does in the budget.
    """
    if np.all(np.asarray(density) == 0):
        return 0.0
    return math.sqrt(jitter.integrate(frequency, density)) / (2 * math.pi * CARRIER)


def loop_values(vdd, band, code, control, controls, frequencies):
    """Return the model's loop at N = 32 after calibration, and the detector's reset pulse."""
    r, c1, c2 = model_fit.filter_values(vdd, control)
    raw = model_fit.pump(vdd, control, (code,))
    up = np.polyfit(model_fit.CODES, [raw[f"i_up_{c}"] for c in model_fit.CODES], 1)
    dn = np.polyfit(model_fit.CODES, [-raw[f"i_dn_{c}"] for c in model_fit.CODES], 1)
    icp = (np.polyval(up, code) + np.polyval(dn, code)) / 2

    # Take the ring's local gain at the lock point from a quadratic through the preset sweep
    curve = np.polyfit(np.asarray(controls) - control, frequencies, 2)
    kvco = float(curve[1])
    return jitter.Loop(icp=float(icp), r=r, c1=c1, c2=c2, kvco=kvco, n=N, t_ref=1 / F_REF), raw["reset_pulse"]


def main(argv):
    argparse.ArgumentParser(prog="jitter").parse_args(argv)
    corner = spice.corner()
    vdd = corner["vdd"]
    progress(f"corner {corner['name']}, vdd {vdd} V, N = {N}, {CARRIER / 1e9:g} GHz")

    # Remove old outputs so that a run that writes none cannot pass on them
    for pattern in ("jitter_*.txt", "jitter_*.csv"):
        for old in spice.work_dir().glob(pattern):
            old.unlink()

    # Choose band, ctrl and pump code as the search and the calibration would
    band, code, control, _, controls, frequencies = loop.presets(vdd)
    loop_model, reset_pulse = loop_values(vdd, band, code, control, controls, frequencies)
    bandwidth, margin = analysis.bandwidth_and_margin(loop_model.icp, loop_model.r, loop_model.c1, loop_model.c2,
                                                      loop_model.kvco, N, loop_model.t_ref)
    progress(f"loop: I_cp {loop_model.icp * 1e6:.2f} uA (code {code}), R {loop_model.r / 1e3:.2f} kOhm, "
             f"C1 {loop_model.c1 * 1e12:.2f} pF, C2 {loop_model.c2 * 1e12:.3f} pF, K_vco {loop_model.kvco / 1e6:.1f} "
             f"MHz/V, bandwidth {bandwidth / 1e6:.3f} MHz, margin {margin:.1f} deg; {cpu_minutes():.2f} min of CPU")

    # Measure the ring's gain from vreg, then the regulator's noise and level with the ring as its load
    k_vreg, load = supply_sensitivity(band, control, vdd)
    supply_frequency, supply_density, supply_parts, rail = supply_noise(load, vdd)
    vreg_noise = math.sqrt(regulator.density_at(supply_frequency, supply_density))
    parts = ", ".join(f"{block} {math.sqrt(regulator.density_at(supply_frequency, density)) * 1e9:.2f}"
                      for block, density in supply_parts.items())
    progress(f"ring gain from vreg {k_vreg / 1e6:+.1f} MHz/V, vreg noise at 1 MHz {vreg_noise * 1e9:.2f} nV/rtHz "
             f"({parts}); {cpu_minutes():.2f} min of CPU so far")

    # Measure the ring's impulse sensitivity and the cycle's bias points
    t, waves, times = sensitivity_run(band, control, vdd, rail)
    period, sensitivity, clean = sensitivities(t, waves, times, vdd)
    phases, levels = bias_points(t, waves, clean, period)
    progress(f"{cpu_minutes():.2f} min of CPU so far")

    # Stop if the ring on the held vreg runs away from the presets' lock point
    offset = 1 / (period * CARRIER) - 1
    if abs(offset) > LOCK_ERROR:
        raise spice.SimulationError(f"the ring on vreg {rail:.4f} V runs {offset:+.1%} from {CARRIER / 1e9:g} GHz at "
                                    f"the presets' band {band} and ctrl {control:.4f} V, beyond {LOCK_ERROR:.0%}")

    # Take the ring's sources at the bias points
    noise = ring_noise_run(band, control, vdd, rail, levels)
    frequency, groups, devices = ring_sources(noise, sensitivity, phases, loop_model.kvco)
    shaping = loop_model.oscillator_transfer(frequency)
    groups = {name: density * shaping for name, density in groups.items()}

    # Take the regulator and reference through the ring's gain from vreg
    if not np.allclose(supply_frequency, frequency):
        raise spice.SimulationError("the vreg noise run has another frequency grid")
    groups["supply"] = jitter.control_phase_density(frequency, supply_density, k_vreg) * shaping
    progress(f"{cpu_minutes():.2f} min of CPU so far")

    # Take the filter and the pump
    filter_frequency, filter_density = filter_noise(control, vdd)
    if not np.allclose(filter_frequency, frequency):
        raise spice.SimulationError("the filter noise run has another frequency grid")
    groups["filter"] = jitter.control_phase_density(frequency, filter_density, loop_model.kvco) * shaping
    pump_frequency, pump = pump_noise(code, control, vdd)
    if not np.allclose(pump_frequency, frequency):
        raise spice.SimulationError("the pump noise run has another frequency grid")
    duty = reset_pulse * F_REF

    # Take the floor at the top of the sweep, above the bias block's own loop and the flicker corner
    pump_input = sum(jitter.pump_phase_density(pump[state], pump[state][-1], share, loop_model.icp)
                     for state, share in zip(PUMP_STATES, (duty, 1 - duty)))
    groups["pump"] = pump_input * loop_model.input_transfer(frequency)
    progress(f"pump conducts {reset_pulse * 1e12:.0f} ps a cycle ({100 * duty:.2f} %)")

    # Take the detector, divider and receiver as white jitter on the detector's edges
    sigma = edge_noise(code, control, vdd)
    groups["edges"] = jitter.edge_phase_density(sigma, F_REF, frequency) * loop_model.input_transfer(frequency)
    progress(f"edge jitter at the detector {sigma * 1e15:.1f} fs rms")

    # Sum the budget from 10 kHz to 15 MHz
    missing = [GROUPS[key] for key in GROUPS if key not in groups]
    if missing:
        raise spice.SimulationError(f"source group not computed: {'; '.join(missing)}")
    result = jitter.budget(frequency, groups, CARRIER)
    jitter.write_spectra(spice.work_dir() / "jitter_phase_noise.csv", frequency, groups)
    shares = {device: device_jitter(frequency, density * shaping) for device, density in devices.items()}
    for device, rms in sorted(shares.items(), key=lambda item: -item[1])[:8]:
        progress(f"device {device}: {rms * 1e12:.3f} ps")
    progress("model estimate from .noise and the ring's impulse sensitivity, since ngspice's devices are "
             "silent in transient")
    for key in GROUPS:
        progress(f"{GROUPS[key]}: {result[key] * 1e12:.3f} ps")
    share = 100 * (result["supply"] / result["total"]) ** 2
    progress(f"regulator and reference: {share:.1f} % of the jitter power")
    for key in GROUPS:
        print(f"{key}_ps = {result[key] * 1e12:.4f}")
    print(f"rms_ps = {result['total'] * 1e12:.4f}")
    print(f"supply_share_pct = {share:.3f}")
    print(f"k_vreg_mhz_per_v = {k_vreg / 1e6:.3f}")
    print(f"vreg_noise_nv_rthz_1mhz = {vreg_noise * 1e9:.4f}")
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    sys.stdout.flush()
    return 0
