"""Detector and pump bench."""

import argparse
import math
import os
import sys

from umbrack import spice

T_REF = 32e-9
EDGE = 100e-12
START = 4e-9
LEAD = 1e-9
KICK = 0.4e-9
UNIT = 0.925e-6
IB_PUMP = 10e-6
CODES = (1, 16, 31)
CONTROLS = (0.45, 0.85, 1.25)
MID = 0.85
PHASES = (-350, -270, -180, -90, -30, -5, 5, 30, 90, 180, 270, 350)
SMALL = 5
HOLD_TIME = 30e-9
NEAR = 20e-12
NEAR_CODE = 16
NEAR_STEP = 5e-12


def progress(text):
    print(f"pump: {text}", file=sys.stderr, flush=True)


def label(value):
    """Return a signed number as a name part (-350 gives m350)."""
    return f"m{-value}" if value < 0 else f"p{value}"


def gain_error(charge, ideal, full_scale):
    """Return the charge error in percent of max(|ideal|, full_scale / 4), a quarter cycle's charge."""
    return 100.0 * abs(charge - ideal) / max(abs(ideal), full_scale / 4.0)


def step_gain(charge_lead, charge_lag, ideal_lead, ideal_lag):
    """Return the measured charge step between a lead and a lag as a share of the ideal step.

    The step, unlike either charge alone, is free of the charge offset at zero phase, so a dead
    zone reads near 0 however large the offset.
    """
    values = (charge_lead, charge_lag, ideal_lead, ideal_lag)
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"charges must be finite numbers, got {values}")
    if ideal_lead <= ideal_lag:
        raise ValueError("the ideal charge of the lead must exceed that of the lag")
    return (charge_lead - charge_lag) / (ideal_lead - ideal_lag)


def near_lock_gain(charge_lead, charge_lag, held_up, held_down, shift):
    """Return the charge slope between a lead and a lag of the same shift, over the held current.

    held_down is the magnitude of the held down current, and the held current is the mean of the
    two, which is what the gain calibration assumes.
    """
    values = (charge_lead, charge_lag, held_up, held_down, shift)
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"charges, currents and shift must be finite numbers, got {values}")
    if held_up <= 0 or held_down <= 0 or shift <= 0:
        raise ValueError(f"held currents and shift must be positive, got {held_up}, {held_down}, {shift}")
    return (charge_lead - charge_lag) / (2 * shift) / ((held_up + held_down) / 2)


