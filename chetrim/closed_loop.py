"""Closed loop on transistors at 3.2 GHz (M = 8), with the logic in d_cosim.

The lock code comes in two stages. Open-loop runs of the bias, DACs and ring
(chain() of chetrim/ring.py, loaded by the loop's own divider, converter and
output buffer, and its bandgap held at the levels that those loads give its
outputs) give TM and the integral code at which the ring runs at 3.2 GHz, and
the integral step. The whole loop's probe run then measures the ring at that
code with the reference held low, and the start code is corrected from that.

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
reference's own ratio, from the run in lock at tt. The model's figure for the
same window is the peak-to-peak of its phase error at the reference edges
over the same cycles.
"""

import csv
import math
import re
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
STEPS_PER_RING_CYCLE = 50  # the pads' and dividers' crossings are interpolated on a smooth edge
FINE_STEPS = 200  # a timing figure's step, which the dither_fine bench sets beside the loop bench's
DITHER_WINDOW = 16
DITHER_LEAD = 2  # tracking cycles before the window
RESET_CYCLE = 1  # settling run: logic reset released in this reference cycle, after the ring's start
# The logic samples bb on the reference's falling edge, so the settling run releases the reset a quarter
# of the cycle after its rising edge. Released on the falling edge, mid-cycle, it raced that flip-flop,
# and a transistor run in lock at slow stopped there with a time step too small in the ring.
RESET_PHASE = 0.25
FIRST_START_CYCLE = 2  # a rung that acts earlier meets no divided edge
DIVIDER_RELEASE = 2e-9
PROBE_DELAY = 0.5e-9
PROBE_CYCLES = 5
KICK = 0.05  # initial imbalance of the first ring stage, V

# A run in lock starts from the operating point with the reference held low, and its first reference edge
# comes once the ring has settled from that point, FIRST_EDGE_LEAD after RING_SETTLE. The tail reference
# settles in about 20 ns, but the period goes on lengthening with a time constant near 12 ns at tt and
# 17 ns at slow, where a start at 25 ns sat 3 integral codes from the loop's lock point, so slow waits
# longer. The logic leaves reset RESET_LEAD before that edge, while the reference is still low, and takes
# START and CLOSE at the first two edges, so it acts from the third (FIRST_ACTING_EDGE).
RING_SETTLE = {"tt": 20e-9, "slow": 55e-9, "fast": 20e-9}
FIRST_EDGE_LEAD = 5e-9
RESET_LEAD = 2.5e-9
FIRST_ACTING_EDGE = 2
PROBE_CLOCKS = 12  # divide-by-4 edges in the probe's window at the 3.2 GHz band
LINE_HOLD = 0.3e-9  # the logic's presets hold its high lines from this time on
LATCH_CHECK_AHEAD = 0.2e-9  # the latch is read this long before the first reference edge leaves its source
START_CODE_SPAN = 1  # codes a start may lie from its run's mean
START_PHASE_SPAN_PS = 3.0
LINE_TOLERANCE = 0.1  # share of vddd by which a held logic line may move before the first edge
# A residue above this many codes between the probe's code and the run's is taken from a chain run at the
# run's code, since one code step carries that step's DNL.
CODE_RESIDUE = 1.5
# the whole loop against the chain at the probe's code in the sign-off runs, %; the chain run at the code
# this predicts goes beside the probe, and a loop that has moved costs one more chain run, never a figure
LOOP_AGAINST_CHAIN = {"tt": -0.102, "slow": -0.121, "fast": -0.094}
OP_TRIES = 4
TIME_STEP_FAILURE = re.compile(r"timestep too small", re.IGNORECASE)
RETRY_OPTIONS = ".option method=gear"
# The specification allows a single transistor run of 30 minutes a corner, so
# the loop takes its two-run form (behavioural settling run, then a fixed count
# of transistor cycles started in lock). A run's length is set by its count of
# cycles, never by its CPU, which rises with the machine's load.
RUN_BUDGET_S = 30 * 60
OP_AGREEMENT = 2e-4
MODEL_START_LIMIT = 64
MODEL_TRIES = 5

OPEN_SETTLE = 5e-9
OPEN_CYCLES = 32
OPEN_STEPS = 55
BAND_TRIES = 4
# TM and integral code of the chain at 3.2 GHz in the sign-off runs, where the search starts; a corner not
# listed starts at tt's, and a ring that has moved costs more runs, never another figure
SEARCH_START = {"tt": (155, 1029), "slow": (209, 1022), "fast": (108, 1010)}
FIT_SPAN = 48  # LSB each side of the open loop's lock code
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
SUM_CURRENT = "i_sum_ring"
START_CYCLE_FROM = 0.5  # part of a reference cycle after its edge from which its current is averaged

# detector output levels below vdda, for the latch's state at the operating point
LATCH_HIGH_DROP, LATCH_LOW_DROP = 0.05, 0.45
LATCH_HELD = 0.2  # V between bb_p and bb_n for a resolved latch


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
                         [f"wrdata {tag}.txt div_d v(xring.tail_ref) v(xring.tail1) v(sum)"])


@dataclass
class OpenRun:
    f_hz: float
    tail_ref_v: float  # the tails' mirror gate, mean over the window
    tail_v: float  # a stage's tail node, mean over the window
    sum_v: float  # summing node, mean over the window


