"""Behavioural loop with transistor blocks swapped in."""

import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from umbrack import measure, spice  # noqa: E402
import run_behavioural  # noqa: E402

MODEL = Path(__file__).resolve().parent
F_REF = 31.25e6
T_REF = 1 / F_REF
TARGET = 32 * F_REF
STOP = 2.5e-6
RING_CONTROLS = (0.75, 0.80, 0.85)

STEPS = {
    0: "none",
    1: "pfd, pump",
    2: "pfd, pump, prescaler, counter",
    3: "pfd, pump, prescaler, counter, refrx",
    4: "pfd, pump, prescaler, counter, refrx, ring",
}


def fragment(name):
    return (MODEL / f"swap_{name}.spice").read_text().rstrip()


def sections(text):
    """Split a deck into its blank-line groups, keyed by each group's first line."""
    groups = {}
    for group in re.split(r"\n\s*\n", text.strip()):
        groups[group.splitlines()[0].strip()] = group
    return groups


def set_param(text, name, value):
    pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise spice.SimulationError(f"expected one .param {name} in the swapped deck")
    return pattern.sub(f".param {name} = {value:.9g}", text)


def swapped_deck(step, params, control):
    """Return the behavioural deck with the step's blocks on transistors."""
    groups = sections((MODEL / "loop_behavioural.spice").read_text())
    removed = ["* Behavioural loop", "* Tri-state detector", "* Charge pump", ".control"]
    added = ["bridges", "bias", "detector_pump"]

    # Choose the reference path
    if step >= 3:
        removed.append("* Reference with its step")
        added.append("refrx")
    else:
        added.append("ref_bridge")

    # Choose the divider
    if step >= 2:
        removed.append("* Divider")
        added += ["divider", "osc_load"]
        if step < 4:
            added.append("clock_bridge")
    else:
        added.append("fb_bridge")

    # Choose the oscillator
    if step >= 4:
        removed += ["* Oscillator frequency offset", "* Oscillator phase", "* Oscillator output"]
        added.append("ring")
    else:
        added.append("ring_bias_load")

    for key in removed:
        if key not in groups:
            raise spice.SimulationError(f"the behavioural deck has no group '{key}'")
        del groups[key]
    text = "\n\n".join(list(groups.values()) + [fragment(name) for name in added])
    for name, value in params.items():
        text = set_param(text, name, value)
    return text + "\n\n" + control


def control_block(main):
    lines = [".control", "run", "wrdata edges.txt v(ref_pfd) v(fb_pfd)"]
    if main:
        lines += [
            "let window_start = tstop - 32*tref",
            "meas tran ctrl_mean avg v(ctrl) from=$&window_start to=$&tstop",
            "meas tran ctrl_pp pp v(ctrl) from=$&window_start to=$&tstop",
            'echo "ctrl_mean_v = $&ctrl_mean"',
            'echo "ctrl_pp_v = $&ctrl_pp"',
        ]
    lines.append(".endc")
    return "\n".join(lines)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def detector_edges(vdd):
    t, ref, fb = measure.load_waveform(spice.work_dir() / "edges.txt")
    return measure.crossings(t, ref, vdd / 2), measure.crossings(t, fb, vdd / 2)


def ring_preset(vdd):
    """Return the ctrl that puts the ring in band 1 at the target, and its gain."""
    body = "\n\n".join([
        "vdd vdd 0 {vdd}",
        fragment("bias"),
        "* Ring with its loads\nvctrl ctrl 0 0.8\nvmc mc 0 0\n"
        "xprescaler vdd 0 osc_clock mc pre prescaler\ncw_pre pre 0 4f",
        fragment("osc_load"),
        fragment("ring").split("* Preset the filter")[0],
    ])
    body += "\n\n.option method=trap\n.control\noption numdgt=9\n"
    for index, control in enumerate(RING_CONTROLS):
        body += f"alter vctrl dc={control}\ntran 20p 150n 0 20p\nwrdata preset_{index}.txt v(osc_clock)\ndestroy all\n"
    body += "quit\n.endc\n"
    print(f"ring preset: band 1 at ctrl {', '.join(f'{c:.2f}' for c in RING_CONTROLS)} V", flush=True)
    spice.run("ring_preset", body, ["bias", "ring", "prescaler"])
    frequencies = []
    for index, control in enumerate(RING_CONTROLS):
        t, v = measure.load_waveform(spice.work_dir() / f"preset_{index}.txt")
        frequencies.append(measure.frequency(t, v, vdd / 2, skip=60e-9))
        print(f"  ctrl {control:.2f} V: {frequencies[-1] / 1e9:.4f} GHz", flush=True)
    if not frequencies[0] <= TARGET <= frequencies[-1]:
        raise spice.SimulationError(f"band 1 does not reach {TARGET / 1e9} GHz within the preset points")
    control = float(np.interp(TARGET, frequencies, RING_CONTROLS))
    gain = (frequencies[-1] - frequencies[0]) / (RING_CONTROLS[-1] - RING_CONTROLS[0])
    return control, gain


