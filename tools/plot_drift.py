#!/usr/bin/env python3
"""Plot the ring's frequency against temperature at the best TC code of each corner, from the drift bench CSVs."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUNS = ROOT / "build/signoff/chetrim/spec/drift"
DEFAULT_PNG = ROOT / "plots/drift.png"
CORNERS = ("tt", "slow", "fast")
COLUMNS = ("corner", "tc", "temp_c", "f_hz", "best")
ROOM = 27.0


def read(path):
    """(corner, best code, [(temperature, frequency)]) of one run's CSV."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [c for c in COLUMNS if c not in (reader.fieldnames or ())]
        if missing:
            raise ValueError(f"{path}: missing column(s) {', '.join(missing)}")
        corner, best, points = None, set(), []
        for row in reader:
            try:
                temp, f, flag, code = float(row["temp_c"]), float(row["f_hz"]), int(row["best"]), int(row["tc"])
            except ValueError as exc:
                raise ValueError(f"{path}: a value is not a number") from exc
            corner = row["corner"]
            if flag:
                best.add(code)
                points.append((temp, f))
    if len(best) != 1:
        raise ValueError(f"{path}: {len(best)} codes are marked best")
    temps = [t for t, _ in points]
    if ROOM not in temps or len(points) < 5:
        raise ValueError(f"{path}: fewer than five temperatures, or none at {ROOM:g} C, at the best code")
    return corner, best.pop(), sorted(points)


def plot(curves, out):
    fig, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100)
    for corner, code, points in curves:
        temps = [t for t, _ in points]
        freqs = [f for _, f in points]
        room = dict(points)[ROOM]
        label = f"{corner}, TC {code}"
        left.plot(temps, [f / 1e9 for f in freqs], marker="o", ms=3, lw=1, label=label)
        right.plot(temps, [100 * (f / room - 1) for f in freqs], marker="o", ms=3, lw=1, label=label)
    left.set_ylabel("frequency (GHz)")
    right.set_ylabel("f / f(27 C) - 1 (%)")
    for limit in (-2, 2):
        right.axhline(limit, color="0.4", lw=0.8, ls="--")
    for limit in (-1, 1):
        right.axhline(limit, color="0.6", lw=0.8, ls=":")
    for axis in (left, right):
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    right.legend(fontsize=7, frameon=False)
    fig.suptitle("ring at TM 150, integral mid-scale, best TC code, schematic", fontsize=10)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="?", default=DEFAULT_RUNS,
                        help="the drift bench's run folder, holding one folder a corner")
    parser.add_argument("png", type=Path, nargs="?", default=DEFAULT_PNG)
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    try:
        paths = [args.runs / corner / "drift.csv" for corner in args.corners.split(",")]
        found = [path for path in paths if path.is_file()]
        if not found:
            raise ValueError(f"no drift.csv under {args.runs}")
        for path in sorted(set(paths) - set(found)):
            print(f"plot_drift: no run at {path.parent.name}, left out")
        plot([read(path) for path in found], args.png)
    except (OSError, ValueError) as exc:
        print(f"plot_drift: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
