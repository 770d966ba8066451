"""Block benches at the corner crossings."""

import argparse
import datetime
import json
import os
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from umbrack import spice

RUN_ROOT = spice.ROOT / "build" / "crossings"


@dataclass(frozen=True)
class Crossing:
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    about: str


# Transistors and passives, supply and temperature pulled apart from the sign-off corners
CROSSINGS = {
    "ss_cold": Crossing("ss", 1.71, -40, "typical", "typical", "slow and cold"),
    "ff_hot": Crossing("ff", 1.71, 125, "typical", "typical", "fast and hot at low supply"),
    "ss_rc_low": Crossing("ss", 1.71, 125, "low", "low", "slow transistors, passives low"),
    "ff_rc_high": Crossing("ff", 1.89, -40, "high", "high", "fast transistors, passives high"),
}


@dataclass(frozen=True)
class Row:
    figure: str
    low: object = None
    high: object = None
    source: str = ""
    processes: tuple = ("ss", "ff")

    def limits(self, crossing):
        """Return the row's bounds at a crossing; a callable bound takes the crossing."""
        return tuple(bound(crossing) if callable(bound) else bound for bound in (self.low, self.high))


@dataclass(frozen=True)
class Bench:
    blocks: tuple
    command: tuple
    rows: tuple
    shown: tuple = ()
    optional: bool = False


SPEC = "specification"
BLOCKS = "block target"
WINDOW = "control window"
BANDS = "band reach"
OWN = "bench limit"
CALIBRATION = "8 reference cycles before the count"

# The pump code (1 to 31, 16 at the nominal 10 uA) can take up about half to twice the
# nominal bias current, so a start-up that ends outside that has failed.
CODE_RANGE = "half to twice nominal"

BENCHES = {
    "bias": Bench(
        ("bias",), ("-m", "umbrack.benches.bias"),
        (Row("i_pump_ua", low=5, high=20, source=CODE_RANGE), Row("i_ring_ua", low=20, high=80, source=CODE_RANGE)),
        ("startup_ns", "power_uw", "i_pump_off_na")),
    "refrx": Bench(
        ("refrx",), ("-m", "umbrack.benches.refrx"),
        (),
        ("duty_pct", "delay_rise_ps", "delay_fall_ps", "rise_ps", "fall_ps", "out_low_v", "out_high_v", "power_uw")),
    "ladder": Bench(
        ("lpf", "ladder"), ("-m", "umbrack.benches.ladder"),
        (Row("ctrl_a_after_mid_v", low=0.45, source=WINDOW), Row("ctrl_b_after_a_v", high=1.25, source=WINDOW),
         Row("ctrl_mid_after_b_v", low=0.45, high=1.25, source=WINDOW),
         Row("settle_mid_a_ns", high=256, source=CALIBRATION), Row("settle_a_b_ns", high=256, source=CALIBRATION),
         Row("settle_b_mid_ns", high=256, source=CALIBRATION)),
        ("spacing_low_mv", "spacing_high_mv", "ctrl_leak_na")),
    "divider": Bench(
        ("prescaler", "counter"), ("-m", "umbrack.bench", "divider"),
        (Row("divider_ok", low=1, source=SPEC + ", divider_overspeed"),),
        ("divider_f_ghz",)),
    "pump": Bench(
        ("pfd", "pump"), ("-m", "umbrack.bench", "pump"),
        (Row("gain_error_pct", high=10, source=SPEC + ", detector_gain"),
         Row("mismatch_pct", high=5, source=SPEC + ", pump_match"),
         Row("small_phase_gain", low=0.5, source="no dead zone")),
        ("reset_pulse_ps", "i_cp_ua")),
    "osc": Bench(
        ("ring",), ("-m", "umbrack.bench", "osc"),
        (Row("f_low_ghz", high=0.5, source=SPEC + ", osc_low"),
         Row("f_high_ghz", low=1.0, source=SPEC + ", osc_high"),
         Row("overlap_pct", low=10, source=SPEC + ", osc_overlap"),
         Row("ring_duty_min_pct", low=40, source="ring_duty_low"),
         Row("ring_duty_max_pct", high=60, source="ring_duty_high"),
         Row("reach_low_pct", low=18, source=BANDS), Row("reach_high_pct", low=18, source=BANDS),
         Row("f_high_ghz", low=1.15, source="schematic margin for extraction", processes=("ss",)),
         Row("f_low_ghz", high=0.45, source="schematic margin for extraction", processes=("ff",))),
        ("kvco_per_v", "f_max_ghz")),
    "drift": Bench(
        ("ring",), ("-m", "umbrack.bench", "drift"),
        (Row("drift_margin_v", low=0, source="drift_margin"),),
        optional=True),
    "dcc": Bench(
        ("dcc", "clkbuf"), ("-m", "umbrack.bench", "dcc"),
        (Row("duty_error_pct", high=2, source=SPEC + ", duty"),
         Row("settle_ns", high=2000, source=BLOCKS), Row("edge_ps", high=100, source=BLOCKS)),
        ("power_mw",)),
}


