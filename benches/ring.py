"""Ring tuning over TM and integral codes, open loop, with the bias chain and DACs on transistors."""

import csv
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import measure, netlist, spice, startup  # noqa: E402
from chetrim.ring import (INTEGRAL_STEPS, INTEGRAL_TOP, MIN_SWING, RING_PORTS, chain, free_run,  # noqa: E402
                          highest_gain, units)

OVERLAP_PAIRS = ((0, 1), (15, 16), (127, 128), (254, 255))
MID = INTEGRAL_STEPS // 2
# Each overlap pair needs the lower band's top and the upper band's bottom and top. TM 0 and TM 255
# add the band ends, and their mid-scale runs give f_tm0 and f_tm255.
CODES = ((0, 0), (0, MID), (0, INTEGRAL_TOP), (1, 0), (1, INTEGRAL_TOP), (15, INTEGRAL_TOP), (16, 0),
         (16, INTEGRAL_TOP), (127, INTEGRAL_TOP), (128, 0), (128, INTEGRAL_TOP), (254, INTEGRAL_TOP), (255, 0),
         (255, MID), (255, INTEGRAL_TOP))
# The ring first runs in a faster start-up mode, which TM 0 at slow leaves at about 3.1 ns; the
# frequency skips two more edges. The window is set in cycles at the corner's highest gain, so no
# corner runs longer than its frequency needs.
SETTLE = 3e-9
CYCLES = 8
STEPS_PER_CYCLE = 51
MIN_STEPS_PER_CYCLE = 50
MAX_PERIOD_SPREAD = 0.02
PARALLEL = 2


def deck(settings, tm, integral, tag, step, stop, vce_lines, hold):
    # Every run starts from the DC operating point with nothing to kick the ring, so each run is also a
    # start-up test. Supplies are not ramped, since the bandgap's own start-up would set the run time.
    control = ["let ring_i = i(vring)", f"wrdata {tag}.txt div_d v(sum) ring_i v(xring.tail1)"] + list(vce_lines)
    return free_run(settings, f"ring tuning {tag}", chain(settings, tm, integral), hold, step, stop, control)


def simulate(settings, terminals, hold, tm, integral):
    """One static-code run: (frequency or None, highest VCE, mean sum voltage, lowest tail voltage)."""
    work = settings["dir"]
    tag = f"tm{tm:03d}_int{integral:04d}"
    gain = highest_gain(settings["name"]) * units(tm, integral)
    step = 1 / (gain * STEPS_PER_CYCLE)
    stop = SETTLE + CYCLES / gain
    text = spice.run(deck(settings, tm, integral, tag, step, stop, netlist.vce_control(terminals), hold), work, tag)
    vce = spice.measures(text).get("vce_max")
    if vce is None:
        raise spice.SimulationError(f"{tag}: no vce_max in the log")
    data = spice.read_wrdata(work / f"{tag}.txt", ["div_d", "sum", "ring_i", "tail"])
    t = data["time"]
    sel = t > SETTLE
    if np.count_nonzero(sel) < 2:
        raise spice.SimulationError(f"{tag}: run ended before the measurement window")
    sum_v = float(np.mean(data["sum"][sel]))
    tail_v = float(np.min(data["tail"][sel]))
    if measure.peak_to_peak(t, data["div_d"], SETTLE) < MIN_SWING:
        return None, vce, sum_v, tail_v
    try:
        f = measure.frequency(t[sel], data["div_d"][sel], 0.0)
    except measure.MeasureError:
        return None, vce, sum_v, tail_v
    periods = np.diff(measure.crossings(t[sel], data["div_d"][sel], 0.0)[2:])
    spread = np.ptp(periods) * f
    if spread > MAX_PERIOD_SPREAD:
        raise spice.SimulationError(f"{tag}: periods in the window spread by {100 * spread:.1f}%, still starting up")
    window = t[sel][-1] - t[sel][0]
    per_cycle = (np.count_nonzero(sel) - 1) / (window * f)
    if per_cycle < MIN_STEPS_PER_CYCLE:
        raise spice.SimulationError(f"{tag}: {per_cycle:.0f} time steps per cycle, fewer than {MIN_STEPS_PER_CYCLE}")
    return f, vce, sum_v, tail_v


def main():
    settings = spice.corner()
    work = settings["dir"]
    cells = netlist.read(settings["netlist"])
    terminals = netlist.npn_terminals(cells, "ring", "xring", RING_PORTS)
    hold = startup.bandgap_ic(settings, work)

    codes = list(CODES)
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda c: simulate(settings, terminals, hold, *c), codes))

    freq, vce, sums, tails, fails = {}, [], [], [], 0
    with open(work / "ring_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["tm", "integral", "units", "f_hz", "sum_v", "vce_max_v", "tail_min_v"])
        for (tm, integral), (f, v, sum_v, tail_v) in zip(codes, results):
            vce.append(v)
            sums.append(sum_v)
            tails.append(tail_v)
            writer.writerow([tm, integral, f"{units(tm, integral):.4f}", "" if f is None else f"{f:.6e}", f"{sum_v:.4f}", f"{v:.4f}",
                             f"{tail_v:.4f}"])
            if f is None:
                fails += 1
                print(f"ring: TM {tm} integral {integral} did not oscillate")
            else:
                freq[tm, integral] = f
                print(f"ring: TM {tm} integral {integral} at {f / 1e9:.4f} GHz, sum {sum_v:.3f} V")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ring: {len(codes)} runs, ngspice CPU {cpu:.0f} s")
    spice.figure("startup_fails", fails, "{:d}")
    spice.figure("vce_max_v", measure.worst(vce))
    spice.figure("sum_min_v", measure.worst(sums, min))
    spice.figure("sum_max_v", measure.worst(sums))
    spice.figure("tail_min_v", measure.worst(tails, min))
    if fails:
        return 1

    overlap = []
    for low, high in OVERLAP_PAIRS:
        width = freq[high, INTEGRAL_TOP] - freq[high, 0]
        overlap.append(100 * (freq[low, INTEGRAL_TOP] - freq[high, 0]) / width)
    x = np.array([units(*c) for c in codes])
    y = np.array([freq[c] for c in codes])
    slope, intercept = np.polyfit(x, y, 1)
    lsb = (freq[128, INTEGRAL_TOP] - freq[128, 0]) / INTEGRAL_TOP

    spice.figure("fmin_ghz", freq[0, 0] / 1e9)
    spice.figure("fmax_ghz", freq[255, INTEGRAL_TOP] / 1e9)
    spice.figure("f_tm0_ghz", freq[0, MID] / 1e9)
    spice.figure("f_tm255_ghz", freq[255, MID] / 1e9)
    spice.figure("overlap_pct", measure.worst(overlap, min))
    spice.figure("k_mhz_per_unit", slope / 1e6)
    spice.figure("k_offset_ghz", intercept / 1e9)
    spice.figure("integral_lsb_mhz", lsb / 1e6)
    spice.figure("integral_step_mhz", lsb / 1e6)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError) as exc:
        print(f"ring: {exc}", file=sys.stderr)
        sys.exit(1)
