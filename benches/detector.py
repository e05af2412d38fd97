import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import measure, netlist, spice  # noqa: E402
from chetrim.detector import (FIRST_EDGE, PERIOD, POWER_UP, clock_lead, copied_parts, fixture,  # noqa: E402
                              flip_search, joined_flips, run_retried, starting_point, transition_time)

CLOCK_SIGNALS = ["ref", "fb", "bb_d", "bb", "i_pd_a", "i_pd_d"]
# Each power-up lasts at least twice the bias start-up (0.51, 0.88 and 0.44 us at tt, slow and fast). From
# 1 us on, the detector's bias current at tt stays within 0.07% of its value at 2 us (nominal and samples).
POWER_UPS = {"tt": 1.2e-6, "fast": 1.2e-6}


def clock_deck(settings, max_step, vce_lines, start):
    """fb at half the reference rate, edges on the falling ref edges, so every ref edge flips the output."""
    stop = FIRST_EDGE + 2 * PERIOD + 3e-9
    return f"""* detector clock to output
{fixture(settings, PERIOD / 2, 2 * PERIOD, start)}
.tran {max_step:.4g} {stop:.6g} 0 {max_step:.4g}

.control
set num_threads=1
run
let bb_d = v(bb_p) - v(bb_n)
let i_pd_a = i(vpd_a)
let i_pd_d = i(vpd_d)
wrdata clock.txt v(ref) v(fb) bb_d v(bb) i_pd_a i_pd_d
{chr(10).join(vce_lines)}
.endc
.end
"""


def clock_figures(data, settings):
    """Worst ref-to-output delays over the flips after the first edge, and the detector's power."""
    vddd = settings["vddd"]
    t = data["time"]
    ref_edges = measure.crossings(t, data["ref"], vddd / 2, "rise")
    flips = measure.crossings(t, data["bb_d"], 0.0, "both")
    cmos = measure.crossings(t, data["bb"], vddd / 2, "both")
    clk_to_q, cmos_delay = [], []
    for edge in ref_edges[1:]:
        after = flips[(flips > edge) & (flips < edge + PERIOD / 2)]
        after_cmos = cmos[(cmos > edge) & (cmos < edge + PERIOD / 2)]
        if after.size != 1 or after_cmos.size != 1:
            raise measure.MeasureError(f"no single output flip after the ref edge at {edge:.4g} s")
        clk_to_q.append(after[0] - edge)
        cmos_delay.append(after_cmos[0] - edge)
    if len(clk_to_q) < 2:
        raise measure.MeasureError(f"only {len(clk_to_q)} output flips")

    # two whole reference periods, one flip each way
    window = t <= ref_edges[2]
    power = measure.average_power(
        t[window], [(settings["vdd"], data["i_pd_a"][window]), (vddd, data["i_pd_d"][window])], ref_edges[0])
    settled = t > ref_edges[1] - 1e-9
    high = float(np.max(data["bb_d"][settled]))
    low = float(np.min(data["bb_d"][settled]))
    return measure.worst(clk_to_q), measure.worst(cmos_delay), power, high, low


def pin_edges(data, vddd):
    """20 to 80% times of the rising ref and fb edges at the detector's pins, after the first reference edge."""
    after = FIRST_EDGE + PERIOD / 4
    return (transition_time(data["time"], data["ref"], vddd, "rise", after)[0],
            transition_time(data["time"], data["fb"], vddd, "rise", after)[0])


def flip_figures(rising, falling):
    """Offset as the pin skew midway between the flip points, and the hysteresis between them."""
    rising_at, falling_at, skew, disagree = joined_flips(rising, falling)
    return (rising_at + falling_at) / 2 + skew, rising_at - falling_at, disagree


def main():
    settings = spice.corner()
    work = settings["dir"]

    cells = netlist.read(settings["netlist"])
    terminals = netlist.npn_terminals(
        cells, "bbpd", "xbbpd", ["vdda_pd", "vddd_pd", "0", "i_pd", "ref", "fb", "bb_p", "bb_n", "bb"])
    vce_lines = netlist.vce_control(terminals)

    start = starting_point(settings, POWER_UPS.get(settings["name"], POWER_UP))

    # the clock run and the two flip searches need nothing of each other, so they run side by side
    nominal = not settings["seed"]
    with ThreadPoolExecutor(3) as pool:
        clock_run = pool.submit(run_retried, lambda step: clock_deck(settings, step, vce_lines, start), settings,
                                "clock") if nominal else None

        # the two searches' lead decks are the same deck, so one run serves both
        lead = clock_lead(settings, start, copied_parts(settings), "flip")
        flips = [pool.submit(flip_search, settings, start, direction, lead=lead) for direction in ("rising", "falling")]

        # clock to output, power, VCE and the pin edges, on the nominal run only
        clock = None
        if clock_run is None:
            print(f"detector: mismatch sample {settings['seed']}, clock to output not run")
        else:
            text = clock_run.result()
            vce = spice.measures(text).get("vce_max")
            if vce is None:
                raise spice.SimulationError("no vce_max in the clock run")
            data = spice.read_wrdata(work / "clock.txt", CLOCK_SIGNALS)
            clk_to_q, cmos_delay, power, high, low = clock_figures(data, settings)
            ref_edge, fb_edge = pin_edges(data, settings["vddd"])
            clock = clk_to_q, cmos_delay, power, vce, ref_edge, fb_edge
            print(f"detector: bb_p - bb_n swings from {low:.3f} V to {high:.3f} V")

        # flip points from each side; the offset lies midway between them
        rising, falling = (future.result() for future in flips)
        offset, hysteresis, disagree = flip_figures(rising, falling)
        skew = (rising[1] + falling[1]) / 2
        print(f"detector: flips at fb {(rising[0] + skew) * 1e12:.3f} ps rising and "
              f"{(falling[0] + skew) * 1e12:.3f} ps falling at the pins, fb path "
              f"{skew * 1e12:+.3f} ps from the sources' shift")
        if disagree:
            print(f"detector: {disagree} search steps gave unlike decisions on bb_p - bb_n and on bb")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"detector: ngspice CPU {cpu:.0f} s")
    spice.figure("offset_ps", offset * 1e12)
    spice.figure("hysteresis_ps", hysteresis * 1e12)
    if clock is not None:
        clk_to_q, cmos_delay, power, vce, ref_edge, fb_edge = clock
        spice.figure("clk_to_q_ps", clk_to_q * 1e12)
        spice.figure("cmos_delay_ns", cmos_delay * 1e9)
        spice.figure("pd_power_mw", power * 1e3)
        spice.figure("vce_max_v", vce)
        spice.figure("ref_edge_ps", ref_edge * 1e12)
        spice.figure("fb_edge_ps", fb_edge * 1e12)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError) as exc:
        print(f"detector: {exc}", file=sys.stderr)
        sys.exit(1)
