"""Closed loop on transistors at 3.2 GHz (M = 8), with the logic in d_cosim.

The lock code comes in two stages. Open-loop runs of the bias, DACs and ring
alone (chain() of benches/ring.py) give TM and the integral code at which the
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
import importlib.util
import math
import resource
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from chetrim import measure, netlist, spice, startup

ROOT = spice.ROOT
COSIM = ROOT / "build/cosim/chetrim_cosim.so"
TOP = ROOT / "blocks/chetrim_analog.sp"
RING_BENCH = ROOT / "benches/ring.py"

PERIOD = 10e-9
EDGE = 40e-12
M = 8
M_CODE = M - 5
TARGET_HZ = 4 * M / PERIOD
TC_MID = 16
CODE_MID = 1024
CODE_MAX = 2047
UNIT_LSB = 2048 / 48  # integral LSB in one fine TM unit

DEFAULT_START = (-8, 200e-12)  # integral offset in LSB, phase error in s (fb late)

RUN_CYCLES = 50
STEPS_PER_RING_CYCLE = 50
DITHER_STEPS_PER_RING_CYCLE = 200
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
DIN = ([f"strap_tc{i}" for i in range(4, -1, -1)] + ["strap_m1", "strap_m0", "strap_preset"]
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
RECORDED = ["ref", "xcore.fb", "xcore.clk4", "bb", "lock", "gear0", "gear1"] + [f"l_pg{i}" for i in range(8)] + INTEGRAL_LINES
COLUMNS = ["ref", "fb", "clk4"] + RECORDED[3:]


class LoopError(RuntimeError):
    pass


def ring_bench():
    """benches/ring.py as a module, for its chain() of bias, DACs and ring and its free-running deck."""
    if not RING_BENCH.is_file():
        raise LoopError(f"{RING_BENCH} missing")
    spec = importlib.util.spec_from_file_location("chetrim_ring_bench", RING_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not (hasattr(module, "chain") and hasattr(module, "free_run")):
        raise LoopError(f"{RING_BENCH} has no chain() or free_run()")
    return module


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
    return ring.free_run(settings, f"chetrim open loop {tag}", chain_text, hold, step, stop, [f"wrdata {tag}.txt div_d"])


def open_loop_frequency(settings, ring, hold, tm, code):
    """Free-running ring frequency at static codes, from the ring and DAC deck alone."""
    work = Path(settings["dir"])
    tag = f"open_tm{tm:03d}_code{code:04d}"
    text = ring.chain(settings, tm, code, tc=TC_MID)
    spice.run(open_loop_deck(settings, ring, text, tag, hold), work, tag)
    data = spice.read_wrdata(work / f"{tag}.txt", ["div_d"])
    sel = data["time"] > OPEN_SETTLE
    if np.count_nonzero(sel) < 2:
        raise spice.SimulationError(f"{tag}: run ended before the measurement window")
    f = measure.frequency(data["time"][sel], data["div_d"][sel], 0.0, minimum_edges=OPEN_CYCLES // 2)
    print(f"loop: open loop at TM {tm} code {code}: {f / 1e9:.5f} GHz")
    return f


def find_codes(settings, corner):
    """(TM, lock code, integral step) at which the open loop runs at 3.2 GHz.

    TM starts from the corner's characterised f(TM) and moves by whole fine
    units until the ring at mid-scale lies within half a unit of the target.
    The lock code, a fraction of an LSB, comes from secant steps on the
    integral code.
    """
    ring = ring_bench()
    hold = startup.bandgap_ic(settings, Path(settings["dir"]))
    unit_hz = corner.integral_step_hz * UNIT_LSB
    runs = {}

    def f_at(tm, code):
        if (tm, code) not in runs:
            runs[tm, code] = open_loop_frequency(settings, ring, hold, tm, code)
        return runs[tm, code]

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
    return tm, lock_code, slope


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

def strap_levels(tm, code):
    """The logic's strap inputs for its preset mode, {node: 0 or 1}."""
    levels = {"strap_preset": 1}
    for name, value, width in (("strap_tc", TC_MID, 5), ("strap_m", M_CODE, 2), ("strap_int", code, 11),
                               ("strap_tm", tm, 8)):
        levels.update({f"{name}{i}": (value >> i) & 1 for i in range(width)})
    return levels


