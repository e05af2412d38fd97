#!/usr/bin/env python3
"""Plot phase noise by source from one or more of the model bench's phase_noise.csv files, one panel each."""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CSV = ROOT / "build/signoff/chetrim.sim.model/spec/model/tt/phase_noise.csv"
DEFAULT_PNG = ROOT / "plots/phase_noise_tt.png"
COLUMNS = ("offset_hz", "free_running", "ring_stages", "tail_mirror", "dacs", "bias", "total")
SOURCES = (("ring_stages", "ring stages alone"), ("tail_mirror", "tail mirror alone"), ("dacs", "DACs alone"),
           ("bias", "bias alone"))


def read(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [c for c in COLUMNS if c not in (reader.fieldnames or ())]
        if missing:
            raise ValueError(f"{path}: missing column(s) {', '.join(missing)}")
        columns = {c: [] for c in COLUMNS}
        for row in reader:
            try:
                values = {c: float(row[c]) for c in COLUMNS}
            except (TypeError, ValueError) as exc:
                raise ValueError(f"{path}: a value is not a number") from exc
            if not all(math.isfinite(v) for v in values.values()):
                raise ValueError(f"{path}: a value is not finite")
            for c in COLUMNS:
                columns[c].append(values[c])
    if len(columns["offset_hz"]) < 2:
        raise ValueError(f"{path}: fewer than two offsets")
    return columns


def plot(panels, out, title):
    fig, axes = plt.subplots(1, len(panels), figsize=(5.2 * len(panels), 4.2), dpi=100, sharey=True, squeeze=False)
    for axis, (label, columns) in zip(axes[0], panels):
        offsets = columns["offset_hz"]
        axis.semilogx(offsets, columns["free_running"], color="0.6", ls="--", lw=1, label="free-running ring")
        for name, text in SOURCES:
            axis.semilogx(offsets, columns[name], lw=1, label=text)
        axis.semilogx(offsets, columns["total"], color="k", lw=1.8, label="every source")
        axis.set_xlabel("offset (Hz)")
        axis.grid(alpha=0.3, which="both")
        axis.set_title(label, fontsize=9)
    axes[0][0].set_ylabel("phase noise (dBc/Hz)")
    axes[0][0].legend(fontsize=7, frameon=False)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", type=Path, nargs="*", default=[DEFAULT_CSV])
    parser.add_argument("--out", type=Path, default=DEFAULT_PNG)
    parser.add_argument("--labels", help="comma-separated panel titles, one a file")
    parser.add_argument("--title", default="3.2 GHz at tt: sampled loop, DCO noise estimated on the schematic")
    args = parser.parse_args(argv)
    labels = args.labels.split(",") if args.labels else [path.parent.name for path in args.csv]
    if len(labels) != len(args.csv):
        print("plot_phase_noise: give one label a file", file=sys.stderr)
        return 1
    try:
        plot([(label, read(path)) for label, path in zip(labels, args.csv)], args.out, args.title)
    except (OSError, ValueError) as exc:
        print(f"plot_phase_noise: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