def is_sample():
    """Return whether this run is a mismatch sample (signoff sets SIGNOFF_SEED only for those)."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def window(phase):
    """Return the start and end of the counted reference cycle for a phase error in degrees.

    A pulse that ends inside its own cycle is counted in the first cycle. At larger errors the
    next early edge follows the late one by less than a reset, so the second cycle is counted,
    where a lost edge shows.
    """
    shift = abs(phase) / 360.0 * T_REF
    cycles = 0 if shift < T_REF - 2 * LEAD else 1
    start = START - LEAD + cycles * T_REF
    return start, start + T_REF


def circuit(vdd):
    """Return the detector, pump and bench sources."""
    # Kick both inputs together once before the run so that the detector leaves its
    # undefined operating point through a reset, not into whichever state the solver chose.
    half = T_REF / 2 - EDGE
    return "\n".join([
        "vdd vdd 0 {vdd}",
        f"vref ref ref_start pulse(0 {vdd} {START} {EDGE} {EDGE} {half} {T_REF})",
        f"vfb fb fb_start pulse(0 {vdd} {START} {EDGE} {EDGE} {half} {T_REF})",
        f"vref_start ref_start 0 pulse(0 {vdd} {KICK} {EDGE} {EDGE} {KICK} 1)",
        f"vfb_start fb_start 0 pulse(0 {vdd} {KICK} {EDGE} {EDGE} {KICK} 1)",
        f"ven loop_en 0 {vdd}",
        *(f"vc{bit} c{bit} 0 0" for bit in range(5)),
        f"iib ib 0 {IB_PUMP}",
        f"vctrl ctrl 0 {MID}",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xpump vdd 0 up upb dn dnb loop_en c0 c1 c2 c3 c4 ib ctrl pump",
        "cw_up up 0 3f",
        "cw_upb upb 0 3f",
        "cw_dn dn 0 3f",
        "cw_dnb dnb 0 3f",
    ])


def set_code(code, vdd):
    return [f"alter vc{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]


def set_edges(vdd, ref_delay, fb_delay, ref_on=True, fb_on=True):
    half = T_REF / 2 - EDGE
    return [
        f"alter @vref[pulse] = [ 0 {vdd if ref_on else 0} {ref_delay} {EDGE} {EDGE} {half} {T_REF} ]",
        f"alter @vfb[pulse] = [ 0 {vdd if fb_on else 0} {fb_delay} {EDGE} {EDGE} {half} {T_REF} ]",
    ]


def held_currents(vdd):
    """Return the .control lines that hold up or dn on at each code and control voltage."""
    lines = []
    hold_from = HOLD_TIME - 8e-9
    for code in CODES:
        lines += set_code(code, vdd)
        for ctrl in CONTROLS:
            tag = f"{code}_{int(round(ctrl * 100))}"
            lines.append(f"alter vctrl dc={ctrl}")
            for name, ref_on, fb_on in (("up", True, False), ("dn", False, True)):
                lines += set_edges(vdd, START, START, ref_on, fb_on)
                lines += [
                    f"tran 200p {HOLD_TIME}",
                    f"meas tran held avg i(vctrl) from={hold_from} to={HOLD_TIME}",
                    f'echo "i_{name}_{tag} = $&held"',
                    "destroy all",
                ]
    return lines


def phase_charges(vdd):
    """Return the .control lines for the charge per cycle at each phase, and the lock run."""
    lines = [f"alter vctrl dc={MID}"]
    for code in CODES:
        lines += set_code(code, vdd)
        for phase in PHASES:
            shift = abs(phase) / 360.0 * T_REF
            ref_delay, fb_delay = (START, START + shift) if phase > 0 else (START + shift, START)
            window_from, window_to = window(phase)
            lines += set_edges(vdd, ref_delay, fb_delay)

            # Hold the step to 10 ps. At 50 ps the trapezoidal rule let the switch edges' current
            # into the held ctrl swing by microamperes from step to step, and code 1 at ff and
            # 125 C read 10.0 % where it converges at 7.6 %.
            lines += [
                f"tran 5p {window_to} 0 10p",
                f"meas tran charge integ i(vctrl) from={window_from} to={window_to}",
                f'echo "q_{code}_{label(phase)} = $&charge"',
                "destroy all",
            ]

    # Charge slope near lock
    # Use a 5 ps step here. The 50 ps step moves the charge at lock by about 2 fC, more than the
    # charge step between the two runs.
    window_from, window_to = window(0)
    lines += set_code(NEAR_CODE, vdd)
    for name, fb_delay in (("lead", START + NEAR), ("lag", START - NEAR)):
        lines += set_edges(vdd, START, fb_delay)
        lines += [
            f"tran 2p {window_to} 0 {NEAR_STEP}",
            f"meas tran charge integ i(vctrl) from={window_from} to={window_to}",
            f'echo "q_near_{name} = $&charge"',
            "destroy all",
        ]

    # Reset pulse and supply at lock
    lines += set_code(16, vdd)
    lines += set_edges(vdd, START, START)
    half = vdd / 2
    lines += [
        f"tran 20p {window_to} 0 50p",
        f"meas tran reset trig v(up) val={half} rise=1 td={window_from} targ v(up) val={half} fall=1 td={window_from}",
        f"meas tran supply avg i(vdd) from={window_from} to={window_to}",
        f"meas tran q_lock integ i(vctrl) from={window_from} to={window_to}",
        'echo "reset_s = $&reset"',
        'echo "supply_a = $&supply"',
        'echo "q_lock = $&q_lock"',
    ]
    return lines


def control(vdd, sample=False):
    """Return the .control block: held currents, then unless a mismatch sample the phase runs."""
    lines = [".control", "option method=trap"]
    lines += held_currents(vdd)
    if not sample:
        lines += phase_charges(vdd)
    lines.append(".endc")
    return "\n".join(lines)


def evaluate(raw, vdd, sample=False):
    """Return the bench figures from the raw echoed values."""
    figures = {}
    missing = [key for key in expected_keys(sample) if key not in raw]
    if missing:
        raise spice.SimulationError(f"pump bench lost {len(missing)} measurements, first {missing[0]}")
    bad = [key for key in expected_keys(sample) if not math.isfinite(raw[key])]
    if bad:
        raise spice.SimulationError(f"pump bench read a value that is not a number for {bad[0]}")

    # Match over the window
    worst_match = 0.0
    for code in CODES:
        for ctrl in CONTROLS:
            tag = f"{code}_{int(round(ctrl * 100))}"
            up, down = raw[f"i_up_{tag}"], -raw[f"i_dn_{tag}"]
            worst_match = max(worst_match, 100.0 * abs(up - down) / (code * UNIT))
    figures["mismatch_pct"] = worst_match
    figures["i_cp_ua"] = raw[f"i_up_16_{int(round(MID * 100))}"] * 1e6
    if sample:
        return figures

    # Gain against phase
    worst_gain, worst_point = 0.0, None
    least_step, least_code = math.inf, None
    for code in CODES:
        current = raw[f"i_up_{code}_{int(round(MID * 100))}"]
        full_scale = current * T_REF
        for phase in PHASES:
            charge = raw[f"q_{code}_{label(phase)}"]
            ideal = full_scale * phase / 360.0
            error = gain_error(charge, ideal, full_scale)
            if error >= worst_gain:
                worst_gain, worst_point = error, (code, phase, charge / full_scale * 360.0)
        step = step_gain(raw[f"q_{code}_{label(SMALL)}"], raw[f"q_{code}_{label(-SMALL)}"],
                         full_scale * SMALL / 360.0, -full_scale * SMALL / 360.0)
        if step < least_step:
            least_step, least_code = step, code
    progress("largest gain error at code {}, {} degrees (measured {:.1f} degrees)".format(*worst_point))
    progress(f"least gain across +-{SMALL} degrees at code {least_code}")

    # Slope near lock
    held = f"{NEAR_CODE}_{int(round(MID * 100))}"
    near = near_lock_gain(raw["q_near_lead"], raw["q_near_lag"], raw[f"i_up_{held}"], -raw[f"i_dn_{held}"], NEAR)
    progress(f"charge at +-{NEAR * 1e12:.0f} ps and code {NEAR_CODE}: {raw['q_near_lead'] * 1e15:.3f} and "
             f"{raw['q_near_lag'] * 1e15:.3f} fC")

    figures["gain_error_pct"] = worst_gain
    figures["small_phase_gain"] = least_step
    figures["near_lock_gain"] = near
    figures["reset_pulse_ps"] = raw["reset_s"] * 1e12
    figures["lock_charge_fc"] = raw["q_lock"] * 1e15
    figures["power_uw"] = -raw["supply_a"] * vdd * 1e6
    return figures


def expected_keys(sample=False):
    keys = [f"i_{name}_{code}_{int(round(ctrl * 100))}"
            for code in CODES for ctrl in CONTROLS for name in ("up", "dn")]
    if sample:
        return keys
    keys += [f"q_{code}_{label(phase)}" for code in CODES for phase in PHASES]
    return keys + ["q_near_lead", "q_near_lag", "reset_s", "supply_a", "q_lock"]


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m umbrack.bench pump")
    parser.parse_args(argv)
    vdd = spice.corner()["vdd"]
    sample = is_sample()
    held_runs = 2 * len(CODES) * len(CONTROLS)
    if sample:
        progress(f"corner {spice.corner()['name']}, mismatch sample {os.environ['SIGNOFF_SEED']}, "
                 f"{held_runs} held-current runs in one deck")
    else:
        progress(f"corner {spice.corner()['name']}, {len(CODES) * len(PHASES) + 3} phase runs and "
                 f"{held_runs} held-current runs in one deck")
    raw, _ = spice.run("pump", circuit(vdd) + "\n" + control(vdd, sample), ["pfd", "pump"])
    progress("simulation done")
    figures = evaluate(raw, vdd, sample)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # Replica amplifier and dummy buffer loops
    # Import here, because pump_amp imports this module.
    if not sample:
        from umbrack.benches import pump_amp
        for name, value in pump_amp.figures(vdd).items():
            print(f"{name} = {value:.4g}")
    return 0
