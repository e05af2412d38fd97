"""ngspice CPU of each bench and corner of a sign-off run, from the cpu.txt that every run folder keeps.

    python3 tools/cpu_table.py build/signoff/chetrim

prints a Markdown table (seconds of CPU, rounded) for the README's CI times.
"""

import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow", "fast")


def totals(root):
    """{(phase, bench): {corner: (seconds, runs, samples)}} over every cpu.txt under root."""
    found = defaultdict(lambda: defaultdict(lambda: [0.0, 0, set()]))
    for record in Path(root).rglob("cpu.txt"):
        parts = record.relative_to(root).parts
        if len(parts) < 3:
            continue
        phase, bench, folder = parts[0], parts[1], parts[2]
        corner = folder.split("_sample_")[0]
        entry = found[phase, bench][corner]
        for line in record.read_text().splitlines():
            name, seconds = line.rsplit(" ", 1)
            entry[0] += float(seconds)
            entry[1] += 1
        if "_sample_" in folder:
            entry[2].add(folder)
    return found


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    found = totals(argv[1])
    if not found:
        print(f"no cpu.txt under {argv[1]}", file=sys.stderr)
        return 1
    print("| Phase | Bench | " + " | ".join(CORNERS) + " | Total |")
    print("|---|---|" + "---|" * (len(CORNERS) + 1))
    whole = 0.0
    for (phase, bench), corners in sorted(found.items(), key=lambda kv: -sum(v[0] for v in kv[1].values())):
        cells = []
        for corner in CORNERS:
            seconds, runs, samples = corners.get(corner, (0.0, 0, set()))
            text = f"{seconds:.0f}" if runs else ""
            if samples:
                text += f" ({len(samples)} samples)"
            cells.append(text)
        extra = sum(v[0] for c, v in corners.items() if c not in CORNERS)
        total = sum(v[0] for v in corners.values())
        whole += total
        note = f" ({extra:.0f} without a corner)" if extra else ""
        print(f"| {phase} | {bench} | " + " | ".join(cells) + f" | {total:.0f}{note} |")
    print(f"| | all | | | | {whole:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
