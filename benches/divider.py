"""Divider chain bench: cml_div4, cml2cmos and tspc_divm with its counter, biased by the bandgap's outputs."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import measure, netlist, spice, startup  # noqa: E402

COMMON_MODE = 1.65
RATIO_SWING = 0.30  # single-ended peak-to-peak, middle of the ring buffer's range
FMAX_SWING = 0.25  # lowest swing the ring buffer gives
SOURCE_OHMS = 100
EDGE = 30e-12
LINE_EDGE = 50e-12
RATIO_FREQUENCY = 3.2e9
COUNT_CLOCK = 1.75e9  # clk4 at the top of the ring at the fast corner, 7 GHz
RELEASE_CLOCK = 0.8e9  # clk4 at 3.2 GHz
CLOCK_EDGE = 30e-12
FMAX_LOW, FMAX_HIGH, FMAX_STEPS = 4e9, 12e9, 6
# The fmax search starts where each corner's fmax was found, and a corner not listed starts at tt's.
# A divider that has changed then costs more runs, never another figure.
FMAX_START = {"tt": 12e9, "slow": 9.875e9}
RELEASE = 0.5e-9
RELEASE_STEPS = 8  # release instants across one clk4 period
RELEASE_SPACING = 7.5e-9  # reset held for 1 ns before each release, the first fb edge within 5.5 ns
PERIODS = 3  # fb periods checked in every run
TC_MID = 16
STEPS_PER_CYCLE = 50  # of the input
BITS = 11
FULL_SCALE = 1 << BITS
READ_DELAY = 3e-9  # the logic reads a reference cycle or more after cnt_en falls
CLEAR_WIDTH = 0.5e-9
FIRST_CLEAR = 0.1e-9
LEVEL_MARGIN = 0.1  # a read bit must lie within this fraction of vddd from a rail
PRESET = 2040
# the bandgap's copies that bias the chain, each a mirror on vgf under a cascode on vcas
BIAS_OUTPUTS = ("i_div", "i_c2c")
BIAS_GATES = ("vgf", "vcas")
BIAS_PORTS = ("vdda", "gnd") + BIAS_GATES + BIAS_OUTPUTS
COUNT_OUTPUTS = [f"cnt{k}" for k in range(BITS)] + ["ovf"]
SIGNALS = ["in_d", "q_d", "clk4", "fb", "rst_n", "cnt_en", "cnt_clr",
           "i_div", "i_c2c_a", "i_c2c_d", "i_tspc"] + COUNT_OUTPUTS

# count windows as (start, length) in seconds; their ends and starts fall at
# spread phases of clk4, and the M = 8 window ends before its power window
RATIO_WINDOWS = {
    5: [(1.3e-9, 9.7e-9), (16.0e-9, 10.4e-9)],
    6: [(1.45e-9, 3.3e-9), (10.1e-9, 11.3e-9), (26.5e-9, 5.0e-9)],
    7: [(1.6e-9, 21.1e-9), (27.8e-9, 8.9e-9)],
    8: [(1.75e-9, 9.9e-9)],
}
# the first window starts from PRESET and wraps past 2047
COUNT_WINDOWS = [(2.0e-9, 9.13e-9), (16.4e-9, 6.37e-9), (27.9e-9, 2.61e-9), (35.6e-9, 1.13e-9)]
POWER_WINDOW = 1  # counting and gated power from this count window
POWER_CYCLES_ON, POWER_CYCLES_OFF = 8, 3


class FixtureError(netlist.NetlistError):
    pass


def tie(node, high):
    return f"X{node} {node} vddd 0 sg13g2_{'tiehi' if high else 'tielo'}"


def bias_stage(netlist_text):
    """A subcircuit of the bandgap's output devices for the chain, rows copied from the netlist.

    The devices on the chain's bias lines and the nodes between their mirrors and cascodes are kept;
    every other row of the bandgap only sets vgf and vcas.
    """
    rows = netlist.subckt_rows(netlist_text, "bandgap")
    outputs = set(BIAS_OUTPUTS)
    inner = {node for words in rows if outputs & set(netlist.element_nodes(words))
             for node in netlist.element_nodes(words)} - set(BIAS_PORTS)
    stage = outputs | inner
    kept = [words for words in rows if stage & set(netlist.element_nodes(words))]
    for words in kept:
        stray = set(netlist.element_nodes(words)) - set(BIAS_PORTS) - inner
        if stray:
            raise FixtureError(f"the bandgap's {words[0]} joins the chain's bias to {', '.join(sorted(stray))}")
    for output in BIAS_OUTPUTS:
        if not any(output in netlist.element_nodes(words) for words in kept):
            raise FixtureError(f"no bandgap device drives {output}")
    return (f".subckt bias_stage {' '.join(BIAS_PORTS)}\n" + "\n".join(" ".join(words) for words in kept)
            + "\n.ends bias_stage")


def source(side, frequency, swing):
    """Differential input, a trapezoid with 30 ps edges where the period allows, else a sine."""
    period = 1 / frequency
    low, high = COMMON_MODE - swing / 2, COMMON_MODE + swing / 2
    delay = 0 if side == "p" else period / 2
    if period >= 8 * EDGE:
        return f"pulse({low:.4g} {high:.4g} {delay:.6g} {EDGE} {EDGE} {period / 2 - EDGE:.6g} {period:.6g})"
    phase = 0 if side == "p" else 180
    return f"sin({COMMON_MODE} {swing / 2:.4g} {frequency:.6g} 0 0 {phase})"


def pwl(changes, vddd):
    """PWL text of a logic line that starts low and flips at each time in changes."""
    level = 0.0
    points = [(0.0, level)]
    for when in changes:
        if when <= points[-1][0]:
            raise ValueError(f"line changes out of order at {when:.4g} s")
        points.append((when, level))
        level = vddd - level
        points.append((when + LINE_EDGE, level))
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def schedule(windows, stop):
    """Per window: its start and end, the read, the clear pulse and the read after the clear.

    Windows must not overlap each other's read and clear, and must end before stop.
    """
    plan = []
    ready = 0.0
    for start, length in windows:
        if start < ready:
            raise ValueError(f"count window at {start:.4g} s starts before the last clear has been read")
        end = start + length
        read = end + READ_DELAY
        clear = read + 0.2e-9
        cleared = clear + CLEAR_WIDTH + 1e-9
        plan.append({"start": start, "end": end, "read": read, "clear": clear, "cleared": cleared})
        ready = cleared + 0.3e-9
    if plan and plan[-1]["cleared"] > stop:
        raise ValueError("the last count window is read after the end of the run")
    return plan


def count_lines(plan, vddd, clear_first=True):
    """Sources for cnt_en and cnt_clr, each behind a kit buffer as from the logic.

    The counter is cleared before its first window, as the logic does, since
    the initial point can leave a bit between the rails.
    """
    if not plan:
        return "\n".join([tie("cnt_en", False), tie("cnt_clr", False)])
    if clear_first and plan[0]["start"] < FIRST_CLEAR + CLEAR_WIDTH + 0.5e-9:
        raise ValueError("the first count window starts before the first clear has settled")
    enable = [t for w in plan for t in (w["start"], w["end"])]
    clear = [FIRST_CLEAR, FIRST_CLEAR + CLEAR_WIDTH] if clear_first else []
    clear += [t for w in plan for t in (w["clear"], w["clear"] + CLEAR_WIDTH)]
    return f"""Ven en_src 0 {pwl(enable, vddd)}
