"""Jitter bench."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from umbrack import jitter, measure, spice
from umbrack.benches import loop, ring_noise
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

# Output stage of each block on the edge paths, held at mid-supply
EDGE_NODES = dict(ref="ref_out", up="up", dn="dn", pre="pre_out", fb="fb_out")

# Stages a reference or fb edge passes in each block. Every stage is taken to add the jitter of
# its block's output stage, since the inner stages are no larger.
EDGE_STAGES = dict(ref=2, up=5, dn=5, pre=3, fb=3)

# Nets that put a ring device in a group; the rest of the ring and the bias block feed the starving gates.
# Groups go by nets, not names, because an extracted ring numbers its devices.
SWITCHING_NETS = {"n1", "n2", "n3", "pt1", "pt2", "pt3", "nb1", "nb2", "nb3", "nout", "osc"}
SWITCHING_PREFIX = "k"
VTOI_NETS = {"nvi", "nvs"}
GROUPS = dict(ring="ring switches and starving devices", bias_path="ring bias path and mirrors", vtoi="V-to-I",
              filter="filter resistor", pump="pump in lock", edges="detector, divider and reference receiver")


def progress(text):
    print(f"jitter: {text}", flush=True)


def cpu_minutes():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60


def ring_copy(name, bypass):
    """Return one bias, ring and load set with its own node names."""
    return f"""
xbias_{name} vdd 0 en ib_pump_{name} ib_ring_{name} ib_ladder_{name} ib_dcc_{name} bias
rpump_{name} ib_pump_{name} bias_load 1k
rladder_{name} ib_ladder_{name} bias_load 1k
cw_ib_{name} ib_ring_{name} 0 8f
xring_{name} vdd 0 ctrl b0 b1 b2 b3 ib_ring_{name} {bypass} osc_{name} ring
xprescaler_{name} vdd 0 osc_{name} mc pre_{name} prescaler
xdcc_{name} vdd 0 osc_{name} ib_dcc_{name} ret ret dp_{name} dn_{name} dcc
cw_osc_{name} osc_{name} 0 10f
cw_pre_{name} pre_{name} 0 4f
cw_dp_{name} dp_{name} 0 4f
cw_dn_{name} dn_{name} 0 4f
"""


def common_sources(band, control, vdd, ac=""):
    bits = "\n".join(f"vb{bit} b{bit} 0 {level}" for bit, level in enumerate(loop.levels(band, 4, vdd)))
    return f"""
vdd vdd 0 {{vdd}}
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


def sensitivity_run(band, control, vdd):
    """Run the clean ring and one kicked ring a node in one transient, and return the waveforms."""
    period = 1 / CARRIER
    times = kick_times(period)
    stop = times[-1] + (KICK_SPACING + 0.5) * period
    step = period / STEPS_PER_CYCLE
    body = common_sources(band, control, vdd)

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


def ring_noise_run(band, control, vdd, levels):
    """Run .noise at each bias point with the ring nodes held, into each node and onto the starving gates."""
    body = common_sources(band, control, vdd, ac="ac 1") + ring_copy("lock", "bypass_off")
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

    touched = {}
    for device, nets in devices.items():
        touched.setdefault(root(device), set()).update(nets & named)
    groups = {}
    for device in devices:
        nets = touched[root(device)]
        if nets & VTOI_NETS:
            groups[device] = "vtoi"
        elif nets & SWITCHING_NETS or any(net.startswith(SWITCHING_PREFIX) for net in nets):
            groups[device] = "ring"
        else:
            groups[device] = "bias_path"
    return groups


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
xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc bias
xpump vdd 0 up upb dn dnb loop_en c0 c1 c2 c3 c4 ib_pump ctrl pump
cw_ib_pump ib_pump 0 5f
vbias_load bias_load 0 {{vdd-0.7}}
rring_load ib_ring bias_load 1k
rladder_load ib_ladder bias_load 1k
rdcc_load ib_dcc bias_load 1k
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
xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc bias
xpump vdd 0 up upb dn dnb loop_en c0 c1 c2 c3 c4 ib_pump ctrl pump
vctrl ctrl 0 {control:.6f}
vbias_load bias_load 0 {{vdd-0.7}}
rring_load ib_ring bias_load 1k
rladder_load ib_ladder bias_load 1k
rdcc_load ib_dcc bias_load 1k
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

    # Measure the ring's impulse sensitivity and the cycle's bias points
    t, waves, times = sensitivity_run(band, control, vdd)
    period, sensitivity, clean = sensitivities(t, waves, times, vdd)
    phases, levels = bias_points(t, waves, clean, period)
    progress(f"{cpu_minutes():.2f} min of CPU so far")

    # Take the ring's sources at the bias points
    noise = ring_noise_run(band, control, vdd, levels)
    frequency, groups, devices = ring_sources(noise, sensitivity, phases, loop_model.kvco)
    shaping = loop_model.oscillator_transfer(frequency)
    groups = {name: density * shaping for name, density in groups.items()}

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
    ranked = sorted(devices.items(), key=lambda item: -jitter.integrate(frequency, item[1] * shaping))
    for device, density in ranked[:8]:
        rms = np.sqrt(jitter.integrate(frequency, density * shaping)) / (2 * np.pi * CARRIER)
        progress(f"device {device}: {rms * 1e12:.3f} ps")
    progress("model estimate from .noise and the ring's impulse sensitivity, since ngspice's devices are "
             "silent in transient")
    for key in GROUPS:
        progress(f"{GROUPS[key]}: {result[key] * 1e12:.3f} ps")
    for key in GROUPS:
        print(f"{key}_ps = {result[key] * 1e12:.4f}")
    print(f"rms_ps = {result['total'] * 1e12:.4f}")
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    sys.stdout.flush()
    return 0
