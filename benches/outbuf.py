"""Output buffer into 100 ohm differential with the ring tuned to 3.2 GHz."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import measure, netlist, spice, startup  # noqa: E402
from chetrim import ring  # noqa: E402

TARGET_HZ = 3.2e9
TC_MID = 16
TC_EXTREMES = (0, 31)
HZ_PER_UNIT = 13.0e6  # first guess only
# (TM, integral code) at TC 0, 16 and 31 without mismatch, from the runs of the bench, so each nominal
# run starts with a final run; a mismatch sample moves the ring by up to 20% and starts from a short run
NOMINAL_CODES = {
    "tt": {0: (183, 1037), 16: (152, 1025), 31: (127, 1043)},
    "slow": {0: (255, 1275), 16: (205, 1044), 31: (165, 1030)},
    "fast": {0: (123, 1039), 16: (105, 1019), 31: (90, 1005)},
}
OFFSET_UNITS = 10.0  # f rises close to in proportion to the summing-node current above this, at every corner
FIRST_RANGE = (1 / 1.5, 1.55)  # frequency bounds of the first run, as fractions of the target
FINAL_RANGE = (1 / 1.02, 1.02)
SETTLE = 5e-9  # the period still drifts 0.1% at 5 ns from the operating point
# a mismatch sample judges duty only: from 2.5 ns on the duty moves 0.02% and the period 0.6% (tt sample 1)
SAMPLE_SETTLE = 2.5e-9
FINAL_RUNS = 3
SEARCH_CYCLES = 5
SEARCH_STEPS_PER_CYCLE = 55
FINAL_CYCLES = 8  # duty still creeps about 0.01% in three cycles at 5 ns, so 8 cycles read within 0.02% of 20
SWING_CYCLES = 4
SWING_SETTLE = 3e-9  # the swing holds within 1 mV from 1 ns on
FINAL_STEPS_PER_CYCLE = 150
FINAL_TOLERANCE = 1e-2
PAD_CAP = "300f"
OUTBUF_PORTS = ["vdda_ob", "0", "i_ob", "vddd", "out_p", "out_n", "pad_p", "pad_n"]
WAVES = ["pad_d", "in_d", "ring_i", "ob_i"]


def deck(settings, tm, integral, tc, tag, step, stop, vce_lines, hold):
    vdd = settings["vdd"]
    body = ring.chain(settings, tm, integral, [name for name in ring.UNUSED_BIAS if name != "i_ob"], tc=tc)
    return f"""* output buffer {tag}
{spice.includes(settings)}
.option method=trap

{body}
{chr(10).join(hold)}
Vob vdda_ob 0 {vdd}
Xoutbuf vdda_ob 0 i_ob vddd out_p out_n pad_p pad_n outbuf

* pads and the receiver's 100 ohm termination, off chip
Cpad_p pad_p 0 {PAD_CAP} ; bondpad and ESD estimate
Cpad_n pad_n 0 {PAD_CAP} ; bondpad and ESD estimate
Rterm pad_p pad_n 100

.tran {step:.4g} {stop:.6g} 0 {step:.4g}