def preset_outputs(tm, code):
    """Logic outputs while it holds the presets, {node: 0 or 1}."""
    out = {f"tmc{i}": int(i < tm >> 4) for i in range(15)}
    out.update({f"tmf{i}": int(i < tm & 15) for i in range(15)})
    out.update(integral_lines(code))
    out.update({f"l_pg{i}": 0 for i in range(8)})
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
    return f"""{spice.includes(settings, stdcells=True, extra=[top or TOP])}
.option method=trap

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


def held_top(work, currents):
    """A copy of the analog top whose bandgap is replaced by its own output currents."""
    text = TOP.read_text()
    line = next(row for row in text.splitlines() if row.lower().startswith("xbandgap "))
    sources = "\n".join(f"Ihold_{name} vdda {name} {currents[name]:.6g}" for name in startup.OUTPUTS)
    path = Path(work) / "chetrim_analog_held.sp"
    path.write_text(text.replace(line, sources))
    return path


def operating_point_deck(settings, tm, code, top):
    vddd = settings["vddd"]
    held = "\n".join(f"V{node} {node} 0 {vddd if level else 0}" for node, level in preset_outputs(tm, code).items())
    return f"""* chetrim loop operating point
{common(settings, Timing(1.0), top)}
{held}

.control
set num_threads=1
op
print all > op.txt
.endc
.end
"""


def start_point(settings, tm, code):
    """Node voltages of the loop at rest with its presets.

    The loop's operating point is solved around the bandgap's output
    currents, and the bandgap again at the voltages that the blocks give its
    outputs, until the two agree. Currents taken from the bandgap with its
    outputs at other voltages leave the ring's bias settling for hundreds of
    ns after the start.
    """
    work = Path(settings["dir"])
    _, currents = startup.bandgap_point(settings, work)
    for _ in range(OP_TRIES):
        spice.run(operating_point_deck(settings, tm, code, held_top(work, currents)), work, "op")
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
    return voltages


def loop_deck(settings, tm, code, timing, stop, step, start, saves, control, tag):
    vddd = settings["vddd"]
    straps = "\n".join(f"V{node} {node} 0 {vddd if level else 0}" for node, level in strap_levels(tm, code).items())
    start = dict(start)
    start["xcore.xring.stage1_p"] += KICK
    ic_lines = [f".ic v({node})={volts:.9g}" for node, volts in sorted(start.items())]
    digital_in = [f"d_{n}" for n in DIN]
    presets = preset_outputs(tm, code)
    high = [n for n in DOUT if presets.get(n) and n not in STATIC_LINES]
    low = [n for n in DOUT if not presets.get(n) and n not in STATIC_LINES]
    digital_out = [f"d_{n}" for n in DOUT]
    return f"""* chetrim closed loop {tag}
{common(settings, timing)}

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
    f_ring: float  # ring frequency before the loop acts, the always-on code's share taken out
    cpu_per_cycle: float  # ngspice CPU a reference cycle at the run's time step


def probe(settings, corner, tm, code, start, step, saves):
    """The loop at its presets until the first rung acts.

    Before that edge the ring runs at the presets, so the divided clock's
    edges do not depend on the reference, and the ring's frequency there is
    the whole loop's free-running frequency at the preset code.
    """
    work = Path(settings["dir"])
    vddd = settings["vddd"]
    stop = PROBE_DELAY + (PROBE_CYCLES + 0.6) * PERIOD
    before = cpu_seconds()
    spice.run(loop_deck(settings, tm, code, Timing(PROBE_DELAY), stop, step, start, saves, [wrdata_line("probe")],
                        "probe"), work, "probe")
    run = read_run(work / "probe.txt")
    t = run["time"]
    ref_edges = measure.crossings(t, run["ref"], vddd / 2, "rise")
    acting = [k for k, edge in enumerate(ref_edges) if edge + PERIOD / 2 < t[-1]
              and any(np.interp(edge + PERIOD / 2, t, run[f"l_pg{i}"]) > vddd / 2 for i in range(8))]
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
    f_ring = 4 * (clk4.size - 1) / (clk4[-1] - clk4[0])
    samples = [e + PERIOD / 2 for e in ref_edges if clk4[0] < e + PERIOD / 2 < clk4[-1]]
    if samples:
        up = np.mean([np.interp(at, t, run["bb"]) > vddd / 2 for at in samples])
        f_ring -= (2 * up - 1) * corner.always_on_codes * corner.pgain_step_hz / 2

    fb_edges = measure.crossings(t, run["fb"], vddd / 2, "rise")
    print(f"loop: probe shows the first rung at reference edge {start_cycle} and the ring at "
          f"{f_ring / 1e9:.6f} GHz")
    cpu_per_cycle = (cpu_seconds() - before) * PERIOD / stop
    return Probe(start_cycle, ref_edges[start_cycle] - PROBE_DELAY - start_cycle * PERIOD, fb_edges, f_ring,
                 cpu_per_cycle)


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


