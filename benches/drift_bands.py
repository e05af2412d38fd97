"""Free-running drift in the 2.0 and 3.2 GHz bands, each band's best TC code, and the drift that the
other band's best code leaves.

Every TC code of a band runs at its own TM code, the one that puts the ring nearest the band at 27 C
and integral mid, as the band search would after a write of TC.
"""

import csv
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import drift  # noqa: E402
from chetrim import measure, spice  # noqa: E402

BANDS_HZ = (2.0e9, 3.2e9)
TC_MID = 16
TM_MAX = 255
PROBE_TMS = (64, 192)
TM_ROUNDS = 4
PARALLEL = 1
SUMMARY = ("corner", "band_ghz", "tm_tc_mid", "best_tc", "tm", "f27_best_ghz", "drift_pct", "other_tc", "other_tm",
           "other_drift_pct")


def band_name(target):
    return f"{target / 1e9:.1f}".replace(".", "p") + "ghz"


def crossing(found, target):
    """TM at which the line through the runs either side of target reaches target.

    With every run on one side, the line goes through the two nearest.
    """
    if len(found) < 2:
        raise measure.MeasureError("at least two TM codes are needed to interpolate")
    codes = np.array(sorted(found), float)
    freqs = np.array([found[int(code)] for code in codes], float)
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise measure.MeasureError("a frequency is missing or not positive")
    if np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError("the frequency does not rise with TM")
    above = int(np.clip(np.searchsorted(freqs, target), 1, freqs.size - 1))
    (c0, c1), (f0, f1) = codes[above - 1:above + 1], freqs[above - 1:above + 1]
    return float(c0 + (target - f0) * (c1 - c0) / (f1 - f0))


def band_tm(frequency, target, probes=PROBE_TMS, rounds=TM_ROUNDS):
    """(TM, {TM: frequency run}): the TM code nearest target, by secant steps from the probe codes.

    frequency(tm) gives the ring's frequency at that code. The search ends when the rounded crossing
    is a code already run.
    """
    found = {tm: frequency(tm) for tm in probes}
    for _ in range(rounds + 1):
        estimate = crossing(found, target)
        if not -0.5 <= estimate <= TM_MAX + 0.5:
            raise measure.MeasureError(f"{target / 1e9:g} GHz lies outside TM 0 to {TM_MAX} (TM {estimate:.1f})")
        tm = int(round(estimate))
        if tm in found:
            return tm, found
        found[tm] = frequency(tm)
    raise measure.MeasureError(f"no TM code for {target / 1e9:g} GHz within {rounds} secant steps")


def code_tm(frequency, target, reference, start):
    """(TM, {TM: frequency run}) nearest target for one TC code.

    reference holds the frequencies at TC mid, start among them. The code is run at start first, and
    the reference curve scaled to that run gives the second code tried.
    """
    if start not in reference:
        raise measure.MeasureError(f"TM {start} is not on the reference curve")
    first = frequency(start)
    if not np.isfinite(first) or first <= 0:
        raise measure.MeasureError("a frequency is missing or not positive")
    scaled = {tm: f * first / reference[start] for tm, f in reference.items()}
    second = int(np.clip(round(crossing(scaled, target)), 0, TM_MAX))
    if second == start:
        second = start + 1 if first < target else start - 1
    return band_tm(frequency, target, probes=(start, second))


class Band:
    """The runs of one band, each TC code at its own TM code, with the interface of drift.Runs."""

    def __init__(self, target, runs_at, room_frequency):
        self.target = target
        self.runs_at = runs_at
        self.room_frequency = room_frequency
        self.tm_mid, self.reference = band_tm(lambda tm: room_frequency(tm, TC_MID), target)
        self.tm = {TC_MID: self.tm_mid}

    def tm_of(self, code):
        if code not in self.tm:
            self.tm[code], _ = code_tm(lambda tm: self.room_frequency(tm, code), self.target, self.reference,
                                       self.tm_mid)
        return self.tm[code]

    def measure(self, points):
        for code, temp in points:
            self.runs_at(self.tm_of(code)).measure([(code, temp)])

    def ends(self, code):
        return self.runs_at(self.tm_of(code)).ends(code)

    def drift(self, code):
        return self.runs_at(self.tm_of(code)).drift(code)

    def room(self, code):
        return self.room_frequency(self.tm_of(code), code)


def main():
    settings = spice.corner()
    work = settings["dir"]
    runs = {}

    def runs_at(tm):
        if tm not in runs:
            runs[tm] = drift.Runs(settings, tm, prefix=f"tm{tm:03d}_", parallel=PARALLEL)
        return runs[tm]

    def room_frequency(tm, code):
        at = runs_at(tm)
        at.measure([(code, drift.ROOM)])
        return at.freq[code, drift.ROOM]

    # band codes at 27 C, TC mid and integral mid
    bands = {}
    for target in BANDS_HZ:
        bands[target] = Band(target, runs_at, room_frequency)
        print(f"drift_bands: {target / 1e9:g} GHz at TM {bands[target].tm_mid} at TC {TC_MID}", flush=True)

    # best code of each band
    best = {}
    for target, band in bands.items():
        best[target], codes = drift.trim(band)
        placed = ", ".join(f"TC {code} at TM {band.tm_of(code)}" for code in sorted(codes))
        print(f"drift_bands: {target / 1e9:g} GHz, {placed}, best TC {best[target]}", flush=True)

    # each band at its own and at the other band's code
    rows = []
    for target, band in bands.items():
        other = best[next(b for b in BANDS_HZ if b != target)]
        rows.append({
            "corner": settings["name"],
            "band_ghz": f"{target / 1e9:.1f}",
            "tm_tc_mid": band.tm_mid,
            "best_tc": best[target],
            "tm": band.tm_of(best[target]),
            "f27_best_ghz": f"{band.room(best[target]) / 1e9:.4f}",
            "drift_pct": f"{band.drift(best[target]):.3f}",
            "other_tc": other,
            "other_tm": band.tm_of(other),
            "other_drift_pct": f"{band.drift(other):.3f}",
        })

    with open(work / "drift_bands.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, SUMMARY)
        writer.writeheader()
        writer.writerows(rows)
    with open(work / "drift_bands_runs.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "tm", "tc", "temp_c", "f_hz"])
        for tm in sorted(runs):
            for (code, temp), f in sorted(runs[tm].freq.items()):
                writer.writerow([settings["name"], tm, code, f"{temp:g}", f"{f:.6e}"])

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for row in rows:
        name = band_name(float(row["band_ghz"]) * 1e9)
        spice.figure(f"tm_{name}", row["tm"], "{:d}")
        spice.figure(f"best_tc_{name}", row["best_tc"], "{:d}")
        spice.figure(f"drift_pct_{name}", float(row["drift_pct"]), "{:.3f}")
        spice.figure(f"other_drift_pct_{name}", float(row["other_drift_pct"]), "{:.3f}")
    spice.figure("ring_runs", sum(len(at.freq) for at in runs.values()), "{:d}")
    spice.figure("cpu_s", cpu.ru_utime + cpu.ru_stime, "{:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as exc:
        print(f"drift_bands: {exc}", file=sys.stderr)
        sys.exit(1)
