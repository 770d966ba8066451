"""Controller flow bench: the stock OpenROAD flow and the routed design's timing."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from umbrack import spice

FLOW = spice.ROOT / "flow"
CONFIG = FLOW / "config.mk"
CORNERS = ("slow", "fast")
COLD = "cold"
COLD_LIBRARY = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
TIME_UNIT = re.compile(r"^\s*time 1(\S*)s\s*$")
VIOLATION_TOTAL = re.compile(r"Number of violations = (\d+)\.?\s*$")
VIOLATION_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
CROSSING = re.compile(r"^crossing (\S+) (\S+) endpoints (\d+) bounded (\d+) worst (\S+)$")
CROSSINGS = (("ref_clk", "fb"), ("fb", "ref_clk"))


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60.0


def work_dir():
    """Return signoff's run folder, else UMBRACK_DIR, else build/flow."""
    folder = os.environ.get("SIGNOFF_DIR") or os.environ.get("UMBRACK_DIR") or spice.ROOT / "build" / "flow"
    path = Path(folder).resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


# Reports

def read_report(path):
    """Return a report's text, refusing a missing or empty file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"empty report {path}")
    return text


def worst_slacks(text):
    """Return (setup, hold) worst slack in ns from one corner's timing log."""
    lines = text.splitlines()
    if "timing: done" not in (line.strip() for line in lines):
        raise ValueError("the timing run did not finish")

    # Refuse any time unit but ns, to avoid a factor of 1000
    units = [match.group(1) for match in map(TIME_UNIT.match, lines) if match]
    if units != ["n"]:
        raise ValueError(f"expected one time unit of 1ns, found {['1' + unit + 's' for unit in units]}")

    # Refuse untimed parts, because a worst slack says nothing about them
    if "check_setup: begin" not in lines or "check_setup: end" not in lines:
        raise ValueError("the constraint check did not run")
    issues = lines[lines.index("check_setup: begin") + 1:lines.index("check_setup: end")]
    issues = [line.strip() for line in issues if line.strip()]
    if issues:
        raise ValueError(f"the constraints leave parts untimed: {'; '.join(issues[:6])}")

    found = {}
    for line in lines:
        match = SLACK.match(line.strip())
        if not match:
            if line.strip().startswith("worst slack"):
                raise ValueError(f"unreadable slack line: {line.strip()!r}")
            continue
        side, value = match.groups()
        if side in found:
            raise ValueError(f"two worst slack {side} lines")
        try:
            slack = float(value)
        except ValueError:
            raise ValueError(f"unreadable slack line: {line.strip()!r}") from None
        if not math.isfinite(slack):
            raise ValueError(f"worst slack {side} is {value}, so no path was timed")
        found[side] = slack
    for side in ("max", "min"):
        if side not in found:
            raise ValueError(f"no worst slack {side} line")
    return found["max"], found["min"]


def crossings(text):
    """Return {(from, to): (endpoints, worst slack in ns)} for both clock crossings of a timing log."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("crossing "):
            continue
        match = CROSSING.match(line)
        if not match:
            raise ValueError(f"unreadable crossing line: {line!r}")
        source, target, endpoints, bounded, worst = match.groups()
        key = (source, target)
        if key not in CROSSINGS:
            raise ValueError(f"unexpected crossing {source} to {target}")
        if key in found:
            raise ValueError(f"two crossing lines for {source} to {target}")
        endpoints, bounded = int(endpoints), int(bounded)
        if endpoints == 0:
            raise ValueError(f"no path from {source} to {target} is timed")
        if bounded != endpoints:
            raise ValueError(f"{endpoints - bounded} of {endpoints} paths from {source} to {target} "
                             "have no path delay bound")
        try:
            slack = float(worst)
        except ValueError:
            raise ValueError(f"unreadable crossing line: {line!r}") from None
        if not math.isfinite(slack):
            raise ValueError(f"the crossing from {source} to {target} has no finite slack")
        found[key] = (endpoints, slack)
    for source, target in CROSSINGS:
        if (source, target) not in found:
            raise ValueError(f"no crossing line for {source} to {target}")
    return found


def worst_crossing(found):
    """Return the least slack of the crossings."""
    return min(slack for _, slack in found.values())


def drc_report(path):
    """Return the router's DRC report, which is empty when it left no violation but must exist."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_violations(report, log):
    """Return the detailed router's violations, from its DRC report and its log, which must agree."""
    entries = sum(1 for line in report.splitlines() if VIOLATION_ENTRY.match(line))
    if report.strip() and not entries:
        raise ValueError("the router's DRC report holds text but no violation entries")
    totals = [int(match.group(1)) for match in map(VIOLATION_TOTAL.search, log.splitlines()) if match]
    if not totals:
        raise ValueError("the detailed route log gives no violation count")
    if totals[-1] != entries:
        raise ValueError(f"the log ends with {totals[-1]} violations but the DRC report lists {entries}")
    return entries


