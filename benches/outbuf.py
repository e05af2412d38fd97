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
# summing-node current in units at TC 0, 16 and 31 without mismatch, from the runs of the bench, so each
# nominal run starts with a final run. A mismatch sample starts from a short run at its corner's TC 16 current.
NOMINAL_UNITS = {
    "tt": {0: 268.4, 16: 242.4, 31: 222.9},
    "slow": {0: 335.8, 16: 292.1, 31: 260.8},
    "fast": {0: 213.5, 16: 198.0, 31: 185.6},
}
# The dacs and the proportional switch only set the current in sum, which every run retunes to the target,
# so the decks feed sum from copies of the coarse output and an ideal trim. The switch at pgain 0 leaves
# 26 nA in sum. SUM_CAP is the 0.55 pF of the dacs and 31 fF of the switch that an ac analysis found on
# sum at the tt codes of TC 16.
UNIT_AMPS = 2e-6
COPY_UNITS = 5  # the coarse output's 10 uA
# the bulk carries 85% of the first current, so the trim stays positive for a sample that needs 15% less
BULK_SHARE = 0.85
SUM_CAP = "580f"
UNUSED_BIAS = ("i_idac", "i_prop", "i_div", "i_c2c", "i_pd")
# Hz per unit near the target, for the estimate from one run, from the two runs of every mismatch sample (13.1
# to 14.0, 12.1 to 14.0 and 13.9 to 15.0 MHz at tt, slow and fast). A corner without one scales the current above
# OFFSET_UNITS in proportion, which left finals up to 1.1% off at slow and fast.
SEARCH_GAIN = {"tt": 13.6e6, "slow": 12.7e6, "fast": 14.4e6}
OFFSET_UNITS = 10.0
FIRST_RANGE = (1 / 1.5, 1.55)  # frequency bounds of the first run, as fractions of the target
# mismatch samples at their corner's TC 16 current ran at 0.94 to 1.08 times the target (seeds 1 to 20), so
# their first run is bounded more tightly. One above 1.22 times the target would fail the steps-a-cycle check.
SAMPLE_RANGE = (1 / 1.25, 1.1)
FINAL_RANGE = (1 / 1.02, 1.02)
SETTLE = 5e-9  # the period still drifts 0.1% at 5 ns from the operating point
# a mismatch sample judges duty only: from 2.5 ns on the duty moves 0.02% and the period 0.6% (tt sample 1)
SAMPLE_SETTLE = 2.5e-9
# A sample's search run only sets its final current, so it reads the frequency from 1.5 ns, 0.5 ns after the
# last sample's ring settles into its fundamental. The ring then still runs 0.23 to 0.41% faster than from
# 2.5 ns (seeds 1 to 20 at every corner), and the reading is scaled back by the corner's mean.
SEARCH_SETTLE = 1.5e-9
EARLY_DRIFT = {"tt": 1.0028, "slow": 1.0034, "fast": 1.0034}
FINAL_RUNS = 3
SEARCH_CYCLES = 4  # only sets the final current, and every sample's final run landed within 0.3%
SEARCH_STEPS_PER_CYCLE = 55
FINAL_CYCLES = 8  # duty still creeps about 0.01% in three cycles at 5 ns, so 8 cycles read within 0.02% of 20
SWING_CYCLES = 4
SWING_SETTLE = 3e-9  # the swing holds within 1 mV from 1 ns on
FINAL_STEPS_PER_CYCLE = 150
# a sample reads duty alone from interpolated crossings, and 75 steps over 6 cycles moved it by at most
# 0.008 points against 150 steps over 8 (samples 1 to 3 at tt, slow and fast)
SAMPLE_CYCLES = 6
SAMPLE_STEPS_PER_CYCLE = 75
FINAL_TOLERANCE = 1e-2
PAD_CAP = "300f"
OUTBUF_PORTS = ["vdda_ob", "0", "i_ob", "vddd", "out_p", "out_n", "pad_p", "pad_n"]
WAVES = ["pad_d", "in_d", "ring_i", "ob_i"]


def deck(settings, units, copies, tc, tag, step, stop, vce_lines, hold):
    vdd, vddd = settings["vdd"], settings["vddd"]
    loads = "\n".join(f"XM{name} {name} {name} 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u"
                      for name in UNUSED_BIAS)
    return f"""* output buffer {tag}
{spice.includes(settings)}
.option method=trap

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vring vdda_ring 0 {vdd}

* bias, unused outputs into copies of their input diodes
Xbandgap vdda vddd 0 vddd {ring.binary(tc, 5)} i_cdac i_idac i_prop i_ring i_div i_c2c i_pd i_ob bandgap
{loads}

* summing-node current in place of the dacs and the proportional switch
XMbulk_ref i_cdac i_cdac 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbulk sum i_cdac 0 0 sg13_hv_nmos w=4u l=1u m={copies} as=1.36p ad=1.36p ps=8.68u pd=8.68u
Itrim sum 0 {trim_amps(units, copies):.6g}
Csum sum 0 {SUM_CAP} ; dac and switch load

Xring vdda_ring 0 sum i_ring div_p div_n out_p out_n ring

* cml_div4 input: 150 fF coupling caps into about 20 fF of base, plus 10 fF of wire
Cload_div_p div_p 0 28f
Cload_div_n div_n 0 28f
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


def bulk_copies(units):
    return int(BULK_SHARE * units / COPY_UNITS)


def trim_amps(units, copies):
    """Trim current that brings the bulk's nominal current up to units."""
    return (units - copies * COPY_UNITS) * UNIT_AMPS