Xenbuf cnt_en en_src vddd 0 sg13g2_buf_1
Vclr clr_src 0 {pwl(clear, vddd)}
Xclrbuf cnt_clr clr_src vddd 0 sg13g2_buf_1"""


def preset_lines(count, vddd):
    """.ic lines that start the counter at count with the overflow clear.

    Each bit's output, its slave node and its complement are held while the
    initial point is found; the master settles to match its clock level.
    """
    lines = []
    for k, out in enumerate(COUNT_OUTPUTS):
        high = k < BITS and (count >> k) & 1
        q, inverse = (vddd, 0) if high else (0, vddd)
        lines += [f".ic v({out})={q:g}", f".ic v(xdivm.cs{k})={inverse:g}"]
        if k < BITS:
            lines.append(f".ic v(xdivm.cqb{k})={inverse:g}")
    return "\n".join(lines)


def deck(settings, frequency, m_code, swing, stop, tag, reset_changes, bias, plan=(), preset=None,
         vce_lines=()):
    """The chain at one input frequency; bias is (stage subcircuit, vgf, vcas).

    Without count windows the counter never counts and its outputs hold, so their loads are left out.
    """
    vdd, vddd = settings["vdd"], settings["vddd"]
    step = 1 / frequency / STEPS_PER_CYCLE
    stage, vgf, vcas = bias
    # The mode lines stay tie cells, because fmax depends on their driver: at slow the chain divides
    # by 9 at 10 GHz with m0 and m1 from tie cells and by 8 with both from ideal sources.
    ties = "\n".join([tie("m0", m_code & 1), tie("m1", m_code & 2)])
    count_ports = " ".join(COUNT_OUTPUTS)
    count_loads = "\n".join(f"Xload_{name} load_{name} {name} vddd 0 sg13g2_inv_1"
                            for name in COUNT_OUTPUTS) if plan else ""
    preset_text = preset_lines(preset, vddd) if preset is not None else ""
    saved = " ".join(f"v({name})" for name in COUNT_OUTPUTS)
    return f"""* divider chain {tag}
{spice.includes(settings, stdcells=True)}
.option method=trap

