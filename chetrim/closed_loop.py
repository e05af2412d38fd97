"""Closed loop on transistors at 3.2 GHz (M = 8), with the logic in d_cosim.

The lock code comes in two stages. Open-loop runs of the bias, DACs and ring
alone (chain() of chetrim/ring.py) give TM and the integral code at which the
ring runs at 3.2 GHz, and the integral step. The whole loop's probe run then
measures the ring at its preset code before the loop acts, and the start code
is set from that, because the ring in the whole loop runs apart from the open
loop (its real loads, and the bias as the other blocks draw it).

Figures compared with the model after the start's phase step:

peak phase error
    The largest phase error at the detector's inputs after the first zero
    crossing of the run, which is the overshoot of the first rung and what
    follows it. The start error itself is left out, since both runs begin
    from the same value.

settling time
    The first reference cycle from which the phase error stays within three
    tracking steps (SETTLE_STEPS, about 8.5 ps at tt) of its final value,
    the mean of the last eight cycles (SETTLE_TAIL), to the end of the run.

Lock drops are judged from the waveforms after the logic first flags lock.
Every stretch of cycles with a phase error beyond 30 ps either way
(DROP_BOUND_PS), or with a detector run longer than the three cycles that the
lock rule allows (LOCK_RUN), counts as one drop.

Dither is the peak-to-peak time-interval error of the output pads' rising
edges over a 16-cycle window in tracking, against an ideal clock at the
reference's own ratio. The model's figure for the same window is the peak-to-
peak of its phase error at the reference edges over the same cycles.
"""

import csv
import math
from concurrent.futures import ThreadPoolExecutor
import resource
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from chetrim import measure, netlist, ring, sequencer, spice, startup

ROOT = spice.ROOT
COSIM = ROOT / "build/cosim/chetrim_cosim.so"
TOP = ROOT / "blocks/chetrim_analog.sp"

PERIOD = 10e-9
EDGE = 40e-12
M = 8
M_CODE = M - 5
TARGET_HZ = 4 * M / PERIOD
TC_MID = 16
CODE_MID = 1024
CODE_MAX = 2047
UNIT_LSB = 2048 / 48  # integral LSB in one fine TM unit
TRACK_PGAIN = sequencer.tracking_pgain(sequencer.FIELDS["track_pgain"][0], M_CODE)

DEFAULT_START = (-8, 200e-12)  # integral offset in LSB, phase error in s (fb late)

RUN_CYCLES = 50
STEPS_PER_RING_CYCLE = 50
DITHER_STEPS_PER_RING_CYCLE = 50  # the pads' crossings are interpolated on a smooth edge
DITHER_WINDOW = 16
DITHER_LEAD = 4  # tracking cycles before the window
RESET_CYCLE = 1  # logic reset released in the middle of this reference cycle, after the ring's start
FIRST_START_CYCLE = 2  # a rung that acts earlier meets no divided edge
DIVIDER_RELEASE = 2e-9
PROBE_DELAY = 0.5e-9
PROBE_CYCLES = 5
PROBE_SETTLE = 15e-9  # the ring's start from the operating point takes 10 to 15 ns
KICK = 0.05  # initial imbalance of the first ring stage, V
OP_TRIES = 4
# The specification allows a single transistor run of 30 minutes a corner; a
# longer one takes its two-run form (behavioural settling run, then ten
# transistor cycles started in lock), so a run projected past this stops.
RUN_BUDGET_S = 30 * 60
OP_AGREEMENT = 2e-4
MODEL_START_LIMIT = 64
MODEL_TRIES = 5

OPEN_SETTLE = 5e-9
OPEN_CYCLES = 32
OPEN_STEPS = 55
BAND_TRIES = 4
CODE_TRIES = 3

DROP_BOUND_PS = 30.0
LOCK_RUN = 3
SETTLE_STEPS = 3
SETTLE_TAIL = 8

# logic lines; d_cosim takes every vector MSB first, the input vectors
# (din_loop, din_preset) and then the output vectors (dout_dac, dout_loop,
# dout_status) of rtl/chetrim_cosim.sv
DIN = (["strap_track"] + [f"strap_tc{i}" for i in range(4, -1, -1)] + ["strap_m1", "strap_m0", "strap_preset"]
       + [f"cnt{i}" for i in range(10, -1, -1)] + ["ovf", "bb", "rst_n", "ref"]
       + [f"strap_int{i}" for i in range(10, -1, -1)] + [f"strap_tm{i}" for i in range(7, -1, -1)])
DOUT = ([f"tmc{i}" for i in range(14, -1, -1)] + [f"tmf{i}" for i in range(14, -1, -1)]
        + [f"l_pg{i}" for i in range(7, -1, -1)] + [f"l_it{i}" for i in range(6, -1, -1)]
        + [f"l_ib{i}" for i in range(7, -1, -1)]
        + [f"code{i}" for i in range(10, -1, -1)] + [f"state{i}" for i in range(3, -1, -1)]
        + ["gear1", "gear0", "fail", "lock", "cnt_clr", "cnt_en", "div_rst_logic", "en"]
        + [f"tc{i}" for i in range(4, -1, -1)] + ["m1", "m0"])

CORE_PORTS = (
    ["vdda", "vddd", "0", "ref", "en"] + [f"tc{i}" for i in range(5)]
    + [f"tmc{i}" for i in range(15)] + [f"tmf{i}" for i in range(15)]
    + [f"l_it{i}" for i in range(7)] + [f"l_ib{i}" for i in range(8)]
    + [f"l_pg{i}" for i in range(8)]
    + ["m0", "m1", "div_rst_n", "cnt_en", "cnt_clr", "bb"] + [f"cnt{i}" for i in range(11)]
    + ["ovf", "pad_p", "pad_n"]
)
STATIC_LINES = ["en"] + [f"tc{i}" for i in range(4, -1, -1)]
INTEGRAL_LINES = [f"l_it{i}" for i in range(7)] + [f"l_ib{i}" for i in range(8)]
RECORDED = (["ref", "xcore.fb", "xcore.clk4", "bb", "lock", "gear0", "gear1", "div_rst_logic"]
            + [f"l_pg{i}" for i in range(8)] + INTEGRAL_LINES)
COLUMNS = ["ref", "fb", "clk4"] + RECORDED[3:]


# summing node current, the drain current of the ring's input diode
SUM_CURRENT = "@n.xcore.xring.xms.nsg13_hv_pmos[ids]"
START_CYCLE_FROM = 0.5  # part of a reference cycle after its edge from which its current is averaged

# detector output levels below vdda, for the latch's state at the operating point
LATCH_HIGH_DROP, LATCH_LOW_DROP = 0.05, 0.45
LATCH_HELD = 0.2  # V between bb_p and bb_n for a resolved latch
# The operating point falls back on gmin stepping, which drops a nodeset, and the slave's standing data
# current then puts the latch on the master's side. A current across the outputs of four times that
# standing current, in the operating point only, tips the latch; it moves them by about 40 mV.
LATCH_FORCE = 10e-6


class LoopError(RuntimeError):
    pass


def integral_lines(code):
    """Levels of the integral DAC's lines for an 11-bit code, {line: 0 or 1}."""
    if not 0 <= code <= CODE_MAX:
        raise LoopError(f"integral code {code} outside 0 to {CODE_MAX}")
    lines = {f"l_it{i}": int(code >> 8 > i) for i in range(7)}
    lines.update({f"l_ib{i}": (code >> i) & 1 for i in range(8)})
    return lines


def code_from_lines(levels):
    """11-bit integral code from the DAC's line levels, the inverse of integral_lines."""
    return measure.segmented_code([levels[f"l_it{i}"] for i in range(7)], [levels[f"l_ib{i}"] for i in range(8)], 256)


# open-loop runs of bias, DACs and ring

def open_loop_deck(settings, ring, chain_text, tag, hold):
    step = 1 / (TARGET_HZ * OPEN_STEPS)
    stop = OPEN_SETTLE + OPEN_CYCLES / TARGET_HZ * 1.2
    return ring.free_run(settings, f"chetrim open loop {tag}", chain_text, hold, step, stop,
                         [f"wrdata {tag}.txt div_d v(xring.tail_ref) v(xring.tail1)"])


