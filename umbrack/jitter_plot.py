"""Phase noise plot by source."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from umbrack import jitter  # noqa: E402

SPECTRA = "jitter_phase_noise.csv"
CARRIER = 1e9


def phase_noise(run, label, out):
    """Plot L(f) of every source and their sum from a jitter run's folder."""
    path = Path(run) / SPECTRA
    if not path.is_file():
        raise SystemExit(f"jitter plot: {path} is missing; run the jitter bench first")
    frequency, columns = jitter.read_spectra(path)
    if "total" not in columns:
        raise SystemExit(f"jitter plot: {path} has no total column")
    rms = jitter.rms_jitter(frequency, columns["total"], CARRIER)
    print(f"jitter plot: {len(columns)} columns from {path}", flush=True)

    figure, axes = plt.subplots(figsize=(5.5, 4), dpi=90)
    for name, level in columns.items():
        style = dict(color="black", linewidth=2) if name == "total" else dict(linewidth=1)
        axes.semilogx(frequency, level, label=name, **style)
    axes.set_ylim(bottom=min(columns["total"]) - 40)
    axes.axvspan(jitter.BAND_LOW, jitter.BAND_HIGH, color="0.93", zorder=0)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, model estimate, {rms * 1e12:.2f} ps rms\n{label}", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"jitter plot: wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m umbrack.jitter_plot")
    parser.add_argument("run", help="the jitter bench's run folder")
    parser.add_argument("--label", required=True, help="bench, corner, run folder and date of the run")
    parser.add_argument("--out", default="doc/plots/jitter.png")
    args = parser.parse_args(argv)
    phase_noise(args.run, args.label, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