* supplies, one a block so that each block's power can be read
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vdiv vdda_div 0 {vdd}
Vc2c_a vdda_c2c 0 {vdd}
Vc2c_d vddd_c2c 0 {vddd}
Vtspc vddd_tspc 0 {vddd}

* bias from the bandgap's own output devices, their gates at its solution at mid TC code
{stage}
Vvgf vgf 0 {vgf:.8g}
Vvcas vcas 0 {vcas:.8g}
Xbias vdda 0 vgf vcas i_div i_c2c bias_stage

* ring buffer stand-in
Vsrc_p src_p 0 {source('p', frequency, swing)}
Vsrc_n src_n 0 {source('n', frequency, swing)}
Rsrc_p src_p in_p {SOURCE_OHMS}
Rsrc_n src_n in_n {SOURCE_OHMS}
Cw_in_p in_p 0 8f ; wire load estimate, ring buffer to divider
Cw_in_n in_n 0 8f ; wire load estimate, ring buffer to divider

* chain under test
Xdiv4 vdda_div 0 i_div in_p in_n q_p q_n cml_div4
Xc2c vdda_c2c vddd_c2c 0 i_c2c q_p q_n clk4 cml2cmos
Xdivm vddd_tspc 0 clk4 m0 m1 rst_n cnt_en cnt_clr fb {count_ports} tspc_divm

* divider mode, reset and count lines from the logic; the detector and the logic's inputs as loads
{ties}
Vrst rst_src 0 {pwl(reset_changes, vddd)}
Xrstbuf rst_n rst_src vddd 0 sg13g2_buf_1
{count_lines(plan, vddd, preset is None)}
Xfbload fb_load fb vddd 0 sg13g2_inv_1
{count_loads}
{preset_text}

.tran {step:.4g} {stop:.6g} 0 {step:.4g}