def next_units(tried, target=TARGET_HZ, gain=None):
    """Summing-node current expected to give the target, from the runs so far [(units, f)].

    One run moves the current by gain (Hz per unit), or without one scales it above OFFSET_UNITS in
    proportion. More runs give the secant through the two closest to the target.
    """
    if not tried:
        raise measure.MeasureError("no search runs to estimate from")
    closest = sorted(tried, key=lambda run: abs(run[1] - target))
    units, f = closest[0]
    if f <= 0:
        raise measure.MeasureError(f"search run at {units:.3f} units has no frequency")
    if len(closest) == 1 and gain:
        return units + (target - f) / gain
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
        self.gain = SEARCH_GAIN.get(settings["name"])

    def run(self, units, copies, tc, bounds, cycles, steps_per_cycle, tag, settle=SETTLE):
        """One run at a fixed summing-node current: (frequency at the pads, waveforms after settle).

        The time step suits the highest frequency in bounds and the run lasts long enough for the lowest.
        """
        if tc not in self.holds:
            self.holds[tc] = startup.bandgap_ic(self.settings, self.settings["dir"], tc=tc)
        step = 1 / (TARGET_HZ * bounds[1] * steps_per_cycle)
        stop = settle + cycles / (TARGET_HZ * bounds[0])
        text = spice.run(deck(self.settings, units, copies, tc, tag, step, stop, self.vce_lines, self.holds[tc]),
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
        print(f"outbuf: TC {tc} at {units:.3f} units ({copies} copies and {trim_amps(units, copies) * 1e6:.2f} uA) "
              f"at {f / 1e9:.4f} GHz")
        return f, window

    def pads(self, tc, units, cycles, tag, settle=SETTLE, known=False, first_range=FIRST_RANGE,
             steps_per_cycle=FINAL_STEPS_PER_CYCLE, search_settle=None):
        """(units, f, waveforms) of a final run within FINAL_TOLERANCE of the target.

        One short run at units scales the current in proportion, then final runs follow the secant.
        With a known current the short run is left out. The bulk is set once from the first units.
        A short run that settles for less than the final runs has its frequency scaled by EARLY_DRIFT.
        """
        copies = bulk_copies(units)
        tried = []
        if not known:
            early = search_settle is not None and search_settle < settle
            f, _ = self.run(units, copies, tc, first_range, SEARCH_CYCLES, SEARCH_STEPS_PER_CYCLE,
                            f"tc{tc:02d}_search", search_settle if early else settle)
            if early:
                f /= EARLY_DRIFT.get(self.settings["name"], 1.0)
            tried.append((units, f))
            units = next_units(tried, gain=self.gain)
        for attempt in range(FINAL_RUNS):
            f, window = self.run(units, copies, tc, FINAL_RANGE, cycles, steps_per_cycle,
                                 tag if attempt == 0 else f"{tag}_{attempt}", settle)
            if abs(f / TARGET_HZ - 1) <= FINAL_TOLERANCE:
                return units, f, window
            tried.append((units, f))
            units = next_units(tried, gain=self.gain)
        raise spice.SimulationError(f"{tag}: ring at {f / 1e9:.4f} GHz after {len(tried)} runs")


def main():
    settings = spice.corner()
    bench = Bench(settings)
    vdd = settings["vdd"]

    # duty, swing and power at mid TC
    known = NOMINAL_UNITS.get(settings["name"], {})
    guess = known.get(TC_MID)
    settle = SAMPLE_SETTLE if settings["seed"] else SETTLE
    if guess is None:
        units, f, window = bench.pads(TC_MID, OFFSET_UNITS + TARGET_HZ / HZ_PER_UNIT, FINAL_CYCLES, "final", settle)
    elif settings["seed"]:
        units, f, window = bench.pads(TC_MID, guess, SAMPLE_CYCLES, "final", settle, first_range=SAMPLE_RANGE,
                                      steps_per_cycle=SAMPLE_STEPS_PER_CYCLE, search_settle=SEARCH_SETTLE)
    else:
        units, f, window = bench.pads(TC_MID, guess, FINAL_CYCLES, "final", known=True)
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
            _, _, extreme = bench.pads(tc, known.get(tc, units), SWING_CYCLES, f"swing_tc{tc:02d}", SWING_SETTLE,
                                       known=tc in known)
            swings[tc] = smallest_swing(extreme["time"], extreme["pad_d"], extreme["time"][0])

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"outbuf: set to {units:.3f} units at TC {TC_MID}; ngspice CPU {cpu:.0f} s")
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