def open_loop_run(settings, ring, hold, tm, code):
    """Free-running ring frequency and tail bias at static codes, from the loaded chain."""
    work = Path(settings["dir"])
    tag = f"open_tm{tm:03d}_code{code:04d}"
    text = ring.chain(settings, tm, code, tc=TC_MID, loaded=True)
    spice.run(open_loop_deck(settings, ring, text, tag, hold), work, tag)
    data = spice.read_wrdata(work / f"{tag}.txt", ["div_d", "tail_ref", "tail", "sum"])
    sel = data["time"] > OPEN_SETTLE
    if np.count_nonzero(sel) < 2:
        raise spice.SimulationError(f"{tag}: run ended before the measurement window")
    f = measure.frequency(data["time"][sel], data["div_d"][sel], 0.0, minimum_edges=OPEN_CYCLES // 2)
    print(f"loop: open loop at TM {tm} code {code}: {f / 1e9:.5f} GHz")
    return OpenRun(f, float(np.mean(data["tail_ref"][sel])), float(np.mean(data["tail"][sel])),
                   float(np.mean(data["sum"][sel])))


@dataclass
class OpenLoop:
    tm: int
    lock_code: float
    slope: float  # Hz per integral LSB
    runs: dict  # {code: OpenRun} at tm


def secant_codes(settings):
    """(OpenLoop at the secant's slope, bias hold): TM and lock code at which the open loop runs at 3.2 GHz.

    TM and the integral code start where the corner's sign-off runs found
    them, and TM moves by whole fine units until the ring at the starting
    code lies within half a unit of the target. The lock code, a fraction of
    an LSB, comes from secant steps on the integral code. The search needs no characterised figure, so it runs
    while the blocks are characterised; the nominal corner's integral step
    sizes its first steps only.
    """
    from chetrim import model

    guide = model.nominal_corner(settings["name"])
    hold = ring.chain_hold(settings, loaded=True)
    unit_hz = guide.integral_step_hz * UNIT_LSB
    runs = {}

    def f_at(tm, code):
        if (tm, code) not in runs:
            runs[tm, code] = open_loop_run(settings, ring, hold, tm, code)
        return runs[tm, code].f_hz

    tm, start_code = SEARCH_START.get(settings["name"], SEARCH_START["tt"])
    for _ in range(BAND_TRIES):
        shift = round((TARGET_HZ - f_at(tm, start_code)) / unit_hz)
        if shift == 0:
            break
        tm = int(np.clip(tm + shift, 0, 255))
    else:
        raise LoopError(f"TM did not settle within {BAND_TRIES} open-loop runs")

    slope = guide.integral_step_hz
    code, f = start_code, f_at(tm, start_code)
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
    return OpenLoop(tm, lock_code, slope, {code: run for (at, code), run in runs.items() if at == tm}), hold


def widened(settings, open_loop, hold, fit_span=FIT_SPAN):
    """The open loop with two more runs at its lock code +-fit_span, and the slope of a line through them all.

    The runs also give the oscillator's fit for the settling run.
    """
    tm, lock_code = open_loop.tm, open_loop.lock_code
    sides = [code for code in (int(np.clip(round(lock_code) + side * fit_span, 0, CODE_MAX)) for side in (-1, 1))
             if code not in open_loop.runs]
    with ThreadPoolExecutor(2) as pool:
        fitted = list(pool.map(lambda code: open_loop_run(settings, ring, hold, tm, code), sides))
    runs = {**open_loop.runs, **dict(zip(sides, fitted))}
    slope = wide_slope({code: run.f_hz for code, run in runs.items()}, open_loop.slope)
    print(f"loop: {slope / 1e6:.4f} MHz per LSB fitted over the open-loop runs within {fit_span} LSB")
    return OpenLoop(tm, lock_code, slope, runs)


def in_band(open_loop):
    """The chain's band for the loop's characterisation: its TM, mid-scale frequency, step and summing node."""
    from chetrim.characterise import InBand  # characterise imports detector, which imports this module
    codes = sorted(open_loop.runs)
    sum_volts = float(np.interp(open_loop.lock_code, codes, [open_loop.runs[code].sum_v for code in codes]))
    mid_hz = TARGET_HZ - (open_loop.lock_code - CODE_MID) * open_loop.slope
    return InBand(open_loop.tm, mid_hz, open_loop.slope, sum_volts)


def publish_band(band, wide):
    """Hands the chain's band to the characterisation waiting on band once the wide runs end."""
    def done(job):
        if job.exception() is not None:
            band.set_exception(job.exception())
        else:
            band.set_result(in_band(job.result()))
    wide.add_done_callback(done)


def wide_slope(freqs, secant):
    """Integral step from a straight line through every run, or the secant's when they span too little.

    The secant's last step can be a single code, whose step carries that
    code's DNL, and the probe carries the slope over a hundred codes or more.
    """
    codes = sorted(freqs)
    if len(codes) < 2 or codes[-1] - codes[0] < WIDE_SPAN:
        return secant
    slope = float(np.polyfit(codes, [freqs[code] for code in codes], 1)[0])
    if slope <= 0:
        raise LoopError("the ring does not speed up with the integral code")
    return slope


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
    release: float = None  # the logic's reset release, or a quarter cycle into RESET_CYCLE
    held: bool = False  # the logic stays in reset

    @property
    def reset_release(self):
        if self.held:
            return None
        if self.release is not None:
            return self.release
        return self.ref_delay + (RESET_CYCLE + RESET_PHASE) * self.period


def reset_source(vddd, timing):
    """rst_n: low 1 ps after the operating point, high again at the timing's release unless held."""
    release = timing.reset_release
    points = f"0 {vddd} 1p 0"
    if release is not None:
        points += f" {release:.9g} 0 {release + 50e-12:.9g} {vddd}"
    return f"pwl({points})"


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
Vrst rst_n 0 {reset_source(vddd, timing)}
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
    """.ic lines that hold the detector's output latch in the state of a decision while the start is solved.

    The start is a transient's initial point, which holds .ic nodes through gmin stepping, where a
    nodeset is dropped; the hold ends at time zero.
    """
    vdd = settings["vdd"]
    high, low = vdd - LATCH_HIGH_DROP, vdd - LATCH_LOW_DROP
    plus, minus = (high, low) if decision else (low, high)
    return f".ic v(xcore.bb_p)={plus:.4g} v(xcore.bb_n)={minus:.4g}"


def latch_state(voltages):
    """Decision that the detector's latch holds at an operating point, or None when it is not resolved."""
    held = voltages["xcore.bb_p"] - voltages["xcore.bb_n"]
    if abs(held) < LATCH_HELD:
        return None
    return int(held > 0)


def initial_point(path):
    """{node: volts} at the first point of an ASCII raw file, device-internal nodes left out."""
    found = {}
    for name, kind, value in spice.raw_point(path):
        if kind != "voltage" or "#" in name or name == "time":
            continue
        name = name[2:-1] if name.startswith("v(") else name
        found[name] = value
        if not math.isfinite(value):
            raise spice.SimulationError(f"{path}: {name} = {value} at the initial point")
    if len(found) < 20:
        raise spice.SimulationError(f"{path}: only {len(found)} node voltages at the initial point")
    return found


def operating_point_deck(settings, tm, code, top, track=0, decision=None):
    vddd = settings["vddd"]
    held = "\n".join(f"V{node} {node} 0 {vddd if level else 0}"
                     for node, level in preset_outputs(tm, code, track).items())
    latch = "" if decision is None else latch_lines(settings, decision)
    # Sparse 1.3 solved the whole loop's operating point at tt in 33 s where KLU took 60 s, and KLU lost
    # the first point of a run in lock after 100 s of gmin and source stepping
    return f"""* chetrim loop operating point
.options sparse
{common(settings, Timing(1.0, held=True), top)}
{held}
{latch}

.control
set num_threads=1
set filetype=ascii
tran 1e-13 1e-13
write op.raw
.endc
.end
"""


def start_point(settings, tm, code, top=TOP, track=0, decision=None):
    """Node voltages of the loop at rest with its presets, the detector's latch at decision when given.

    The loop's operating point is solved around the bandgap's output
    currents, and the bandgap again at the voltages that the blocks give its
    outputs, until the two agree. Currents taken from the bandgap with its
    outputs at other voltages leave the ring's bias settling for hundreds of
    ns after the start. The latch is held by .ic lines, so its state here is
    the asked one by construction; the run checks it after the hold ends.
    """
    work = Path(settings["dir"])
    _, currents = startup.bandgap_point(settings, work)
    for _ in range(OP_TRIES):
        spice.run(operating_point_deck(settings, tm, code, held_top(work, currents, top), track, decision),
                  work, "op")
        loop_op = initial_point(work / "op.raw")
        outputs = {name: loop_op[f"xcore.{name}"] for name in startup.OUTPUTS}
        inner, solved = startup.bandgap_point(settings, work, outputs)
        moved = max(abs(solved[name] / currents[name] - 1) for name in startup.OUTPUTS)
        currents = solved
        if moved < OP_AGREEMENT:
            break
    else:
        raise LoopError(f"the loop and its bandgap still differ by {100 * moved:.3f}% after {OP_TRIES} solutions")
    voltages = dict(loop_op)
    voltages.update({f"xcore.xbandgap.{k}": v for k, v in inner.items()})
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
    held = [n for n in DOUT if presets.get(n)]
    holds = "\n".join(f"Ahold_{n} [d_{n} d_hold] d_{n}_held line_hold" for n in held)

    def bridged(names):
        return " ".join(f"d_{n}_held" if n in held else f"d_{n}" for n in names)

    digital_out = [f"d_{n}" for n in DOUT]
    return f"""* chetrim closed loop {tag}
{common(settings, timing, top)}
{options}

* logic straps, strap_preset too, static from the operating point
{straps}

* logic in d_cosim
* d_cosim's outputs are 0 at the operating point, so every line that the presets hold high passes an OR
* with a hold that is 1 until the logic, reset 1 ps after the operating point, drives the same level.
* Without it those lines fell for 100 ps at the first step, the DACs' cells switched off, and the
* ring took 30 ns to recover. en and tc go straight into the bandgap, so their bridge switches in 1 ps.
Aadc [{' '.join(DIN)}] [{' '.join(digital_in)}] adc_logic
Alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic_model
Vhold hold 0 pwl(0 {vddd} {LINE_HOLD:.3g} {vddd} {LINE_HOLD + 10e-12:.3g} 0)
Ahold [hold] [d_hold] adc_logic
{holds}
Adac_high [{bridged(high)}] [{' '.join(high)}] dac_high
Adac_low [{bridged(low)}] [{' '.join(low)}] dac_low
Adac_static [{bridged(STATIC_LINES)}] [{' '.join(STATIC_LINES)}] dac_static
.model adc_logic adc_bridge(in_low={0.4 * vddd:.4g} in_high={0.6 * vddd:.4g} rise_delay=1p fall_delay=1p)
.model line_hold d_or(rise_delay=1p fall_delay=1p input_load=1f)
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
    code: int
    decision: int  # the latch's state from the operating point, which the probe keeps throughout
    fb_edges: np.ndarray
    edge_lag: float  # the reference's crossing at the detector after its source starts to rise
    f_measured: float
    f_ring: float  # ring frequency without the proportional share
    cpu_per_cycle: float  # ngspice CPU a reference cycle at the run's time step
    start: dict  # the operating point
    earliest: float  # the run's first reference edge comes no earlier than this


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


def ring_settle(settings):
    return RING_SETTLE.get(settings["name"], max(RING_SETTLE.values()))


def probe_edge(settle):
    """The probe's one reference edge, after every divided edge that can place a run settled for settle.

    The probe runs the run's deck with the logic held in reset, and that edge gives the kit buffer's
    delay. The probe stops 1 ns after it.
    """
    return settle + FIRST_EDGE_LEAD + PERIOD + 1e-9


def probe(settings, characterised, tm, code, step, saves, decision, track=1):
    """The loop from its operating point with the logic in reset and the reference low, as a run in lock starts.

    Until the run's first reference edge nothing in the run differs from
    this deck, so its divided edges are the run's. The one reference edge
    at probe_edge, after every divided edge that can place the run, gives
    the kit buffer's delay. The ring's frequency is read after the
    corner's RING_SETTLE. characterised, the future of the corner's
    figures, is read only once the deck has run.
    """
    work = Path(settings["dir"])
    vddd = settings["vddd"]
    start = start_point(settings, tm, code, track=track, decision=decision)
    before = spice.thread_cpu()
    settle = ring_settle(settings)
    edge = probe_edge(settle)
    stop = edge + 1e-9
    timing = Timing(edge, held=True)
    spice.run(loop_deck(settings, tm, code, timing, stop, step, start, saves, [wrdata_line("probe")],
                        "probe", track), work, "probe")
    run = read_run(work / "probe.txt")
    t = run["time"]
    ref_edges = measure.crossings(t, run["ref"], vddd / 2, "rise")
    if ref_edges.size != 1:
        raise LoopError(f"the probe shows {ref_edges.size} reference edges where it makes one")
    clk4 = measure.crossings(t, run["clk4"], vddd / 2, "rise")
    clk4 = clk4[(clk4 > settle) & (clk4 < edge)]
    if clk4.size < PROBE_CLOCKS:
        raise LoopError(f"{clk4.size} divide-by-4 edges in the probe's window")
    f_measured = 4 * (clk4.size - 1) / (clk4[-1] - clk4[0])

    # the switch holds the latch's side from the operating point, pgain and always-on code both
    corner = characterised.result()[0]
    window = (t >= clk4[0]) & (t <= clk4[-1])
    share = proportional_share(t[window], run["bb"][window], [run[f"l_pg{i}"][window] for i in range(8)], vddd,
                               corner.always_on_codes)
    f_ring = f_measured - share * corner.pgain_step_hz / 2
    fb_edges = measure.crossings(t, run["fb"], vddd / 2, "rise")
    print(f"loop: probe at code {code} with the reference low shows the ring at {f_measured / 1e9:.6f} GHz from "
          f"{settle * 1e9:.0f} ns, {f_ring / 1e9:.6f} GHz without the proportional share of {share:+.2f} codes")
    cpu_per_cycle = (spice.thread_cpu() - before) * PERIOD / stop
    return Probe(code, decision, fb_edges[fb_edges < ref_edges[0]], ref_edges[0] - edge, f_measured, f_ring,
                 cpu_per_cycle, start, settle + FIRST_EDGE_LEAD)


def scaled_edges(edges, ratio):
    """Divided edges of a run whose ring runs at ratio times the probe's frequency from the divider's release."""
    return DIVIDER_RELEASE + (np.asarray(edges) - DIVIDER_RELEASE) / ratio


def place_start(found, fb_edges, phase_s, period=PERIOD):
    """(timing, first reference edge) that puts the run's first edge phase_s ahead of a divided edge.

    The edge is the first that leaves the ring the probe's earliest to settle,
    and the logic leaves reset RESET_LEAD before it with the reference low.
    """
    usable = fb_edges[fb_edges - phase_s >= found.earliest]
    if usable.size == 0:
        raise LoopError(f"the probe shows no divided edge after {found.earliest * 1e9:.0f} ns")
    first = usable[0] - phase_s
    ref_delay = first - found.edge_lag
    return Timing(ref_delay, period, release=ref_delay - RESET_LEAD), first


def start_phase(corner, decision):
    """Phase error of a start half a tracking step on the decision's side of the detector's decision point.

    fb late reads 1, so a held 1 starts with fb later than the decision point.
    """
    half = tracking_step_ps(corner, TRACK_PGAIN) / 2
    return (corner.detector_offset_ps + (half if decision else -half)) * 1e-12


def projection(cpu_per_cycle, cycles):
    """Print a run's projected CPU, cycles times the probe's CPU a cycle.

    The probe and the open-loop runs before it are runs of their own. A
    projection past RUN_BUDGET_S is printed as such and the run goes on.
    """
    projected = cycles * cpu_per_cycle
    spice.figure("cpu_per_cycle_s", cpu_per_cycle)
    spice.figure("projected_cpu_s", projected)
    if projected > RUN_BUDGET_S:
        print(f"loop: a run of {cycles} reference cycles is projected at {projected:.0f} s of CPU, over the "
              f"{RUN_BUDGET_S} s that the specification allows a single run; its cycles are set by count")


def closed_run(settings, tm, code, timing, ref_start, cycles, step, start, saves, control, tag, extra=(), track=0):
    """(rows, waveforms, reference edges) of a closed-loop run from the reference edge at ref_start."""
    work = Path(settings["dir"])
    vddd = settings["vddd"]
    stop = ref_start + (cycles + 0.6) * timing.period
    method = "trap"
    try:
        spice.run(loop_deck(settings, tm, code, timing, stop, step, start, saves, control, tag, track), work, tag)
    except spice.SimulationError:
        log = work / f"{tag}.log"
        if not log.is_file() or not TIME_STEP_FAILURE.search(log.read_text(errors="replace")):
            raise
        # A stall of the trapezoidal method on one event is retried once with Gear's method, as the
        # settling run uses. The stopped run's logs stay beside it, and the figures name their method.
        for failed in (f"{tag}_klu.log", f"{tag}.log"):
            if (work / failed).is_file():
                (work / failed).replace(work / failed.replace(tag, f"{tag}_trap", 1))
        print(f"loop: {tag}: time step too small with the trapezoidal method, run again with Gear's method",
              flush=True)
        method = "gear"
        spice.run(loop_deck(settings, tm, code, timing, stop, step, start, saves, control, tag, track,
                            options=RETRY_OPTIONS), work, tag)
    print(f"loop: {tag}: figures from the run with {'trapezoidal' if method == 'trap' else 'Gear'} integration "
          f"on {spice.last_solver()}", flush=True)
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
WIDE_SPAN = 32  # least span of the runs that set the probe's slope
FIT_REACH = 160  # runs within this many LSB of the lock code enter the fit
SETTLE_STEP = 40e-12
SETTLE_OPTIONS = ".option method=gear reltol=1e-4"  # trap stalls on a near-tie in the detector in tracking
# tanh argument of a 40 ps 10-90% edge of the divide-by-4 clock at 800 MHz, as the loop deck's sources
CLOCK_EDGE_WIDTH = 0.0914
# The output stage's data input turns 1/32 of a divided cycle before the clock edges at 0.5 and 1 of
# it, while the clock is low, so fb rises at the edge at 0 and falls at 0.5; its edge takes 40 ps.
DATA_TURN = 15 / 32
DATA_EDGE_WIDTH = 0.0114
FB_EDGE_STEP = 2e-12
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
    kept = []
    for device in netlist.subckt_rows(RING.read_text(), "ring"):
        if any(node.startswith(CORE_KEPT_OUT) for node in netlist.element_nodes(device)):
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


def divided_sources(vddd):
    """The divide-by-4 clock and the stage's data input, clocked from the divided phase v(cycles)."""
    return f"""Bclock clk4_edge 0 v={vddd / 2:.6g}*(1+tanh(sin({2 * math.pi * M:.12g}*v(cycles))/{CLOCK_EDGE_WIDTH}))
Bdata x4_edge 0 v={vddd / 2:.6g}*(1+tanh(sin({2 * math.pi:.12g}*(v(cycles)-{DATA_TURN}))/{DATA_EDGE_WIDTH}))
Xclk4_buf clk4 clk4_edge vddd 0 sg13g2_buf_2
Xx4_buf x4 x4_edge vddd 0 sg13g2_buf_2
Vstage_rst stage_rst 0 {vddd}
Xfb_stage vddd 0 clk4 x4 stage_rst fb fb_stage"""


@dataclass
class FbEdge:
    delay_s: float  # fb's rising mid-swing crossing after the divided phase's zero
    rise_s: float  # 20 to 80%
    fall_s: float
    skew_s: float  # fb's mid-swing crossing after the reference's

    @property
    def width(self):
        """tanh argument of a sine-clocked edge with this 20 to 80% time."""
        return math.pi * self.rise_s / (math.atanh(0.6) * PERIOD)


def fb_edge(settings, work):
    """fb's edge at the detector's input behind a copy of the divider's output stage and wire."""
    from chetrim import detector
    vddd = settings["vddd"]
    work = Path(work)
    top_text = TOP.read_text()
    stage = detector.fb_stage(detector.DIVIDER.read_text(), top_text)
    inputs = detector.input_rows(settings["netlist"].read_text())
    fixture = work / "fb_edge_cells.sp"
    fixture.write_text(f"{stage}\n{inputs}\n")
    edge_zero = PERIOD / 2
    timing = Timing(edge_zero - EDGE / 2)
    reference = "\n".join(detector.reference_rows(common(settings, timing)))
    stop = edge_zero + PERIOD + 0.8e-9
    deck = f"""* chetrim fb edge behind the divider's output stage
{spice.includes(settings, stdcells=True, extra=[fixture])}
.option method=trap

Vddd vddd 0 {vddd}
Vbench vbench 0 {vddd}
Vrefsrc refsrc 0 pulse(0 {vddd} {timing.ref_delay:.9g} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.9g} {PERIOD:.9g})
{reference}
Bcycles cycles 0 v=(time-{edge_zero:.9g})/{PERIOD:.9g}
{divided_sources(vddd)}
Xinputs vddd 0 ref fb bbpd_inputs

.tran {FB_EDGE_STEP:.3g} {stop:.9g} 0 {FB_EDGE_STEP:.3g}

.control
set num_threads=1
run
wrdata fb_edge.txt v(ref) v(fb)
.endc
.end
"""
    spice.run(deck, work, "fb_edge")
    run = spice.read_wrdata(work / "fb_edge.txt", ["ref", "fb"])
    t = run["time"]

    def last(level, wave="fb", edge="rise"):
        found = measure.crossings(t, run[wave], level * vddd, edge)
        if not found.size:
            raise LoopError(f"no {edge} of {wave} through {level:.0%} of vddd in the fb edge run")
        return float(found[-1])

    ref_mid, fb_mid = last(0.5, "ref"), last(0.5)
    delay = fb_mid - (edge_zero + PERIOD)
    if abs(delay) > PERIOD / (2 * M):
        raise LoopError(f"fb crosses mid-swing {delay * 1e12:+.1f} ps from its clock's phase, off its clock edge")
    found = FbEdge(delay, last(0.8) - last(0.2), last(0.2, edge="fall") - last(0.8, edge="fall"), fb_mid - ref_mid)
    print(f"loop: behind the output stage fb rises {found.delay_s * 1e12:+.2f} ps after its divided phase and "
          f"{found.skew_s * 1e12:+.2f} ps after the reference at mid-swing, in {found.rise_s * 1e12:.1f} ps "
          f"from 20 to 80% (falls in {found.fall_s * 1e12:.1f} ps)")
    return found


def settling_top(work, fit, edge, vddd, oscillator_start, edge_zero):
    """The analog top with the ring and the dividers replaced by a fitted oscillator and an ideal divide-by-32.

    The oscillator integrates its frequency error into the divided clock's
    time error (node error, in ps, fb later when positive) from
    oscillator_start on. Before that the divided clock holds its phase, so
    the run starts from the chosen phase error whatever the presets. fb is
    a source fitted to the edge that the divider's output stage gives at the
    detector (fb_edge), its delay and its 20 to 80% time, and falls half a
    divided cycle after it rises. The counter's lines hold the count of a
    locked loop, so the logic's frequency check in tracking passes.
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
    shift = edge.delay_s / PERIOD
    oscillator = f"""* fitted oscillator and divide-by-{4 * M}
Xring vdda gnd sum i_ring tail_ref tail_hold ring_core
Vtail_hold tail_hold gnd {fit.tail_v:.6g}
{loads}
Vosc_en osc_en gnd pwl(0 0 {oscillator_start:.9g} 0 {oscillator_start + 5e-12:.9g} 1)
Cerror error gnd 1p
Berror gnd error i=-v(osc_en)*{fit.hz_per_volt:.9g}*(v(tail_ref)-{fit.lock_v:.9g})/{TARGET_HZ:.9g}
Bcycles cycles gnd v=(time-{edge_zero:.9g})/{PERIOD:.9g}-v(error)*{1e-12 / PERIOD:.9g}
Bfb fb gnd v={vddd / 2:.6g}*(1+tanh(sin({2 * math.pi:.12g}*(v(cycles)-{shift:.9g}))/{edge.width:.6g}))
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
    edge = fb_edge(settings, work)
    tm = open_loop.tm
    timing = Timing(PROBE_DELAY)
    edge_zero = timing.ref_delay + EDGE / 2
    saves = [f"v({n})" for n in SETTLE_RECORDED] + ["v(xcore.tail_ref)"]

    # the deck's own lock code, from the tail gate at the operating point
    probe_top = settling_top(work, fit, edge, vddd, 1.0, edge_zero)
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

    # fb's delay, read with the phase held at zero, comes off the start
    held = measure.phase_errors(ref_edges, measure.crossings(run["time"], run["fb"], vddd / 2, "rise"), PERIOD)
    path_ps = float(np.median(held)) * 1e12
    if abs(path_ps) > PERIOD / (2 * M) * 1e12:
        raise LoopError(f"fb crosses mid-swing {path_ps:+.1f} ps from the fitted phase, off its clock edge")
    print(f"loop: with the fitted phase at zero, fb crosses mid-swing {path_ps:+.2f} ps from the reference "
          f"({edge.skew_s * 1e12:+.2f} ps behind the output stage)")

    # the run, the phase held until half a period before the first acting edge
    top = settling_top(work, fit, edge, vddd, first - PERIOD / 2, edge_zero)
    start = dict(start, **{"xcore.error": phase_s * 1e12 - path_ps})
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


def loop_bench(settings, characterised, band):
    """Lock from the model's worst start, held to the end, against the model.

    The lock transient is the settling run (fitted oscillator and dividers,
    the rest as transistors). Reference cycles of the whole transistor loop,
    started in lock in tracking, show the divided count and the sign of each
    correction, and give VCE and power; at tt the same run lasts the dither
    window. characterised is the future of (Corner, integral LSB in A) of
    the blocks at this corner, whose characterisation waits on the future
    band for the chain's band.
    """
    check_cosim()
    cpu_start = cpu_seconds()
    secant, hold = secant_codes(settings)
    spice.figure("band_tm", secant.tm, "{:d}")
    spice.figure("open_lock_code", secant.lock_code, "{:.2f}")

    # the settling run and the transistor run started in lock need nothing of each other, so they run
    # side by side, each with one ngspice at a time; the settling run writes its decks (op, bandgap and
    # held tops among them) in a folder of its own. The two open-loop runs that give the slope and the
    # settling run's fit go on while the blocks are characterised.
    settling_dir = Path(settings["dir"]) / "settling"
    settling_dir.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(3) as pool:
        wide = pool.submit(widened, settings, secant, hold)
        publish_band(band, wide)
        held = pool.submit(in_lock_part, settings, characterised, secant, hold, wide)
        corner, _ = characterised.result()
        # the settling run is shorter than the probe and the run in lock together, so it waits its turn
        with spice.background():
            drops, failed = settling_part(dict(settings, dir=settling_dir), corner, wide.result())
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
    tail_phase = float(np.mean([r["phase_error_ps"] for r in rows[-SETTLE_TAIL:]]))
    spice.figure("settle_mean_phase_ps", tail_phase)
    print(f"loop: over its last {SETTLE_TAIL} cycles the settling run sits at {tail_phase:+.2f} ps, where the "
          f"detector's decision point from its bench's fixture is {corner.detector_offset_ps:+.2f} ps")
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


def chain_frequency(settings, open_loop, hold, code):
    """The loaded chain's frequency at a code, from the open-loop runs or one more run."""
    if code not in open_loop.runs:
        open_loop.runs[code] = open_loop_run(settings, ring, hold, open_loop.tm, code)
    return open_loop.runs[code].f_hz


def lock_code(settings, open_loop, hold, found, slope):
    """The whole loop's lock code from the probe, refined on the chain where the probe lies far from it.

    The loop and the chain differ by the probe's offset at its code; a run
    of the chain at the corrected code then carries that code's own step
    in place of the slope.
    """
    chain_at_probe = chain_frequency(settings, open_loop, hold, found.code)
    offset = found.f_ring - chain_at_probe
    print(f"loop: at code {found.code} the chain runs at {chain_at_probe / 1e9:.6f} GHz and the whole loop at "
          f"{found.f_ring / 1e9:.6f} GHz ({100 * offset / chain_at_probe:+.3f}%)")
    spice.figure("chain_probe_offset_pct", 100 * offset / chain_at_probe)
    estimate = found.code + (TARGET_HZ - found.f_ring) / slope
    for _ in range(CODE_TRIES):
        near = int(round(estimate))
        if abs(estimate - found.code) <= CODE_RESIDUE or not 0 < near < CODE_MAX:
            break
        refined = near + (TARGET_HZ - chain_frequency(settings, open_loop, hold, near) - offset) / slope
        print(f"loop: the chain at code {near} moves the lock code from {estimate:.2f} to {refined:.2f}")
        if abs(refined - estimate) < 0.5:
            estimate = refined
            break
        estimate = refined
    if not 0 < estimate < CODE_MAX:
        raise LoopError(f"lock code {estimate:.1f} lies on or beyond a rail")
    return estimate


def held_lines(run, levels, until, vddd):
    """Logic lines that left their operating-point level before `until`, of those recorded."""
    t = run["time"]
    early = t <= until
    moved = []
    for name in INTEGRAL_LINES + [f"l_pg{i}" for i in range(8)]:
        target = vddd * levels[name]
        if np.max(np.abs(run[name][early] - target)) > LINE_TOLERANCE * vddd:
            moved.append(name)
    return moved


def dither_corner(settings):
    return settings["name"] == "tt"


def predicted_run(settings, open_loop, hold, wide):
    """(code, OpenRun) of the chain at the code where the sign-off runs put the whole loop against it."""
    offset = LOOP_AGAINST_CHAIN.get(settings["name"], 0.0) / 100
    code = int(round(open_loop.lock_code - offset * TARGET_HZ / wide.result().slope))
    return code, open_loop_run(settings, ring, hold, open_loop.tm, code)


def in_lock_part(settings, characterised, open_loop, hold, wide, steps=STEPS_PER_RING_CYCLE):
    """Drops in the whole transistor loop started in lock; prints its figures, and at tt the dither window's.

    The probe needs no characterised figure to run, so it starts as soon as the chain has its lock code,
    beside the chain's wide runs and the characterisation (the future characterised). steps sets the
    time step of the probe and the run in steps a ring cycle. The probe takes the run's own step, because
    the step moves the ring: at 200 steps a cycle it runs about 0.1% faster than at 50, about ten
    integral codes at tt.
    """
    transistor_start = spice.thread_cpu()
    work = Path(settings["dir"])
    vddd = settings["vddd"]
    tm = open_loop.tm
    cells = netlist.read(settings["netlist"], TOP)
    terminals = netlist.npn_terminals(cells, "chetrim_analog", "xcore", CORE_PORTS)
    saves = [f"v({n})" for n in RECORDED] + ["i(vdda)", "i(vddd)"]
    step = 1 / (TARGET_HZ * steps)
    decision = 1

    with ThreadPoolExecutor(1) as pool:
        predicted = pool.submit(predicted_run, settings, open_loop, hold, wide)
        found = probe(settings, characterised, tm, int(round(open_loop.lock_code)), step, saves, decision)
        code, run = predicted.result()
        open_loop.runs.setdefault(code, run)
    corner, integral_lsb_a = characterised.result()
    phase_s = start_phase(corner, decision)
    slope = wide.result().slope
    deck_lock = lock_code(settings, open_loop, hold, found, slope)
    print(f"loop: the whole loop runs at 3.2 GHz at code {deck_lock:.2f}, against {open_loop.lock_code:.2f} in the "
          f"chain")
    spice.figure("lock_code", deck_lock, "{:.2f}")

    # at tt the reference moves the lock point to where the model's worst dither window lies
    period, point = PERIOD, None
    if dither_corner(settings):
        from chetrim import model_bench
        window = model_bench.worst_window(corner)
        point = float(window["lock_point"])
        code = math.floor(deck_lock)
        period = 4 * M / (TARGET_HZ + (code + point - deck_lock) * slope)
        cycles = FIRST_ACTING_EDGE + DITHER_LEAD + DITHER_WINDOW
        print(f"loop: the model's worst 16-cycle window at M = {M} is {window['window_pp_ps']:.2f} ps p-p, with the "
              f"lock point {point:.3f} LSB above a code; the reference runs at {1e-6 / period:.6f} MHz "
              f"({(PERIOD / period - 1) * 1e6:+.2f} ppm)")
    else:
        code = int(round(deck_lock))
        cycles = IN_LOCK_CYCLES

    start = found.start
    fb_edges = found.fb_edges
    if code != found.code:
        ratio = 1 + (code - found.code) * slope / found.f_measured
        fb_edges = scaled_edges(fb_edges, ratio)
        start = start_point(settings, tm, code, track=1, decision=decision)
    timing, first = place_start(found, fb_edges, phase_s, period)
    print(f"loop: transistor run in lock at TM {tm}, code {code}, the latch held at bb = {decision} and the first "
          f"reference edge {phase_s * 1e12:+.2f} ps ahead of a divided edge, the detector's decision point "
          f"{corner.detector_offset_ps:+.2f} ps and half a tracking step on that side")
    projection(found.cpu_per_cycle, (first + (cycles + 0.6) * period) / PERIOD)

    extra = ["i_vdda", "i_vddd", "i_sum", "bb_p", "bb_n"]
    diode = [f"@n.xcore.xring.{name}.nsg13_hv_pmos[ids]" for name in netlist.diode_devices(cells, "ring", "sum", "vdda")]
    recorded = wrdata_line("in_lock", ["i(vdda)", "i(vddd)", SUM_CURRENT, "v(xcore.bb_p)", "v(xcore.bb_n)"])
    if dither_corner(settings):
        recorded += " v(pad_p) v(pad_n)"
        extra += ["pad_p", "pad_n"]
        saves = saves + ["v(pad_p)", "v(pad_n)"]
    control = [f"let {SUM_CURRENT} = {' + '.join(diode)}", recorded] + netlist.vce_control(terminals)
    saves = saves + [f"v({n})" for n in netlist.saved_nodes(terminals)] + diode + ["v(xcore.bb_p)", "v(xcore.bb_n)"]
    rows, run, ref_edges = closed_run(settings, tm, code, timing, first, cycles, step, start, saves, control,
                                      "in_lock", extra, track=1)
    write_csv(work / "in_lock.csv", with_currents(rows, run, ref_edges, period))

    # the start: lines and latch as the operating point left them until the first edge, then its decision
    t = run["time"]
    moved = held_lines(run, preset_outputs(tm, code, track=1), timing.ref_delay, vddd)
    if moved:
        raise LoopError(f"logic lines {', '.join(moved)} left their operating-point level before the first edge")
    print("loop: every recorded logic line held its operating-point level up to the first reference edge")
    checked = timing.ref_delay - LATCH_CHECK_AHEAD
    held = float(np.interp(checked, t, run["bb_p"]) - np.interp(checked, t, run["bb_n"]))
    kept = int(held * (1 if decision else -1) >= LATCH_HELD)
    print(f"loop: {(checked) * 1e9:.2f} ns into the run, with the hold released at time zero, bb_p - bb_n is "
          f"{held:+.3f} V: the latch {'keeps' if kept else 'LOST'} bb = {decision}")
    spice.figure("latch_kept", kept, "{:d}")
    if not kept:
        raise LoopError("the detector's latch left its held state before the first reference edge")
    acting = acting_edges(run, ref_edges, vddd, period)
    if not acting or acting[0] != FIRST_ACTING_EDGE:
        raise LoopError(f"the first acting edge is {acting[:1]}, not edge {FIRST_ACTING_EDGE} of the run")
    start_against_window(rows, corner)
    settled_start(rows, run, ref_edges, period, integral_lsb_a, vddd, "transistor run")

    tracking = rows[FIRST_ACTING_EDGE:]
    expected = model_run(model_corner(corner, tm, deck_lock), tm, code, tracking[0]["phase_error_ps"],
                         len(tracking), f_ref_hz=1 / period, track=1)
    write_csv(work / "in_lock_model.csv", expected)
    reached = lock_point_reached(rows, corner)
    spice.figure("lock_code_reached", reached, "{:.2f}")
    spice.figure("model_lock_code_reached", lock_point_reached(expected, corner), "{:.2f}")
    print(f"loop: the transistor run sat at code {reached:.2f} over its {len(rows)} cycles, where the model is set "
          f"to lock at {deck_lock:.2f}")

    power = measure.average_power(t, [(settings["vdd"], run["i_vdda"]), (vddd, run["i_vddd"])],
                                  t[-1] - IN_LOCK_CYCLES * period)
    found_vce = spice.measures((work / "in_lock.log").read_text())
    if "vce_max" not in found_vce:
        raise spice.SimulationError("highest VCE was not printed")
    counts = clock_counts(run, ref_edges, vddd, period)
    fb = measure.crossings(t, run["fb"], vddd / 2, "rise")
    fb_counts = [int(np.count_nonzero((fb >= edge - period / 2) & (fb < edge + period / 2))) for edge in ref_edges]
    in_lock_drops = measure.lock_drops([r["phase_error_ps"] for r in rows], [r["bb"] for r in rows], 0,
                                       DROP_BOUND_PS, LOCK_RUN)
    spice.figure("count_errors", sum(c != M for c in counts) + sum(c != 1 for c in fb_counts), "{:d}")
    spice.figure("wrong_corrections", wrong_corrections(rows), "{:d}")
    spice.figure("in_lock_phase_min_ps", min(r["phase_error_ps"] for r in rows))
    spice.figure("in_lock_phase_max_ps", max(r["phase_error_ps"] for r in rows))
    spice.figure("in_lock_drops", in_lock_drops, "{:d}")
    spice.figure("power_mw", power * 1e3)
    spice.figure("vce_max_v", found_vce["vce_max"])

    if dither_corner(settings):
        dither_window(rows, expected, run, ref_edges, period, corner, code, point)
    spice.figure("in_lock_cpu_s", spice.thread_cpu() - transistor_start)
    return in_lock_drops


def start_against_window(rows, corner):
    """Prints the run's first code and phase beside their means over the run, and the detector's decision point."""
    codes = [r["integral_code"] for r in rows]
    phases = [r["phase_error_ps"] for r in rows]
    mean_code, mean_phase = float(np.mean(codes)), float(np.mean(phases))
    spice.figure("in_lock_start_code", codes[0], "{:d}")
    spice.figure("in_lock_start_phase_ps", phases[0])
    spice.figure("in_lock_mean_code", mean_code, "{:.2f}")
    spice.figure("in_lock_mean_phase_ps", mean_phase)
    spice.figure("detector_decision_point_ps", corner.detector_offset_ps)
    within = abs(codes[0] - mean_code) <= START_CODE_SPAN and abs(phases[0] - mean_phase) <= START_PHASE_SPAN_PS
    spice.figure("start_within_window", int(within), "{:d}")
    print(f"loop: the run starts at code {codes[0]} and {phases[0]:+.2f} ps against a mean of {mean_code:.2f} and "
          f"{mean_phase:+.2f} ps over its {len(rows)} cycles, {'within' if within else 'BEYOND'} "
          f"{START_CODE_SPAN} code and {START_PHASE_SPAN_PS:g} ps; the detector bench puts the decision point at "
          f"{corner.detector_offset_ps:+.2f} ps")


def dither_window(rows, expected, run, ref_edges, period, corner, code, point):
    """TIE at the pads over the window in tracking, with the model's figure for the same cycles."""
    first = FIRST_ACTING_EDGE + DITHER_LEAD
    window = rows[first:first + DITHER_WINDOW]
    if len(window) < DITHER_WINDOW or any(r["gear"] != 3 for r in window):
        raise LoopError("the dither window is not all in tracking")
    model_window = expected[DITHER_LEAD:DITHER_LEAD + DITHER_WINDOW]
    reached = lock_point_reached(window, corner) - code
    model_reached = lock_point_reached(model_window, corner) - code
    spice.figure("lock_point_reached_lsb", reached, "{:.3f}")
    spice.figure("model_lock_point_reached_lsb", model_reached, "{:.3f}")
    print(f"loop: over the dither window the circuit sat {reached:.3f} LSB above code {code} and the model "
          f"{model_reached:.3f}, for a lock point set at {point:.3f}")
    spice.figure("lock_point_lsb", point, "{:.3f}")
    spice.figure("window_first_cycle", first, "{:d}")
    spice.figure("tie_pp_ps", pad_tie_pp_ps(run, ref_edges[:first + DITHER_WINDOW], first, period))
    phases = [r["phase_error_ps"] for r in window]
    spice.figure("phase_pp_ps", max(phases) - min(phases))
    model_phases = [r["phase_error_ps"] for r in model_window]
    spice.figure("model_tie_pp_ps", max(model_phases) - min(model_phases))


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


def dither_fine_bench(settings, characterised, band):
    """The run in lock of the loop bench at FINE_STEPS a ring cycle, probe included, for its dither window."""
    check_cosim()
    cpu_start = cpu_seconds()
    secant, hold = secant_codes(settings)
    with ThreadPoolExecutor(1) as pool:
        wide = pool.submit(widened, settings, secant, hold)
        publish_band(band, wide)
        in_lock_part(settings, characterised, secant, hold, wide, steps=FINE_STEPS)
    spice.figure("steps_per_ring_cycle", FINE_STEPS, "{:d}")
    spice.figure("loop_cpu_s", cpu_seconds() - cpu_start)
