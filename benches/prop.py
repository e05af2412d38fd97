import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import characterise, detector, measure, spice, startup  # noqa: E402

PGAINS = (3, 8, 24, 160, 255)
PARALLEL = len(PGAINS)  # every deck at once; the machine-wide slots hold the load to the cores
TC_MID = 16
PERIOD = detector.PERIOD
FIRST_EDGE = detector.FIRST_EDGE
EDGE = detector.EDGE
PERIODS = 5
# fb at half the reference rate, each edge just ahead of a reference edge as in lock, so every
# decision flips and the fb edges disturb the switch where they would in the loop
FB_LEAD = 150e-12
SETTLE_BAND = 0.07
LEVEL_WINDOW = 2e-9
GRID_STEP = 10e-12
# 51 copies of the 10 uA coarse output hold the ring near 3.2 GHz at tt, where it runs in lock
FLOOR_COPIES = 51
RING_HZ = 3.2e9
STEPS_PER_CYCLE = 60
# the ladder's gears from the start of the proportional path to tracking at M = 8, each held 30 ns
GEAR_SCHEDULE = ((0.0, 0), (8e-9, 160), (38e-9, 24), (68e-9, 8), (98e-9, 4))
GEAR_HOLD = 30e-9
# the bandgap outputs that feed this fixture, each a cascode the fixture's kicks do not move
BIAS = ("i_cdac", "i_prop", "i_ring", "i_pd")
SIGNALS = ["ref", "sink", "sum", "div_d"]


class PropError(RuntimeError):
    pass


def bits(code, count):
    return [(code >> i) & 1 for i in range(count)]


def level(node, high, vddd):
    return f"V{node} {node} 0 {vddd if high else 0:g}"


def pulse(vddd, delay, period):
    return f"pulse(0 {vddd} {delay:.6g} {EDGE} {EDGE} {period / 2 - EDGE:.6g} {period:.6g})"


def gear_drive(vddd, schedule):
    """pg lines through kit buffers, stepping through [(time, pgain)] with the first pgain from time zero."""
    lines = []
    for i in range(8):
        points = [(0.0, (schedule[0][1] >> i) & 1)]
        for when, gain in schedule[1:]:
            level = (gain >> i) & 1
            if level != points[-1][1]:
                points += [(when, points[-1][1]), (when + EDGE, level)]
        pwl = " ".join(f"{when:.6g} {level * vddd:g}" for when, level in points)
        lines += [f"Vpg{i}_src pg{i}_src 0 pwl({pwl})", f"Xpg{i}_buf pg{i} pg{i}_src vddd 0 sg13g2_buf_1"]
    return "\n".join(lines)


def deck(settings, pgain, bias, max_step, schedule=None):
    """Step response at a fixed pgain, or with schedule, the pgain changes with bb held."""
    vdd, vddd = settings["vdd"], settings["vddd"]
    if schedule is None:
        stop = FIRST_EDGE + PERIODS * PERIOD + 1e-9
        pg_drive = "\n".join(level(f"pg{i}", b, vddd) for i, b in enumerate(bits(pgain, 8)))
        fb_wave = pulse(vddd, FIRST_EDGE - FB_LEAD, 2 * PERIOD)
        tag = f"prop_{pgain}"
        title = f"proportional switch step response, pgain {pgain}"
    else:
        stop = schedule[-1][0] + GEAR_HOLD
        pg_drive = gear_drive(vddd, schedule)
        fb_wave = "0"
        tag = "prop_gears"
        title = "proportional switch gear changes, bb held"
    sources = "\n".join(f"I{name} vdda {name} {bias[name]:.7g}" for name in BIAS)
    pg = " ".join(f"pg{i}" for i in range(8))
    return f"""* {title}
{spice.includes(settings, stdcells=True)}
.option method=trap
.option rshunt=1e12
.option reltol=1e-5

* supplies, the bandgap's currents at mid TC code and the pgain lines
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
{sources}
{pg_drive}

* ref and fb through identical kit buffers
Vref_src ref_src 0 {pulse(vddd, FIRST_EDGE, PERIOD)}
Vfb_src fb_src 0 {fb_wave}
Xref_buf ref ref_src vddd 0 sg13g2_buf_2
Xfb_buf fb fb_src vddd 0 sg13g2_buf_2
Cw_ref ref 0 5f ; wire load estimate, buffer to detector
Cw_fb fb 0 5f ; wire load estimate, buffer to detector

* detector driving the switch, and the logic's input on bb
Xbbpd vdda vddd 0 i_pd ref fb bb_p bb_n bb bbpd
Xbb_load bb_q bb vddd 0 sg13g2_inv_1

* switch under test into the ring's summing node
Xprop vdda 0 i_prop sum_prop bb_p bb_n {pg} prop_switch
Vprop_sense sum_prop sum 0
Xring vdda 0 sum i_ring div_p div_n out_p out_n ring

* floor current in place of the coarse and integral dacs
XMfloor_ref i_cdac i_cdac 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfloor sum i_cdac 0 0 sg13_hv_nmos w=4u l=1u m={FLOOR_COPIES} as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ring loads: the divider and output buffer inputs
Cload_div_p div_p 0 35f
Cload_div_n div_n 0 35f
Cload_out_p out_p 0 40f
Cload_out_n out_n 0 40f

.tran {max_step:.4g} {stop:.6g} 0 {max_step:.4g}

.control
set num_threads=1
run
let sink = -i(vprop_sense)
let div_d = v(div_p) - v(div_n)
wrdata {tag}.txt v(ref) sink v(sum) div_d
.endc
.end
"""


