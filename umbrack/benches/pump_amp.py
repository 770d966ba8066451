"""Replica amplifier loop gain."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from umbrack import spice
from umbrack.benches import pump

BREAK = "amp_in"
PROBE = "pump_amp_probe"
SWEEP = "ac dec 40 100 1g"
LOOPS = {"amp": "rep", "buffer": "dummy"}


def progress(text):
    print(f"pump_amp: {text}", file=sys.stderr, flush=True)


def tag(code, ctrl):
    return f"{code}_{int(round(ctrl * 100))}"


def subcircuit(text, name):
    """Return the lines of one subcircuit, continuations joined, from .subckt to .ends."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise ValueError(f"no complete subcircuit {name!r} in the netlist")


def broken(text, node="rep", cell="pump"):
    """Return a copy of the cell whose transistor gates on node move to the break node.

    The copy has node and the break node as two more ports, so the bench can close the loop
    through a source of its own.
    """
    lines = subcircuit(text, cell)
    moved = 0
    body = []
    for line in lines[1:-1]:
        words = line.split()
        is_mos = (len(words) > 5 and words[0][0] in "xXmM"
                  and re.search(r"[np]fet", words[5], re.IGNORECASE))
        if is_mos and words[2] == node:
            words[2] = BREAK
            moved += 1
            line = " ".join(words)
        body.append(line)
    if moved == 0:
        raise ValueError(f"no transistor gate on {node!r} in {cell}, so there is no loop to break")
    head = lines[0].split()
    ports = [word for word in head[2:] if "=" not in word]
    if node in ports or any(BREAK in line.split() for line in lines):
        raise ValueError(f"{node!r} is a port of {cell}, or {BREAK!r} is already a net in it")
    top = f".subckt {PROBE} {' '.join(ports + [node, BREAK])}"
    return "\n".join([top, *body, f".ends {PROBE}"]), moved


def source_netlist():
    """Return the text that holds the pump: signoff's netlist when given, else the cell's file."""
    if os.environ.get("SIGNOFF_NETLIST"):
        path = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        path = spice.cell_file("pump")
    if not path.exists():
        raise spice.SimulationError(f"the pump netlist {path} is missing")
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


def deck(vdd, probe, node="rep", prefix="pump_amp"):
    """Return the broken pump, its sources and the three AC runs at every code and ctrl."""
    lines = [
        probe,
        f"vdd vdd 0 {vdd}",
        "vup up 0 0",
        f"vupb upb 0 {vdd}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd}",
        f"ven loop_en 0 {vdd}",
        *(f"vc{bit} c{bit} 0 0" for bit in range(5)),
        f"iib ib 0 {pump.IB_PUMP}",
        f"vctrl ctrl 0 dc {pump.MID} ac 0",
        f"vbreak {BREAK} {node} dc 0 ac 0",
        f"iinject 0 {node} dc 0 ac 0",
        f"xamp vdd 0 up upb dn dnb loop_en c0 c1 c2 c3 c4 ib ctrl {node} {BREAK} {PROBE}",
        "cw_up up 0 3f",
        "cw_upb upb 0 3f",
        "cw_dn dn 0 3f",
        "cw_dnb dnb 0 3f",
        ".control",
    ]

    # Voltage, current and ctrl injection at each point
    runs = (("v", 1, 0, 0, f"v({node}) v({BREAK})"), ("i", 0, 1, 0, "i(vbreak)"), ("c", 0, 0, 1, f"v({node})"))
    for code in pump.CODES:
        lines += pump.set_code(code, vdd)
        for ctrl in pump.CONTROLS:
            lines.append(f"alter vctrl dc={ctrl}")
            for name, voltage, current, drive, vectors in runs:
                lines += [
                    f"alter @vbreak[acmag]={voltage}",
                    f"alter @iinject[acmag]={current}",
                    f"alter @vctrl[acmag]={drive}",
                    SWEEP,
                    f"wrdata {prefix}_{name}_{tag(code, ctrl)}.txt {vectors}",
                    "destroy all",
                ]
            lines.append(f'echo "done_{tag(code, ctrl)} = 1"')
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def read_rows(path, width, what="a sweep"):
    """Return the rows of a wrdata file as an array, each row of exactly width finite numbers."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path} line {number} is not numbers: {line.strip()[:60]!r}") from None
        if len(values) != width:
            raise ValueError(f"{path} line {number} has {len(values)} columns, expected {width}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} points, too few for {what}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds NaN or infinity")
    return data


def read_complex(path, count):
    """Return the frequency and count complex vectors of a wrdata file."""
    data = read_rows(path, 3 * count)
    frequency = data[:, 0]
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    return frequency, vectors


def loop_gain(tv, ti):
    """Return the loop gain from the voltage and current injection ratios (Middlebrook).

    tv is -v(driver side) / v(load side) with the series source driven, ti is the current into
    the driver side over the current into the load side with the shunt source driven.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Return the least phase margin in degrees over every unity crossing, and its frequency.

    The loop must have more than unity gain at the lowest frequency, with a phase within
    90 degrees of zero (negative feedback), and must cross unity inside the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or gain.shape != frequency.shape or len(frequency) < 2:
        raise ValueError("frequency and gain must be one-dimensional, of one length, at least 2 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise ValueError("frequency or gain holds NaN or infinity")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ValueError("gain is zero at some frequency")
    level = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if level[0] <= 0:
        raise ValueError(f"loop gain is {level[0]:.1f} dB at {frequency[0]:.3g} Hz, not above unity")
    if abs(phase[0]) > 90:
        raise ValueError(f"loop phase is {phase[0]:.0f} degrees at {frequency[0]:.3g} Hz, not negative feedback")
    crossings = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    if len(crossings) == 0:
        raise ValueError(f"loop gain never falls through unity up to {frequency[-1]:.3g} Hz")
    margins = []
    for k in crossings:
        share = level[k] / (level[k] - level[k + 1])
        at = 10 ** (math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k])))
        margins.append((180.0 + phase[k] + share * (phase[k + 1] - phase[k]), at))
    return min(margins)


