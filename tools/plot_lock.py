#!/usr/bin/env python3
"""Plot phase error and integral code against reference cycles from a loop CSV."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOOP_CSV = ROOT / "build/signoff/chetrim.sim.loop/lock.csv"
LOOP_PNG = ROOT / "plots/lock.png"
COLUMNS = ("cycle", "phase_error_ps", "integral_code")


def read(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [c for c in COLUMNS if c not in (reader.fieldnames or ())]
        if missing:
            raise ValueError(f"{path}: missing column(s) {', '.join(missing)}")
        columns = [c for c in (*COLUMNS, "lock") if c in reader.fieldnames]
        rows = list(reader)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two cycles")
    try:
        return {c: [float(row[c]) for row in rows] for c in columns}
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{path}: a value is not a number") from exc


def first_lock(data):
    for cycle, flag in zip(data["cycle"], data.get("lock", ())):
        if flag:
            return cycle
    return None


def plot(data, out, title=None, lock_cycle=None):
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.0), dpi=120)
    top.plot(data["cycle"], data["phase_error_ps"], marker=".", lw=0.8)
    top.axhline(0.0, color="0.6", lw=0.6)
    top.set_ylabel("phase error (ps)")
    bottom.step(data["cycle"], data["integral_code"], where="post", lw=0.8)
    bottom.set_ylabel("integral code")
    bottom.set_xlabel("reference cycle")
    if lock_cycle is not None:
        for axis in (top, bottom):
            axis.axvline(lock_cycle, color="tab:green", ls="--", lw=0.8)
    if title:
        top.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", type=Path, nargs="?", help=f"default {LOOP_CSV.relative_to(ROOT)}")
    parser.add_argument("png", type=Path, nargs="?", help="default beside the CSV, or plots/lock.png")
    parser.add_argument("--title")
    parser.add_argument("--lock", type=float, help="reference cycle to mark as lock, else the CSV's first lock flag")
    args = parser.parse_args(argv)
    source = args.csv or LOOP_CSV
    out = args.png or (source.with_suffix(".png") if args.csv else LOOP_PNG)
    try:
        data = read(source)
        out.parent.mkdir(parents=True, exist_ok=True)
        plot(data, out, args.title, first_lock(data) if args.lock is None else args.lock)
    except (OSError, ValueError) as exc:
        print(f"plot_lock: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