def progress(text):
    print(f"crossings: {text}", file=sys.stderr, flush=True)


def write_header(path, name, crossing):
    """Write the kit's model header for a crossing, in the form that the sign-off corners use."""
    combined = spice.COMBINED
    continuous = combined / "continuous"
    rescap = f"res_{crossing.res}__cap_{crossing.cap}"
    parameter_res = "nom" if crossing.res == "typical" else crossing.res
    parameter_cap = "nom" if crossing.cap == "typical" else crossing.cap
    lines = [
        f"* crossing {name}: {crossing.process}, {crossing.vdd} V, {crossing.temp} C, "
        f"res {crossing.res}, cap {crossing.cap}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{crossing.process}.spice",
        f".include {continuous}/parameters_res_{parameter_res}.spice",
        f".include {continuous}/parameters_cap_{parameter_cap}.spice",
    ]
    lines += [f".include {continuous}/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {combined}/corners/{crossing.process}.spice",
        f".include {combined}/corners/{crossing.process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".temp {crossing.temp}",
        f".param vdd={crossing.vdd}",
    ]
    for line in lines:
        if line.startswith(".include") and not Path(line.split(None, 1)[1]).is_file():
            raise FileNotFoundError(f"kit file missing for crossing {name}: {line.split(None, 1)[1]}")
    path.write_text("\n".join(lines) + "\n")


def bench_environment(folder, header, crossing):
    """Return the environment that points a bench at the crossing's header and folder."""
    env = {key: value for key, value in os.environ.items()
           if not key.startswith(("SIGNOFF_", "UMBRACK_"))}

    # Name the corner after the process, because the benches size their runs from a speed
    # guess keyed on that name. Supply, temperature and passives come from the header.
    env.update(SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=crossing.process,
               SIGNOFF_PROCESS=crossing.process, SIGNOFF_VDD=f"{crossing.vdd}",
               SIGNOFF_TEMP=f"{crossing.temp}", OMP_NUM_THREADS="1")
    return env


def check_decks(folder, header):
    """Raise unless every deck in the folder includes the crossing's header."""
    decks = [deck for deck in sorted(folder.glob("*.spice")) if deck != header]
    if not decks:
        raise RuntimeError(f"no deck was written in {folder}")
    expected = f".include {header}"
    for deck in decks:
        lines = deck.read_text(errors="replace").splitlines()
        if len(lines) < 2 or lines[1].strip() != expected:
            raise RuntimeError(f"{deck} does not include the crossing's header {header}")
    return len(decks)


def parse_figures(text):
    """Return the name = number lines of a bench's standard output."""
    figures = {}
    for line in text.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def judge(bench, figures, crossing):
    """Return (verdicts, misses): one entry for each row that applies at the crossing."""
    verdicts, misses = [], []
    for row in bench.rows:
        if crossing.process not in row.processes:
            continue
        low, high = row.limits(crossing)
        value = figures.get(row.figure)
        if value is None:
            state = "not measured"
        elif (low is not None and not value >= low) or (high is not None and not value <= high):
            state = "miss"
        else:
            state = "pass"
        verdicts.append(dict(figure=row.figure, value=value, low=low, high=high, source=row.source, state=state))
        if state != "pass":
            bound = " and ".join(text for text in (f"at least {low:.4g}" if low is not None else "",
                                                   f"at most {high:.4g}" if high is not None else "") if text)
            shown = "no figure" if value is None else f"{value:.4g}"
            misses.append(f"{row.figure} {shown}, {bound} ({row.source})")
    return verdicts, misses


def run_bench(name, bench_name, crossing):
    """Run one bench at one crossing and keep its output, exit status and CPU time in its run folder."""
    bench = BENCHES[bench_name]
    folder = RUN_ROOT / name / bench_name
    folder.mkdir(parents=True, exist_ok=True)
    for old in [*folder.glob("*.spice"), *folder.glob("*.log"), folder / "run.json", folder / "bench.out"]:
        old.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    header = folder / "header.spice"
    write_header(header, name, crossing)

    # Run the bench as its own process
    command = [sys.executable, *bench.command]
    progress(f"{bench_name} at {name} ({crossing.about}) in {folder}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    proc = subprocess.run(command, cwd=spice.ROOT, env=bench_environment(folder, header, crossing),
                          capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / "bench.out").write_text(proc.stdout)
    (folder / "bench.err").write_text(proc.stderr)
    run = dict(command=" ".join(["python3", *bench.command]), exit=proc.returncode, cpu_s=round(cpu, 1),
               wall_s=round(time.time() - started, 1), date=datetime.date.today().isoformat())
    (folder / "run.json").write_text(json.dumps(run, indent=1) + "\n")

    result = assess(name, bench_name)
    progress(f"{bench_name} at {name}: {result['verdict']}, {cpu / 60:.2f} CPU-minutes")
    for text in result["errors"] + result["misses"]:
        progress(f"  {text}")
    return result


