"""Closed-loop bench."""

import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

from umbrack import measure, model, spice
from umbrack.model import analysis, run
from umbrack.model import fit as model_fit
from umbrack.benches.logic import rtl_gain

F_REF = 31.25e6
T_REF = 1.0 / F_REF
N = 32
P, S = N // 2, N % 2
TARGET = N * F_REF
STEP = 1e-9
EDGE = 300e-12
TAP_CYCLES = 128
TRIM_FROM = 0.06e-6
OPEN_STOP = 0.12e-6
SEED_FROM = 30e-9
SEED_STOP = 50e-9
CORRECTOR_TAIL = 20e-9
REFERENCE_START = 1e-9
PRESET_STOP = 40e-9
PRESET_SKIP = 20e-9
SEARCH_STOP = 40e-9
SEARCH_SKIP = 15e-9
LOOP_ON = 0.6e-6
STOP = 2.8e-6
MODEL_STOP = 2.0e-6
MAX_STEP = 20e-12
MODEL_MAX_STEP = 0.5e-9
LOCK_CYCLES = 32
# Step the reference PROBE_STEP earlier in each of PROBE_RAMP cycles and hold it there. The loop's own
# correction then outweighs each step, so a loop-gain error shows: in a linear loop with the tt values,
# 1.25 times the gain moves fb - ref by about a third of a step, where the +-100 ps probe that came before
# moved it by under a tenth.
PROBE_STEP = 20e-12
PROBE_RAMP = 4
PROBE_CYCLES = 14
PROBE_OFFSETS = tuple(PROBE_STEP * min(cycle, PROBE_RAMP) for cycle in range(PROBE_CYCLES))
QUIET_CYCLES = 4
# Run the reference in lock for LEAD_CYCLES before the probe. The ring and the corrector settle from the
# deck's start over the first 100 to 150 ns, and the last QUIET_CYCLES of the lead are the spur window.
LEAD_CYCLES = 6
RUN_OFFSETS = (0.0,) * LEAD_CYCLES + PROBE_OFFSETS
# Half a ring period, so that a move of the detector's edge by a whole ring cycle fails the run
IN_LOCK = 0.5e-9
LEAST_GAIN = 0.5
ALIGN = 1e-12
ZERO_LIMIT = 100e-12
# How far the model's own zero-charge offset may lie from the transistors'. A step limit that skipped the
# bridge's ramps once moved it by 20 ps at tt.
MODEL_ZERO_LIMIT = 2e-12
PUMP_UNIT = 0.925e-6
SAMPLE_LEAD = 2e-9
C1 = 51.0e-12
C_CTRL = 1.47e-12
CONTROLS = (0.65, 1.05)
CELLS = ["bias", "refrx", "pfd", "pump", "lpf", "ladder", "ring", "prescaler", "counter", "dcc", "clkbuf"]
CORE = spice.ROOT / "spice" / "umbrack_core.spice"
PFD_IDLE = dict(ra=0, rb=1, rc=0, ub=1, fa=0, fbd=1, fc=0, db=1, ur=0, dr=0, rstd=1)
MODEL_CELLS = ["bias", "refrx", "pfd", "pump", "lpf", "ladder"]


def levels(value, width, vdd):
    """Return the logic levels of value's bits, least significant first."""
    return [vdd if (value >> bit) & 1 else 0.0 for bit in range(width)]


def preset_circuit():
    """Return bias, ring on vreg and the ring's loads with ctrl from a bench source."""
    return """
vdd vdd 0 {vdd}
ven en 0 {vdd}
vctrl ctrl 0 0.85
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vbyp bias_bypass 0 {vdd}
vmc mc 0 0
vret ret 0 {vdd/2}
xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc ib_reg bias
xring vdd 0 vreg ctrl b0 b1 b2 b3 ib_ring bias_bypass osc ring
xprescaler vdd 0 osc mc pre prescaler
xdcc vdd 0 osc ib_dcc ret ret dp dn dcc
vpump ib_pump_load 0 {vdd-0.7}
rpump ib_pump ib_pump_load 1k
vladder ib_ladder_load 0 {vdd-0.7}
rladder ib_ladder ib_ladder_load 1k
cw_osc osc 0 10f
cw_pre pre 0 4f
cw_dp dp 0 4f
cw_dn dn 0 4f
""" + spice.ring_supply()


def preset_sweep(points, vdd, tag, stop=PRESET_STOP, skip=PRESET_SKIP):
    """Return the frequency at each (band, ctrl) point, the ring fed by the bias block."""
    body = preset_circuit()

    # Hold n1 off the ring's balance point for the operating point, because a band whose stages all sit
    # at that point in the operating point can stay there for the whole run
    body += ".ic v(xring.n1)={vdd/2}\n.option method=trap\n.control\noption numdgt=9\n"
    for index, (band, control) in enumerate(points):
        for bit, level in enumerate(levels(band, 4, vdd)):
            body += f"alter vb{bit} dc={level}\n"
        body += f"alter vctrl dc={control}\n"
        body += f"tran 20p {stop:.3g} 0 20p\nwrdata {tag}_{index}.txt v(osc)\ndestroy all\n"
    body += "quit\n.endc\n"
    print(f"running {len(points)} preset points ({tag})", flush=True)
    spice.run(tag, body, ["bias", "ring", "prescaler", "dcc"])
    frequencies = []
    for index, point in enumerate(points):
        t, v = measure.load_waveform(spice.work_dir() / f"{tag}_{index}.txt")
        try:
            frequencies.append(measure.frequency(t, v, vdd / 2, skip=skip))
        except ValueError as error:
            raise spice.SimulationError(f"preset point {point} gave no oscillation: {error}")
    return frequencies


def ladder_taps(vdd):
    """Return the mid, A and B levels that the ladder's buffer puts on ctrl."""
    body = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc ib_reg bias
