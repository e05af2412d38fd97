"""Free-running drift of the ring over temperature at fixed codes, with the best TC code for the corner."""

import csv
import inspect
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import measure, ring, spice, startup  # noqa: E402

TM = 150
TEMPS = (-40.0, -10.0, 27.0, 55.0, 85.0, 110.0)
ROOM, COLD, HOT = 27.0, TEMPS[0], TEMPS[-1]
SEARCH_TEMPS = (COLD, ROOM, HOT)
FIRST_CODES = (8, 24)
# The search at tt, slow and fast starts from the corner's best code and the nearest other code that
# the search from (8, 24) ran, whose interpolation picks the best code again in the first round.
CORNER_FIRST_CODES = {"tt": (8, 11), "slow": (4, 5), "fast": (8, 13)}
SEARCH_ROUNDS = 3
REPORT_CODES = (0, 16, 31)
TC_MAX = 31
SETTLE = 5e-9
CYCLES = 12
STEPS_PER_CYCLE = 55
MIN_STEPS_PER_CYCLE = 50
WINDOW_HZ_PER_UNIT = 15e6  # sets the run's length only
# At tt the time step comes from the highest f/units at TM 150 over TC 0 to 31 and -40 to 110 C,
# about 14.9 MHz (TC 31 at 110 C, extrapolated from TC 8 and 24), rounded up. The same cut at slow
# (12.2 MHz) moved drift_pct by 0.014 points, because the frequency error of the coarser step differs
# by up to 0.05% between temperatures, so slow keeps the common 19.5 MHz. So do fast, where the gain
# is 18.7 MHz, and every other TM code, whose gain is higher at the low codes.
HZ_PER_UNIT = {"tt": 15.3e6}
OTHER_HZ_PER_UNIT = 13e6 * 1.5
PARALLEL = 2


def temperature_name(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp):g}"


def drift_percent(temps, freqs):
    """Largest |f(T)/f(27 C) - 1| in percent."""
    temps = np.asarray(temps, float)
    freqs = np.asarray(freqs, float)
    if temps.shape != freqs.shape or temps.size < 2:
        raise measure.MeasureError("temperatures and frequencies do not pair up")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise measure.MeasureError("a frequency is missing or not positive")
    room = np.flatnonzero(temps == ROOM)
    if room.size != 1:
        raise measure.MeasureError(f"no single run at {ROOM:g} C")
    return float(100 * np.max(np.abs(freqs / freqs[room[0]] - 1)))


def slope_ppm(cold, room, hot, t_cold=COLD, t_hot=HOT):
    """Endpoint temperature coefficient in ppm/K, referred to the room value."""
    values = np.array([cold, room, hot], float)
    if not np.all(np.isfinite(values)) or room == 0 or t_hot <= t_cold:
        raise measure.MeasureError("a current is missing, or the range is empty")
    return float((hot - cold) / (t_hot - t_cold) / room * 1e6)


def best_code(ends, low=0, high=TC_MAX):
    """The code whose interpolated drift at the two ends of the range is smallest.

    ends maps each code run to its (cold, hot) fractional deviations from 27 C. Between
    and beyond the codes run, each end is interpolated linearly in the code.
    """
    if len(ends) < 2:
        raise measure.MeasureError("at least two codes are needed to interpolate")
    codes = np.array(sorted(ends), float)
    values = np.array([ends[int(c)] for c in codes], float)
    if values.shape != (codes.size, 2) or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a deviation is not finite")
    candidates = np.arange(low, high + 1)
    worst = np.zeros(candidates.size)
    for end in range(2):
        line = np.array([local_line(codes, values[:, end], c) for c in candidates])
        worst = np.maximum(worst, np.abs(line))
    return int(candidates[np.argmin(worst)])


def local_line(codes, values, code):
    """Linear interpolation between the two codes run that are nearest to code."""
    order = np.argsort(np.abs(codes - code), kind="stable")[:2]
    (c0, c1), (v0, v1) = codes[order], values[order]
    return v0 + (code - c0) * (v1 - v0) / (c1 - c0)


