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
PUMP_CODE = 16
KVCO_NOMINAL = 450e6
BYPASS_OFF = 0.1e-6
LOOP_ON = 0.25e-6
ALIGN_STOP = 0.3e-6
STOP = 2.8e-6
MAX_STEP = 20e-12
LOCK_CYCLES = 32
CONTROLS = (0.65, 0.85, 1.05)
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
vbyp bias_bypass 0 pwl(0 {vdd} 50n {vdd} 51n 0)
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


def presets(vdd):
    """Choose band and ctrl for the target from the corner's own ring."""
    middle = preset_sweep([(band, 0.85) for band in range(16)], vdd, "preset_bands")
    for band in sorted(range(16), key=lambda b: abs(middle[b] - TARGET))[:3]:
        frequencies = preset_sweep([(band, control) for control in CONTROLS], vdd, f"preset_ctrl{band}")
        for control, frequency in zip(CONTROLS, frequencies):
            print(f"band {band} ctrl {control:.2f} V: {frequency / 1e9:.4f} GHz", flush=True)
        if frequencies[0] <= TARGET <= frequencies[-1]:
            control = float(np.interp(TARGET, frequencies, CONTROLS))
            kvco = (frequencies[-1] - frequencies[0]) / (CONTROLS[-1] - CONTROLS[0])
            return band, control, kvco
    raise spice.SimulationError(f"no band reaches {TARGET / 1e9} GHz between ctrl {CONTROLS[0]} and {CONTROLS[-1]} V")


def pump_code(kvco):
    """Return the code that calibration would choose: I_cp R K_vco / N held at its nominal product."""
    return max(1, min(31, round(PUMP_CODE * KVCO_NOMINAL / kvco)))


def loop_deck(vdd, band, code, control, delay, stop, loop_on, tag):
    """Return the whole transistor loop with its bench sources."""
    high = f"{vdd}"
    sources = [
        "vdd vdd 0 {vdd}",
        f"vref ref_src 0 pulse(0 {high} {delay:.6e} {EDGE} {EDGE} {T_REF / 2 - EDGE:.6e} {T_REF:.6e})",
        "rref ref_src ref_in 50",
        "cpad ref_in 0 1p",
        "ven en 0 {vdd}",
        "vcal cal 0 0",
        f"vloop loop_en 0 pwl(0 0 {loop_on:.6e} 0 {loop_on + 100e-12:.6e} {high})",
        f"vbyp bias_bypass 0 pwl(0 {high} {BYPASS_OFF:.6e} {high} {BYPASS_OFF + 1e-9:.6e} 0)",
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
    body += ".option method=trap\n.control\noption numdgt=9\n"
    body += f"tran 1p {stop:.6e} 0 {MAX_STEP:.3g}\n"
    body += f"wrdata {tag}.txt v(xcore.ref) v(xcore.fb) v(xcore.ctrl) v(clk_p) i(vdd)\n"
    body += "quit\n.endc\n"
    return body


def run_loop(vdd, band, code, control, delay, stop, loop_on, tag):
    """Run the loop deck and return its waveforms and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(tag, loop_deck(vdd, band, code, control, delay, stop, loop_on, tag), CELLS)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    t, ref, fb, ctrl, clk, current = measure.load_waveform(spice.work_dir() / f"{tag}.txt")
    return dict(t=t, ref=ref, fb=fb, ctrl=ctrl, clk=clk, current=current), cpu


def main(argv):
    parser = argparse.ArgumentParser(prog="loop")
    parser.add_argument("--stop-us", type=float, default=STOP * 1e6)
    args = parser.parse_args(argv)
    stop = args.stop_us * 1e-6
    vdd = spice.corner()["vdd"]
    print(f"loop bench at corner {spice.corner()['name']}, vdd {vdd} V, N = {N}", flush=True)

    # Preset band and ctrl from the corner's ring
    band, control, kvco = presets(vdd)
    code = pump_code(kvco)
    print(f"preset band {band}, ctrl {control:.4f} V, pump code {code}, "
          f"gain {kvco / 1e6:.1f} MHz/V", flush=True)

    # Correct ctrl from the feedback frequency of the whole deck with the pump off
    waves, cpu = run_loop(vdd, band, code, control, 0.0, ALIGN_STOP, 1.0, "loop_trim")
    print(f"trim run took {cpu:.1f} s of CPU", flush=True)
    fb_edges = measure.crossings(waves["t"], waves["fb"], vdd / 2)
    fb_edges = fb_edges[fb_edges > BYPASS_OFF]
    if len(fb_edges) < 3:
        raise spice.SimulationError("fewer than three feedback edges in the trim run")
    frequency = N * (len(fb_edges) - 1) / (fb_edges[-1] - fb_edges[0])
    control += (TARGET - frequency) / kvco
    print(f"whole deck runs at {frequency / 1e9:.4f} GHz, ctrl trimmed to {control:.4f} V", flush=True)

    # Find the feedback phase with the pump off
    waves, cpu = run_loop(vdd, band, code, control, 0.0, ALIGN_STOP, 1.0, "loop_align")
    print(f"alignment run took {cpu:.1f} s of CPU", flush=True)
    ref_edges = measure.crossings(waves["t"], waves["ref"], vdd / 2)
    fb_edges = measure.crossings(waves["t"], waves["fb"], vdd / 2)
    fb_after = fb_edges[fb_edges > LOOP_ON + 2 * STEP]
    if len(fb_after) == 0 or len(ref_edges) == 0:
        raise spice.SimulationError("no feedback or reference edge in the alignment run")
    latency = ref_edges[0]

    # Put the reference 1 ns ahead of the first feedback edge after the pump starts
    wanted = fb_after[0] - STEP
    delay = (wanted - latency) % T_REF
    print(f"receiver latency {latency * 1e9:.3f} ns, first fb edge {fb_after[0] * 1e9:.3f} ns, "
          f"reference delay {delay * 1e9:.3f} ns", flush=True)

    # Close the loop and let it settle
    started = time.time()
    waves, cpu = run_loop(vdd, band, code, control, delay, stop, LOOP_ON, "loop")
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