def prepare(settings, corner, tm, code, lock_code, slope, choose, step, saves):
    """(code, operating point, timing, first acting edge) for a run whose start code follows the probe.

    choose(deck_lock_code) gives the run's start code and phase error from the
    whole loop's lock code. When the code differs from the probe's, the
    divided edges are scaled to the new frequency, since the ring runs from
    time zero.
    """
    start = start_point(settings, tm, code)
    found = probe(settings, corner, tm, code, start, step, saves)
    deck_lock = code + (TARGET_HZ - found.f_ring) / slope
    print(f"loop: the whole loop runs at 3.2 GHz at code {deck_lock:.2f}, against {lock_code:.2f} in the open loop")
    run_code, phase_s, period = choose(deck_lock)
    fb_edges = found.fb_edges
    if run_code != code:
        start = start_point(settings, tm, run_code)
        fb_edges = fb_edges * found.f_ring / (found.f_ring + (run_code - code) * slope)
    timing, ref_start = place_reference(found, fb_edges, phase_s, period)
    return run_code, deck_lock, start, timing, ref_start, found.cpu_per_cycle


def within_budget(cpu_start, cpu_per_cycle, cycles):
    """Stop a run whose projected CPU passes RUN_BUDGET_S, after printing the projection."""
    projected = cpu_seconds() - cpu_start + cycles * cpu_per_cycle
    spice.figure("cpu_per_cycle_s", cpu_per_cycle)
    spice.figure("projected_cpu_s", projected)
    if projected > RUN_BUDGET_S:
        raise LoopError(f"a run of {cycles} reference cycles is projected at {projected:.0f} s of CPU, over the "
                        f"{RUN_BUDGET_S} s of a single run; the two-run form is not built")


def closed_run(settings, tm, code, timing, ref_start, cycles, step, start, saves, control, tag, extra=()):
    """(rows, waveforms) of a closed-loop run from its first acting edge."""
    work = Path(settings["dir"])
    vddd = settings["vddd"]
    stop = ref_start + (cycles + 0.6) * timing.period
    spice.run(loop_deck(settings, tm, code, timing, stop, step, start, saves, control, tag), work, tag)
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


# model run from the same state

def model_corner(corner, tm, lock_code):
    """The corner with f(TM) moved so that the model locks at the whole loop's code."""
    f_now = corner.band_hz(tm) + (lock_code - CODE_MID) * corner.integral_step_hz
    shift = TARGET_HZ - f_now
    return replace(corner, tm_freq_hz=tuple(f + shift for f in corner.tm_freq_hz), bias_start_us=0.0)


def model_pass(corner, tm, code, cycles, f_ref_hz, jump_s=0.0, start_at=None):
    """(first acting cycle, rows) of one model run, the reference stepped by jump_s before it.

    The divider runs from the first cycle, as the bench's own release gives
    it in the circuit. The step is spread over the cycles before the first
    acting edge, since the plant takes under half a period at a time.
    """
    from chetrim import model, sequencer

    plant = model.Plant(corner, M, f_ref_hz=f_ref_hz)
    logic = sequencer.Sequencer({"preset_mode": 1, "tm_preset": tm, "int_preset": code, "m": M_CODE, "tc": TC_MID})
    pieces = math.ceil(abs(jump_s) / (0.45 / f_ref_hz))
    bb, count, overflow, phase = 1, 0, 0, math.nan
    rows, start = [], None
    for k in range(MODEL_START_LIMIT + cycles):
        outputs = logic.cycle(bb=bb, count=count, overflow=overflow)
        if start is None and outputs["pgain"] > 0:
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
    raise LoopError(f"the model's logic applied no rung within {MODEL_START_LIMIT} cycles")


