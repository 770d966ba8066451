"""Loop model bench."""

import argparse
import math
import resource
import sys

import numpy as np

from umbrack import model, spice
from umbrack.model import analysis, run
from umbrack.model.run import RTL, T_REF

N_VALUES = range(16, 33)
STOP = 26e-6
POLL = 4 * T_REF
LOCK_TOLERANCE = 100e-12
SETTLED = 2e-6
RECOVERY = 10e-6


def progress(text):
    print(f"model: {text}", flush=True)


def cold_start(fit, n, rtl, osdi, vvp, name=None, **stimuli):
    """Run a cold start at N and return the result with its figures."""
    case = model.Case(name=name or f"cold_n{n}", rtl=rtl, n=n, stop=STOP, **stimuli)
    case.reads = model.poll(POLL, case.enable_at, case.stop) + [(case.stop - 4 * T_REF, 4)]
    result = model.run_case(fit, case, osdi, vvp)
    band, code = result.final("band"), result.final("pump")
    lock = result.lock_time(LOCK_TOLERANCE)
    gain_reads = [data for time, addr, data in result.reads if addr == 4]
    figures = dict(n=n, band=band, code=code, dc=gain_reads[-1] if gain_reads else None, lock_us=lock * 1e6,
                   cpu_s=result.cpu_s)
    if band is None or code is None:
        raise spice.SimulationError(f"{case.name}: the controller set no band or pump code")
    status = result.status(case.stop)
    figures.update({name: status[name] for name in ("cal_fail", "band_fail", "lock_timeout")} if status else {})

    # Take the loop gain at the ctrl that the loop settled at, with the charge slope at the lock point
    control = result.ctrl_mean(case.stop - SETTLED, case.stop)
    kvco = fit.gain_hz_per_v(band, control, stimuli.get("ring_scale", 1.0), stimuli.get("gain_scale", 1.0))
    icp = fit.charge_slope(code)
    pole = fit.control_pole(control)
    bw, pm = analysis.bandwidth_and_margin(icp, fit.r_ohm, fit.c1_f, fit.c2_f, kvco, n, T_REF, pole)
    figures.update(ctrl_v=control, kvco_mhz_per_v=kvco / 1e6, icp_ua=icp * 1e6, pole_mhz=pole / 1e6,
                   bw_mhz=bw / 1e6, pm_deg=pm)
    return result, figures


def from_vdd(fit, n, band, code):
    """Return the time from which a loop closed with ctrl at vdd holds its phase error, and the CPU seconds."""
    edges = T_REF / 2 + T_REF * np.arange(int(RECOVERY / T_REF))
    ref, fb, cpu = run.run_open(fit, "ctrl_at_vdd", edges, RECOVERY, fit.vdd, n, band, code)
    errors = analysis.phase_errors(ref, fb, T_REF)
    settled = analysis.settled_from(ref, errors, LOCK_TOLERANCE)
    return (math.inf if settled is None else settled), cpu


def report(figures):
    text = (f"N {figures['n']:2d}: band {figures['band']:2d}, dc {figures['dc']}, code {figures['code']:2d}, "
            f"ctrl {figures['ctrl_v']:.3f} V, K_vco {figures['kvco_mhz_per_v']:.0f} MHz/V, "
            f"charge slope {figures['icp_ua']:.1f} uA, pole {figures['pole_mhz']:.1f} MHz, "
            f"f_ugb {figures['bw_mhz']:.3f} MHz, PM {figures['pm_deg']:.1f} deg, "
            f"lock {figures['lock_us']:.2f} us, {figures['cpu_s']:.1f} s of CPU")
    progress(text)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m umbrack.bench model")
    parser.add_argument("--rtl", nargs="*", default=[str(path) for path in RTL], help="controller sources")
    parser.add_argument("--n", type=int, nargs="*", default=list(N_VALUES), help="division ratios")
    args = parser.parse_args(argv)
    corner = spice.corner()
    progress(f"corner {corner['name']}, N = {args.n[0]} to {args.n[-1]}")

    # Fit the blocks at the corner
    fit = model.fit_blocks()
    folder = spice.work_dir()
    fit.save(folder / "fit.json")
    progress("band table at the mid tap (GHz): " + " ".join(f"{f / 1e9:.3f}" for f in fit.band_table()))

    # Compile the oscillator and the controller in this run folder
    osdi = model.compile_ring(folder)
    vvp = model.compile_controller(folder, args.rtl)

    # Cold start at every N
    rows = []
    for n in args.n:
        _, figures = cold_start(fit, n, args.rtl, osdi, vvp)
        report(figures)
        rows.append(figures)

    # Close the loop with ctrl at vdd in the band and at the code of the last cold start
    last = rows[-1]
    recovery, recovery_cpu = from_vdd(fit, last["n"], last["band"], last["code"])
    progress(f"loop closed with ctrl at vdd, N = {last['n']}, band {last['band']}, code {last['code']}: phase error "
             f"within {LOCK_TOLERANCE * 1e12:.0f} ps from {recovery * 1e6:.2f} us on")

    # Hold the ring's bias filter unbypassed from enable and compare the ring at the first band count
    search = 1.0e-6 + 4 * T_REF
    frequency = {}
    for name, stimulus in (("bias_bypass_held", None), ("bias_bypass_low", "low")):
        case = model.Case(name=name, rtl=args.rtl, n=32, stop=search + 0.3e-6, bias_bypass=stimulus)
        result = model.run_case(fit, case, osdi, vvp)
        samples = np.loadtxt(folder / f"{name}_ctrl.txt")
        frequency[name] = float(np.interp(result.enable_time + search, samples[:, 0], samples[:, 3])) * 1e9
    ratio = frequency["bias_bypass_low"] / frequency["bias_bypass_held"]
    progress(f"at the first band count the ring runs at {frequency['bias_bypass_held'] / 1e9:.4f} GHz, and at "
             f"{frequency['bias_bypass_low'] / 1e9:.4f} GHz with bias_bypass low from enable ({ratio:.3f})")

    figures = dict(
        bw_min_mhz=min(row["bw_mhz"] for row in rows),
        bw_max_mhz=max(row["bw_mhz"] for row in rows),
        pm_min_deg=min(row["pm_deg"] for row in rows),
        lock_time_us=max(row["lock_us"] for row in rows),
        code_min=min(row["code"] for row in rows),
        code_max=max(row["code"] for row in rows),
        cal_fails=sum(row.get("cal_fail", 0) for row in rows),
        band_fails=sum(row.get("band_fail", 0) for row in rows),
        ctrl_at_vdd_lock_us=recovery * 1e6,
        bias_filter_slow_ratio=ratio,
        pump_unit_ua=(fit.pump_up[1] + fit.pump_dn[1]) / 2 * 1e6,
        charge_ratio=fit.pump_charge_ratio,
        lock_point_ps=fit.lock_point_s * 1e12,
        control_pole_min_mhz=min(row["pole_mhz"] for row in rows),
        fit_cpu_minutes=fit.cpu_s / 60,
        runs_cpu_minutes=(sum(row["cpu_s"] for row in rows) + recovery_cpu) / 60,
        cpu_minutes=resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60,
    )
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) and math.isfinite(value) else f"{name} = {value}")
    sys.stdout.flush()
    return 0
