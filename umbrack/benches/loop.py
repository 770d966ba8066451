"""Closed-loop bench on transistors."""

import argparse
import resource
import sys
import time

import numpy as np

from umbrack import measure, spice

F_REF = 31.25e6
T_REF = 1.0 / F_REF
N = 32
P, S = N // 2, N % 2
TARGET = N * F_REF
STEP = 1e-9
EDGE = 300e-12
GAIN_CONSTANT = 460
TAP_CYCLES = 128
TRIM_FROM = 0.35e-6
LOOP_ON = 0.6e-6
STOP = 2.8e-6
MAX_STEP = 20e-12
LOCK_CYCLES = 32
CONTROLS = (0.65, 1.05)
CELLS = ["bias", "refrx", "pfd", "pump", "lpf", "ladder", "ring", "prescaler", "counter", "dcc", "clkbuf"]
CORE = spice.ROOT / "spice" / "umbrack_core.spice"


def levels(value, width, vdd):
    """Return the logic levels of value's bits, least significant first."""
    return [vdd if (value >> bit) & 1 else 0.0 for bit in range(width)]


def preset_circuit():
    """Return bias, ring and the ring's loads with ctrl from a bench source."""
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
xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc bias
xring vdd 0 ctrl b0 b1 b2 b3 ib_ring bias_bypass osc ring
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
"""


def preset_sweep(points, vdd, tag):
    """Return the frequency at each (band, ctrl) point, the ring fed by the bias block."""
    body = preset_circuit() + ".option method=trap\n.control\noption numdgt=9\n"
    for index, (band, control) in enumerate(points):
        for bit, level in enumerate(levels(band, 4, vdd)):
            body += f"alter vb{bit} dc={level}\n"
        body += f"alter vctrl dc={control}\n"
        body += f"tran 20p 130n 0 20p\nwrdata {tag}_{index}.txt v(osc)\ndestroy all\n"
    body += "quit\n.endc\n"
    print(f"running {len(points)} preset points ({tag})", flush=True)
    spice.run(tag, body, ["bias", "ring", "prescaler", "dcc"])
    frequencies = []
    for index, point in enumerate(points):
        t, v = measure.load_waveform(spice.work_dir() / f"{tag}_{index}.txt")
        try:
            frequencies.append(measure.frequency(t, v, vdd / 2, skip=80e-9))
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
xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc bias
xladder vdd 0 cal t0 t1 ib_ladder ctrl ladder
xlpf vdd 0 ctrl cal lpf
vpump ib_pump_load 0 {vdd-0.7}
rpump ib_pump ib_pump_load 1k
vring ib_ring_load 0 {vdd-0.7}
rring ib_ring ib_ring_load 1k
vdcc ib_dcc_load 0 {vdd-0.7}
rdcc ib_dcc ib_dcc_load 1k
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
    middle = preset_sweep([(band, mid) for band in range(16)], vdd, "preset_bands")
    controls = sorted({tap_a, mid, tap_b, *CONTROLS})
    for band in sorted(range(16), key=lambda b: abs(middle[b] - TARGET))[:3]:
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
        code = max(1, min(31, round(GAIN_CONSTANT / difference)))
        print(f"calibration count difference {difference}, pump code {code}", flush=True)
        return band, code, control, kvco
    raise spice.SimulationError(f"no band reaches {TARGET / 1e9} GHz between ctrl {controls[0]} and {controls[-1]} V")


def loop_deck(vdd, band, code, control, delay, stop, loop_on, tag, bias_gate=None):
    """Return the whole transistor loop with its bench sources."""
    high = f"{vdd}"

    # Start the ring's bias filter at its running level when it is known, and bypass it otherwise.
    # The operating point holds the ring still, so its filter would take 1.6 us to reach the
    # level of the running ring, and opening the bypass later would kick it.
    bypass = "0" if bias_gate is not None else high
    sources = [
        "vdd vdd 0 {vdd}",
        f"vref ref_src 0 pulse(0 {high} {delay:.6e} {EDGE} {EDGE} {T_REF / 2 - EDGE:.6e} {T_REF:.6e})",
        "rref ref_src ref_in 50",
        "cpad ref_in 0 1p",
        "ven en 0 {vdd}",
        "vcal cal 0 0",
        f"vloop loop_en 0 pwl(0 0 {loop_on:.6e} 0 {loop_on + 100e-12:.6e} {high})",
        f"vbyp bias_bypass 0 {bypass}",
        "vt0 t0 0 0",
        "vt1 t1 0 0",
        "cload_p clk_p 0 100f",
        "cload_n clk_n 0 100f",
    ]
    for name, value, width in (("b", band, 4), ("c", code, 5), ("p", P, 5), ("s", S, 1)):
        for bit, level in enumerate(levels(value, width, vdd)):
            label = name if width == 1 else f"{name}{bit}"
            sources.append(f"v{label} {label} 0 {level}")
    instance = ("xcore vdd 0 ref_in en cal loop_en bias_bypass t0 t1 b0 b1 b2 b3 "
                "c0 c1 c2 c3 c4 p0 p1 p2 p3 p4 s clk_p clk_n umbrack_core")
    body = f".include {CORE}\n" + "\n".join(sources) + "\n" + instance + "\n"
    body += f".ic v(xcore.ctrl)={control:.4f} v(xcore.xlpf.mid)={control:.4f}\n"
    if bias_gate is not None:
        body += f".ic v(xcore.xring.pbf)={bias_gate:.5f}\n"
    body += ".option method=trap\n.control\noption numdgt=9\n"
    body += f"tran 1p {stop:.6e} 0 {MAX_STEP:.3g}\n"
    body += f"wrdata {tag}.txt v(xcore.ref) v(xcore.fb) v(xcore.ctrl) v(clk_p) i(vdd) v(xcore.xring.pbf)\n"
    body += "quit\n.endc\n"
    return body


def run_loop(vdd, band, code, control, delay, stop, loop_on, tag, bias_gate=None):
    """Run the loop deck and return its waveforms and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(tag, loop_deck(vdd, band, code, control, delay, stop, loop_on, tag, bias_gate), CELLS)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    t, ref, fb, ctrl, clk, current, gate = measure.load_waveform(spice.work_dir() / f"{tag}.txt")
    return dict(t=t, ref=ref, fb=fb, ctrl=ctrl, clk=clk, current=current, gate=gate), cpu