def model_run(corner, tm, code, phase_ps, cycles, f_ref_hz=1 / PERIOD):
    """Rows of the sampled model from the first acting edge, in the circuit table's columns.

    The plant and the logic's mirror run the preset sequence as the logic
    does. The reference is stepped before the first acting edge so that the
    phase error there equals the circuit's. The step is refined over a few
    runs, because the always-on proportional code follows the detector on
    the way.
    """
    start, rows = model_pass(corner, tm, code, cycles, f_ref_hz)
    jump = 0.0
    for _ in range(MODEL_TRIES):
        error = rows[0]["phase_error_ps"] - phase_ps
        if not math.isfinite(error):
            raise LoopError("the model has no divided edge at its first acting edge")
        if abs(error) < 0.05:
            return rows
        jump += error * 1e-12
        rows = model_pass(corner, tm, code, cycles, f_ref_hz, jump, start)[1]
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


def loop_bench(settings, corner):
    """Lock from the model's worst start, held to the end, against the model."""
    check_cosim()
    cpu_start = cpu_seconds()
    work = Path(settings["dir"])
    vddd = settings["vddd"]

    tm, open_lock, slope = find_codes(settings, corner)
    offset, phase_s, _ = worst_start(corner)

    cells = netlist.read(settings["netlist"], TOP)
    terminals = netlist.npn_terminals(cells, "chetrim_analog", "xcore", CORE_PORTS)
    saves = [f"v({n})" for n in RECORDED] + ["i(vdda)", "i(vddd)"]
    step = 1 / (TARGET_HZ * STEPS_PER_RING_CYCLE)

    code, deck_lock, start, timing, ref_start, cpu_per_cycle = prepare(
        settings, corner, tm, int(round(open_lock)) + offset, open_lock, slope,
        lambda lock: (int(round(lock)) + offset, phase_s, PERIOD), step, saves)
    print(f"loop: start at TM {tm}, code {code} ({offset:+d} LSB), phase {phase_s * 1e12:+.0f} ps")
    spice.figure("band_tm", tm, "{:d}")
    spice.figure("open_lock_code", open_lock, "{:.2f}")
    spice.figure("lock_code", deck_lock, "{:.2f}")
    within_budget(cpu_start, cpu_per_cycle, RUN_CYCLES)

    control = [wrdata_line("loop", ["i(vdda)", "i(vddd)"])] + netlist.vce_control(terminals)
    saves = saves + [f"v({n})" for n in netlist.saved_nodes(terminals)]
    rows, run, _ = closed_run(settings, tm, code, timing, ref_start, RUN_CYCLES, step, start, saves, control, "loop",
                              ["i_vdda", "i_vddd"])
    write_csv(work / "lock.csv", rows)
    t = run["time"]
    power = measure.average_power(t, [(settings["vdd"], run["i_vdda"]), (vddd, run["i_vddd"])], t[-1] - 10 * PERIOD)
    found = spice.measures((work / "loop.log").read_text())
    if "vce_max" not in found:
        raise spice.SimulationError("highest VCE was not printed")

    lock = first_lock(rows)
    spice.figure("start_code", code, "{:d}")
    spice.figure("start_phase_ps", rows[0]["phase_error_ps"])
    spice.figure("final_code", float(np.mean([r["integral_code"] for r in rows[-SETTLE_TAIL:]])))
    spice.figure("lock_cycles", RUN_CYCLES + 1 if lock is None else lock, "{:d}")
    spice.figure("power_mw", power * 1e3)
    spice.figure("vce_max_v", found["vce_max"])
    failed = []
    if lock is None:
        print(f"loop: no lock within {RUN_CYCLES} reference cycles, so no drop count")
        failed.append("lock")
    else:
        drops = measure.lock_drops([r["phase_error_ps"] for r in rows], [r["bb"] for r in rows], lock,
                                   DROP_BOUND_PS, LOCK_RUN)
        spice.figure("lock_drops", drops, "{:d}")

    expected = model_run(model_corner(corner, tm, deck_lock), tm, code, rows[0]["phase_error_ps"], RUN_CYCLES)
    write_csv(work / "model.csv", expected)
    tracking = [r["pgain"] for r in expected if r["gear"] == 3]
    if not tracking:
        raise LoopError("the model never reached tracking")
    band = SETTLE_STEPS * tracking_step_ps(corner, tracking[-1])
    peak, settle = response_figures(rows, band)
    peak_model, settle_model = response_figures(expected, band)
    lock_model = first_lock(expected)
    spice.figure("model_lock_cycles", RUN_CYCLES + 1 if lock_model is None else lock_model, "{:d}")
    spice.figure("settling_band_ps", band)
    spice.figure("peak_error_ps", peak)
    spice.figure("model_peak_error_ps", peak_model)
    spice.figure("peak_error_diff_pct", measure.percent_difference(abs(peak), abs(peak_model)))
    if settle is None or settle_model is None:
        print(f"loop: the {'circuit' if settle is None else 'model'} did not settle within {band:.2f} ps, "
              f"so there is no settling comparison")
        failed.append("settling")
    else:
        spice.figure("settling_cycles", settle, "{:d}")
        spice.figure("model_settling_cycles", settle_model, "{:d}")
        spice.figure("settling_diff_pct", measure.percent_difference(settle, settle_model))
    spice.figure("loop_cpu_s", cpu_seconds() - cpu_start)
    if failed:
        raise LoopError("the run ended without " + " and ".join(failed))


