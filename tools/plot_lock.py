#!/usr/bin/env python3
"""Lock transient of one corner from a loop bench run folder: the settling run and the transistor run."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/chetrim/spec/loop"
PLOTS = ROOT / "plots"
CORNERS = ("tt", "slow", "fast")
COLUMNS = ("cycle", "phase_error_ps", "integral_code", "gear")
TRACKING_GEAR = 3

# (file in the run folder, its model beside it, panel title)
PARTS = (
    ("settling/settle.csv", "settling/model.csv", "settling run from the worst start"),
    ("in_lock.csv", "in_lock_model.csv", "transistor loop started in lock"),
)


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


def draw(axes, data, model, title):
    phase, code, gear = axes
    phase.plot(data["cycle"], data["phase_error_ps"], marker=".", lw=0.8, label="circuit")
    code.step(data["cycle"], data["integral_code"], where="post", lw=0.8)
    gear.step(data["cycle"], data["gear"], where="post", lw=0.8)
    if model is not None:
        style = {"lw": 0.8, "ls": "--", "color": "tab:orange"}
        phase.plot(model["cycle"], model["phase_error_ps"], label="model", **style)
        code.step(model["cycle"], model["integral_code"], where="post", **style)
        gear.step(model["cycle"], model["gear"], where="post", **style)
        phase.legend(fontsize=7, frameon=False)
    phase.axhline(0.0, color="0.6", lw=0.6)
    lock = first_lock(data)
    if lock is not None:
        for axis in axes:
            axis.axvline(lock, color="tab:green", ls=":", lw=0.8)
    gear.set_yticks(range(TRACKING_GEAR + 1), ["0", "1", "2", "track"])
    gear.set_xlabel("reference cycle")
    phase.set_title(title, fontsize=9)


def plot(folder, out, corner):
    fig, axes = plt.subplots(3, 2, sharex="col", figsize=(8.0, 5.4), dpi=100,
                             gridspec_kw={"width_ratios": (3, 1), "height_ratios": (3, 2, 1)})
    for column, (name, model_name, title) in enumerate(PARTS):
        model_path = folder / model_name
        model = read(model_path) if model_path.is_file() else None
        # a run that stopped leaves its panel empty and says so, as a settling run alone still shows the lock
        if column and not (folder / name).is_file():
            axes[0, column].set_title(title, fontsize=9)
            axes[0, column].text(0.5, 0.5, "run stopped,\nno cycles", ha="center", va="center",
                                 transform=axes[0, column].transAxes, fontsize=8)
            continue
        draw(axes[:, column], read(folder / name), model, title)
    axes[0, 0].set_ylabel("phase error (ps)")
    axes[1, 0].set_ylabel("integral code")
    axes[2, 0].set_ylabel("gear")
    fig.suptitle(f"lock at 3.2 GHz, {corner}", fontsize=10)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, nargs="?",
                        help="one corner's loop bench run folder, in place of the sign-off runs")
    parser.add_argument("--out", type=Path, help="PNG for a given folder (default plots/lock_<folder name>.png)")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner to plot from the sign-off runs (default every corner)")
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help=f"the loop bench's folder of a sign-off run (default {RUNS.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    try:
        if args.folder:
            out = args.out or PLOTS / f"lock_{args.folder.name}.png"
            written = [plot(args.folder, out, args.folder.name)]
        else:
            written = [plot(args.runs / corner, PLOTS / f"lock_{corner}.png", corner)
                       for corner in args.corner or CORNERS]
    except (OSError, ValueError) as exc:
        print(f"plot_lock: {exc}", file=sys.stderr)
        return 1
    for out in written:
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