xladder vdd 0 cal t0 t1 ib_ladder filter_mid ladder
xlpf 0 ctrl filter_mid lpf
vpump ib_pump_load 0 {vdd-0.7}
rpump ib_pump ib_pump_load 1k
vring ib_ring_load 0 {vdd-0.7}
rring ib_ring ib_ring_load 1k
vdcc ib_dcc_load 0 {vdd-0.7}
rdcc ib_dcc ib_dcc_load 1k
rreg ib_reg ib_dcc_load 1k
.control
"""
    for name, t0, t1 in (("mid", 0, 0), ("a", vdd, 0), ("b", 0, vdd)):
        body += f"alter vt0 dc={t0}\nalter vt1 dc={t1}\nop\necho \"tap_{name} = $&v(ctrl)\"\n"
    body += "quit\n.endc\n"
    figures, _ = spice.run("ladder_taps", body, ["bias", "ladder", "lpf"])
    try:
        return figures["tap_mid"], figures["tap_a"], figures["tap_b"]
    except KeyError as missing:
        raise spice.SimulationError(f"ladder tap {missing} was not measured")


def presets(vdd):
    """Choose band, pump code and ctrl as the search and the gain calibration would."""
    mid, tap_a, tap_b = ladder_taps(vdd)
    print(f"ladder taps on ctrl: A {tap_a:.4f} V, mid {mid:.4f} V, B {tap_b:.4f} V", flush=True)

    # Search the bands at the mid tap, slowest first, keeping a band that is still fast enough.
    # The search decks stop at 40 ns, because a band only has to be placed to about 0.1 %.
    middle = {}
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        middle[trial] = preset_sweep([(trial, mid)], vdd, f"preset_band{trial}", SEARCH_STOP, SEARCH_SKIP)[0]
        if middle[trial] >= TARGET:
            band = trial
    candidates = [b for b in (band, band + 1) if b < 16]
    missing = [b for b in candidates if b not in middle]
    if missing:
        middle.update(zip(missing, preset_sweep([(b, mid) for b in missing], vdd, "preset_bands", SEARCH_STOP,
                                                SEARCH_SKIP)))
    print("band search at the mid tap: " + ", ".join(f"{b} {middle[b] / 1e9:.4f} GHz" for b in sorted(middle)),
          flush=True)

    # Sweep ctrl in the nearer band, then in its neighbour
    controls = sorted({tap_a, mid, tap_b, *CONTROLS})
    for band in sorted(candidates, key=lambda b: abs(middle[b] - TARGET)):
        frequencies = preset_sweep([(band, control) for control in controls], vdd, f"preset_ctrl{band}")
        for control, frequency in zip(controls, frequencies):
            print(f"band {band} ctrl {control:.3f} V: {frequency / 1e9:.4f} GHz", flush=True)
        if not frequencies[0] <= TARGET <= frequencies[-1]:
            continue
        control = float(np.interp(TARGET, frequencies, controls))
        above = min(int(np.searchsorted(frequencies, TARGET)), len(controls) - 1)
        kvco = (frequencies[above] - frequencies[above - 1]) / (controls[above] - controls[above - 1])
        count = dict(zip(controls, frequencies))
        difference = round((count[tap_b] - count[tap_a]) * TAP_CYCLES * T_REF / N)
        if difference < 8:
            raise spice.SimulationError(f"tap count difference {difference} would set cal_fail")
        code = max(1, min(31, (2 * rtl_gain() + difference) // (2 * difference)))
        print(f"calibration count difference {difference}, pump code {code}", flush=True)
        return band, code, control, kvco, controls, frequencies
    raise spice.SimulationError(f"no band reaches {TARGET / 1e9} GHz between ctrl {controls[0]} and {controls[-1]} V")


def core_sources(vdd, band, code, reference, loop_on, bias_gate, reg_bypass=False):
    """Return the bench sources around the core, with the reference source given."""
    high = f"{vdd}"

    # Hold bias_bypass high, which shorts the ring's bias filter and drives the regulator's reference
    # filter from its start-up follower. With both filters open, the whole core's operating point at ff
    # did not converge and the transient op left vreg near 0 V. The filters pass their DC levels, which
    # is all that the noiseless transistor loop sees.
    bypass = high
    sources = [
        "vdd vdd 0 {vdd}",
        f"vref ref_src 0 {reference}",
        "rref ref_src ref_in 50",
        "cpad ref_in 0 1p",
        "ven en 0 {vdd}",
        "vcal cal 0 0",
        f"vloop loop_en 0 pwl(0 0 {loop_on:.6e} 0 {loop_on + 100e-12:.6e} {high})" if loop_on is not None
        else "vloop loop_en 0 {vdd}",
        f"vbyp bias_bypass 0 {bypass}",
        f"vreg_bypass reg_bypass 0 {high if reg_bypass else 0}",
        "vt0 t0 0 0",
        "vt1 t1 0 0",
    ]
    for name, value, width in (("b", band, 4), ("c", code, 5), ("p", P, 5), ("s", S, 1)):
        for bit, level in enumerate(levels(value, width, vdd)):
            label = name if width == 1 else f"{name}{bit}"
            sources.append(f"v{label} {label} 0 {level}")
    return "\n".join(sources) + "\n"


def pfd_idle(prefix, vdd):
    """Return an .ic line that starts the detector's latches idle, as two low inputs leave them."""
    levels = " ".join(f"v({prefix}{node})={vdd * level}" for node, level in PFD_IDLE.items())
    return f".ic {levels}\n"


def pulse_reference(vdd, delay):
    """Return a reference pulse train whose first rise starts at delay."""
    return f"pulse(0 {vdd} {delay:.6e} {EDGE} {EDGE} {T_REF / 2 - EDGE:.6e} {T_REF:.6e})"