def running_area(t, y):
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.shape != y.shape or t.size < 2 or not np.all(np.isfinite(y)):
        raise measure.MeasureError("waveform is garbled")
    return np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))


def ring_mean(t, y, edges, step=GRID_STEP):
    """Centred running mean of y over one ring period, on a grid of the given step.

    The period is the median spacing of the ring's edges. Over a whole period the ring's own ripple
    cancels, and a centred window adds no delay.
    """
    area = running_area(t, y)
    edges = np.asarray(edges, float)
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("fewer than two ring cycles or edges out of order")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise measure.MeasureError("edges lie outside the run")
    period = float(np.median(np.diff(edges)))
    grid = np.arange(edges[0] + period / 2, edges[-1] - period / 2, step)
    if grid.size < 2:
        raise measure.MeasureError("the ring edges span too short a time")
    return grid, (np.interp(grid + period / 2, t, area) - np.interp(grid - period / 2, t, area)) / period


def step_figures(t, level, ref_edges):
    """Worst charge delay, half-step delay, overshoot and settling over the steps after the first.

    Each step's levels end just before the next fb edge, which disturbs the switch.
    """
    figures = []
    for edge, following in zip(ref_edges[1:-1], ref_edges[2:]):
        settled, next_settled = edge - FB_LEAD - 20e-12, following - FB_LEAD - 20e-12
        initial = characterise.window_mean(t, level, settled - LEVEL_WINDOW, settled)
        final = characterise.window_mean(t, level, next_settled - LEVEL_WINDOW, next_settled)
        half, overshoot, settle = characterise.step_response(
            t, level, edge, next_settled, LEVEL_WINDOW, SETTLE_BAND * abs(final - initial),
            before=settled, until=edge + PERIOD / 2 - 0.1e-9)
        charge = characterise.charge_delay(t, level, edge, next_settled, initial, final)
        figures.append((charge, half, overshoot, settle))
    if not figures:
        raise measure.MeasureError("no step between reference edges")
    return tuple(max(f[i] for f in figures) for i in range(4))


def whole_period_mean(t, sink, ref_edges):
    """Time mean of the sink current over whole bb periods from the third reference edge.

    The mean is integrated over every time step, since the sub-ns kicks at the edges alias on a
    coarse grid.
    """
    periods = (len(ref_edges) - 3) // 2
    if periods < 1:
        raise measure.MeasureError("no whole bb period in the run")
    start = ref_edges[2]
    stop = start + 2 * periods * PERIOD
    if stop > t[-1]:
        raise measure.MeasureError("the bb periods run past the end")
    area = np.interp([start, stop], t, running_area(t, sink))
    return (area[1] - area[0]) / (stop - start)


def response(settings, bias, pgain):
    max_step = 1 / (RING_HZ * STEPS_PER_CYCLE)
    spice.run(deck(settings, pgain, bias, max_step), settings["dir"], f"prop_{pgain}")
    data = spice.read_wrdata(settings["dir"] / f"prop_{pgain}.txt", SIGNALS)
    t = data["time"]
    ref_edges = measure.crossings(t, data["ref"], settings["vddd"] / 2, "rise")
    if ref_edges.size < PERIODS:
        raise PropError(f"pgain {pgain}: only {ref_edges.size} reference edges")
    if measure.peak_to_peak(t, data["div_d"], FIRST_EDGE) < 0.2:
        raise PropError(f"pgain {pgain}: the ring does not oscillate")
    # The step is read in the switch's own current, since a tracking step moves sum by only about 0.1 mV.
    ring_edges = measure.crossings(t, data["div_d"], 0.0, "rise")
    centres, level = ring_mean(t, data["sink"], ring_edges[ring_edges > FIRST_EDGE / 2])
    figures = step_figures(centres, level, ref_edges)
    mean = whole_period_mean(t, data["sink"], ref_edges)
    return figures + (mean,)