.control
set num_threads=1
run
let in_d = v(in_p) - v(in_n)
let q_d = v(q_p) - v(q_n)
let i_div = i(vdiv)
let i_c2c_a = i(vc2c_a)
let i_c2c_d = i(vc2c_d)
let i_tspc = i(vtspc)
wrdata {tag}.txt in_d q_d v(clk4) v(fb) v(rst_n) v(cnt_en) v(cnt_clr) i_div i_c2c_a i_c2c_d i_tspc {saved}
{chr(10).join(vce_lines)}
.endc
.end
"""


def counter_deck(settings, clock, m_code, stop, tag, reset_changes, plan=(), preset=None):
    """tspc_divm alone, its clk4 from a kit buffer the size of the converter's output stage."""
    vddd = settings["vddd"]
    period = 1 / clock
    step = period / 40
    ties = "\n".join([tie("m0", m_code & 1), tie("m1", m_code & 2)])
    count_ports = " ".join(COUNT_OUTPUTS)
    count_loads = "\n".join(f"Xload_{name} load_{name} {name} vddd 0 sg13g2_inv_1" for name in COUNT_OUTPUTS)
    preset_text = preset_lines(preset, vddd) if preset is not None else ""
    saved = " ".join(f"v({name})" for name in COUNT_OUTPUTS)
    return f"""* divider counter {tag}
{spice.includes(settings, stdcells=True)}
.option method=trap

Vddd vddd 0 {vddd}
Vtspc vddd_tspc 0 {vddd}
{ties}

* converter stand-in
Vclk clk_src 0 pulse(0 {vddd} 0.2n {CLOCK_EDGE} {CLOCK_EDGE} {period / 2 - CLOCK_EDGE:.6g} {period:.6g})
Xclkbuf clk4 clk_src vddd 0 sg13g2_buf_4
Cw_clk4 clk4 0 10f ; wire load estimate, converter side

Xdivm vddd_tspc 0 clk4 m0 m1 rst_n cnt_en cnt_clr fb {count_ports} tspc_divm

Vrst rst_src 0 {pwl(reset_changes, vddd)}
Xrstbuf rst_n rst_src vddd 0 sg13g2_buf_1
{count_lines(plan, vddd, preset is None)}
Xfbload fb_load fb vddd 0 sg13g2_inv_1
{count_loads}
{preset_text}

.tran {step:.4g} {stop:.6g} 0 {step:.4g}

.control
set num_threads=1
run
let i_tspc = i(vtspc)
wrdata {tag}.txt v(clk4) v(fb) v(rst_n) v(cnt_en) v(cnt_clr) i_tspc {saved}
.endc
.end
"""


COUNTER_SIGNALS = ["clk4", "fb", "rst_n", "cnt_en", "cnt_clr", "i_tspc"] + COUNT_OUTPUTS


def release_changes(clock=RELEASE_CLOCK):
    """rst_n changes for releases that step by 1/RELEASE_STEPS of a clk4 period, and the stop time."""
    changes = []
    for j in range(RELEASE_STEPS):
        release = 1e-9 + j * (RELEASE_SPACING + 1 / clock / RELEASE_STEPS)
        changes += [release, release + RELEASE_SPACING - 1e-9]
    return changes[:-1], changes[-1]


def stop_time(frequency, m, periods=PERIODS, release=RELEASE):
    # the first fb edge comes four clk4 cycles after the release
    return release + (4 + periods * m) * 4 / frequency + 1e-9


def divided_correctly(data, frequency, m, vddd, release=RELEASE):
    """True when every q period holds 4 input cycles and at least PERIODS fb periods hold 4*M."""
    t = data["time"]
    f_in = measure.frequency(t, data["in_d"], 0.0)
    if abs(f_in / frequency - 1) > 1e-3:
        raise spice.SimulationError(f"input at {f_in:.5g} Hz, set to {frequency:.5g} Hz")
    settle = release + 1e-9
    q_edges = measure.crossings(t, data["q_d"], 0.0, "rise")
    fb_edges = measure.crossings(t, data["fb"], vddd / 2, "rise")
    fb_edges = fb_edges[fb_edges > release]
    q_cycles = np.diff(q_edges[q_edges > settle]) * f_in
    fb_cycles = np.diff(fb_edges) * f_in
    if q_cycles.size < PERIODS or fb_cycles.size < PERIODS:
        return False, fb_edges
    good = np.all(np.abs(q_cycles - 4) < 0.5) and np.all(np.abs(fb_cycles - 4 * m) < 0.5)
    return bool(good), fb_edges


