"""Behavioural loop run."""

import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from umbrack import measure, spice  # noqa: E402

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


def lock_figures(ref, fb, step_time, period):
    """Return static phase error, settling time and the lock verdict after the step."""
    ref = ref[(ref > step_time) & (ref < fb[-1] + period / 2)]
    if len(ref) < WINDOW + 1:
        raise spice.SimulationError(f"only {len(ref)} reference edges after the step")
    offsets = measure.edge_offsets(ref, fb)
    last = ref[-(WINDOW + 1):]
    static = measure.static_phase_error(last, fb)

    # Settle at the first edge after which every offset stays within the tolerance
    outside = np.nonzero(np.abs(offsets) > OFFSET_TOLERANCE)[0]
    if len(outside) == 0:
        settle = 0.0
    elif outside[-1] == len(offsets) - 1:
        settle = float("nan")
    else:
        settle = float(ref[outside[-1] + 1] - step_time)

    tail = measure.edge_offsets(last, fb)
    spread = float(np.max(np.abs(tail - static)))
    locked = measure.locked(ref, fb, cycles=WINDOW, spread_s=OFFSET_TOLERANCE, ppm=PERIOD_TOLERANCE * 1e6)
    return dict(static_phase_error_ps=static * 1e12, settle_us=settle * 1e6, locked=int(locked),
                offset_spread_ps=spread * 1e12, first_offset_ps=float(offsets[0]) * 1e12)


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
