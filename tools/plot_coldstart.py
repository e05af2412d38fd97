"""Plot the model's worst cold start from the model bench's coldstart.csv."""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("time_us", "target_hz", "tm", "code", "phase_ps", "f_hz", "lock", "div_rst_n")


def load(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    missing = [c for c in COLUMNS if c not in rows[0]]
    if missing:
        raise ValueError(f"{path} lacks columns {', '.join(missing)}")
    return {c: [float(row[c]) for row in rows] for c in COLUMNS}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", type=Path, help="coldstart.csv from a model bench run folder")
    parser.add_argument("--out", type=Path, default=ROOT / "plots" / "coldstart.png")
    args = parser.parse_args()
    trace = load(args.csv)
    time = trace["time_us"]

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6), dpi=100)
    top.plot(time, [f / 1e9 for f in trace["f_hz"]], lw=0.8)
    top.plot(time, [f / 1e9 for f in trace["target_hz"]], color="grey", lw=0.6, ls="--")
    top.set_ylabel("DCO (GHz)")

    middle.step(time, trace["tm"], where="post", lw=0.8, label="TM")
    middle.set_ylabel("TM")
    codes = middle.twinx()
    codes.step(time, trace["code"], where="post", lw=0.8, color="tab:orange")
    codes.set_ylabel("integral code", color="tab:orange")

    closed = [(t, p) for t, p, run in zip(time, trace["phase_ps"], trace["div_rst_n"]) if run and math.isfinite(p)]
    if closed:
        bottom.plot(*zip(*closed), lw=0.8)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time from supply ramp (µs)")
    locked = next((t for t, flag in zip(time, trace["lock"]) if flag), None)
    for axis in (top, middle, bottom):
        if locked is not None:
            axis.axvline(locked, color="tab:green", lw=0.8)
        axis.grid(lw=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