def first_edges(t, rst_n, fb, vddd, limit):
    """Delay from each rising crossing of rst_n to the next rising fb crossing.

    A release with no fb edge within limit, or with rst_n falling first, raises.
    """
    releases = measure.crossings(t, rst_n, vddd / 2, "rise")
    asserts = measure.crossings(t, rst_n, vddd / 2, "fall")
    fb_edges = measure.crossings(t, fb, vddd / 2, "rise")
    if releases.size == 0:
        raise measure.MeasureError("rst_n is never released")
    delays = []
    for release in releases:
        later = fb_edges[fb_edges > release]
        again = asserts[asserts > release]
        if later.size == 0 or later[0] - release > limit or (again.size and again[0] < later[0]):
            raise measure.MeasureError(f"no divided edge within {limit:.3g} s of the release at {release:.4g} s")
        delays.append(later[0] - release)
    return np.array(delays)


def read_count(t, data, when, vddd, names=COUNT_OUTPUTS):
    """(count, overflow) from the output levels at time when; a level far from both rails raises."""
    t = np.asarray(t, float)
    if not t[0] <= when <= t[-1]:
        raise measure.MeasureError(f"read at {when:.4g} s lies outside the run")
    bits = []
    for name in names:
        if name not in data:
            raise measure.MeasureError(f"no waveform of {name}")
        level = float(np.interp(when, t, data[name])) / vddd
        if LEVEL_MARGIN < level < 1 - LEVEL_MARGIN:
            raise measure.MeasureError(f"{name} at {level * vddd:.3f} V at {when:.4g} s is no logic level")
        bits.append(int(level > 0.5))
    count = sum(bit << k for k, bit in enumerate(bits[:-1]))
    return count, bits[-1]


def window_edges(clk4_edges, enable_rise, enable_fall):
    """clk4 rising edges inside an enable window."""
    edges = np.asarray(clk4_edges, float)
    if enable_fall <= enable_rise:
        raise measure.MeasureError("an enable window must close after it opens")
    return int(np.count_nonzero((edges > enable_rise) & (edges < enable_fall)))


def count_is_wrong(read, overflow, expected, expected_overflow):
    """True when the count misses the expected one by more than one edge or the overflow bit differs."""
    miss = (read - expected) % FULL_SCALE
    miss = min(miss, FULL_SCALE - miss)
    return miss > 1 or overflow != expected_overflow


def judge_windows(data, plan, vddd, preset=None, tag=""):
    """Wrong counts over the windows of one run, each read after its window and after its clear."""
    t = data["time"]
    clk4_edges = measure.crossings(t, data["clk4"], vddd / 2, "rise")
    rises = measure.crossings(t, data["cnt_en"], vddd / 2, "rise")
    falls = measure.crossings(t, data["cnt_en"], vddd / 2, "fall")
    if rises.size != len(plan) or falls.size != len(plan):
        raise measure.MeasureError(f"{tag}: {rises.size} enable windows seen, {len(plan)} planned")
    wrong = 0
    start = preset or 0
    for window, rise, fall in zip(plan, rises, falls):
        edges = window_edges(clk4_edges, rise, fall)
        total = start + edges
        expected, expected_overflow = total % FULL_SCALE, int(total >= FULL_SCALE)
        try:
            count, overflow = read_count(t, data, window["read"], vddd)
            bad = count_is_wrong(count, overflow, expected, expected_overflow)
        except measure.MeasureError as exc:
            print(f"divider: {tag} {exc}")
            count, overflow, bad = -1, -1, True
        try:
            cleared = read_count(t, data, window["cleared"], vddd)
        except measure.MeasureError as exc:
            print(f"divider: {tag} {exc}")
            cleared = (-1, -1)
        print(f"divider: {tag} window at {rise * 1e9:.3f} ns, {edges} clk4 edges from {start},"
              f" read {count} ovf {overflow}, after clear {cleared[0]} ovf {cleared[1]}")
        wrong += int(bad) + int(cleared != (0, 0))
        start = 0
    return wrong