def gear_figures(t, level, schedule, stop):
    """Worst settling time within SETTLE_BAND of each gear change, and worst charge delay."""
    settles, charges = [], []
    ends = [when for when, _ in schedule[2:]] + [stop]
    for (when, gain), end in zip(schedule[1:], ends):
        initial = characterise.window_mean(t, level, when - LEVEL_WINDOW, when)
        final = characterise.window_mean(t, level, end - LEVEL_WINDOW, end)
        band = SETTLE_BAND * abs(final - initial)
        inside = (t >= when) & (t <= end - LEVEL_WINDOW)
        outside = np.nonzero(np.abs(level[inside] - final) > band)[0]
        settle = float(t[inside][outside[-1]] - when) if outside.size else 0.0
        charge = characterise.charge_delay(t, level, when, end, initial, final)
        print(f"pgain to {gain}: {initial * 1e6:+.3f} to {final * 1e6:+.3f} uA, settled in {settle * 1e9:.2f} ns, "
              f"charge delay {charge * 1e9:.3f} ns")
        settles.append(settle)
        charges.append(charge)
    return max(settles), max(charges)


def gears(settings, bias):
    max_step = 1 / (RING_HZ * STEPS_PER_CYCLE)
    stop = GEAR_SCHEDULE[-1][0] + GEAR_HOLD
    spice.run(deck(settings, 0, bias, max_step, GEAR_SCHEDULE), settings["dir"], "prop_gears")
    data = spice.read_wrdata(settings["dir"] / "prop_gears.txt", SIGNALS)
    t = data["time"]
    if measure.peak_to_peak(t, data["div_d"], FIRST_EDGE) < 0.2:
        raise PropError("gear changes: the ring does not oscillate")
    ring_edges = measure.crossings(t, data["div_d"], 0.0, "rise")
    centres, level = ring_mean(t, data["sink"], ring_edges[ring_edges > FIRST_EDGE / 2])
    return gear_figures(centres, level, GEAR_SCHEDULE, min(stop, centres[-1]))


def steps(settings, bias):
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = dict(zip(PGAINS, pool.map(lambda gain: response(settings, bias, gain), PGAINS)))
    for gain, (charge, half, overshoot, settle, mean) in runs.items():
        print(f"pgain {gain}: charge delay {charge * 1e9:.3f} ns, half step {half * 1e9:.3f} ns, "
              f"overshoot {overshoot * 100:.1f}%, settled in {settle * 1e9:.2f} ns, mean {mean * 1e9:+.2f} nA")
    spice.figure("charge_delay_ns", measure.worst([r[0] for r in runs.values()]) * 1e9)
    spice.figure("half_step_ns", measure.worst([r[1] for r in runs.values()]) * 1e9)
    spice.figure("overshoot_pct", measure.worst([r[2] for r in runs.values()]) * 100)
    spice.figure("settle_ns", measure.worst([r[3] for r in runs.values()]) * 1e9)
    spice.figure("mean_na_worst", measure.worst([abs(r[4]) for r in runs.values()]) * 1e9)


def gear_changes(settings, bias):
    settle, charge = gears(settings, bias)
    spice.figure("settle_ns", settle * 1e9)
    spice.figure("charge_delay_ns", charge * 1e9)


# the gear run is a bench of its own, so a rerun of the mean row leaves it out
PARTS = {"steps": steps, "gear": gear_changes}


def main(argv):
    if len(argv) > 1 or (argv and argv[0] not in PARTS):
        raise PropError(f"usage: prop.py [{' | '.join(PARTS)}], not {' '.join(argv)}")
    settings = spice.corner()
    # The fixture takes the bandgap's currents from its lone solution. The bandgap in the deck cost a
    # third of every time point, and after the release of its hold it drifted sum by 20 to 60 uV a ns
    # for tens of ns, which the switch's mean read as current.
    _, bias = startup.bandgap_point(settings, settings["dir"], tc=TC_MID)
    PARTS[argv[0] if argv else "steps"](settings, bias)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