def pad_tie_pp_ps(run, ref_edges, first, period):
    """Peak-to-peak TIE in ps of the pads' rising edges over the reference cycles from `first` on."""
    edges = measure.crossings(run["time"], run["pad_p"] - run["pad_n"], 0.0, "rise")
    return measure.window_tie_pp(edges, ref_edges[first], ref_edges[-1] + period, period / (4 * M)) * 1e12


def dither_bench(settings, corner):
    """Tracking on transistors at the model's worst lock point, TIE at the pads over a 16-cycle window."""
    check_cosim()
    cpu_start = cpu_seconds()
    from chetrim import model_bench

    work = Path(settings["dir"])
    window = model_bench.worst_window(corner)
    point = float(window["lock_point"])
    print(f"loop: the model's worst 16-cycle window at M = {M} is {window['window_pp_ps']:.2f} ps p-p, "
          f"with the lock point {point:.3f} LSB above a code")

    tm, open_lock, slope = find_codes(settings, corner)
    saves = [f"v({n})" for n in RECORDED] + ["v(pad_p)", "v(pad_n)"]
    step = 1 / (TARGET_HZ * DITHER_STEPS_PER_RING_CYCLE)
    phase_s = corner.detector_offset_ps * 1e-12

    def choose(deck_lock):
        whole = math.floor(deck_lock)
        f_target = TARGET_HZ + (whole + point - deck_lock) * slope
        return whole, phase_s, 4 * M / f_target

    code, deck_lock, start, timing, ref_start, cpu_per_cycle = prepare(
        settings, corner, tm, math.floor(open_lock), open_lock, slope, choose, step, saves)
    f_ref = 1 / timing.period
    print(f"loop: start at TM {tm}, code {code}, reference {f_ref / 1e6:.6f} MHz "
          f"({(f_ref * PERIOD - 1) * 1e6:+.2f} ppm)")

    expected = model_run(model_corner(corner, tm, deck_lock), tm, code, phase_s * 1e12, MODEL_START_LIMIT,
                         f_ref_hz=f_ref)
    tracking = next((r["cycle"] for r in expected if r["gear"] == 3), None)
    if tracking is None:
        raise LoopError(f"the model does not reach tracking within {MODEL_START_LIMIT} cycles")
    first = tracking + DITHER_LEAD
    cycles = first + DITHER_WINDOW
    spice.figure("band_tm", tm, "{:d}")
    spice.figure("lock_code", deck_lock, "{:.2f}")
    within_budget(cpu_start, cpu_per_cycle, cycles)

    control = [wrdata_line("dither", ["v(pad_p)", "v(pad_n)"])]
    rows, run, ref_edges = closed_run(settings, tm, code, timing, ref_start, cycles, step, start, saves, control,
                                      "dither", ["pad_p", "pad_n"])
    write_csv(work / "dither.csv", rows)
    write_csv(work / "dither_model.csv", expected[:cycles])
    if rows[first]["gear"] != 3:
        raise LoopError(f"the circuit is not in tracking at cycle {first}")

    model_window = [r["phase_error_ps"] for r in expected[first:cycles]]
    spice.figure("lock_point_lsb", point, "{:.3f}")
    spice.figure("window_first_cycle", first, "{:d}")
    spice.figure("tie_pp_ps", pad_tie_pp_ps(run, ref_edges, first, timing.period))
    circuit_window = [r["phase_error_ps"] for r in rows[first:cycles]]
    spice.figure("phase_pp_ps", max(circuit_window) - min(circuit_window))
    spice.figure("model_tie_pp_ps", max(model_window) - min(model_window))
    spice.figure("model_worst_window_pp_ps", window["window_pp_ps"])
    spice.figure("dither_cpu_s", cpu_seconds() - cpu_start)