def top_frequency(passes, start=None, low=FMAX_LOW, high=FMAX_HIGH, steps=FMAX_STEPS):
    """Highest frequency on a grid of (high - low) / 2**steps that passes, or 0 when low fails too.

    Without a start the whole range is bisected from high down. From a start the search strides out,
    doubling each stride until the answer changes, and then halves the bracket, which takes two runs
    when start is the answer. Since passing is monotonic in frequency, both end on the same grid point.
    """
    size = 1 << steps
    spacing = (high - low) / size
    known = {}

    def test(index):
        if index not in known:
            known[index] = passes(low + index * spacing)
        return known[index]

    if start is None:
        good, bad = 0, size
        if test(size):
            good = size
    else:
        first = min(max(round((start - low) / spacing), 0), size)
        stride = 1
        if test(first):
            good = first
            while good < size and test(min(good + stride, size)):
                good, stride = min(good + stride, size), 2 * stride
            bad = min(good + stride, size)
        else:
            bad = first
            while bad > 0 and not test(max(bad - stride, 0)):
                bad, stride = max(bad - stride, 0), 2 * stride
            good = max(bad - stride, 0)
    if good == size:
        print("divider: the top of the search range divides correctly, so fmax_ghz is a lower bound")
        return high
    while bad - good > 1:
        middle = (good + bad) // 2
        if test(middle):
            good = middle
        else:
            bad = middle
    if good == 0 and not test(0):
        print("divider: the bottom of the search range fails")
        return 0.0
    return low + good * spacing


def average(t, values, start, stop):
    sel = (t >= start) & (t <= stop)
    if np.count_nonzero(sel) < 2:
        raise measure.MeasureError("fewer than two samples in the averaging window")
    return float(np.trapezoid(values[sel], t[sel]) / (t[sel][-1] - t[sel][0]))