def probe_reference(vdd, starts):
    """Return a reference whose rises start at the given times, one a cycle."""
    points = ["0 0"]
    for start in starts:
        fall = start + T_REF / 2
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def loop_deck(vdd, band, code, control, reference, stop, loop_on, tag, bias_gate=None, corrector=None,
              reg_bypass=False):
    """Return the whole transistor loop with its bench sources."""
    instance = ("xcore vdd 0 ref_in en cal loop_en bias_bypass t0 t1 b0 b1 b2 b3 "
                "c0 c1 c2 c3 c4 p0 p1 p2 p3 p4 s reg_bypass clk_p clk_n ref fb up dn umbrack_core")
    body = f".include {CORE}\n" + core_sources(vdd, band, code, reference, loop_on, bias_gate, reg_bypass)
    body += "cload_p clk_p 0 100f\ncload_n clk_n 0 100f\n" + instance + "\n"
    body += f".ic v(xcore.ctrl)={control:.5f} v(xcore.ctrl_mid)={control:.5f}\n"
    if bias_gate is not None:
        body += f".ic v(xcore.xring.pbf)={bias_gate:.7f}\n"

    # Start the corrector's integrator near its working level. From the rail it slews for 200 to 330 ns
    # before the buffer toggles, and that start moves the ring by about 60 ppm and the supply current by 0.7 mA.
    if corrector is not None:
        body += f".ic v(xcore.xdcc.vctl)={corrector:.5f} v(xcore.xdcc.fp)={vdd / 2:g} v(xcore.xdcc.fn)={vdd / 2:g}\n"
    if loop_on is None:
        body += pfd_idle("xcore.xpfd.", vdd)
    vectors = ("v(ref) v(fb) v(xcore.ctrl) v(clk_p) i(vdd) v(xcore.xring.pbf) v(xcore.ctrl_mid) "
               "v(xcore.osc) v(xcore.xdcc.vctl)")
    body += f".option method=trap\n.control\noption numdgt=9\nsave {vectors.replace('i(vdd)', 'vdd#branch')}\n"
    body += f"tran 1p {stop:.6e} 0 {MAX_STEP:.3g}\nwrdata {tag}.txt {vectors}\nquit\n.endc\n"
    return body


def run_loop(vdd, band, code, control, reference, stop, loop_on, tag, bias_gate=None, corrector=None):
    """Run the transistor loop deck and return its waveforms and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(tag, loop_deck(vdd, band, code, control, reference, stop, loop_on, tag, bias_gate, corrector), CELLS)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    t, ref, fb, ctrl, clk, current, gate, mid, osc, vctl = measure.load_waveform(spice.work_dir() / f"{tag}.txt")
    return dict(t=t, ref=ref, fb=fb, ctrl=ctrl, clk=clk, current=current, gate=gate, mid=mid, osc=osc,
                vctl=vctl), cpu


def ring_ctrl_load(vdd, band, control):
    """Return the ring's capacitance on ctrl at the corner, in farads."""
    sources = "\n".join(f"vb{bit} b{bit} 0 {level}" for bit, level in enumerate(levels(band, 4, vdd)))
    body = f"""
vdd vdd 0 {{vdd}}
vctrl ctrl 0 dc {control:.5f} ac 1
{sources}
vbyp bias_bypass 0 0
ven en 0 {{vdd}}
iring ib_ring 0 40u
xring vdd 0 vreg ctrl b0 b1 b2 b3 ib_ring bias_bypass osc ring
{spice.ring_supply(own_bias=True)}.control
ac lin 1 1meg 1meg
let cap = -imag(i(vctrl)) / (2 * pi * 1meg)
echo "cap = $&cap"
quit
.endc
"""
    figures, _ = spice.run("ring_ctrl_load", body, ["ring", "bias"])
    if "cap" not in figures or not 0 < figures["cap"] < 1e-12:
        raise spice.SimulationError(f"ring ctrl load not measured or out of range: {figures.get('cap')}")
    return figures["cap"]


def fit_oscillator(controls, frequencies, preset, open_frequency):
    """Fit f = f_at + k1 (c - v_at) + k2 (c - v_at)^2 to the ring, scaled to the whole deck."""
    offsets = np.asarray(controls) - preset
    k2, k1, f_at = np.polyfit(offsets, frequencies, 2)

    # Scale the curve to the frequency that the whole deck ran at
    scale = open_frequency / f_at
    fit = dict(f_at=f_at * scale, v_at=preset, k1=k1 * scale, k2=k2 * scale,
               v_low=min(controls), v_high=max(controls))

    # Solve for the control voltage at the target
    roots = np.roots([fit["k2"], fit["k1"], fit["f_at"] - TARGET]) + preset
    real = [float(r.real) for r in roots if abs(r.imag) < 1e-9 and fit["v_low"] <= r.real <= fit["v_high"]]
    if not real:
        raise spice.SimulationError("the fitted oscillator does not reach the target in its range")
    return fit, min(real, key=lambda r: abs(r - preset))