def peaking_db(frequency, response):
    """Return the closed-loop peak above the response at the lowest frequency, in dB."""
    response = np.asarray(response, dtype=complex)
    if response.ndim != 1 or len(response) < 2 or len(frequency) != len(response):
        raise ValueError("response must be one-dimensional, at least 2 points, as long as frequency")
    if not np.all(np.isfinite(response)) or response[0] == 0:
        raise ValueError("response holds NaN or infinity, or is zero at the lowest frequency")
    magnitude = np.abs(response)
    return float(20 * np.log10(magnitude.max() / magnitude[0]))


def least(points):
    """Return the key and value of the least margin over points (key to margin)."""
    if not points:
        raise ValueError("no points to judge")
    values = {key: float(value) for key, value in points.items()}
    bad = [key for key, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"margin at {bad[0]} is not a number")
    key = min(values, key=values.get)
    return key, values[key]


def evaluate(folder, codes=pump.CODES, controls=pump.CONTROLS, prefix="pump_amp"):
    """Return each point's margin, crossover and peaking from the wrdata files in folder."""
    results = {}
    for code in codes:
        for ctrl in controls:
            point = tag(code, ctrl)
            frequency, (driver, load) = read_complex(Path(folder) / f"{prefix}_v_{point}.txt", 2)
            frequency_i, (through,) = read_complex(Path(folder) / f"{prefix}_i_{point}.txt", 1)
            frequency_c, (closed,) = read_complex(Path(folder) / f"{prefix}_c_{point}.txt", 1)
            if not (np.array_equal(frequency, frequency_i) and np.array_equal(frequency, frequency_c)):
                raise ValueError(f"the three sweeps at {point} have different frequencies")

            # Ratios at the break (through is the current from the load side into the driver side)
            if np.any(load == 0) or np.any(through == 0):
                raise ValueError(f"a zero at the break makes the ratios undefined at {point}")
            tv = -driver / load
            ti = -(1 + through) / through
            try:
                margin, crossover = phase_margin(frequency, loop_gain(tv, ti))
            except ValueError as error:
                raise ValueError(f"code {code}, ctrl {ctrl} V: {error}") from None
            results[(code, ctrl)] = dict(margin=margin, crossover=crossover,
                                         peaking=peaking_db(frequency, closed))
    return results


def measure(vdd, loop="amp"):
    """Run one loop's deck and return its least margin, largest peaking and each point's results."""
    node, prefix = LOOPS[loop], f"pump_{loop}"
    probe, moved = broken(source_netlist(), node)
    progress(f"{loop} loop broken at {moved} input gates on {node}, "
             f"{len(pump.CODES) * len(pump.CONTROLS)} points")
    folder = spice.work_dir()
    for old in folder.glob(f"{prefix}_[vic]_*.txt"):
        old.unlink()
    raw, _ = spice.run(prefix, deck(vdd, probe, node, prefix), [])
    missing = [tag(code, ctrl) for code in pump.CODES for ctrl in pump.CONTROLS
               if raw.get(f"done_{tag(code, ctrl)}") != 1]
    if missing:
        raise spice.SimulationError(f"{prefix} deck stopped before point {missing[0]}")
    try:
        results = evaluate(folder, prefix=prefix)
    except ValueError as error:
        raise spice.SimulationError(f"{prefix}: {error}") from None
    for (code, ctrl), result in results.items():
        progress(f"{loop} code {code:2d}, ctrl {ctrl:.2f} V: {result['margin']:.1f} degrees at "
                 f"{result['crossover'] / 1e6:.2f} MHz, peaking {result['peaking']:.1f} dB")
    (code, ctrl), margin = least({key: result["margin"] for key, result in results.items()})
    progress(f"{loop} least margin at code {code}, ctrl {ctrl:.2f} V")
    peaking = max(result["peaking"] for result in results.values())
    return margin, peaking, results


def figures(vdd):
    """Return the match amplifier's and the dummy buffer's least margins and largest peaking."""
    amp_margin, amp_peaking, _ = measure(vdd, "amp")
    buffer_margin, _, _ = measure(vdd, "buffer")
    return dict(amp_phase_margin_deg=amp_margin, amp_peaking_db=amp_peaking,
                buffer_phase_margin_deg=buffer_margin)