@dataclass
class OpenRun:
    f_hz: float
    tail_ref_v: float  # the tails' mirror gate, mean over the window
    tail_v: float  # a stage's tail node, mean over the window


def open_loop_run(settings, ring, hold, tm, code):
    """Free-running ring frequency and tail bias at static codes, from the ring and DAC deck alone."""
    work = Path(settings["dir"])
    tag = f"open_tm{tm:03d}_code{code:04d}"
    text = ring.chain(settings, tm, code, tc=TC_MID)
    spice.run(open_loop_deck(settings, ring, text, tag, hold), work, tag)
    data = spice.read_wrdata(work / f"{tag}.txt", ["div_d", "tail_ref", "tail"])
    sel = data["time"] > OPEN_SETTLE
    if np.count_nonzero(sel) < 2:
        raise spice.SimulationError(f"{tag}: run ended before the measurement window")
    f = measure.frequency(data["time"][sel], data["div_d"][sel], 0.0, minimum_edges=OPEN_CYCLES // 2)
    print(f"loop: open loop at TM {tm} code {code}: {f / 1e9:.5f} GHz")
    return OpenRun(f, float(np.mean(data["tail_ref"][sel])), float(np.mean(data["tail"][sel])))


@dataclass
class OpenLoop:
    tm: int
    lock_code: float
    slope: float  # Hz per integral LSB
    runs: dict  # {code: OpenRun} at tm


def find_codes(settings, corner, fit_span=0):
    """TM, lock code and integral step at which the open loop runs at 3.2 GHz.

    TM starts from the corner's characterised f(TM) and moves by whole fine
    units until the ring at mid-scale lies within half a unit of the target.
    The lock code, a fraction of an LSB, comes from secant steps on the
    integral code. With fit_span, two more runs at the lock code +-fit_span
    give the oscillator's fit for the settling run.
    """
    hold = startup.bandgap_ic(settings, Path(settings["dir"]))
    unit_hz = corner.integral_step_hz * UNIT_LSB
    runs = {}

    def f_at(tm, code):
        if (tm, code) not in runs:
            runs[tm, code] = open_loop_run(settings, ring, hold, tm, code)
        return runs[tm, code].f_hz

    tm = int(np.clip(round(float(np.interp(TARGET_HZ, corner.tm_freq_hz, corner.tm_codes))), 0, 255))
    for _ in range(BAND_TRIES):
        shift = round((TARGET_HZ - f_at(tm, CODE_MID)) / unit_hz)
        if shift == 0:
            break
        tm = int(np.clip(tm + shift, 0, 255))
    else:
        raise LoopError(f"TM did not settle within {BAND_TRIES} open-loop runs")

    slope = corner.integral_step_hz
    code, f = CODE_MID, f_at(tm, CODE_MID)
    for _ in range(CODE_TRIES):
        step = int(round((TARGET_HZ - f) / slope))
        if step == 0:
            break
        following = int(np.clip(code + step, 0, CODE_MAX))
        f_following = f_at(tm, following)
        if following != code:
            slope = (f_following - f) / (following - code)
        if slope <= 0:
            raise LoopError("the ring does not speed up with the integral code")
        code, f = following, f_following
    lock_code = code + (TARGET_HZ - f) / slope
    if not 0 < lock_code < CODE_MAX:
        raise LoopError(f"lock code {lock_code:.1f} at TM {tm} lies on or beyond a rail")
    print(f"loop: open loop at 3.2 GHz with TM {tm} and code {lock_code:.2f}, {slope / 1e6:.4f} MHz per LSB")
    if fit_span:
        sides = [code for code in (int(np.clip(round(lock_code) + side * fit_span, 0, CODE_MAX)) for side in (-1, 1))
                 if (tm, code) not in runs]
        with ThreadPoolExecutor(2) as pool:
            fitted = list(pool.map(lambda code: open_loop_run(settings, ring, hold, tm, code), sides))
        runs.update({(tm, code): run for code, run in zip(sides, fitted)})
    return OpenLoop(tm, lock_code, slope, {code: run for (at, code), run in runs.items() if at == tm})


def worst_start(corner):
    """(integral offset, phase error in s, ranked) of the start that the model locks last."""
    try:
        from chetrim import model_bench
    except ImportError:
        model_bench = None
    finder = getattr(model_bench, "worst_start", None)
    if finder is None:
        print(f"loop: the model gives no ranking of the four starts, so the loop starts from "
              f"{DEFAULT_START[0]} LSB and {DEFAULT_START[1] * 1e12:+.0f} ps")
        return DEFAULT_START[0], DEFAULT_START[1], False
    case = finder(corner)
    print(f"loop: the model's worst start is {case['offset_lsb']:+d} LSB and {case['phase_ps']:+.0f} ps "
          f"({case['cycles']} cycles to lock)")
    return int(case["offset_lsb"]), case["phase_ps"] * 1e-12, True


# closed-loop decks

def strap_levels(tm, code, track=0):
    """The logic's strap inputs for its preset mode, {node: 0 or 1}; track closes straight into tracking."""
    levels = {"strap_preset": 1, "strap_track": track}
    for name, value, width in (("strap_tc", TC_MID, 5), ("strap_m", M_CODE, 2), ("strap_int", code, 11),
                               ("strap_tm", tm, 8)):
        levels.update({f"{name}{i}": (value >> i) & 1 for i in range(width)})
    return levels


def preset_outputs(tm, code, track=0):
    """Logic outputs while it holds the presets, {node: 0 or 1}; with track, the tracking pgain."""
    pgain = TRACK_PGAIN if track else 0
    out = {f"tmc{i}": int(i < tm >> 4) for i in range(15)}
    out.update({f"tmf{i}": int(i < tm & 15) for i in range(15)})
    out.update(integral_lines(code))
    out.update({f"l_pg{i}": (pgain >> i) & 1 for i in range(8)})
    out.update({"cnt_en": 0, "cnt_clr": 0, "en": 1})
    out.update({f"tc{i}": (TC_MID >> i) & 1 for i in range(5)})
    out.update({"m1": (M_CODE >> 1) & 1, "m0": M_CODE & 1})
    return out


@dataclass(frozen=True)
class Timing:
    ref_delay: float
    period: float = PERIOD

    @property
    def reset_release(self):
        return self.ref_delay + (RESET_CYCLE + 0.5) * self.period


def common(settings, timing, top=None):
    vddd = settings["vddd"]
    period = timing.period
    # rshunt puts 1 pA/V on every node, a thousandth of a summing-node LSB at worst; without it the whole
    # loop's operating point fails at the fast corner (the ring's VBE reference)
    return f"""{spice.includes(settings, stdcells=True, extra=[top or TOP])}
.option method=trap rshunt=1e12

Vdda vdda 0 {settings['vdd']}
Vddd vddd 0 {vddd}
Vbench vbench 0 {vddd}

* reference behind a kit buffer
Vrefsrc refsrc 0 pulse(0 {vddd} {timing.ref_delay:.9g} {EDGE} {EDGE} {period / 2 - EDGE:.9g} {period:.9g})
Xrefbuf ref refsrc vbench 0 sg13g2_buf_2
Cw_ref ref 0 10f ; reference routing to the detector and the logic

* resets; the bench releases the divider itself to set the start phase
* rst_n falls 1 ps after the operating point, because the logic's reset is asynchronous on that edge. Held
* low from time zero, it would reach the logic only at the first reference edge, and en, tc and the codes
* would sit at 0 V until then.
Vrst rst_n 0 pwl(0 {vddd} 1p 0 {timing.reset_release:.9g} 0 {timing.reset_release + 50e-12:.9g} {vddd})
Vdivrst divrst_src 0 pwl(0 0 {DIVIDER_RELEASE} 0 {DIVIDER_RELEASE + 50e-12} {vddd})
Xdivrstbuf div_rst_n divrst_src vbench 0 sg13g2_buf_1

Xcore {' '.join(CORE_PORTS)} chetrim_analog

* output load, 100 ohm differential
Rload pad_p pad_n 100
Cpad_p pad_p 0 200f
Cpad_n pad_n 0 200f
"""


def held_top(work, currents, top=TOP):
    """A copy of the analog top whose bandgap is replaced by its own output currents."""
    text = Path(top).read_text()
    line = next(row for row in text.splitlines() if row.lower().startswith("xbandgap "))
    sources = "\n".join(f"Ihold_{name} vdda {name} {currents[name]:.6g}" for name in startup.OUTPUTS)
    path = Path(work) / f"{Path(top).stem}_held.sp"
    path.write_text(text.replace(line, sources))
    return path


def latch_lines(settings, decision):
    """Operating point lines that put the detector's output latch in the state of a decision."""
    vdd, vddd = settings["vdd"], settings["vddd"]
    high, low = vdd - LATCH_HIGH_DROP, vdd - LATCH_LOW_DROP
    plus, minus = (high, low) if decision else (low, high)
    lowered, raised = ("xcore.bb_n", "xcore.bb_p") if decision else ("xcore.bb_p", "xcore.bb_n")
    return (f".nodeset v(xcore.bb_p)={plus:.4g} v(xcore.bb_n)={minus:.4g} v(bb)={vddd if decision else 0:.4g}\n"
            f"Ilatch {lowered} {raised} {LATCH_FORCE:.3g}")


def latch_state(voltages):
    """Decision that the detector's latch holds at an operating point, or None when it is not resolved."""
    held = voltages["xcore.bb_p"] - voltages["xcore.bb_n"]
    if abs(held) < LATCH_HELD:
        return None
    return int(held > 0)


def operating_point_deck(settings, tm, code, top, track=0, decision=None):
    vddd = settings["vddd"]
    held = "\n".join(f"V{node} {node} 0 {vddd if level else 0}"
                     for node, level in preset_outputs(tm, code, track).items())
    latch = "" if decision is None else latch_lines(settings, decision)
    return f"""* chetrim loop operating point
{common(settings, Timing(1.0), top)}
{held}
{latch}

.control
set num_threads=1
op
print all > op.txt
.endc
.end
"""


def start_point(settings, tm, code, top=TOP, track=0, decision=None):
    """Node voltages of the loop at rest with its presets, the detector's latch at decision when given.

    The loop's operating point is solved around the bandgap's output
    currents, and the bandgap again at the voltages that the blocks give its
    outputs, until the two agree. Currents taken from the bandgap with its
    outputs at other voltages leave the ring's bias settling for hundreds of
    ns after the start.
    """
    work = Path(settings["dir"])
    _, currents = startup.bandgap_point(settings, work)
    for _ in range(OP_TRIES):
        spice.run(operating_point_deck(settings, tm, code, held_top(work, currents, top), track, decision),
                  work, "op")
        loop_op = startup.read_op(work / "op.txt")
        outputs = {name: loop_op[f"xcore.{name}"] for name in startup.OUTPUTS}
        inner, solved = startup.bandgap_point(settings, work, outputs)
        moved = max(abs(solved[name] / currents[name] - 1) for name in startup.OUTPUTS)
        currents = solved
        if moved < OP_AGREEMENT:
            break
    else:
        raise LoopError(f"the loop and its bandgap still differ by {100 * moved:.3f}% after {OP_TRIES} solutions")
    voltages = {k: v for k, v in loop_op.items() if "#" not in k}
    voltages.update({f"xcore.xbandgap.{k}": v for k, v in inner.items()})
    if decision is not None and latch_state(voltages) != decision:
        raise LoopError(f"the detector's latch is not solved at bb = {decision} (bb_p - bb_n = "
                        f"{voltages['xcore.bb_p'] - voltages['xcore.bb_n']:+.3f} V)")
    return voltages


def loop_deck(settings, tm, code, timing, stop, step, start, saves, control, tag, track=0, top=None, options=""):
    vddd = settings["vddd"]
    straps = "\n".join(f"V{node} {node} 0 {vddd if level else 0}"
                       for node, level in strap_levels(tm, code, track).items())
    start = dict(start)
    if top is None:
        start["xcore.xring.stage1_p"] += KICK
    ic_lines = [f".ic v({node})={volts:.9g}" for node, volts in sorted(start.items())]
    digital_in = [f"d_{n}" for n in DIN]
    presets = preset_outputs(tm, code, track)
    high = [n for n in DOUT if presets.get(n) and n not in STATIC_LINES]
    low = [n for n in DOUT if not presets.get(n) and n not in STATIC_LINES]
    digital_out = [f"d_{n}" for n in DOUT]
    return f"""* chetrim closed loop {tag}
{common(settings, timing, top)}
{options}

* logic straps, strap_preset too, static from the operating point
{straps}

* logic in d_cosim
* Every output bridge sits at 0 V at the operating point and moves to the logic's value at the first step.
* en and tc go straight into the bandgap, so their bridge switches in 1 ps. Half a nanosecond of en low
* pulls the bandgap's power-down and its bias then takes over 100 ns to recover.
Aadc [{' '.join(DIN)}] [{' '.join(digital_in)}] adc_logic
Alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic_model
Adac_high [{' '.join('d_' + n for n in high)}] [{' '.join(high)}] dac_high
Adac_low [{' '.join('d_' + n for n in low)}] [{' '.join(low)}] dac_low
Adac_static [{' '.join('d_' + n for n in STATIC_LINES)}] [{' '.join(STATIC_LINES)}] dac_static
.model adc_logic adc_bridge(in_low={0.4 * vddd:.4g} in_high={0.6 * vddd:.4g} rise_delay=1p fall_delay=1p)
.model dac_high dac_bridge(out_low=0 out_high={vddd} out_undef={vddd} t_rise=100p t_fall=100p input_load=1f)
.model dac_low dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=100p t_fall=100p input_load=1f)
.model dac_static dac_bridge(out_low=0 out_high={vddd} out_undef={vddd} t_rise=1p t_fall=1p input_load=1f)
.model logic_model d_cosim(simulation="{COSIM}" delay=1p)

* start from the operating point with the presets applied
{chr(10).join(ic_lines)}

.tran {step:.4g} {stop:.9g} 0 {step:.4g}

.control
set num_threads=1
save {' '.join(saves)}
run
{chr(10).join(control)}
.endc
.end
"""


def wrdata_line(tag, extra=()):
    return f"wrdata {tag}.txt {' '.join([f'v({n})' for n in RECORDED] + list(extra))}"


def read_run(path, extra=()):
    return spice.read_wrdata(path, COLUMNS + list(extra))


def cycle_table(run, ref_edges, fb_edges, vddd, period=PERIOD):
    """One row a reference cycle from the run's waveforms, from the given reference edges on."""
    t = run["time"]
    errors = measure.phase_errors(ref_edges, fb_edges, period)

    def level(name, at):
        return int(np.interp(at, t, run[name]) > vddd / 2)

    rows = []
    for n, (edge, error) in enumerate(zip(ref_edges, errors)):
        middle = edge + period / 2
        rows.append({
            "cycle": n,
            "phase_error_ps": float(error * 1e12),
            "bb": level("bb", middle),
            "integral_code": code_from_lines({name: level(name, middle) for name in INTEGRAL_LINES}),
            "gear": level("gear0", middle) + 2 * level("gear1", middle),
            "pgain": sum(level(f"l_pg{i}", middle) << i for i in range(8)),
            "lock": level("lock", middle),
        })
    return rows


def write_csv(path, rows):
    if not rows:
        raise LoopError(f"no rows for {path}")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


@dataclass
class Probe:
    start_cycle: int  # first reference edge at which a rung acts
    edge_lag: float  # that edge's crossing at the detector after start_cycle periods from the source delay
    fb_edges: np.ndarray
    fb_falls: np.ndarray
    fb_high: bool  # divided clock's level from the operating point to its first edge
    f_ring: float  # ring frequency before the loop acts, the proportional share taken out
    cpu_per_cycle: float  # ngspice CPU a reference cycle at the run's time step


def acting_edges(run, ref_edges, vddd, period=PERIOD):
    """Indices of the reference edges in the run after which the loop acts (LADDER or TRACK)."""
    t = run["time"]
    return [k for k, edge in enumerate(ref_edges) if edge + period / 2 < t[-1]
            and np.interp(edge + period / 2, t, run["div_rst_logic"]) > vddd / 2]


def proportional_share(t, bb, pgain_lines, vddd, always_on):
    """Time average of (pgain + always-on code) signed by the decision, in pgain codes."""
    up = 2 * (np.asarray(bb) > vddd / 2) - 1
    pgain = sum((np.asarray(line) > vddd / 2) * (1 << i) for i, line in enumerate(pgain_lines))
    return measure.window_mean(t, up * (pgain + always_on), t[0], t[-1])


def first_decision(found, timing, phase_s, scale=1.0):
    """Decision of the detector at the run's first reference edge, from the probe's divided edges.

    The detector reads 1 (fb late) when fb is still low phase_s after the
    reference crossing, and the edges are scaled as the run's code moves them.
    """
    sample = timing.ref_delay + found.edge_lag + phase_s
    rises = found.fb_edges * scale
    falls = found.fb_falls * scale
    last_rise = rises[rises <= sample]
    last_fall = falls[falls <= sample]
    if not last_rise.size and not last_fall.size:
        return int(not found.fb_high)
    if not last_fall.size:
        return 0
    if not last_rise.size:
        return 1
    return int(last_fall[-1] > last_rise[-1])


def probe(settings, corner, tm, code, start, step, saves, track=0):
    """The loop at its presets until the first rung acts.

    Before that edge the ring runs at the presets, so the divided clock's
    edges do not depend on the reference, and the ring's frequency there is
    the whole loop's free-running frequency at the preset code.
    """
    work = Path(settings["dir"])
    vddd = settings["vddd"]
    stop = PROBE_DELAY + (PROBE_CYCLES + 0.6) * PERIOD
    before = spice.thread_cpu()
    spice.run(loop_deck(settings, tm, code, Timing(PROBE_DELAY), stop, step, start, saves, [wrdata_line("probe")],
                        "probe", track), work, "probe")
    run = read_run(work / "probe.txt")
    t = run["time"]
    ref_edges = measure.crossings(t, run["ref"], vddd / 2, "rise")
    acting = acting_edges(run, ref_edges, vddd)
    if not acting:
        raise LoopError(f"the logic applied no rung within {PROBE_CYCLES} reference cycles")
    start_cycle = acting[0]
    if start_cycle < FIRST_START_CYCLE:
        raise LoopError(f"the first rung acts at reference edge {start_cycle}, before the divided clock runs")

    # ring frequency from the divide-by-4 clock, which runs from the start
    window_end = ref_edges[start_cycle] - PERIOD / 2
    clk4 = measure.crossings(t, run["clk4"], vddd / 2, "rise")
    clk4 = clk4[(clk4 > PROBE_SETTLE) & (clk4 < window_end)]
    if clk4.size < 8:
        raise LoopError(f"{clk4.size} divide-by-4 edges before the first rung")
    f_measured = 4 * (clk4.size - 1) / (clk4[-1] - clk4[0])

    # the proportional step that the switch adds by the detector's side, pgain and always-on code both
    window = (t >= clk4[0]) & (t <= clk4[-1])
    share = proportional_share(t[window], run["bb"][window], [run[f"l_pg{i}"][window] for i in range(8)], vddd,
                               corner.always_on_codes)
    f_ring = f_measured - share * corner.pgain_step_hz / 2

    fb_edges = measure.crossings(t, run["fb"], vddd / 2, "rise")
    fb_falls = measure.crossings(t, run["fb"], vddd / 2, "fall")
    print(f"loop: probe shows the first rung at reference edge {start_cycle} and the ring at "
          f"{f_measured / 1e9:.6f} GHz, {f_ring / 1e9:.6f} GHz without the proportional share of {share:+.2f} codes")
    cpu_per_cycle = (spice.thread_cpu() - before) * PERIOD / stop
    return Probe(start_cycle, ref_edges[start_cycle] - PROBE_DELAY - start_cycle * PERIOD, fb_edges, fb_falls,
                 bool(run["fb"][0] > vddd / 2), f_ring, cpu_per_cycle)


def place_reference(found, fb_edges, phase_s, period=PERIOD):
    """Timing that puts the first acting edge phase_s ahead of a divided edge.

    The reference and the logic move together with the source's delay, and
    the divided clock does not.
    """
    lag = found.start_cycle * period + found.edge_lag
    usable = fb_edges[fb_edges - phase_s - lag >= 0.2e-9]
    if usable.size == 0:
        raise LoopError("no divided clock edge near the loop start")
    ref_start = usable[0] - phase_s
    return Timing(ref_start - lag, period), ref_start


def prepare(settings, corner, tm, code, lock_code, slope, choose, step, saves, track=0):
    """(code, lock code, operating point, timing, first acting edge, CPU a cycle, decision at the first edge).

    choose(deck_lock_code) gives the run's start code and phase error from the
    whole loop's lock code. When the code differs from the probe's, the
    divided edges are scaled to the new frequency, since the ring runs from
    time zero. Each operating point holds the detector's latch at the
    decision that it makes at the first reference edge, so that the switch
    does not change sides there. The probe's first edge comes before the
    divider's release and reads fb at its held level.
    """
    vddd = settings["vddd"]
    decision = 1
    start = start_point(settings, tm, code, track=track, decision=decision)
    if start["xcore.fb"] > vddd / 2:
        decision = 0
        start = start_point(settings, tm, code, track=track, decision=decision)
    found = probe(settings, corner, tm, code, start, step, saves, track)
    deck_lock = code + (TARGET_HZ - found.f_ring) / slope
    print(f"loop: the whole loop runs at 3.2 GHz at code {deck_lock:.2f}, against {lock_code:.2f} in the open loop")
    run_code, phase_s, period = choose(deck_lock)
    scale = found.f_ring / (found.f_ring + (run_code - code) * slope)
    timing, ref_start = place_reference(found, found.fb_edges * scale, phase_s, period)
    first = first_decision(found, timing, phase_s, scale)
    if run_code != code or first != decision:
        start = start_point(settings, tm, run_code, track=track, decision=first)
    print(f"loop: the detector's latch is solved at bb = {first}, its decision at the first reference edge")
    return run_code, deck_lock, start, timing, ref_start, found.cpu_per_cycle, first


def within_budget(cpu_per_cycle, cycles):
    """Stop a run whose projected CPU passes RUN_BUDGET_S, after printing the projection.

    The projection is the run's own, cycles times the probe's CPU a cycle; the
    probe and the open-loop runs before it are runs of their own.
    """
    projected = cycles * cpu_per_cycle
    spice.figure("cpu_per_cycle_s", cpu_per_cycle)
    spice.figure("projected_cpu_s", projected)
    if projected > RUN_BUDGET_S:
        raise LoopError(f"a run of {cycles} reference cycles is projected at {projected:.0f} s of CPU, over the "
                        f"{RUN_BUDGET_S} s of a single run")


def closed_run(settings, tm, code, timing, ref_start, cycles, step, start, saves, control, tag, extra=(), track=0):
    """(rows, waveforms) of a closed-loop run from its first acting edge."""
    work = Path(settings["dir"])
    vddd = settings["vddd"]
    stop = ref_start + (cycles + 0.6) * timing.period
    spice.run(loop_deck(settings, tm, code, timing, stop, step, start, saves, control, tag, track), work, tag)
    run = read_run(work / f"{tag}.txt", extra)
    t = run["time"]
    ref_edges = measure.crossings(t, run["ref"], vddd / 2, "rise")
    ref_edges = ref_edges[ref_edges > ref_start - timing.period / 2][:cycles]
    if ref_edges.size < cycles:
        raise LoopError(f"{ref_edges.size} reference edges in the loop window of {cycles}")
    rows = cycle_table(run, ref_edges, measure.crossings(t, run["fb"], vddd / 2, "rise"), vddd, timing.period)
    if rows[0]["pgain"] == 0 or (len(rows) > 1 and rows[1]["pgain"] == 0 and rows[0]["gear"] == 0):
        raise LoopError("no rung acts at the loop start")
    return rows, run, ref_edges


# settling run: bias, DACs, switch, detector and logic as in the whole loop, the ring and the dividers behavioural

RING = ROOT / "blocks/ring.sp"
CORE_KEPT_OUT = ("stage", "lift", "cmfb", "buf", "div_", "out_")
CORE_NEEDED = ("xms", "xmr", "xmk", "xmn", "xmt1", "xmt2", "xmt3")
FIT_SPAN = 48  # LSB each side of the open loop's lock code
FIT_REACH = 160  # runs within this many LSB of the lock code enter the fit
SETTLE_STEP = 20e-12
SETTLE_OPTIONS = ".option method=gear reltol=1e-4"  # trap stalls on a near-tie in the detector in tracking
FB_EDGE_WIDTH = 0.0143  # tanh argument of a 50 ps 10-90% divided edge at 100 MHz
COUNT_HELD = 64 * M  # the frequency check's count in lock
SETTLE_RECORDED = ["ref", "xcore.fb", "xcore.error"] + RECORDED[3:]
SETTLE_COLUMNS = ["ref", "fb", "error"] + RECORDED[3:]
IN_LOCK_CYCLES = 10


@dataclass
class OscillatorFit:
    lock_v: float  # tail mirror gate at 3.2 GHz
    hz_per_volt: float
    volt_per_lsb: float
    tail_v: float  # tail node, held in the settling run
    points: int


def oscillator_fit(open_loop):
    """Ring frequency against its tail mirror's gate, a line through the open-loop runs near lock."""
    near = sorted(code for code in open_loop.runs if abs(code - open_loop.lock_code) <= FIT_REACH)
    if len(near) < 2:
        raise LoopError(f"{len(near)} open-loop runs within {FIT_REACH} LSB of the lock code, two needed")
    runs = [open_loop.runs[code] for code in near]
    volts = np.array([run.tail_ref_v for run in runs])
    hz = np.array([run.f_hz for run in runs])
    hz_per_volt, offset = np.polyfit(volts, hz, 1)
    volt_per_lsb = np.polyfit(near, volts, 1)[0]
    if hz_per_volt <= 0 or volt_per_lsb <= 0:
        raise LoopError("the open-loop ring does not speed up with its tail gate and the integral code")
    tail_v = float(np.interp(open_loop.lock_code, near, [run.tail_v for run in runs]))
    fit = OscillatorFit((TARGET_HZ - offset) / hz_per_volt, float(hz_per_volt), float(volt_per_lsb), tail_v,
                        len(near))
    worst = max(abs(hz_per_volt * (v - fit.lock_v) + TARGET_HZ - f) for v, f in zip(volts, hz))
    print(f"loop: oscillator fit over {len(near)} open-loop runs, {fit.hz_per_volt / 1e9:.4f} GHz/V, "
          f"{fit.volt_per_lsb * 1e6:.2f} uV per LSB, 3.2 GHz at {fit.lock_v:.5f} V, worst residue "
          f"{worst / 1e3:.1f} kHz")
    return fit


def ring_core():
    """The ring's summing input, tail reference and tail mirrors, the tails' drains on one held node."""
    text = RING.read_text()
    rows = text[text.lower().index(".subckt ring "):text.lower().index(".ends")].splitlines()[1:]
    kept = []
    for row in rows:
        device = row.split(";")[0].split()
        if not device or row.startswith("*"):
            continue
        if row.startswith("+"):
            raise LoopError(f"{RING} has a continued line, which the settling run's copy cannot follow")
        nodes = device[1:3] if device[0][0] in "CcRr" else [t for t in device[1:] if "=" not in t][:-1]
        if any(node.startswith(CORE_KEPT_OUT) for node in nodes):
            continue
        name = device[0].lower()
        if name.startswith("xmt"):
            device = [device[0], "tail_hold"] + device[2:]
        kept.append((name, " ".join(device)))
    missing = [name for name in CORE_NEEDED if name not in dict(kept)]
    if missing:
        raise LoopError(f"{RING} lacks {', '.join(missing)}, which the settling run keeps")
    body = "\n".join(row for _, row in kept)
    return f".subckt ring_core vdda gnd sum iref tail_ref tail_hold\n{body}\n.ends ring_core\n"


def settling_top(work, fit, vddd, oscillator_start, edge_zero):
    """The analog top with the ring and the dividers replaced by a fitted oscillator and an ideal divide-by-32.

    The oscillator integrates its frequency error into the divided clock's
    time error (node error, in ps, fb later when positive) from
    oscillator_start on. Before that the divided clock holds its phase, so
    the run starts from the chosen phase error whatever the presets. The
    counter's lines hold the count of a locked loop, so the logic's frequency
    check in tracking passes.
    """
    text = TOP.read_text()
    dropped = ("xdiv4 ", "xc2c ", "xdivm ", "xoutbuf ", "cw_divp ", "cw_divn ", "cw_outp ", "cw_outn ")
    rows = [row for row in text.splitlines() if not row.lower().startswith(dropped)]
    ring_rows = [n for n, row in enumerate(rows) if row.lower().startswith("xring ")]
    if len(ring_rows) != 1 or len(rows) != len(text.splitlines()) - len(dropped):
        raise LoopError(f"{TOP} does not hold the ring, dividers and output buffer that the settling run replaces")
    counts = "\n".join(f"Vcnt{i} cnt{i} gnd {vddd if COUNT_HELD >> i & 1 else 0}" for i in range(11))
    loads = "\n".join(f"XMload_{name} {name} {name} gnd gnd sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p "
                      f"ps=1.58u pd=1.58u" for name in ("i_div", "i_c2c", "i_ob"))
    oscillator = f"""* fitted oscillator and divide-by-{4 * M}
Xring vdda gnd sum i_ring tail_ref tail_hold ring_core
Vtail_hold tail_hold gnd {fit.tail_v:.6g}
{loads}
Vosc_en osc_en gnd pwl(0 0 {oscillator_start:.9g} 0 {oscillator_start + 5e-12:.9g} 1)
Cerror error gnd 1p
Berror gnd error i=-v(osc_en)*{fit.hz_per_volt:.9g}*(v(tail_ref)-{fit.lock_v:.9g})/{TARGET_HZ:.9g}
Bphase fb_phase gnd v=sin(6.283185307179586*((time-{edge_zero:.9g})/{PERIOD:.9g}-v(error)*{1e-12 / PERIOD:.9g}))
Bedge fb_edge gnd v={vddd / 2:.6g}*(1+tanh(v(fb_phase)/{FB_EDGE_WIDTH}))
Xfbbuf fb fb_edge vddd gnd sg13g2_buf_1
{counts}
Vovf ovf gnd 0
Rpad_p pad_p gnd 1meg
Rpad_n pad_n gnd 1meg"""
    rows[ring_rows[0]] = oscillator
    path = Path(work) / "chetrim_analog_settling.sp"
    path.write_text(ring_core() + "\n" + "\n".join(rows) + "\n")
    return path


@dataclass
class Settling:
    rows: list
    lock_code: float
    start_code: int
    cpu_s: float


def settling_run(settings, corner, open_loop, offset, phase_s):
    """The lock transient from the presets, offset LSB and phase_s off, with the fitted oscillator."""
    cpu_start = spice.thread_cpu()
    work = Path(settings["dir"])
    vddd = settings["vddd"]
    fit = oscillator_fit(open_loop)
    tm = open_loop.tm
    timing = Timing(PROBE_DELAY)
    edge_zero = timing.ref_delay + EDGE / 2
    saves = [f"v({n})" for n in SETTLE_RECORDED] + ["v(xcore.tail_ref)"]

    # the deck's own lock code, from the tail gate at the operating point
    probe_top = settling_top(work, fit, vddd, 1.0, edge_zero)
    code = int(round(open_loop.lock_code)) + offset
    tail_ref = start_point(settings, tm, code, probe_top)["xcore.tail_ref"]
    lock_code = code + (fit.lock_v - tail_ref) / fit.volt_per_lsb
    run_code = int(round(lock_code)) + offset
    print(f"loop: the settling deck runs at 3.2 GHz at code {lock_code:.2f}, against {open_loop.lock_code:.2f} "
          f"in the open loop")
    start = start_point(settings, tm, run_code, probe_top)

    # first acting edge, with the oscillator held
    stop = PROBE_DELAY + (PROBE_CYCLES + 0.6) * PERIOD
    spice.run(loop_deck(settings, tm, run_code, timing, stop, SETTLE_STEP, start, saves,
                        [f"wrdata settle_probe.txt {' '.join(f'v({n})' for n in SETTLE_RECORDED)}"], "settle_probe",
                        top=probe_top, options=SETTLE_OPTIONS), work, "settle_probe")
    run = spice.read_wrdata(work / "settle_probe.txt", SETTLE_COLUMNS)
    ref_edges = measure.crossings(run["time"], run["ref"], vddd / 2, "rise")
    acting = acting_edges(run, ref_edges, vddd)
    if not acting:
        raise LoopError(f"the logic applied no rung within {PROBE_CYCLES} reference cycles of the settling deck")
    first = ref_edges[acting[0]]

    # the run, the phase held until half a period before the first acting edge
    top = settling_top(work, fit, vddd, first - PERIOD / 2, edge_zero)
    start = dict(start, **{"xcore.error": phase_s * 1e12})
    stop = first + (RUN_CYCLES + 0.6) * PERIOD
    spice.run(loop_deck(settings, tm, run_code, timing, stop, SETTLE_STEP, start, saves,
                        [f"wrdata settle.txt {' '.join(f'v({n})' for n in SETTLE_RECORDED)}"], "settle",
                        top=top, options=SETTLE_OPTIONS), work, "settle")
    run = spice.read_wrdata(work / "settle.txt", SETTLE_COLUMNS)
    t = run["time"]
    ref_edges = measure.crossings(t, run["ref"], vddd / 2, "rise")
    ref_edges = ref_edges[ref_edges > first - PERIOD / 2][:RUN_CYCLES]
    if ref_edges.size < RUN_CYCLES:
        raise LoopError(f"{ref_edges.size} reference edges in the settling window of {RUN_CYCLES}")
    rows = cycle_table(run, ref_edges, measure.crossings(t, run["fb"], vddd / 2, "rise"), vddd)
    if rows[0]["pgain"] == 0:
        raise LoopError("no rung acts at the settling run's start")
    write_csv(work / "settle.csv", rows)
    return Settling(rows, lock_code, run_code, spice.thread_cpu() - cpu_start)


# ten transistor cycles started in lock

def clock_counts(run, ref_edges, vddd, period=PERIOD):
    """Divide-by-4 rising edges in each reference cycle, windows set off by half a divide-by-4 period."""
    edges = measure.crossings(run["time"], run["clk4"], vddd / 2, "rise")
    shift = period / (2 * M)
    return [int(np.count_nonzero((edges >= edge + shift) & (edges < edge + period + shift))) for edge in ref_edges]


def wrong_corrections(rows):
    """Cycles whose phase moved against the detector's decision (fb late reads 1 and must come earlier)."""
    return sum(1 for now, following in zip(rows, rows[1:])
               if (following["phase_error_ps"] - now["phase_error_ps"]) * (2 * now["bb"] - 1) >= 0)


# model run from the same state

def model_corner(corner, tm, lock_code):
    """The corner with f(TM) moved so that the model locks at the whole loop's code."""
    f_now = corner.band_hz(tm) + (lock_code - CODE_MID) * corner.integral_step_hz
    shift = TARGET_HZ - f_now
    return replace(corner, tm_freq_hz=tuple(f + shift for f in corner.tm_freq_hz), bias_start_us=0.0)


def model_pass(corner, tm, code, cycles, f_ref_hz, jump_s=0.0, start_at=None, track=0):
    """(first acting cycle, rows) of one model run, the reference stepped by jump_s before it.

    The presets act from time zero and the divider runs from the first
    cycle, as the circuit starts from its operating point and the bench
    releases the divider itself. The step is spread over the cycles before the first
    acting edge, since the plant takes under half a period at a time.
    """
    from chetrim import model, sequencer

    plant = model.Plant(corner, M, f_ref_hz=f_ref_hz)
    plant.preset(tm, code)
    logic = sequencer.Sequencer({"preset_mode": 1, "track_mode": track, "tm_preset": tm, "int_preset": code,
                                 "m": M_CODE, "tc": TC_MID})
    pieces = math.ceil(abs(jump_s) / (0.45 / f_ref_hz))
    bb, count, overflow, phase = 1, 0, 0, math.nan
    rows, start = [], None
    for k in range(MODEL_START_LIMIT + cycles):
        outputs = logic.cycle(bb=bb, count=count, overflow=overflow)
        if start is None and outputs["div_rst_n"]:
            start = k
            if start_at is not None and k != start_at:
                raise LoopError(f"the model's first rung moved from cycle {start_at} to {k}")
        if start is not None:
            rows.append({"cycle": len(rows), "phase_error_ps": phase, "bb": bb, "integral_code": outputs["code"],
                         "gear": outputs["gear"], "pgain": outputs["pgain"], "lock": outputs["lock"]})
            if len(rows) == cycles:
                return start, rows
        if pieces and start_at - pieces <= k < start_at:
            plant.jump_reference(jump_s / pieces)
        inputs = {name: outputs[name] for name in ("tm", "code", "pgain", "m", "cnt_en", "cnt_clr")}
        result = plant.cycle(div_rst_n=1, **inputs)
        bb, count, overflow, phase = result["bb"], result["count"], result["overflow"], float(result["phase_ps"])
    raise LoopError(f"the model's loop did not act within {MODEL_START_LIMIT} cycles")


def model_run(corner, tm, code, phase_ps, cycles, f_ref_hz=1 / PERIOD, track=0):
    """Rows of the sampled model from the first acting edge, in the circuit table's columns.

    The plant and the logic's mirror run the preset sequence as the logic
    does. The reference is stepped before the first acting edge so that the
    phase error there equals the circuit's. The step is refined over a few
    runs, because the always-on proportional code follows the detector on
    the way.
    """
    start, rows = model_pass(corner, tm, code, cycles, f_ref_hz, track=track)
    jump = 0.0
    for _ in range(MODEL_TRIES):
        error = rows[0]["phase_error_ps"] - phase_ps
        if not math.isfinite(error):
            raise LoopError("the model has no divided edge at its first acting edge")
        if abs(error) < 0.05:
            return rows
        jump += error * 1e-12
        rows = model_pass(corner, tm, code, cycles, f_ref_hz, jump, start, track)[1]
    raise LoopError(f"the model's start phase is {error:.3f} ps off after {MODEL_TRIES} runs")


def first_lock(rows):
    return next((r["cycle"] for r in rows if r["lock"]), None)


def response_figures(rows, band_ps):
    phase = [r["phase_error_ps"] for r in rows]
    peak, _ = measure.peak_error(phase)
    return peak, measure.settling_cycle(phase, band_ps, SETTLE_TAIL)


def tracking_step_ps(corner, pgain):
    """Phase moved in one reference cycle by the proportional step at a pgain code."""
    hz = (pgain + corner.always_on_codes) * corner.pgain_step_hz / 2
    return hz / TARGET_HZ * PERIOD * 1e12


# benches

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def check_cosim():
    if not COSIM.is_file():
        raise LoopError(f"{COSIM} missing; run make cosim")


def loop_bench(settings, corner, integral_lsb_a=None):
    """Lock from the model's worst start, held to the end, against the model.

    The lock transient is the settling run (fitted oscillator and dividers,
    the rest as transistors). Ten reference cycles of the whole transistor
    loop, started in lock in tracking, show the divided count and the sign
    of each correction, and give VCE and power.
    """
    check_cosim()
    cpu_start = cpu_seconds()
    open_loop = find_codes(settings, corner, FIT_SPAN)
    tm = open_loop.tm
    spice.figure("band_tm", tm, "{:d}")
    spice.figure("open_lock_code", open_loop.lock_code, "{:.2f}")

    # the settling run and the transistor run started in lock need nothing of each other, so they run
    # side by side, each with one ngspice at a time; the settling run writes its decks (op, bandgap and
    # held tops among them) in a folder of its own
    settling_dir = Path(settings["dir"]) / "settling"
    settling_dir.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(2) as pool:
        held = pool.submit(in_lock_part, settings, corner, open_loop, integral_lsb_a)
        drops, failed = settling_part(dict(settings, dir=settling_dir), corner, open_loop)
        in_lock_drops = held.result()
    if drops is not None:
        spice.figure("lock_drops", drops + in_lock_drops, "{:d}")
    spice.figure("loop_cpu_s", cpu_seconds() - cpu_start)
    if failed:
        # the rows of the figures left out judge these as giving no value; the figures above still stand
        print("loop: the settling run ended without " + " and ".join(failed) + "; those figures are not printed")


def settling_part(settings, corner, open_loop):
    """(drops after lock or None, what the settling run ended without): the settling run against the model."""
    work = Path(settings["dir"])
    tm = open_loop.tm
    offset, phase_s, _ = worst_start(corner)
    settling = settling_run(settings, corner, open_loop, offset, phase_s)
    rows = settling.rows
    lock = first_lock(rows)
    print(f"loop: settling run from code {settling.start_code} ({offset:+d} LSB) and "
          f"{rows[0]['phase_error_ps']:+.1f} ps, {settling.cpu_s:.0f} s of CPU")
    spice.figure("settle_lock_code", settling.lock_code, "{:.2f}")
    spice.figure("start_code", settling.start_code, "{:d}")
    spice.figure("start_phase_ps", rows[0]["phase_error_ps"])
    spice.figure("final_code", float(np.mean([r["integral_code"] for r in rows[-SETTLE_TAIL:]])))
    if lock is not None:
        spice.figure("lock_cycles", lock, "{:d}")
    spice.figure("settle_cpu_s", settling.cpu_s)
    failed = []
    drops = None
    if lock is None:
        print(f"loop: no lock within {RUN_CYCLES} reference cycles of the settling run, so no drop count")
        failed.append("lock")
    else:
        drops = measure.lock_drops([r["phase_error_ps"] for r in rows], [r["bb"] for r in rows], lock,
                                   DROP_BOUND_PS, LOCK_RUN)
        spice.figure("settle_drops", drops, "{:d}")

    expected = model_run(model_corner(corner, tm, settling.lock_code), tm, settling.start_code,
                         rows[0]["phase_error_ps"], RUN_CYCLES)
    write_csv(work / "model.csv", expected)
    tracking = [r["pgain"] for r in expected if r["gear"] == 3]
    if not tracking:
        raise LoopError("the model never reached tracking")
    band = SETTLE_STEPS * tracking_step_ps(corner, tracking[-1])
    peak, settle = response_figures(rows, band)
    peak_model, settle_model = response_figures(expected, band)
    lock_model = first_lock(expected)
    if lock_model is not None:
        spice.figure("model_lock_cycles", lock_model, "{:d}")
    spice.figure("settling_band_ps", band)
    spice.figure("peak_error_ps", peak)
    spice.figure("model_peak_error_ps", peak_model)
    spice.figure("peak_error_diff_pct", measure.percent_difference(abs(peak), abs(peak_model)))
    if settle is None or settle_model is None:
        print(f"loop: the {'settling run' if settle is None else 'model'} did not settle within {band:.2f} ps, "
              f"so there is no settling comparison")
        failed.append("settling")
    else:
        spice.figure("settling_cycles", settle, "{:d}")
        spice.figure("model_settling_cycles", settle_model, "{:d}")
        spice.figure("settling_diff_pct", measure.percent_difference(settle, settle_model))
    return drops, failed


def in_lock_part(settings, corner, open_loop, integral_lsb_a=None):
    """Drops in ten reference cycles of the whole transistor loop started in lock; prints its figures."""
    transistor_start = spice.thread_cpu()
    work = Path(settings["dir"])
    vddd = settings["vddd"]
    tm = open_loop.tm
    cells = netlist.read(settings["netlist"], TOP)
    terminals = netlist.npn_terminals(cells, "chetrim_analog", "xcore", CORE_PORTS)
    saves = [f"v({n})" for n in RECORDED] + ["i(vdda)", "i(vddd)"]
    step = 1 / (TARGET_HZ * STEPS_PER_RING_CYCLE)
    phase_s = corner.detector_offset_ps * 1e-12
    code, deck_lock, start, timing, ref_start, cpu_per_cycle, _ = prepare(
        settings, corner, tm, int(round(open_loop.lock_code)), open_loop.lock_code, open_loop.slope,
        lambda lock: (int(round(lock)), phase_s, PERIOD), step, saves, track=1)
    print(f"loop: transistor run in lock at TM {tm}, code {code}, phase {phase_s * 1e12:+.1f} ps")
    spice.figure("lock_code", deck_lock, "{:.2f}")
    within_budget(cpu_per_cycle, IN_LOCK_CYCLES)
    control = [wrdata_line("in_lock", ["i(vdda)", "i(vddd)", SUM_CURRENT])] + netlist.vce_control(terminals)
    saves = saves + [f"v({n})" for n in netlist.saved_nodes(terminals)] + [SUM_CURRENT]
    held, run, ref_edges = closed_run(settings, tm, code, timing, ref_start, IN_LOCK_CYCLES, step, start, saves,
                                      control, "in_lock", ["i_vdda", "i_vddd", "i_sum"], track=1)
    expected = model_run(model_corner(corner, tm, deck_lock), tm, code, held[0]["phase_error_ps"], IN_LOCK_CYCLES,
                         track=1)
    write_csv(work / "in_lock.csv", with_currents(held, run, ref_edges))
    write_csv(work / "in_lock_model.csv", expected)
    settled_start(held, run, ref_edges, PERIOD, integral_lsb_a, vddd, "transistor run")
    reached = lock_point_reached(held, corner)
    spice.figure("lock_code_reached", reached, "{:.2f}")
    spice.figure("model_lock_code_reached", lock_point_reached(expected, corner), "{:.2f}")
    print(f"loop: the transistor run sat at code {reached:.2f} over its ten cycles, where the model is set to lock "
          f"at {deck_lock:.2f}")
    t = run["time"]
    power = measure.average_power(t, [(settings["vdd"], run["i_vdda"]), (vddd, run["i_vddd"])],
                                  t[-1] - IN_LOCK_CYCLES * PERIOD)
    found = spice.measures((work / "in_lock.log").read_text())
    if "vce_max" not in found:
        raise spice.SimulationError("highest VCE was not printed")
    counts = clock_counts(run, ref_edges, vddd)
    fb_edges = measure.crossings(t, run["fb"], vddd / 2, "rise")
    fb_counts = [int(np.count_nonzero((fb_edges >= edge - PERIOD / 2) & (fb_edges < edge + PERIOD / 2)))
                 for edge in ref_edges]
    in_lock_drops = measure.lock_drops([r["phase_error_ps"] for r in held], [r["bb"] for r in held], 0,
                                       DROP_BOUND_PS, LOCK_RUN)
    spice.figure("count_errors", sum(c != M for c in counts) + sum(c != 1 for c in fb_counts), "{:d}")
    spice.figure("wrong_corrections", wrong_corrections(held), "{:d}")
    spice.figure("in_lock_phase_min_ps", min(r["phase_error_ps"] for r in held))
    spice.figure("in_lock_phase_max_ps", max(r["phase_error_ps"] for r in held))
    spice.figure("in_lock_drops", in_lock_drops, "{:d}")
    spice.figure("power_mw", power * 1e3)
    spice.figure("vce_max_v", found["vce_max"])
    spice.figure("in_lock_cpu_s", spice.thread_cpu() - transistor_start)
    return in_lock_drops


def cycle_currents(run, ref_edges, period=PERIOD):
    """Mean summing-node current in each reference cycle from START_CYCLE_FROM of it to its end, A."""
    return [measure.window_mean(run["time"], np.abs(run["i_sum"]), edge + START_CYCLE_FROM * period, edge + period)
            for edge in ref_edges]


def with_currents(rows, run, ref_edges, period=PERIOD):
    """The cycle table with each cycle's summing-node current in nA."""
    return [dict(row, sum_current_na=current * 1e9) for row, current in zip(rows, cycle_currents(run, ref_edges, period))]


def settled_start(rows, run, ref_edges, period, integral_lsb_a, vddd, name):
    """Prints whether the first cycle's summing-node current matches the last cycles' at its bb and code.

    A start that still settles from the operating point shows as a
    difference beyond half an integral LSB, so it is printed as not settled.
    """
    currents = cycle_currents(run, ref_edges, period)
    tail = len(rows) // 2
    bb, codes = [r["bb"] for r in rows], [r["integral_code"] for r in rows]
    difference, matching = measure.start_difference(currents, bb, codes, tail)
    first = measure.crossings(run["time"], run["ref"], vddd / 2, "rise")[0]
    held = int(np.interp(first, run["time"], run["bb"]) > vddd / 2)
    decided = int(np.interp(first + period / 2, run["time"], run["bb"]) > vddd / 2)
    spice.figure("first_edge_bb_kept", int(held == decided), "{:d}")
    print(f"loop: {name}: the detector held bb = {held} from the operating point and decided {decided} at the "
          f"first reference edge")
    spice.figure("start_current_na", currents[0] * 1e9)
    if integral_lsb_a is None:
        spice.figure("start_settled", 0, "{:d}")
        print(f"loop: {name}: no integral LSB in amps was characterised, so the start is not shown settled")
        return
    limit = integral_lsb_a / 2
    spice.figure("start_limit_na", limit * 1e9)
    corrected, same_side = measure.start_difference_corrected(currents, bb, codes, tail, integral_lsb_a)
    if corrected is not None:
        spice.figure("start_corrected_diff_na", corrected * 1e9)
        print(f"loop: {name}: with each code's distance taken out at {integral_lsb_a * 1e9:.2f} nA a code, the first "
              f"cycle lies {corrected * 1e9:+.1f} nA from the mean of cycles {', '.join(str(k) for k in same_side)} "
              f"at bb = {bb[0]}")
    if difference is None:
        spice.figure("start_settled", 0, "{:d}")
        print(f"loop: {name}: none of the last {tail} cycles holds bb = {bb[0]} and code {codes[0]} as the first "
              f"does, so the start is not shown settled at an equal code")
        return
    settled = abs(difference) <= limit
    spice.figure("start_current_diff_na", difference * 1e9)
    spice.figure("start_compared_cycles", len(matching), "{:d}")
    spice.figure("start_settled", int(settled), "{:d}")
    print(f"loop: {name}: the summing-node current of the first cycle lies {difference * 1e9:+.1f} nA from the "
          f"mean of cycles {', '.join(str(k) for k in matching)} at bb = {bb[0]} and code {codes[0]}, "
          f"{'within' if settled else 'beyond'} half an integral LSB ({limit * 1e9:.1f} nA): the start is "
          f"{'settled' if settled else 'NOT settled'}")


def lock_point_reached(rows, corner):
    """Integral code at which the loop's mean frequency would hold the phase, from the rows' codes and drift.

    Each row's code and proportional step act until the next row, so the
    last row gives only the phase at the end.
    """
    if len(rows) < 2:
        raise LoopError("a lock point needs two cycles or more")
    acting = rows[:-1]
    code = np.mean([r["integral_code"] for r in acting])
    share = np.mean([(2 * r["bb"] - 1) * (r["pgain"] + corner.always_on_codes) for r in acting])
    drift_s = (rows[-1]["phase_error_ps"] - rows[0]["phase_error_ps"]) * 1e-12 / len(acting)
    # fb moving later means a slow ring
    slow_hz = drift_s / PERIOD * TARGET_HZ
    return float(code + (share * corner.pgain_step_hz / 2 + slow_hz) / corner.integral_step_hz)


def pad_tie_pp_ps(run, ref_edges, first, period):
    """Peak-to-peak TIE in ps of the pads' rising edges over the reference cycles from `first` on."""
    edges = measure.crossings(run["time"], run["pad_p"] - run["pad_n"], 0.0, "rise")
    return measure.window_tie_pp(edges, ref_edges[first], ref_edges[-1] + period, period / (4 * M)) * 1e12


def dither_bench(settings, corner, integral_lsb_a=None):
    """Tracking on transistors at the model's worst lock point, TIE at the pads over a 16-cycle window."""
    check_cosim()
    cpu_start = cpu_seconds()
    from chetrim import model_bench

    work = Path(settings["dir"])
    window = model_bench.worst_window(corner)
    point = float(window["lock_point"])
    print(f"loop: the model's worst 16-cycle window at M = {M} is {window['window_pp_ps']:.2f} ps p-p, "
          f"with the lock point {point:.3f} LSB above a code")

    open_loop = find_codes(settings, corner)
    tm, open_lock, slope = open_loop.tm, open_loop.lock_code, open_loop.slope
    saves = [f"v({n})" for n in RECORDED] + ["v(pad_p)", "v(pad_n)", SUM_CURRENT]
    step = 1 / (TARGET_HZ * DITHER_STEPS_PER_RING_CYCLE)
    phase_s = corner.detector_offset_ps * 1e-12

    def choose(deck_lock):
        whole = math.floor(deck_lock)
        f_target = TARGET_HZ + (whole + point - deck_lock) * slope
        return whole, phase_s, 4 * M / f_target

    code, deck_lock, start, timing, ref_start, cpu_per_cycle, _ = prepare(
        settings, corner, tm, math.floor(open_lock), open_lock, slope, choose, step, saves, track=1)
    f_ref = 1 / timing.period
    print(f"loop: start in tracking at TM {tm}, code {code}, reference {f_ref / 1e6:.6f} MHz "
          f"({(f_ref * PERIOD - 1) * 1e6:+.2f} ppm)")

    first = DITHER_LEAD
    cycles = first + DITHER_WINDOW
    expected = model_run(model_corner(corner, tm, deck_lock), tm, code, phase_s * 1e12, cycles, f_ref_hz=f_ref,
                         track=1)
    spice.figure("band_tm", tm, "{:d}")
    spice.figure("lock_code", deck_lock, "{:.2f}")
    within_budget(cpu_per_cycle, cycles)

    control = [wrdata_line("dither", ["v(pad_p)", "v(pad_n)", SUM_CURRENT])]
    rows, run, ref_edges = closed_run(settings, tm, code, timing, ref_start, cycles, step, start, saves, control,
                                      "dither", ["pad_p", "pad_n", "i_sum"], track=1)
    write_csv(work / "dither.csv", with_currents(rows, run, ref_edges, timing.period))
    write_csv(work / "dither_model.csv", expected)
    if any(r["gear"] != 3 for r in rows):
        raise LoopError("the circuit left tracking during the dither run")
    settled_start(rows, run, ref_edges, timing.period, integral_lsb_a, settings["vddd"], "dither run")
    reached = lock_point_reached(rows[first:cycles], corner) - code
    model_reached = lock_point_reached(expected[first:cycles], corner) - code
    spice.figure("lock_point_reached_lsb", reached, "{:.3f}")
    spice.figure("model_lock_point_reached_lsb", model_reached, "{:.3f}")
    print(f"loop: over the window the circuit sat {reached:.3f} LSB above code {code} and the model "
          f"{model_reached:.3f}, for a lock point set at {point:.3f}")

    model_window = [r["phase_error_ps"] for r in expected[first:cycles]]
    spice.figure("lock_point_lsb", point, "{:.3f}")
    spice.figure("window_first_cycle", first, "{:d}")
    spice.figure("tie_pp_ps", pad_tie_pp_ps(run, ref_edges, first, timing.period))
    circuit_window = [r["phase_error_ps"] for r in rows[first:cycles]]
    spice.figure("phase_pp_ps", max(circuit_window) - min(circuit_window))
    spice.figure("model_tie_pp_ps", max(model_window) - min(model_window))
    spice.figure("model_worst_window_pp_ps", window["window_pp_ps"])
    spice.figure("dither_cpu_s", cpu_seconds() - cpu_start)