def ring_model(fit, vdd):
    """Return the loop model's block values with the oscillator fitted to the ring in its band."""

    # Hold the fitted quadratic flat outside the control window
    slope, curve = fit["k1"] / fit["f_at"], fit["k2"] / fit["f_at"]
    low, high = [1 + slope * (c - fit["v_at"]) + curve * (c - fit["v_at"]) ** 2 for c in (0.45, 1.25)]
    shape = [1.0, slope, curve, 0.0, low, high]
    return model.Fit(corner=spice.corner()["name"], vdd=vdd, tap_mid=fit["v_at"], tap_a=fit["v_low"],
                     tap_b=fit["v_high"], band_mid_hz=[fit["f_at"]] * 16, shape_bands=[0, 3, 7, 15],
                     shape=[shape] * 4, shape_points={}, gate_on=1.0, gates=[0.0, 0.2, 0.4, 0.6, 0.8, 1.0],
                     gate_ratios=[1.0] * 6, tau_filter=1e-6, tau_bypass=1e-8, tau_bias=1e-9, pump_up=[0.0, 0.0],
                     pump_dn=[0.0, 0.0], pump_codes=[], pump_up_measured=[], pump_dn_measured=[], delay_up=0.3e-9,
                     delay_dn=0.3e-9, reset_pulse=0.3e-9, divider_delay=0.4e-9, r_ohm=12e3, c1_f=51e-12,
                     c2_f=1.47e-12, ladder_g=1e-9, ladder_i_max=1e-12)


def model_deck(vdd, code, control, fit, ring_load, delay, stop, tag):
    """Return the transistor bias, receiver, detector, pump, filter and ladder around the oscillator and divider models."""
    reference = pulse_reference(vdd, delay)
    parameters = " ".join(f"{name}={value:.10g}" for name, value in
                          run.ring_parameters(fit, model.Case(name=tag)).items())
    body = run.includes() + run.digital_models(fit)
    body += core_sources(vdd, 0, code, reference, None, None)
    body += f"""
xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc ib_reg bias
cw_ib_pump ib_pump 0 5f
cw_ib_ring ib_ring 0 8f
cw_ib_ladder ib_ladder 0 5f
cw_ib_dcc ib_dcc 0 8f
cw_ib_reg ib_reg 0 5f
vbias_load bias_load 0 {{vdd - 0.7}}
rring_load ib_ring bias_load 1k
rdcc_load ib_dcc bias_load 1k
rreg_load ib_reg bias_load 1k
xrefrx vdd 0 ref_in ref refrx
cw_ref ref 0 15f
xpfd vdd 0 ref fb up upb dn dnb pfd
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
xpump vdd 0 up upb dn dnb loop_en c0 c1 c2 c3 c4 ib_pump ctrl pump
xlpf 0 ctrl filter_mid lpf
xladder vdd 0 cal t0 t1 ib_ladder filter_mid ladder
cw_ctrl ctrl 0 20f
cw_ctrl_mid filter_mid 0 10f
cring_ctrl ctrl 0 {ring_load:.4e}
nring ctrl b0 b1 b2 b3 vdd bias_bypass cal t0 t1 p0 p1 p2 p3 p4 s osc ring_x ring_y ring_gate ring_freq ringmodel
.model ringmodel umbrack_ring {parameters}
adivider_bits [p0 p1 p2 p3 p4 s] [p0_d p1_d p2_d p3_d p4_d s_d] sense
asense [osc] [clk] sense
xdivider clk p0_d p1_d p2_d p3_d p4_d s_d fb_d model_divider
adrive_fb [fb_d] [fb] drive
cw_fb fb 0 10f
.ic v(ctrl)={control:.5f} v(filter_mid)={control:.5f} v(ring_x)=0 v(ring_y)=-1 v(ring_gate)=1
{pfd_idle("xpfd.", vdd)}.option method=trap
.control
pre_osdi ring.osdi
option numdgt=9
save v(ref) v(fb) v(ctrl)
tran 1p {stop:.6e} 0 {MODEL_MAX_STEP:.3g}
wrdata {tag}.txt v(ref) v(fb) v(ctrl)
quit
.endc
"""
    return body


def settle_report(ref_edges, fb_edges, t, ctrl, vdd):
    """Print the phase error cycle by cycle, write it for the plots, and return the lock verdict."""
    offsets = []
    for edge in ref_edges:
        near = fb_edges[np.abs(fb_edges - edge) < T_REF / 2]
        offsets.append(near[0] - edge if len(near) == 1 else float("nan"))
    for index in range(0, len(offsets), 8):
        print(f"cycle {index:3d}: phase error {offsets[index] * 1e12:9.1f} ps", flush=True)
    with open(spice.work_dir() / "loop_cycles.csv", "w") as out:
        out.write("cycle,time_us,phase_error_ps,ctrl_v\n")
        for index, (edge, offset) in enumerate(zip(ref_edges, offsets)):
            level = float(np.interp(edge, t, ctrl))
            out.write(f"{index},{edge * 1e6:.5f},{offset * 1e12:.2f},{level:.5f}\n")
    return measure.locked(ref_edges, fb_edges, cycles=LOCK_CYCLES)


def output_figures(waves, start, stop, vdd, kvco, output="clk"):
    """Return spur, ripple, supply power and the carrier's trend over whole reference cycles."""
    t = waves["t"]

    # Take one sample beyond each end, so that the record holds every whole cycle from start to stop
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    window = slice(first, int(np.searchsorted(t, stop, side="left")) + 1)
    tw = t[window]
    spur = measure.spur_dbc(tw, waves[output][window], F_REF, TARGET)
    trend = measure.carrier_trend(tw, waves[output][window], F_REF, TARGET)
    ripple = measure.ripple_amplitude(tw, waves["ctrl"][window], F_REF)
    nbfm = measure.nbfm_spur_dbc(ripple, kvco, F_REF)
    current = waves["current"][window]
    charge = np.sum(np.diff(tw) * (current[1:] + current[:-1])) / 2
    power = -charge / (tw[-1] - tw[0]) * vdd
    return spur, ripple, nbfm, power, trend