def chain_deck(settings, tc, integral, tm=TM):
    """The shared bias, DAC and ring chain at TC code tc."""
    if "tc" in inspect.signature(ring.chain).parameters:
        return ring.chain(settings, tm, integral, tc=tc)
    text = ring.chain(settings, tm, integral)
    lines = " ".join("vddd" if (tc >> i) & 1 else "0" for i in range(5))
    text, count = re.subn(r"^(Xbandgap vdda vddd 0 vddd) \S+ \S+ \S+ \S+ \S+ (i_cdac)", rf"\1 {lines} \2", text, flags=re.M)
    if count != 1:
        raise spice.SimulationError("the ring chain has no bandgap line to set the TC code on")
    return text


def mid_integral():
    # the 11-bit integral DAC and the tc argument of chain() land together
    return 1024 if "tc" in inspect.signature(ring.chain).parameters else 512


def deck(settings, tc, temp, tag, step, stop, hold, tm=TM):
    return f"""* ring drift {tag}
{spice.includes(settings)}
.option method=trap

{chain_deck(settings, tc, mid_integral(), tm)}
{chr(10).join(hold)}

* outbuf input: Nx=4 pair bases and wire
Cload_out_p out_p 0 40f
Cload_out_n out_n 0 40f

.tran {step:.4g} {stop:.6g} 0 {step:.4g}

.control
set num_threads=1
option temp={temp:.6f}
run
let div_d = v(div_p) - v(div_n)
wrdata {tag}.txt div_d
.endc
.end
"""


class Runs:
    """Ring runs and bandgap solutions of one corner at one TM code, each made once.

    The bandgap solutions stay in the corner's folder, where runs at other TM codes share them.
    """

    def __init__(self, settings, tm=TM, prefix="", parallel=PARALLEL):
        self.settings = settings
        self.work = settings["dir"]
        self.tm = tm
        self.prefix = prefix
        self.parallel = parallel
        self.freq = {}

    def hold(self, tc, temp):
        return startup.bandgap_ic(self.settings, code_folder(self.work, tc), tc=tc, temp=temp)

    def frequency(self, tc, temp):
        tag = f"{self.prefix}ring_tc{tc:02d}_{temperature_name(temp)}c"
        units = ring.units(self.tm, mid_integral())
        gain = HZ_PER_UNIT.get(self.settings["name"], OTHER_HZ_PER_UNIT) if self.tm == TM else OTHER_HZ_PER_UNIT
        step = 1 / (gain * units * STEPS_PER_CYCLE)
        stop = SETTLE + CYCLES / (WINDOW_HZ_PER_UNIT * units)
        folder = self.work / tag
        text = spice.run(deck(self.settings, tc, temp, tag, step, stop, self.hold(tc, temp), self.tm), folder, tag)
        if not re.search(rf"TEMP = {temp:.6f}\b", text):
            raise spice.SimulationError(f"{tag}: the log does not show the run at {temp:g} C")
        data = spice.read_wrdata(folder / f"{tag}.txt", ["div_d"])
        t = data["time"]
        sel = t > SETTLE
        if np.count_nonzero(sel) < 2:
            raise spice.SimulationError(f"{tag}: run ended before the measurement window")
        if measure.peak_to_peak(t, data["div_d"], SETTLE) < ring.MIN_SWING:
            raise spice.SimulationError(f"{tag}: the ring does not oscillate")
        f = measure.frequency(t[sel], data["div_d"][sel], 0.0)
        per_cycle = (np.count_nonzero(sel) - 1) / ((t[sel][-1] - t[sel][0]) * f)
        if per_cycle < MIN_STEPS_PER_CYCLE:
            raise spice.SimulationError(f"{tag}: {per_cycle:.0f} time steps per cycle, fewer than {MIN_STEPS_PER_CYCLE}")
        print(f"drift: TM {self.tm}, TC {tc} at {temp:g} C, {f / 1e9:.4f} GHz", flush=True)
        return f

    def measure(self, points):
        points = [p for p in dict.fromkeys(points) if p not in self.freq]
        with ThreadPoolExecutor(self.parallel) as pool:
            for point, f in zip(points, pool.map(lambda p: self.frequency(*p), points)):
                self.freq[point] = f

    def ends(self, tc):
        room = self.freq[tc, ROOM]
        return self.freq[tc, COLD] / room - 1, self.freq[tc, HOT] / room - 1

    def drift(self, tc):
        """Drift over every temperature at code tc, in percent."""
        self.measure([(tc, temp) for temp in TEMPS])
        return drift_percent(TEMPS, [self.freq[tc, temp] for temp in TEMPS])


