#!/usr/bin/env python3
"""Plot phase error and integral code against reference cycles from the loop bench's CSV files."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/chetrim"
PLOTS = ROOT / "plots"
CORNERS = ("tt", "slow", "fast")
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


def plot(data, out, title=None, lock_cycle=None, model=None):
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 3.6), dpi=100)
    top.plot(data["cycle"], data["phase_error_ps"], marker=".", lw=0.8, label="loop")
    bottom.step(data["cycle"], data["integral_code"], where="post", lw=0.8, label="loop")
    if model is not None:
        top.plot(model["cycle"], model["phase_error_ps"], lw=0.8, ls="--", color="tab:orange", label="model")
        bottom.step(model["cycle"], model["integral_code"], where="post", lw=0.8, ls="--", color="tab:orange",
                    label="model")
        top.legend(fontsize=7, frameon=False)
    top.axhline(0.0, color="0.6", lw=0.6)
    top.set_ylabel("phase error (ps)")
    bottom.set_ylabel("integral code")
    bottom.set_xlabel("reference cycle")
    if lock_cycle is not None:
        for axis in (top, bottom):
            axis.axvline(lock_cycle, color="tab:green", ls=":", lw=0.8)
    if title:
        top.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def corner_plot(runs, corner):
    folder = runs / "spec" / "loop" / corner
    data = read(folder / "lock.csv")
    model_csv = folder / "model.csv"
    model = read(model_csv) if model_csv.is_file() else None
    out = PLOTS / f"lock_{corner}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    plot(data, out, f"lock from the presets, {corner}", first_lock(data), model)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", type=Path, nargs="?", help="one CSV to plot, in place of the corners' runs")
    parser.add_argument("png", type=Path, nargs="?", help="default beside the CSV")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner to plot from the sign-off runs (default every corner)")
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help=f"signoff's output folder (default {RUNS.relative_to(ROOT)})")
    parser.add_argument("--model", type=Path, help="the model's CSV to draw beside a single CSV")
    parser.add_argument("--title")
    args = parser.parse_args(argv)
    try:
        if args.csv:
            data = read(args.csv)
            out = args.png or args.csv.with_suffix(".png")
            out.parent.mkdir(parents=True, exist_ok=True)
            plot(data, out, args.title, first_lock(data), read(args.model) if args.model else None)
            written = [out]
        else:
            written = [corner_plot(args.runs, corner) for corner in args.corner or CORNERS]
    except (OSError, ValueError) as exc:
        print(f"plot_lock: {exc}", file=sys.stderr)
        return 1
    for out in written:
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
