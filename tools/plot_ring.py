#!/usr/bin/env python3
"""Plot the ring tuning curves from the ring bench CSV."""

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CSV = ROOT / "build/signoff/chetrim.sim.ring/spec/ring/tt/ring_tuning.csv"
DEFAULT_PNG = ROOT / "plots/ring_tuning_tt.png"
COLUMNS = ("tm", "integral", "units", "f_hz")
INTEGRAL_TOP = 2047


def read(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [c for c in COLUMNS if c not in (reader.fieldnames or ())]
        if missing:
            raise ValueError(f"{path}: missing column(s) {', '.join(missing)}")
        rows = []
        for row in reader:
            if not row["f_hz"]:
                raise ValueError(f"{path}: TM {row['tm']} integral {row['integral']} has no frequency")
            try:
                rows.append((int(row["tm"]), int(row["integral"]), float(row["units"]), float(row["f_hz"])))
            except ValueError as exc:
                raise ValueError(f"{path}: a value is not a number") from exc
            if not 0 <= rows[-1][1] <= INTEGRAL_TOP:
                raise ValueError(f"{path}: integral code {rows[-1][1]} outside 0 to {INTEGRAL_TOP}")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return rows


def plot(rows, out, title, schematic=None):
    bands = defaultdict(list)
    for tm, integral, units, f in rows:
        bands[tm].append((integral, f))
    fig, (left, right) = plt.subplots(1, 2, figsize=(8.0, 5.0), dpi=100)
    colours = plt.get_cmap("viridis")
    for i, tm in enumerate(sorted(bands)):
        points = sorted(bands[tm])
        left.plot([p[0] for p in points], [p[1] / 1e9 for p in points], marker="o", ms=3, lw=1,
                  color=colours(i / max(1, len(bands) - 1)), label=f"TM {tm}")
    left.set_xlim(0, INTEGRAL_TOP)
    left.set_xticks([0, 512, 1024, 1536, INTEGRAL_TOP])
    left.set_xlabel("integral code")
    left.set_ylabel("frequency (GHz)")
    left.grid(alpha=0.3)

    points = sorted((units, f) for _, _, units, f in rows)
    right.plot([p[0] * 2 for p in points], [p[1] / 1e9 for p in points], "o", ms=3,
               label="extracted" if schematic else None)
    if schematic:
        points = sorted((units, f) for _, _, units, f in schematic)
        right.plot([p[0] * 2 for p in points], [p[1] / 1e9 for p in points], "x", ms=4, color="grey",
                   label="schematic")
        right.legend(fontsize=8, frameon=False)
    right.set_xlabel("summing-node current (uA, nominal)")
    right.set_ylabel("frequency (GHz)")
    right.grid(alpha=0.3)
    handles, labels = left.get_legend_handles_labels()
    fig.legend(handles, labels, loc="lower center", ncol=6, fontsize=7, frameon=False)
    fig.suptitle(title, fontsize=10)
    fig.tight_layout(rect=(0, 0.09, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", type=Path, nargs="?", default=DEFAULT_CSV)
    parser.add_argument("png", type=Path, nargs="?", default=DEFAULT_PNG)
    parser.add_argument("--title", default="ring tuning, tt, schematic")
    parser.add_argument("--schematic", type=Path, help="the ring bench's CSV on the schematic, drawn beside")
    args = parser.parse_args(argv)
    try:
        plot(read(args.csv), args.png, args.title, read(args.schematic) if args.schematic else None)
    except (OSError, ValueError) as exc:
        print(f"plot_ring: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