def open_loop(vdd, band, code, control, controls, frequencies, corrector, tag, stop=OPEN_STOP, trim_from=TRIM_FROM):
    """Run the whole deck with the pump off and return the trimmed ctrl and its edge data."""

    # Give the reference a single edge, for the receiver's latency. Edges in every cycle let the idle
    # pump's switches push ctrl 0.2 mV above C1 at ss.
    waves, cpu = run_loop(vdd, band, code, control, probe_reference(vdd, [REFERENCE_START]), stop, 1.0,
                          tag, corrector=corrector)
    print(f"open-loop run took {cpu:.1f} s of CPU", flush=True)
    t = waves["t"]
    ref_edges = measure.crossings(t, waves["ref"], vdd / 2)
    fb_edges = measure.crossings(t, waves["fb"], vdd / 2)
    if len(fb_edges) < 1 or len(ref_edges) != 1:
        raise spice.SimulationError(f"the open-loop run gave {len(ref_edges)} reference and {len(fb_edges)} fb edges")

    # Count ring edges, not fb edges, because the run holds only a few fb periods
    try:
        frequency = measure.frequency(t, waves["osc"], vdd / 2, skip=trim_from)
    except ValueError as error:
        raise spice.SimulationError(f"open-loop run: {error}")
    window = t > trim_from
    bias_gate = float(np.mean(waves["gate"][window]))
    level = float(np.mean(waves["ctrl"][window]))
    vctl_start = corrector
    corrector = float(np.mean(waves["vctl"][t > stop - CORRECTOR_TAIL]))
    print(f"fb periods {np.round(np.diff(fb_edges) * 1e9, 4)} ns, ring bias gate {bias_gate:.6f} V, corrector vctl "
          f"{vctl_start:.4f} V to {corrector:.4f} V", flush=True)

    # Trim on the quadratic through the preset sweep, scaled to this run at the ctrl it ran at. The ring
    # starts by kicking ctrl up, so ctrl is not the preset.
    fitted, trimmed = fit_oscillator(controls, frequencies, level, frequency)
    print(f"open loop runs at {frequency / 1e9:.5f} GHz after {trim_from * 1e9:.0f} ns with ctrl at {level:.5f} V "
          f"(preset {control:.5f} V), ctrl trimmed to {trimmed:.5f} V", flush=True)
    return dict(frequency=frequency, control=trimmed, bias_gate=bias_gate, corrector=corrector,
                latency=ref_edges[0] - REFERENCE_START, fb_edges=fb_edges, shift=(TARGET - frequency) / frequency,
                fitted=fitted, cpu=cpu)


def full_settling(vdd, band, code, kvco, opened):
    """Run the whole transistor deck from a 1 ns step to lock and print its figures."""
    predicted = opened["fb_edges"][-1] / (1.0 + opened["shift"])
    while predicted < LOOP_ON + 2 * STEP:
        predicted += T_REF
    delay = (predicted - STEP - opened["latency"]) % T_REF
    print(f"predicted fb edge {predicted * 1e9:.3f} ns, reference delay {delay * 1e9:.3f} ns", flush=True)

    started = time.time()
    waves, cpu = run_loop(vdd, band, code, opened["control"], pulse_reference(vdd, delay), STOP, LOOP_ON,
                          "loop", opened["bias_gate"], opened["corrector"])
    print(f"loop run took {cpu / 60:.2f} min of CPU ({(time.time() - started) / 60:.2f} min wall)", flush=True)
    t = waves["t"]
    ref_edges = measure.crossings(t, waves["ref"], vdd / 2)
    fb_edges = measure.crossings(t, waves["fb"], vdd / 2)
    ref_edges = ref_edges[ref_edges > LOOP_ON]
    fb_edges = fb_edges[fb_edges > LOOP_ON - T_REF / 2]
    is_locked = settle_report(ref_edges, fb_edges, t, waves["ctrl"], vdd)
    last = ref_edges[-(LOCK_CYCLES + 1):]
    phase = measure.static_phase_error(last, fb_edges[fb_edges > last[0] - T_REF / 2])
    spur, ripple, nbfm, power, trend = output_figures(waves, last[0], last[-1], vdd, kvco)
    return dict(locked=int(is_locked), static_phase_error_ps=abs(phase) * 1e12,
                signed_phase_error_ps=phase * 1e12, spur_dbc=spur, spur_nbfm_dbc=nbfm,
                spur_offset_ppm=trend[0], spur_drift_ppm=trend[1],
                ripple_mv=ripple * 1e3, power_mw=power * 1e3,
                ctrl_final_v=float(np.mean(waves["ctrl"][(t >= last[0]) & (t <= last[-1])])),
                settling_cpu_minutes=cpu / 60)


def model_settling(vdd, code, band, opened, divider_delay):
    """Run the settling from a 1 ns step on the oscillator and divider models and return the verdict."""
    fitted, control = opened["fitted"], opened["control"]
    blocks = ring_model(fitted, vdd)
    blocks.divider_delay = divider_delay
    ring_load = ring_ctrl_load(vdd, band, control)
    print(f"oscillator model: f = {fitted['f_at'] / 1e9:.4f} GHz + {fitted['k1'] / 1e6:.1f} MHz/V "
          f"(c - {fitted['v_at']:.4f} V) + {fitted['k2'] / 1e6:.1f} MHz/V^2 (c - {fitted['v_at']:.4f} V)^2, target at "
          f"ctrl {control:.4f} V; divider delay {divider_delay * 1e12:.0f} ps, ring load on ctrl "
          f"{ring_load * 1e15:.1f} fF", flush=True)

    # Put the reference 1 ns ahead of the model's first feedback edge, which comes on the N-th ring
    # rise, the first rise a quarter cycle after the start
    run.compile_ring(spice.work_dir())
    first_fb = (N - 0.75) / TARGET + blocks.divider_delay + run.BRIDGE_EDGE / 2
    delay = (first_fb - STEP - opened["latency"]) % T_REF
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run("loop_model", model_deck(vdd, code, control, blocks, ring_load, delay, MODEL_STOP, "loop_model"), MODEL_CELLS)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"model settling run took {cpu / 60:.2f} min of CPU", flush=True)
    t, ref, fb, ctrl = measure.load_waveform(spice.work_dir() / "loop_model.txt")
    ref_edges = measure.crossings(t, ref, vdd / 2)
    fb_edges = measure.crossings(t, fb, vdd / 2)
    is_locked = settle_report(ref_edges, fb_edges, t, ctrl, vdd)
    last = ref_edges[-(LOCK_CYCLES + 1):]
    phase = measure.static_phase_error(last, fb_edges[fb_edges > last[0] - T_REF / 2])
    print(f"model settling: locked {int(is_locked)}, offset over the last {LOCK_CYCLES} cycles "
          f"{phase * 1e12:.2f} ps", flush=True)
    return is_locked, cpu