def assess(name, bench_name):
    """Return the verdict of a kept run, judged from its output, exit status and decks."""
    bench, crossing = BENCHES[bench_name], CROSSINGS[name]
    folder = RUN_ROOT / name / bench_name
    try:
        run = json.loads((folder / "run.json").read_text())
        stdout = (folder / "bench.out").read_text()
        stderr = (folder / "bench.err").read_text()
    except (OSError, ValueError) as error:
        raise RuntimeError(f"the run of {bench_name} at {name} is incomplete: {error}")

    # Judge the printed figures and the bench's own failures
    figures = parse_figures(stdout)
    verdicts, misses = judge(bench, figures, crossing)
    own = [line.split("fail:", 1)[1].strip() for line in stderr.splitlines() if line.startswith("fail:")]
    misses += [f"{text} ({OWN})" for text in own]
    errors = [line for line in stderr.splitlines() if line.startswith(("error:", "Traceback"))]
    try:
        decks = check_decks(folder, folder / "header.spice")
    except RuntimeError as error:
        errors.append(str(error))
        decks = 0
    if run["exit"] != 0 and not own and not errors:
        errors.append(f"exit {run['exit']} with no failure printed")
    return dict(run, crossing=name, bench=bench_name, blocks=list(bench.blocks), process=crossing.process,
                vdd=crossing.vdd, temp=crossing.temp, res=crossing.res, cap=crossing.cap,
                folder=str(folder.relative_to(spice.ROOT)), decks=decks, figures=figures, rows=verdicts,
                shown={key: figures[key] for key in bench.shown if key in figures}, misses=misses,
                errors=errors, verdict="error" if errors else ("miss" if misses else "pass"))


def figure_text(result):
    """Return the judged and shown figures of a result as one line."""
    parts = [f"{row['figure']} {row['value']:.4g}" for row in result["rows"] if row["value"] is not None]
    parts += [f"{key} {value:.4g}" for key, value in result["shown"].items()]
    seen, unique = set(), []
    for part in parts:
        if part not in seen:
            seen.add(part)
            unique.append(part)
    return ", ".join(unique)


def table(results):
    """Return the results as a reStructuredText list table."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 12 9 11 52 16", "",
             "   * - Blocks", "     - Bench", "     - Crossing", "     - Figures", "     - Verdict"]
    for result in results:
        verdict = result["verdict"]
        if result["misses"] or result["errors"]:
            verdict += ": " + "; ".join(result["errors"] + result["misses"])
        lines += [f"   * - {', '.join(result['blocks'])}", f"     - {result['bench']}",
                  f"     - {result['crossing']}", f"     - {figure_text(result)}", f"     - {verdict}"]
    return "\n".join(lines) + "\n"


def stored_results(crossings, benches):
    """Return the verdicts of the runs kept in the run folders, in table order."""
    return [assess(name, bench_name) for bench_name in benches for name in crossings
            if (RUN_ROOT / name / bench_name / "run.json").is_file()]


def select(names, known, kind):
    chosen = []
    for name in names or []:
        for part in name.split(","):
            if part not in known:
                raise SystemExit(f"unknown {kind} {part!r}; expected one of {', '.join(known)}")
            chosen.append(part)
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umbrack.crossings")
    blocks = sorted({block for bench in BENCHES.values() for block in bench.blocks})
    parser.add_argument("--block", action="append", help=f"block to run ({', '.join(blocks)}); all by default")
    parser.add_argument("--crossing", action="append", help=f"crossing ({', '.join(CROSSINGS)}); all by default")
    parser.add_argument("--bench", action="append", help=f"bench to run ({', '.join(BENCHES)}), in place of --block")
    parser.add_argument("--drift", action="store_true", help="run the drift bench with the ring")
    parser.add_argument("--table", action="store_true", help="print the stored results as a table, run nothing")
    args = parser.parse_args(argv)

    # Pick the benches that cover the chosen blocks
    crossings = select(args.crossing, CROSSINGS, "crossing") or list(CROSSINGS)
    chosen = select(args.block, blocks, "block") or blocks
    benches = [name for name, bench in BENCHES.items()
               if set(bench.blocks) & set(chosen) and (args.drift or not bench.optional)]
    if args.bench:
        benches = select(args.bench, BENCHES, "bench")
    if args.table:
        print(table(stored_results(crossings, benches)), end="")
        return 0

    # Run one bench at a time
    results = []
    for bench_name in benches:
        for name in crossings:
            results.append(run_bench(name, bench_name, CROSSINGS[name]))
    print(table(results), end="")
    failed = [result for result in results if result["verdict"] != "pass"]
    progress(f"{len(results) - len(failed)} of {len(results)} runs passed, "
             f"{sum(result['cpu_s'] for result in results) / 60:.1f} CPU-minutes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