def trim(runs, first=FIRST_CODES):
    """(best code, codes run): the code with the smallest drift at the ends of the range.

    Each round interpolates the ends over the codes run so far and runs the code it picks, until it
    picks one already run.
    """
    codes = list(first)
    runs.measure([(code, temp) for code in codes for temp in SEARCH_TEMPS])
    for _ in range(SEARCH_ROUNDS):
        best = best_code({code: runs.ends(code) for code in codes})
        if best in codes:
            break
        codes.append(best)
        runs.measure([(best, temp) for temp in SEARCH_TEMPS])
    return min(codes, key=lambda code: max(np.abs(runs.ends(code)))), codes


def code_folder(work, tc):
    # Every run copies the kit's .spiceinit into its folder, so two runs side by side never share one.
    return work / f"tc{tc:02d}"


def unit_currents(settings, codes, temps):
    """Unit current (i_ring) of the bandgap alone at each code and temperature."""
    points = [(code, temp) for code in codes for temp in temps]
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(
            lambda p: startup.bandgap_point(settings, code_folder(settings["dir"], p[0]), tc=p[0], temp=p[1])[1], points))
    return {point: currents["i_ring"] for point, currents in zip(points, results)}


def main():
    settings = spice.corner()
    work = settings["dir"]

    # unit current over temperature at three codes
    currents = unit_currents(settings, REPORT_CODES, SEARCH_TEMPS)
    slopes = {code: slope_ppm(*(currents[code, temp] for temp in SEARCH_TEMPS)) for code in REPORT_CODES}
    shifts = {code: 100 * (currents[code, ROOM] / currents[16, ROOM] - 1) for code in REPORT_CODES}

    # best code from the ends of the range, by interpolation over the codes run
    runs = Runs(settings)
    best, codes = trim(runs, CORNER_FIRST_CODES.get(settings["name"], FIRST_CODES))

    # every temperature at the best code
    drift = runs.drift(best)
    freqs = [runs.freq[best, temp] for temp in TEMPS]

    with open(work / "drift.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "tc", "temp_c", "f_hz", "best"])
        for (code, temp), f in sorted(runs.freq.items()):
            writer.writerow([settings["name"], code, f"{temp:g}", f"{f:.6e}", int(code == best)])

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"drift: codes run {sorted(codes)}, {len(runs.freq)} ring runs, ngspice CPU {cpu.ru_utime + cpu.ru_stime:.0f} s")
    spice.figure("drift_pct", drift, "{:.3f}")
    spice.figure("best_tc", best, "{:d}")
    spice.figure("f27_ghz", runs.freq[best, ROOM] / 1e9, "{:.4f}")
    for temp, f in zip(TEMPS, freqs):
        if temp != ROOM:
            spice.figure(f"f_{temperature_name(temp)}_ghz", f / 1e9, "{:.4f}")
    for code in REPORT_CODES:
        spice.figure(f"tc{code}_ppm", slopes[code], "{:.0f}")
    spice.figure("unit_ua", currents[16, ROOM] * 1e6, "{:.3f}")
    spice.figure("shift_tc0_pct", shifts[0], "{:.2f}")
    spice.figure("shift_tc31_pct", shifts[31], "{:.2f}")
    spice.figure("cpu_s", cpu.ru_utime + cpu.ru_stime, "{:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as exc:
        print(f"drift: {exc}", file=sys.stderr)
        sys.exit(1)