def main(argv):
    parser = argparse.ArgumentParser(prog="loop")
    parser.add_argument("--stop-us", type=float, default=STOP * 1e6)
    args = parser.parse_args(argv)
    stop = args.stop_us * 1e-6
    vdd = spice.corner()["vdd"]
    print(f"loop bench at corner {spice.corner()['name']}, vdd {vdd} V, N = {N}", flush=True)

    # Preset band and ctrl from the corner's ring
    band, code, control, kvco = presets(vdd)
    print(f"preset band {band}, ctrl {control:.4f} V, pump code {code}, "
          f"gain {kvco / 1e6:.1f} MHz/V", flush=True)

    # Measure the whole deck with the pump off, once it has settled
    waves, cpu = run_loop(vdd, band, code, control, 0.0, LOOP_ON, 1.0, "loop_open")
    print(f"open-loop run took {cpu:.1f} s of CPU", flush=True)
    ref_edges = measure.crossings(waves["t"], waves["ref"], vdd / 2)
    fb_edges = measure.crossings(waves["t"], waves["fb"], vdd / 2)
    late = fb_edges[fb_edges > TRIM_FROM]
    if len(late) < 3 or len(ref_edges) == 0:
        raise spice.SimulationError("too few feedback or reference edges in the open-loop run")
    frequency = N * (len(late) - 1) / (late[-1] - late[0])
    window = waves["t"] > TRIM_FROM
    bias_gate = float(np.mean(waves["gate"][window]))
    print(f"fb periods {np.round(np.diff(late) * 1e9, 4)} ns, ring bias gate {bias_gate:.5f} V", flush=True)

    # Trim ctrl to the target and predict where the feedback edges move
    shift = (TARGET - frequency) / frequency
    control += (TARGET - frequency) / kvco
    predicted = late[-1] / (1.0 + shift)
    print(f"open loop runs at {frequency / 1e9:.4f} GHz, ctrl trimmed to {control:.4f} V", flush=True)

    # Put the reference 1 ns ahead of the first feedback edge after the pump starts
    latency = ref_edges[0]
    while predicted < LOOP_ON + 2 * STEP:
        predicted += T_REF
    delay = (predicted - STEP - latency) % T_REF
    print(f"receiver latency {latency * 1e9:.3f} ns, predicted fb edge {predicted * 1e9:.3f} ns, "
          f"reference delay {delay * 1e9:.3f} ns", flush=True)

    # Close the loop and let it settle
    started = time.time()
    waves, cpu = run_loop(vdd, band, code, control, delay, stop, LOOP_ON, "loop", bias_gate)
    print(f"loop run took {cpu / 60:.2f} min of CPU ({(time.time() - started) / 60:.2f} min wall)",
          flush=True)
    t = waves["t"]
    ref_edges = measure.crossings(t, waves["ref"], vdd / 2)
    fb_edges = measure.crossings(t, waves["fb"], vdd / 2)
    ref_edges = ref_edges[ref_edges > LOOP_ON]
    fb_edges = fb_edges[fb_edges > LOOP_ON - T_REF / 2]

    # Report the phase error cycle by cycle
    offsets = []
    for edge in ref_edges:
        near = fb_edges[np.abs(fb_edges - edge) < T_REF / 2]
        offsets.append(near[0] - edge if len(near) == 1 else float("nan"))
    for index in range(0, len(offsets), 8):
        print(f"cycle {index:3d}: phase error {offsets[index] * 1e12:9.1f} ps", flush=True)

    # Keep the response cycle by cycle for the datasheet plots
    with open(spice.work_dir() / "loop_cycles.csv", "w") as out:
        out.write("cycle,time_us,phase_error_ps,ctrl_v\n")
        for index, (edge, offset) in enumerate(zip(ref_edges, offsets)):
            level = float(np.interp(edge, t, waves["ctrl"]))
            out.write(f"{index},{edge * 1e6:.5f},{offset * 1e12:.2f},{level:.5f}\n")

    # Judge lock over the last reference cycles
    is_locked = measure.locked(ref_edges, fb_edges, cycles=LOCK_CYCLES)
    last = ref_edges[-(LOCK_CYCLES + 1):]
    window = (t >= last[0]) & (t <= last[-1])
    tail_fb = fb_edges[fb_edges > last[0] - T_REF / 2]
    phase = measure.static_phase_error(last, tail_fb)

    # Reference spur and control ripple over whole reference cycles
    tw = t[window]
    spur = measure.spur_dbc(tw, waves["clk"][window], F_REF, TARGET)
    ripple = measure.ripple_amplitude(tw, waves["ctrl"][window], F_REF)
    nbfm = measure.nbfm_spur_dbc(ripple, kvco, F_REF)

    # Average supply power over the same cycles
    current = waves["current"][window]
    charge = np.sum(np.diff(tw) * (current[1:] + current[:-1])) / 2
    power = -charge / (tw[-1] - tw[0]) * vdd

    print(f"locked = {int(is_locked)}")
    print(f"static_phase_error_ps = {abs(phase) * 1e12:.2f}")
    print(f"signed_phase_error_ps = {phase * 1e12:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"spur_nbfm_dbc = {nbfm:.2f}")
    print(f"ripple_mv = {ripple * 1e3:.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"pump_code = {code}")
    print(f"band = {band}")
    print(f"ctrl_final_v = {float(np.mean(waves['ctrl'][window])):.4f}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    sys.stdout.flush()
    return 0