def cold_library(pdk_root):
    """Return the kit's slow cold Liberty file, refusing a missing one."""
    if not pdk_root:
        raise ValueError("no PDK root to find the slow cold view in")
    path = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / COLD_LIBRARY
    if not path.is_file():
        raise ValueError(f"missing Liberty file {path}")
    return path


def figures(slacks, violations):
    """Return the printed (name, value) figures, the slow cold view's after the flow corners'."""
    rows = []
    for corner in (*CORNERS, COLD):
        if corner not in slacks:
            raise ValueError(f"no timing at the {corner} corner")
        setup, hold, crossed = slacks[corner]
        rows += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold),
                 (f"crossing_slack_{corner}_ns", worst_crossing(crossed))]
        if corner == CORNERS[-1]:
            rows.append(("route_violations", violations))
    return rows


# Runs

def run_logged(command, folder, log_name, env=None):
    """Run a command in the folder, keep its output, and fail on a non-zero exit."""
    log = folder / log_name
    with open(log, "w") as handle:
        proc = subprocess.run([str(part) for part in command], cwd=folder, env=env, stdout=handle,
                              stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise spice.SimulationError(f"{command[0]} failed (exit {proc.returncode}); see {log}\n{tail}")
    return log.read_text(errors="replace")


def flow_variables(folder, names):
    """Return the flow's own values of some Makefile variables."""
    command = ["make", "--no-print-directory", "-f", Path(os.environ["FLOW_HOME"]) / "Makefile",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", *(f"print-{name}" for name in names)]
    text = run_logged(command, folder, "flow_variables.log")
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise spice.SimulationError(f"the flow gives no value for {', '.join(missing)}")
    return values


def corner_timing(folder, corner, library, results):
    """Time the routed design with one corner's Liberty alone and return (setup, hold, crossings)."""
    env = dict(os.environ, TIMING_LIB=library, TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"), TIMING_SDC=str(FLOW / "constraint.sdc"))
    for name in ("TIMING_ODB", "TIMING_SPEF"):
        if not Path(env[name]).is_file():
            raise spice.SimulationError(f"the flow left no {env[name]}")
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", FLOW / "timing.tcl"]
    run_logged(command, folder, f"timing_{corner}.log", env)
    try:
        text = read_report(folder / f"timing_{corner}.log")
        return (*worst_slacks(text), crossings(text))
    except ValueError as error:
        raise spice.SimulationError(f"{corner} corner timing: {error}; see {folder / f'timing_{corner}.log'}")


def main(argv):
    if argv:
        print(f"usage: python3 -m umbrack.bench flow (no options, got {' '.join(argv)})", file=sys.stderr)
        return 2
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise spice.SimulationError(f"{name} is not set")
    folder = work_dir()

    # Find the slow cold view before the flow runs
    # The supply may be 1.71 V at -40 C, and the kit has no view at 1.71 V, so the
    # 1.60 V cold view is the nearest one outside the range that covers that crossing.
    try:
        cold = cold_library(os.environ["PDK_ROOT"])
    except ValueError as error:
        raise spice.SimulationError(f"{COLD} corner timing: {error}")

    # Remove an earlier run, so that make redoes every step and no figure rests on stale files
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # Run the flow
    progress(f"running the OpenROAD flow in {folder}")
    run_logged([FLOW / "run.sh", folder], folder, "flow.log")
    progress(f"flow finished, {cpu_minutes():.2f} min of CPU so far")
    variables = flow_variables(folder, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = Path(variables["RESULTS_DIR"])

    # Time each corner alone
    slacks = {}
    for corner in CORNERS:
        library = variables[f"{corner.upper()}_LIB_FILES"]
        if len(library.split()) != 1:
            raise spice.SimulationError(f"expected one Liberty file for {corner}, got {library!r}")
        progress(f"timing the routed design at {corner} ({Path(library).name})")
        slacks[corner] = corner_timing(folder, corner, library, results)
        setup, hold, crossed = slacks[corner]
        progress(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns")
        for (source, target), (endpoints, slack) in crossed.items():
            progress(f"{corner}: {endpoints} paths from {source} to {target}, least slack {slack:.4f} ns")

    # Time the slow cold view alone, which the flow's corners leave out
    progress(f"timing the routed design at {COLD} ({cold.name})")
    slacks[COLD] = corner_timing(folder, COLD, str(cold), results)
    setup, hold, crossed = slacks[COLD]
    progress(f"{COLD}: setup {setup:.4f} ns, hold {hold:.4f} ns")
    for (source, target), (endpoints, slack) in crossed.items():
        progress(f"{COLD}: {endpoints} paths from {source} to {target}, least slack {slack:.4f} ns")

    # Count what the detailed router left
    report = Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"
    log = Path(variables["LOG_DIR"]) / "5_2_route.log"
    try:
        violations = route_violations(drc_report(report), read_report(log))
    except ValueError as error:
        raise spice.SimulationError(f"route violations: {error}")

    for name, value in figures(slacks, violations):
        print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.4f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    sys.stdout.flush()
    return 0