def corner_blocks(vdd, code, opened, divider_delay):
    """Fit the loop model's pump, detector and filter at the corner, and return them with the zero-charge offset."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    blocks = ring_model(opened["fitted"], vdd)
    raw = model_fit.pump(vdd, opened["control"], (code,))
    up = [raw[f"i_up_{c}"] for c in model_fit.CODES]
    dn = [-raw[f"i_dn_{c}"] for c in model_fit.CODES]
    blocks.pump_up = [float(x) for x in np.polyfit(model_fit.CODES, up, 1)[::-1]]
    blocks.pump_dn = [float(x) for x in np.polyfit(model_fit.CODES, dn, 1)[::-1]]
    blocks.delay_up, blocks.delay_dn, blocks.reset_pulse = raw["up_delay"], raw["dn_delay"], raw["reset_pulse"]
    blocks.pump_charge_ratio, blocks.pump_offset_a, zero = model_fit.charge_fit(
        raw, blocks.pump_up, blocks.pump_dn, blocks.reset_pulse, code, blocks.delay_dn - blocks.delay_up)
    blocks.lock_point_s = zero
    blocks.r_ohm, blocks.c1_f, blocks.c2_f = model_fit.filter_values(vdd, opened["control"])
    blocks.divider_delay = divider_delay

    # Take the detector and pump's own lock point as the offset the probe starts at
    if abs(zero) > ZERO_LIMIT:
        raise spice.SimulationError(f"the pump's zero-charge offset {zero * 1e12:.1f} ps lies beyond "
                                    f"{ZERO_LIMIT * 1e12:.0f} ps")

    # Check that the model's detector and pump, run as the loop decks run them, settle at the same offset
    shifts = zero + np.asarray(run.CHARGE_SPAN)
    model_zero, model_slope = measure.zero_charge_offset(shifts, run.model_charge(blocks, code, shifts))
    print(f"model detector and pump: zero net charge at fb - ref = {model_zero * 1e12:.2f} ps, slope "
          f"{model_slope * 1e6:.2f} uA, against {zero * 1e12:.2f} ps and {blocks.charge_slope(code) * 1e6:.2f} uA "
          "fitted", flush=True)
    if abs(model_zero - zero) > MODEL_ZERO_LIMIT:
        raise spice.SimulationError(f"the model's zero-charge offset {model_zero * 1e12:.2f} ps lies "
                                    f"{(model_zero - zero) * 1e12:+.2f} ps from the transistors'")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return blocks, zero, cpu


def probe_start(vdd, waves):
    """Return the probe's reference and fb edges from its cycle 0 on, and the time, ctrl and mid the model starts from."""
    t = waves["t"]
    ref_edges = measure.crossings(t, waves["ref"], vdd / 2)
    fb_edges = measure.crossings(t, waves["fb"], vdd / 2)
    if len(ref_edges) != len(RUN_OFFSETS):
        raise spice.SimulationError(f"the transistor run gave {len(ref_edges)} reference edges, "
                                    f"expected {len(RUN_OFFSETS)}")
    ref_edges = ref_edges[LEAD_CYCLES:]
    fb_edges = fb_edges[fb_edges > ref_edges[0] - T_REF / 2]
    if len(fb_edges) == 0:
        raise spice.SimulationError("the transistor run gave no fb edge in the probe")
    origin = min(ref_edges[0], fb_edges[0]) - SAMPLE_LEAD
    return ref_edges, fb_edges, origin, float(np.interp(origin, t, waves["ctrl"])), float(np.interp(origin, t, waves["mid"]))