.control
set num_threads=1
run
let pad_d = v(pad_p) - v(pad_n)
let in_d = v(out_p) - v(out_n)
let ring_i = i(vring)
let ob_i = i(vob)
wrdata {tag}.txt {' '.join(WAVES)}
{chr(10).join(vce_lines)}
.endc
.end
"""


def codes_for(units):
    """(TM, integral code) nearest to a summing-node current, with the integral code near mid-scale."""
    span = ring.INTEGRAL_FULL_SCALE_UNITS
    tm = int(np.clip(round(units - ring.FLOOR_UNITS - span / 2), 0, 255))
    integral = round((units - ring.FLOOR_UNITS - tm) * ring.INTEGRAL_STEPS / span)
    return tm, int(np.clip(integral, 0, ring.INTEGRAL_TOP))


def next_units(tried, target=TARGET_HZ):
    """Summing-node current expected to give the target, from the runs so far [(units, f)].

    One run scales the current above OFFSET_UNITS in proportion; more runs give the secant through the
    two closest to the target.
    """
    if not tried:
        raise measure.MeasureError("no search runs to estimate from")
    closest = sorted(tried, key=lambda run: abs(run[1] - target))
    units, f = closest[0]
    if f <= 0:
        raise measure.MeasureError(f"search run at {units:.3f} units has no frequency")
    if len(closest) == 1:
        return OFFSET_UNITS + (units - OFFSET_UNITS) * target / f
    other_units, other_f = closest[1]
    if other_f == f or other_units == units:
        raise measure.MeasureError("two search runs at the same frequency or current")
    return units + (target - f) * (other_units - units) / (other_f - f)


def smallest_swing(t, diff, t_from):
    """Smallest peak-to-peak over the whole periods after t_from."""
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[edges > t_from]
    if edges.size < 3:
        raise measure.MeasureError("fewer than two whole periods at the pads")
    swings = []
    for start, stop in zip(edges[:-1], edges[1:]):
        sel = (t >= start) & (t <= stop)
        swings.append(float(np.max(diff[sel]) - np.min(diff[sel])))
    return min(swings)


class Bench:
    def __init__(self, settings):
        self.settings = settings
        cells = netlist.read(settings["netlist"])
        terminals = netlist.npn_terminals(cells, "ring", "xring", ring.RING_PORTS)
        terminals += netlist.npn_terminals(cells, "outbuf", "xoutbuf", OUTBUF_PORTS)
        self.vce_lines = netlist.vce_control(terminals)
        self.holds = {}
        self.vce = []

    def run(self, tm, integral, tc, bounds, cycles, steps_per_cycle, tag, settle=SETTLE):
        """One static-code run: (frequency at the pads, waveforms after settle).

        The time step suits the highest frequency in bounds and the run lasts long enough for the lowest.
        """
        if tc not in self.holds:
            self.holds[tc] = startup.bandgap_ic(self.settings, self.settings["dir"], tc=tc)
        step = 1 / (TARGET_HZ * bounds[1] * steps_per_cycle)
        stop = settle + cycles / (TARGET_HZ * bounds[0])
        text = spice.run(deck(self.settings, tm, integral, tc, tag, step, stop, self.vce_lines, self.holds[tc]),
                         self.settings["dir"], tag)
        vce = spice.measures(text).get("vce_max")
        if vce is None:
            raise spice.SimulationError(f"{tag}: no vce_max in the log")
        self.vce.append(vce)
        data = spice.read_wrdata(self.settings["dir"] / f"{tag}.txt", WAVES)
        sel = data["time"] > settle
        window = {name: values[sel] for name, values in data.items()}
        f = measure.frequency(window["time"], window["pad_d"], 0.0, skip=0, minimum_edges=4)
        per_cycle = (np.count_nonzero(sel) - 1) / ((window["time"][-1] - window["time"][0]) * f)
        if per_cycle < 0.9 * steps_per_cycle:
            raise spice.SimulationError(f"{tag}: {per_cycle:.0f} time steps per cycle, fewer than {steps_per_cycle}")
        print(f"outbuf: TC {tc} TM {tm} integral {integral} at {f / 1e9:.4f} GHz")
        return f, window

    def pads(self, tc, units, cycles, tag, settle=SETTLE, known=False):
        """(TM, integral, f, waveforms) of a final run within FINAL_TOLERANCE of the target.

        One short run at the codes for units scales the current in proportion, then final runs follow
        the secant. With known codes the short run is left out.
        """
        tried = []
        if not known:
            tm, integral = codes_for(units)
            f, _ = self.run(tm, integral, tc, FIRST_RANGE, SEARCH_CYCLES, SEARCH_STEPS_PER_CYCLE,
                            f"tc{tc:02d}_tm{tm:03d}_int{integral:04d}", settle)
            tried.append((ring.units(tm, integral), f))
            units = next_units(tried)
        for attempt in range(FINAL_RUNS):
            tm, integral = codes_for(units)
            f, window = self.run(tm, integral, tc, FINAL_RANGE, cycles, FINAL_STEPS_PER_CYCLE,
                                 tag if attempt == 0 else f"{tag}_{attempt}", settle)
            if abs(f / TARGET_HZ - 1) <= FINAL_TOLERANCE:
                return tm, integral, f, window
            if any(ring.units(tm, integral) == done for done, _ in tried):
                break
            tried.append((ring.units(tm, integral), f))
            units = next_units(tried)
        raise spice.SimulationError(f"{tag}: ring at {f / 1e9:.4f} GHz after {len(tried)} runs")


def main():
    settings = spice.corner()
    bench = Bench(settings)
    vdd = settings["vdd"]

    # duty, swing and power at mid TC
    known = NOMINAL_CODES.get(settings["name"], {})
    guess = known.get(TC_MID)
    if guess is None or settings["seed"]:
        tm, integral, f, window = bench.pads(TC_MID, OFFSET_UNITS + TARGET_HZ / HZ_PER_UNIT, FINAL_CYCLES, "final",
                                             SAMPLE_SETTLE if settings["seed"] else SETTLE)
    else:
        tm, integral, f, window = bench.pads(TC_MID, ring.units(*guess), FINAL_CYCLES, "final", known=True)
    t = window["time"]
    duty = measure.duty_cycle(t, window["pad_d"])
    ring_duty = measure.duty_cycle(t, window["in_d"])
    swings = {TC_MID: smallest_swing(t, window["pad_d"], t[0])}
    ring_power = measure.average_power(t, [(vdd, window["ring_i"])], t[0])
    outbuf_power = measure.average_power(t, [(vdd, window["ob_i"])], t[0])

    # swing at the trim extremes, ring retuned to the target at each; a mismatch sample judges duty only
    if settings["seed"]:
        print(f"outbuf: mismatch sample {settings['seed']}, swing at TC {TC_EXTREMES} not run")
    else:
        for tc in TC_EXTREMES:
            units = ring.units(*known[tc]) if tc in known else ring.units(tm, integral)
            _, _, _, extreme = bench.pads(tc, units, SWING_CYCLES, f"swing_tc{tc:02d}", SWING_SETTLE, known=tc in known)
            swings[tc] = smallest_swing(extreme["time"], extreme["pad_d"], extreme["time"][0])

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"outbuf: set to TM {tm}, integral {integral} at TC {TC_MID}; ngspice CPU {cpu:.0f} s")
    spice.figure("f_ghz", f / 1e9)
    spice.figure("duty_pct", duty)
    spice.figure("ring_duty_pct", ring_duty)
    for tc, swing in sorted(swings.items()):
        spice.figure(f"swing_tc{tc:02d}_mvppd", swing * 1e3)
    spice.figure("swing_mvppd", measure.worst(swings.values(), min) * 1e3)
    spice.figure("outbuf_power_mw", outbuf_power * 1e3)
    spice.figure("ring_power_mw", ring_power * 1e3)
    spice.figure("vce_max_v", measure.worst(bench.vce))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError) as exc:
        print(f"outbuf: {exc}", file=sys.stderr)
        sys.exit(1)
