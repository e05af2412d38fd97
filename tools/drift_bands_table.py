#!/usr/bin/env python3
"""Collect the drift_bands bench's corner runs into one table by band and corner."""

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
BANDS = ("2.0", "3.2")
COLUMNS = ("corner", "band_ghz", "tm", "best_tc", "drift_pct", "other_tc", "other_drift_pct")
HEADER = ("Band", "Corner", "TM", "Best TC", "Drift at best TC", "Other band's TC", "Drift at that TC")


def read(path, corner):
    """{band: row} of one corner's drift_bands.csv, with both bands and every value a number."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no run of {corner}: {path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [c for c in COLUMNS if c not in (reader.fieldnames or ())]
        if missing:
            raise ValueError(f"{path}: missing column(s) {', '.join(missing)}")
        rows = {}
        for row in reader:
            if row["corner"] != corner:
                raise ValueError(f"{path}: a row of corner '{row['corner']}' in the run of {corner}")
            try:
                rows[row["band_ghz"]] = {
                    "tm": int(row["tm"]),
                    "best_tc": int(row["best_tc"]),
                    "drift_pct": float(row["drift_pct"]),
                    "other_tc": int(row["other_tc"]),
                    "other_drift_pct": float(row["other_drift_pct"]),
                }
            except (TypeError, ValueError) as exc:
                raise ValueError(f"{path}: a value is not a number") from exc
    if sorted(rows) != sorted(BANDS):
        raise ValueError(f"{path}: bands {sorted(rows)}, not {list(BANDS)}")
    return rows


def table(runs):
    """Markdown table of {corner: {band: row}}, band first, corners in order."""
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    for band in BANDS:
        for corner in CORNERS:
            row = runs[corner][band]
            lines.append(f"| {band} GHz | {corner} | {row['tm']} | {row['best_tc']} | {row['drift_pct']:.2f}% "
                         f"| {row['other_tc']} | {row['other_drift_pct']:.2f}% |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the bench's folder, with a folder for each corner")
    parser.add_argument("out", type=Path, nargs="?", help="markdown file to write as well")
    args = parser.parse_args(argv)
    try:
        text = table({corner: read(args.runs / corner / "drift_bands.csv", corner) for corner in CORNERS})
    except ValueError as exc:
        print(f"drift_bands_table: {exc}", file=sys.stderr)
        return 1
    if args.out:
        args.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