def model_comparison(vdd, code, band, blocks):
    """Run the loop model fitted at the corner through the transistor probe's cycles and return its error."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # Take the transistor run's edges at the detector from the probe's cycle 0, and its filter just before
    names = ("t", "ref", "fb", "ctrl", "clk", "current", "gate", "mid")
    waves = dict(zip(names, measure.load_waveform(spice.work_dir() / "loop_lock.txt")))
    ref_edges, fb_edges, origin, ctrl, mid = probe_start(vdd, waves)
    transistor = analysis.phase_errors(ref_edges, fb_edges, T_REF)
    print(f"model started {origin * 1e9:.3f} ns into the transistor run, ctrl {ctrl:.6f} V, mid {mid:.6f} V", flush=True)

    # Start the model's ring and count so that its first fb edge falls on the transistor run's
    stop = ref_edges[-1] + T_REF / 2
    model_ref, model_fb, cpu = run.run_from_fb(blocks, "loop_compare", ref_edges - origin, stop - origin, ctrl,
                                               fb_edges[0] - origin, N, band, code, mid_start=mid)
    model_ref, model_fb = model_ref + origin, model_fb + origin
    if len(model_fb) == 0:
        raise spice.SimulationError("model comparison: the model gave no fb edge")
    lag = model_fb[0] - fb_edges[0]
    print(f"model's first fb edge {lag * 1e12:+.2f} ps from the transistor run's", flush=True)
    if abs(lag) > ALIGN:
        raise spice.SimulationError(f"the model's first fb edge lies {lag * 1e12:+.2f} ps from the transistor "
                                    f"run's, beyond {ALIGN * 1e12:.0f} ps")

    modelled = analysis.phase_errors(model_ref, model_fb, T_REF)
    for index, (a, b) in enumerate(zip(transistor, modelled)):
        print(f"cycle {index:2d}: fb - ref transistor {a * 1e12:8.1f} ps, model {b * 1e12:8.1f} ps", flush=True)
    error = analysis.agreement_pct(modelled[:len(transistor)], transistor, PROBE_STEP)
    total = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"model against transistors: largest difference {error:.1f} % of the {PROBE_STEP * 1e12:.0f} ps step; "
          f"model run {cpu:.1f} s of CPU for {(stop - origin) * 1e6:.3f} us, {total / 60:.2f} min in all", flush=True)
    return error, total


def probe_lock(vdd, band, code, kvco, opened, settled_offset):
    """Run the whole transistor deck started in lock, with the reference moved by RUN_OFFSETS."""

    # Find the first feedback edge of this deck with the reference held low, because the ring's
    # start from the operating point moves it by a nanosecond or more from the open-loop run's
    start = opened["fb_edges"][0] + 5e-9
    waves, cpu = run_loop(vdd, band, code, opened["control"], "0", start, None, "loop_start", opened["bias_gate"],
                          opened["corrector"])
    first_edges = measure.crossings(waves["t"], waves["fb"], vdd / 2)
    if len(first_edges) == 0:
        raise spice.SimulationError(f"no feedback edge before {start * 1e9:.1f} ns with the reference held low")
    first = first_edges[0]
    print(f"first fb edge at {first * 1e9:.3f} ns, {(first - opened['fb_edges'][0]) * 1e12:.0f} ps from the "
          f"open-loop run's, found in {cpu / 60:.2f} min of CPU", flush=True)

    # Start fb - ref at the pump's zero-charge offset, so that the loop starts where it settles
    predicted = first + T_REF * np.arange(len(RUN_OFFSETS))
    starts = predicted - np.asarray(RUN_OFFSETS) - settled_offset - opened["latency"]
    print(f"reference placed for fb - ref = {settled_offset * 1e12:.1f} ps before the moves", flush=True)
    stop = predicted[-1] + T_REF - SAMPLE_LEAD / 2
    waves, lock_cpu = run_loop(vdd, band, code, opened["control"], probe_reference(vdd, starts), stop, None,
                               "loop_lock", opened["bias_gate"], opened["corrector"])
    cpu += lock_cpu
    print(f"transistor run took {lock_cpu / 60:.2f} min of CPU", flush=True)
    t = waves["t"]
    ref_edges = measure.crossings(t, waves["ref"], vdd / 2)
    fb_edges = measure.crossings(t, waves["fb"], vdd / 2)
    ring_edges = measure.crossings(t, waves["osc"], vdd / 2)
    if len(ref_edges) != len(RUN_OFFSETS) or len(fb_edges) < len(RUN_OFFSETS):
        raise spice.SimulationError(f"transistor run gave {len(ref_edges)} reference and {len(fb_edges)} fb edges")
    offsets = measure.edge_offsets(ref_edges, fb_edges)
    if len(offsets) != len(ref_edges):
        raise spice.SimulationError("a reference edge of the transistor run has no feedback edge")

    # Count the ring cycles between feedback edges
    counts = [int(np.count_nonzero((ring_edges > early) & (ring_edges <= late)))
              for early, late in zip(fb_edges[:-1], fb_edges[1:])]

    # Charge per cycle from the filter's two capacitors, sampled while the pump is idle
    samples = np.minimum(ref_edges, ref_edges + offsets) - SAMPLE_LEAD
    samples = np.append(samples, samples[-1] + T_REF)
    mid = np.interp(samples, t, waves["mid"])
    ctrl = np.interp(samples, t, waves["ctrl"])
    charges = C1 * np.diff(mid) + C_CTRL * np.diff(ctrl)
    for index, (offset, charge) in enumerate(zip(offsets, charges)):
        count = counts[index] if index < len(counts) else float("nan")
        print(f"cycle {index:2d}: reference moved {RUN_OFFSETS[index] * 1e12:6.0f} ps, fb - ref "
              f"{offset * 1e12:8.1f} ps, net charge {charge * 1e15:8.3f} fC, {count} ring cycles", flush=True)

    # Fit the charge against the offset
    zero, slope = measure.zero_charge_offset(offsets, charges)
    gain = slope / (code * PUMP_UNIT)
    print(f"zero net charge at fb - ref = {zero * 1e12:.2f} ps, charge slope {slope * 1e3:.3f} fC/ps "
          f"({gain:.2f} of the nominal pump current)", flush=True)

    # Check that every offset, less the reference's move, stayed within half a ring period
    in_lock = bool(np.all(np.abs(offsets - np.asarray(RUN_OFFSETS) - settled_offset) <= IN_LOCK))

    # Take spur, ripple and power over the last lead cycles, in lock before the probe moves the reference.
    # Take the spur at the ring's output, ahead of the corrector, whose integrator still moves from its preset.
    first_window = LEAD_CYCLES + 1 - QUIET_CYCLES
    quiet = ref_edges[first_window:LEAD_CYCLES + 2]
    spur, ripple, nbfm, power, (shift, drift) = output_figures(waves, quiet[0], quiet[-1], vdd, kvco, output="osc")
    settled = np.mean(offsets[first_window:LEAD_CYCLES + 1])

    # Measure the ring over the window, where it runs at the reference's rate, for the model's oscillator
    window = ring_edges[(ring_edges >= quiet[0]) & (ring_edges <= quiet[-1])]
    ring_frequency = (len(window) - 1) / (window[-1] - window[0])
    ring_ctrl = float(np.mean(np.interp(np.linspace(quiet[0], quiet[-1], 4000), t, waves["ctrl"])))
    print(f"spur over cycles {first_window} to {LEAD_CYCLES}: {spur:.2f} dBc, "
          f"carrier {shift:+.1f} ppm from the target and drifting {drift:+.1f} ppm, mean fb - ref "
          f"{settled * 1e12:.2f} ps ({(settled - zero) * 1e12:+.2f} ps from zero net charge), "
          f"in lock {int(in_lock)}", flush=True)
    return dict(count_ok=all(count == N for count in counts), sign_ok=gain > LEAST_GAIN, in_lock=in_lock,
                phase=zero, slope=slope, spur=spur, spur_offset=shift, spur_drift=drift, spur_settling=settled - zero,
                ring_frequency=ring_frequency, ring_ctrl=ring_ctrl,
                ripple=ripple, nbfm=nbfm, power=power,
                ctrl=float(np.mean(np.interp(quiet, t, waves["ctrl"]))), cpu=cpu)


def main(argv):
    parser = argparse.ArgumentParser(prog="loop")
    parser.add_argument("--full", action="store_true",
                        help="settle the whole transistor deck from the step, in place of the two-run form")
    args = parser.parse_args(argv)
    vdd = spice.corner()["vdd"]
    print(f"loop bench at corner {spice.corner()['name']}, vdd {vdd} V, N = {N}", flush=True)

    # Preset band and ctrl from the corner's ring
    band, code, control, kvco, controls, frequencies = presets(vdd)
    print(f"preset band {band}, ctrl {control:.4f} V, pump code {code}, gain {kvco / 1e6:.1f} MHz/V, "
          f"{resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.2f} min of CPU so far", flush=True)

    # Measure the whole deck with the pump off and trim ctrl to the target, twice. The whole deck's
    # gain is a few percent above the preset sweep's, which left the ring 130 ppm slow at ss after one trim.
    # The first run only seeds the second, so it stops at 60 ns.
    opened = open_loop(vdd, band, code, control, controls, frequencies, vdd / 2, "loop_open", SEED_STOP, SEED_FROM)
    opened = open_loop(vdd, band, code, opened["control"], controls, frequencies, opened["corrector"], "loop_trim")

    if args.full:
        figures = full_settling(vdd, band, code, kvco, opened)
    else:
        # Settle on the oscillator and divider models
        divider_delay = model_fit.divider_delay(vdd)
        settled, model_cpu = model_settling(vdd, code, band, opened, divider_delay)

        # Fit the model's blocks, then probe the transistor loop in lock from the zero-charge offset
        blocks, zero, fit_cpu = corner_blocks(vdd, code, opened, divider_delay)
        blocks.notes = dict(control=opened["control"], band=band, code=code)
        blocks.save(spice.work_dir() / "loop_model.json")
        probe = probe_lock(vdd, band, code, kvco, opened, zero)
        print(f"model settling locked {int(settled)}, transistor run in lock {int(probe['in_lock'])}, "
              f"counts right {int(probe['count_ok'])}, correction of the right sign {int(probe['sign_ok'])}",
              flush=True)
        figures = dict(locked=int(settled and probe["in_lock"] and probe["count_ok"] and probe["sign_ok"]),
                       model_locked=int(settled), transistor_in_lock=int(probe["in_lock"]),
                       counts_right=int(probe["count_ok"]), corrects_right=int(probe["sign_ok"]),
                       static_phase_error_ps=abs(probe["phase"]) * 1e12,
                       signed_phase_error_ps=probe["phase"] * 1e12, spur_dbc=probe["spur"],
                       spur_offset_ppm=probe["spur_offset"], spur_drift_ppm=probe["spur_drift"],
                       spur_settling_ps=probe["spur_settling"] * 1e12, probe_start_ps=zero * 1e12,
                       spur_nbfm_dbc=probe["nbfm"], ripple_mv=probe["ripple"] * 1e3,
                       power_mw=probe["power"] * 1e3, ctrl_final_v=probe["ctrl"],
                       settling_cpu_minutes=model_cpu / 60, transistor_cpu_minutes=probe["cpu"] / 60)

        # Scale the model's oscillator to the transistor ring in lock over the spur window. The open-loop
        # trim leaves the ring tens of ppm off, and 55 ppm moved the model by up to 4 ps in the probe at tt.
        scale = probe["ring_frequency"] / blocks.frequency(band, probe["ring_ctrl"])
        blocks.band_mid_hz = [f * scale for f in blocks.band_mid_hz]
        print(f"model ring scaled by {(scale - 1) * 1e6:+.1f} ppm to the transistor ring's "
              f"{probe['ring_frequency'] / 1e9:.6f} GHz at ctrl {probe['ring_ctrl']:.6f} V", flush=True)

        # Run the loop model through the probe's cycles, and set the probe's charge slope beside the model's
        error, compare_cpu = model_comparison(vdd, code, band, blocks)
        held = blocks.charge_current(code)
        print(f"charge slope: {probe['slope'] * 1e6:.2f} uA from the transistor probe, {blocks.charge_slope(code) * 1e6:.2f} "
              f"uA in the model ({probe['slope'] / held:.3f} and {blocks.pump_charge_ratio:.3f} of the "
              f"{held * 1e6:.2f} uA held current)", flush=True)
        figures.update(model_error_pct=error, model_ring_scale_ppm=(scale - 1) * 1e6,
                       probe_charge_ratio=probe["slope"] / held,
                       model_charge_ratio=blocks.pump_charge_ratio, model_cpu_minutes=(fit_cpu + compare_cpu) / 60)

    figures.update(kvco_mhz_per_v=kvco / 1e6, pump_code=code, band=band,
                   cpu_minutes=resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()
    return 0