def main():
    settings = spice.corner()
    work = settings["dir"]
    vdd, vddd = settings["vdd"], settings["vddd"]

    cells = netlist.read(settings["netlist"])
    terminals = []
    for model, path, nodes in (("cml_div4", "xdiv4", ["vdda_div", "0", "i_div", "in_p", "in_n", "q_p", "q_n"]),
                               ("cml2cmos", "xc2c", ["vdda_c2c", "vddd_c2c", "0", "i_c2c", "q_p", "q_n", "clk4"])):
        terminals += netlist.npn_terminals(cells, model, path, nodes)
    vce_lines = netlist.vce_control(terminals)

    inner, _ = startup.bandgap_point(settings, work, tc=TC_MID)
    bias = (bias_stage(settings["netlist"].read_text()),) + tuple(inner[gate] for gate in BIAS_GATES)

    # every run is independent of the others, so all start at once and the fmax search runs beside them
    def ratio_run(m_code):
        m = 5 + m_code
        tag = f"ratio_m{m}"
        # one fb period more than the check reads, since the count windows and the power window fill it
        stop = stop_time(RATIO_FREQUENCY, m, PERIODS + 1)
        plan = schedule(RATIO_WINDOWS[m], stop)
        text = spice.run(deck(settings, RATIO_FREQUENCY, m_code, RATIO_SWING, stop, tag,
                              [RELEASE], bias, plan, vce_lines=vce_lines), work, tag)
        return tag, plan, text

    # count windows at 1.75 GHz of clk4, the first from a preset count past 2047
    def count_run():
        tag = "count_1g75"
        stop = COUNT_WINDOWS[-1][0] + COUNT_WINDOWS[-1][1] + READ_DELAY + CLEAR_WIDTH + 1.5e-9
        plan = schedule(COUNT_WINDOWS, stop)
        spice.run(counter_deck(settings, COUNT_CLOCK, 3, stop, tag, [RELEASE], plan, PRESET), work, tag)
        return tag, plan

    # first divided edge after releases of the reset across one clk4 period at 3.2 GHz
    def release_run():
        tag = "release_m8"
        changes, stop = release_changes()
        spice.run(counter_deck(settings, RELEASE_CLOCK, 3, stop, tag, changes), work, tag)
        return tag

    # highest input frequency at M = 8, by bisection
    def passes(frequency):
        tag = f"fmax_{frequency / 1e9:.4f}ghz"
        stop = stop_time(frequency, 8)
        spice.run(deck(settings, frequency, 3, FMAX_SWING, stop, tag, [RELEASE], bias), work, tag)
        data = spice.read_wrdata(work / f"{tag}.txt", SIGNALS)
        good, _ = divided_correctly(data, frequency, 8, vddd)
        print(f"divider: {frequency / 1e9:.4f} GHz {'divides correctly' if good else 'fails'}")
        return good

    with ThreadPoolExecutor(7) as pool:
        fmax_search = pool.submit(top_frequency, passes, FMAX_START.get(settings["name"], FMAX_START["tt"]))
        ratios = [pool.submit(ratio_run, m_code) for m_code in range(4)]
        counted = pool.submit(count_run)
        released = pool.submit(release_run)

        ratio_errors = 0
        count_errors = 0
        vce = []
        for m_code, future in enumerate(ratios):
            m = 5 + m_code
            tag, plan, text = future.result()
            found = spice.measures(text)
            if "vce_max" not in found:
                raise spice.SimulationError(f"{tag}: no vce_max in the log")
            vce.append(found["vce_max"])
            data = spice.read_wrdata(work / f"{tag}.txt", SIGNALS)
            good, _ = divided_correctly(data, RATIO_FREQUENCY, m, vddd)
            print(f"divider: M {m} at 3.2 GHz {'divides correctly' if good else 'WRONG RATIO'}")
            ratio_errors += 0 if good else 1
            count_errors += judge_windows(data, plan, vddd, tag=tag)
            if m == 8:
                # power and clk4 duty over the last PERIODS * 32 input cycles, counter gated off
                t = data["time"]
                window = t[-1] - PERIODS * 4 * m / RATIO_FREQUENCY
                if plan[-1]["cleared"] > window:
                    raise spice.SimulationError("a count window overlaps the power window")

                def power(*pairs):
                    return measure.average_power(t, [(v, data[n]) for v, n in pairs], window)

                div_power = power((vdd, "i_div"))
                conv_power = power((vdd, "i_c2c_a"), (vddd, "i_c2c_d"), (vddd, "i_tspc"))
                sel = t > window
                duty = measure.duty_cycle(t[sel], data["clk4"][sel] - vddd / 2, skip=0)

        tag, plan = counted.result()
        data = spice.read_wrdata(work / f"{tag}.txt", COUNTER_SIGNALS)
        count_errors += judge_windows(data, plan, vddd, preset=PRESET, tag=tag)
        t = data["time"]
        window = plan[POWER_WINDOW]
        on_from = window["start"] + 0.5e-9
        off_from = window["end"] + 0.5e-9
        if off_from + POWER_CYCLES_OFF / COUNT_CLOCK > window["read"]:
            raise spice.SimulationError("the gated power window runs past the read")
        counting = average(t, -vddd * data["i_tspc"], on_from, on_from + POWER_CYCLES_ON / COUNT_CLOCK)
        gated = average(t, -vddd * data["i_tspc"], off_from, off_from + POWER_CYCLES_OFF / COUNT_CLOCK)

        tag = released.result()
        data = spice.read_wrdata(work / f"{tag}.txt", COUNTER_SIGNALS)
        delays = first_edges(data["time"], data["rst_n"], data["fb"], vddd, RELEASE_SPACING - 1e-9)
        print(f"divider: first divided edge {', '.join(f'{d * 1e9:.3f}' for d in delays)} ns after the releases")

        fmax = fmax_search.result()

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"divider: ngspice CPU {cpu:.0f} s")
    print(f"divider: tspc_divm at 1.75 GHz of clk4 {counting * 1e3:.3f} mW counting, {gated * 1e3:.3f} mW gated")
    spice.figure("ratio_errors", ratio_errors, "{:d}")
    spice.figure("fmax_ghz", fmax / 1e9)
    spice.figure("div_power_mw", div_power * 1e3)
    spice.figure("conv_power_mw", conv_power * 1e3)
    spice.figure("clk4_duty_pct", duty)
    spice.figure("vce_max_v", measure.worst(vce))
    spice.figure("count_errors", count_errors, "{:d}")
    spice.figure("first_edge_ns", min(delays) * 1e9)
    spice.figure("first_edge_spread_ns", (max(delays) - min(delays)) * 1e9)
    spice.figure("counter_power_mw", (counting - gated) * 1e3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError, ValueError) as exc:
        print(f"divider: {exc}", file=sys.stderr)
        sys.exit(1)
