"""Behavioural loop run."""

import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from umbrack import spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "loop_behavioural.spice"
WINDOW = 32
OFFSET_TOLERANCE = 50e-12
PERIOD_TOLERANCE = 100e-6


def rising_edges(path, node_count=2):
    """Return the rising edge times of each node in an eprint listing."""
    edges = [[] for _ in range(node_count)]
    previous = [None] * node_count
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != node_count + 1:
            continue
        try:
            now = float(fields[0])
        except ValueError:
            continue
        for index, state in enumerate(fields[1:]):
            level = state[0]
            if level == "1" and previous[index] == "0":
                edges[index].append(now)
            previous[index] = level
    return [np.array(times) for times in edges]


def pair_edges(ref, fb):
    """Pair each reference edge with the nearest fb edge; return times and offsets.

    An offset is the fb edge time less the reference edge time, so a positive
    static phase error means fb lags.
    """
    ref = ref[(ref > fb[0] - 1e-9) & (ref < fb[-1] + 1e-9)]
    nearest = np.searchsorted(fb, ref)
    nearest = np.clip(nearest, 1, len(fb) - 1)
    before, after = fb[nearest - 1], fb[nearest]
    chosen = np.where(np.abs(before - ref) <= np.abs(after - ref), before, after)
    return ref, chosen - ref


def lock_figures(ref, fb, step_time, period):
    """Return static phase error, settling time and the lock verdict."""
    times, offsets = pair_edges(ref, fb)
    after_step = times > step_time
    times, offsets = times[after_step], offsets[after_step]
    if len(offsets) < WINDOW + 1:
        raise spice.SimulationError(f"only {len(offsets)} detector edges after the step")

    last = offsets[-WINDOW:]
    static = float(np.mean(last))

    outside = np.nonzero(np.abs(offsets) > OFFSET_TOLERANCE)[0]
    if len(outside) == 0:
        settle = 0.0
    elif outside[-1] == len(offsets) - 1:
        settle = float("nan")
    else:
        settle = float(times[outside[-1] + 1] - step_time)

    fb_last = fb[fb > times[-WINDOW] - period / 2]
    fb_period = (fb_last[-1] - fb_last[0]) / (len(fb_last) - 1)
    period_error = abs(fb_period / period - 1)
    spread = float(np.max(np.abs(last - static)))
    locked = spread <= OFFSET_TOLERANCE and period_error <= PERIOD_TOLERANCE
    return dict(static_phase_error_ps=static * 1e12, settle_us=settle * 1e6, locked=int(locked),
                offset_spread_ps=spread * 1e12, fb_period_error_ppm=period_error * 1e6,
                first_offset_ps=float(offsets[0]) * 1e12)


def main():
    print(f"corner {spice.corner()['name']}, deck {DECK.name}", file=sys.stderr)
    edges = spice.work_dir() / "loop_behavioural_edges.txt"
    edges.unlink(missing_ok=True)
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    figures, _ = spice.run("loop_behavioural", DECK.read_text(), ["lpf"])
    end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end_cpu.ru_utime - start_cpu.ru_utime) + (end_cpu.ru_stime - start_cpu.ru_stime)
    print(f"ngspice done in {time.monotonic() - start:.1f} s", file=sys.stderr)

    ref, fb = rising_edges(edges)
    print(f"{len(ref)} reference and {len(fb)} fb edges", file=sys.stderr)
    if min(len(ref), len(fb)) < WINDOW + 2:
        raise spice.SimulationError(f"too few detector edges in {edges}")
    results = lock_figures(ref, fb, figures["t_step"], figures["t_ref"])
    results["ctrl_mean_v"] = figures["ctrl_mean_v"]
    results["ctrl_ripple_mv"] = figures["ctrl_pp_v"] * 1e3
    results["cpu_s"] = cpu
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0 if results["locked"] else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
