"""Datasheet plots."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    """Return the rows of a bench's CSV file, failing clearly when it is missing or empty."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing; run the bench first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plots: {path} holds no rows")
    return rows


def tuning(rows, label, out):
    """Plot frequency against ctrl for every band."""
    figure, axes = plt.subplots(figsize=(5.5, 4), dpi=90)
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((float(r["ctrl_v"]), float(r["f_ghz"])) for r in rows if int(r["band"]) == band)
        axes.plot(*zip(*points), marker=".", linewidth=1, label=str(band) if band in (0, 15) else None)
    axes.axhspan(0.5, 1.0, color="0.9", zorder=0)
    axes.set_xlabel("ctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning curves, bands 0 to 15\n{label}", fontsize=9)
    axes.legend(title="band", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def lock(rows, label, out):
    """Plot the phase error and ctrl cycle by cycle after the step."""
    time = [float(row["time_us"]) for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.5), dpi=90)
    top.plot(time, [float(row["phase_error_ps"]) for row in rows], marker=".", linewidth=1)
    top.axhspan(-100, 100, color="0.9", zorder=0)
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"Lock from a 1 ns reference step, N = 32\n{label}", fontsize=9)
    bottom.plot(time, [float(row["ctrl_v"]) for row in rows], linewidth=1)
    bottom.set_ylabel("ctrl (V)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def supply_sensitivity(rows, label, out):
    """Plot the ring's sensitivity to vdd against ripple frequency, regulated and bypassed."""
    try:
        frequency = [float(row["frequency_hz"]) for row in rows]
        modes = {name: [float(row[f"{name}_mhz_per_v"]) for row in rows] for name in ("regulated", "bypass")}
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"plots: the supply sensitivity rows are not frequency_hz, regulated_mhz_per_v and "
                         f"bypass_mhz_per_v numbers ({error})") from None
    figure, axes = plt.subplots(figsize=(5.5, 4), dpi=90)
    axes.loglog(frequency, modes["regulated"], linewidth=1.2, label="regulated")
    axes.loglog(frequency, modes["bypass"], linewidth=1.2, linestyle="--", label="reg_bypass")
    axes.axvspan(100e3, 10e6, color="0.9", zorder=0, label="judged, 100 kHz to 10 MHz")
    axes.axhline(7, color="0.4", linewidth=0.8, linestyle=":", label="row limit, 7 MHz/V")
    axes.set_xlabel("ripple frequency on vdd (Hz)")
    axes.set_ylabel("output frequency per volt (MHz/V)")
    axes.set_title(f"Ring supply sensitivity at 1.0 GHz, open loop\n{label}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots")
    parser.add_argument("--osc", help="folder of an osc bench run")
    parser.add_argument("--loop", help="folder of a loop bench run")
    parser.add_argument("--supply", help="folder of a supply bench run")
    parser.add_argument("--label", required=True, help="the run and the source, printed in each title")
    parser.add_argument("--loop-label", help="the source of the lock transient, if it differs")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Draw what was asked for
    if args.osc:
        print(f"plotting tuning curves from {args.osc}", flush=True)
        tuning(read(Path(args.osc) / "osc_bands.csv"), args.label, out / "tuning.png")
    if args.loop:
        print(f"plotting the lock transient from {args.loop}", flush=True)
        lock(read(Path(args.loop) / "loop_cycles.csv"), args.loop_label or args.label, out / "lock.png")
    if args.supply:
        print(f"plotting the supply sensitivity from {args.supply}", flush=True)
        supply_sensitivity(read(Path(args.supply) / "supply_sensitivity.csv"), args.label,
                           out / "supply_sensitivity.png")
    if not (args.osc or args.loop or args.supply):
        parser.error("give --osc, --loop, --supply or any of them")
    return 0


if __name__ == "__main__":
    sys.exit(main())