def run_behavioural_step():
    """Run the untouched behavioural deck and return its lock figures."""
    edges = spice.work_dir() / "loop_behavioural_edges.txt"
    edges.unlink(missing_ok=True)
    figures, _ = spice.run("loop_behavioural", run_behavioural.DECK.read_text(), ["lpf"])
    ref, fb = run_behavioural.rising_edges(edges)
    results = run_behavioural.lock_figures(ref, fb, figures["t_step"], figures["t_ref"])
    results["ctrl_mean_v"] = figures["ctrl_mean_v"]
    return results


def run_swapped_step(step, stop, vdd):
    """Align the reference to fb with the pump off, then close the loop and step the reference."""
    cells = ["lpf", "bias", "pfd", "pump"] + ["prescaler", "counter"] * (step >= 2)
    cells += ["refrx"] * (step >= 3) + ["ring"] * (step >= 4)
    params = {}
    if step >= 4:
        params["vlock"], gain = ring_preset(vdd)
        print(f"preset ctrl {params['vlock']:.4f} V, gain {gain / 1e6:.0f} MHz/V", flush=True)

    # Find the fb phase with the pump off
    first_delay = 2e-9
    align_stop = 3 * T_REF + first_delay
    params.update(tdelay=first_delay, tstep=1.0, t_loop=1.0, tstop=align_stop)
    print(f"step {step}: alignment run to {align_stop * 1e9:.0f} ns, pump off", flush=True)
    spice.run("swap_align", swapped_deck(step, params, control_block(False)), cells)
    ref, fb = detector_edges(vdd)
    if len(ref) < 2 or len(fb) < 2:
        raise spice.SimulationError(f"alignment run gave {len(ref)} reference and {len(fb)} fb edges")
    latency = ref[0] - first_delay
    fb_period = float(np.mean(np.diff(fb[-2:])))
    delay = first_delay + (fb[-1] - ref[-1]) % T_REF
    if delay >= T_REF + 1e-9:
        delay -= T_REF
    print(f"  receiver latency {latency * 1e12:.0f} ps, last fb period {fb_period * 1e9:.3f} ns, "
          f"reference delay {delay * 1e9:.3f} ns", flush=True)

    # Close the loop after the first aligned edge
    first_edge = delay + latency
    step_time = 4 * T_REF + (delay - T_REF / 4) % T_REF
    params.update(tdelay=delay, tstep=step_time, t_loop=first_edge + 3e-9, tstop=stop)
    print(f"  closed-loop run to {stop * 1e6:.2f} us, pump on at {(first_edge + 3e-9) * 1e9:.1f} ns, "
          f"1 ns step at {step_time * 1e9:.1f} ns", flush=True)
    figures, _ = spice.run("swap_loop", swapped_deck(step, params, control_block(True)), cells)
    ref, fb = detector_edges(vdd)
    print(f"  {len(ref)} reference and {len(fb)} fb edges", flush=True)
    results = run_behavioural.lock_figures(ref, fb, step_time, T_REF)
    results["ctrl_mean_v"] = figures["ctrl_mean_v"]
    results["ctrl_ripple_mv"] = figures["ctrl_pp_v"] * 1e3
    return results


def main(argv):
    parser = argparse.ArgumentParser(prog="swap")
    parser.add_argument("steps", nargs="*", type=int, default=sorted(STEPS))
    parser.add_argument("--stop-us", type=float, default=STOP * 1e6)
    args = parser.parse_args(argv)
    base = spice.work_dir()
    vdd = spice.corner()["vdd"]
    print(f"corner {spice.corner()['name']}, N = 32, base folder {base}", flush=True)

    for step in args.steps:
        if step not in STEPS:
            raise spice.SimulationError(f"no step {step}; steps are {sorted(STEPS)}")
        folder = base / f"step{step}"
        os.environ["UMBRACK_DIR"] = str(folder)
        print(f"step {step}: transistors for {STEPS[step]}, folder {folder}", flush=True)

        # Run the step and time it
        started_cpu, started = cpu_seconds(), time.monotonic()
        try:
            results = run_behavioural_step() if step == 0 else run_swapped_step(step, args.stop_us * 1e-6, vdd)
        except (spice.SimulationError, ValueError) as error:
            print(f"step {step} failed: {error}", flush=True)
            print(f"step{step}_failed = 1")
            continue
        finally:
            os.environ["UMBRACK_DIR"] = str(base)
        results["cpu_s"] = cpu_seconds() - started_cpu
        print(f"  took {time.monotonic() - started:.0f} s", flush=True)
        for name, value in results.items():
            print(f"step{step}_{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
