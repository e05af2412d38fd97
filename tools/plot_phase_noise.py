#!/usr/bin/env python3
"""Plot the phase noise estimate by source from the model bench's phase_noise.csv."""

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


def plot(columns, out, title):
    fig, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    offsets = columns["offset_hz"]
    axis.semilogx(offsets, columns["free_running"], color="0.6", ls="--", lw=1, label="free-running ring")
    for name, label in (("ring_stages", "ring stages"), ("tail_mirror", "tail mirror"), ("dacs", "DACs"),
                        ("bias", "bias")):
        axis.semilogx(offsets, columns[name], lw=1, label=label)
    axis.semilogx(offsets, columns["total"], color="k", lw=1.8, label="total, loop closed")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, frameon=False)
    axis.set_title(title, fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", type=Path, nargs="?", default=DEFAULT_CSV)
    parser.add_argument("png", type=Path, nargs="?", default=DEFAULT_PNG)
    parser.add_argument("--title", default="phase noise at 3.2 GHz, tt, estimate from .noise and the ISF, schematic")
    args = parser.parse_args(argv)
    try:
        plot(read(args.csv), args.png, args.title)
    except (OSError, ValueError) as exc:
        print(f"plot_phase_noise: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
