"""Random jitter at 3.2 GHz: the sampled model in tracking, driven by noise shaped to the ring's .noise spectra.

ngspice has no periodic noise analysis and its devices are silent in transient, so the DCO's noise is an
estimate from the ring's impulse sensitivity and .noise at its bias points, not a simulated jitter.
"""

import csv
import math
import multiprocessing
import resource
import time
from concurrent.futures import Future, ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from chetrim import characterise, detector, measure, model, netlist, ring, sequencer, spice

TARGET_HZ = 3.2e9
RATIO = 8
F_REF = TARGET_HZ / (4 * RATIO)
BAND = (10e3, 50e6)
GRID_POINTS = 400
NOMINAL_BANDWIDTH = 4e6

# impulse sensitivity: a start run of the whole chain, then the charge kicks at one stage output in
# groups side by side from its last point, one kick every KICK_SPACING cycles of a group
KICK_NODE = "stage1_p"
KICKS = 20
KICK_GROUPS = 4
KICK_SEED = 1
KICK_SPACING = 6
KICK_SETTLE = 2
DRIFT_DEGREE = 4  # the ring is still settling during the run, see isf()
KICK_CHARGE = 0.5e-15  # about 3% of a stage node's swing charge, inside the linear range
KICK_WIDTH = 4e-12
SETTLE = 5e-9
START_CYCLES = 5
STEPS_PER_CYCLE = 200
CHAIN_LOADS = ("vring ", "xring ", "cload_")

# bias points over one cycle for .noise
PHASES = 8
STAGE_NODES = tuple(f"stage{k}_{side}" for k in (1, 2, 3) for side in ("p", "n"))
TAIL_NODES = ("tail_ref", "tail1", "tail2", "tail3")
SAVED = ("div_d",) + STAGE_NODES + ("sum",) + TAIL_NODES
NOISE_SWEEP = "dec 4 1e3 1e10"
SETTLE_FROZEN = 10e-9

# devices of the ring that carry the tail current; the rest of the ring counts as its stages
TAIL_DEVICES = ("xms", "xmr", "xmk", "xmn", "xmt1", "xmt2", "xmt3")
GROUPS = ("ring_stages", "tail_mirror", "dacs", "bias")

# time-domain runs
RECORD_CYCLES = 1 << 18
SETTLE_CYCLES = 2048
LOCK_POINT = 0.5  # of an integral LSB above a whole code
SEEDS = {"ring_stages": 11, "tail_mirror": 12, "dacs": 13, "bias": 14}
TIME_DOMAIN_WORKERS = 6
# noise above half the reference rate is folded in from this many reference harmonics each side
FOLDS = 32
TABLE = np.geomspace(100.0, 4e9, 1600)
SPECTRUM_SEGMENT = 1 << 16
TRANSFER_SEGMENT = 1 << 12
PLOT_POINTS = 80


class JitterError(RuntimeError):
    pass


# measurements

def kick_shifts(edges, kicks, period, settle=KICK_SETTLE, degree=DRIFT_DEGREE):
    """Shift of the edge train across each kick, later edges positive.

    The edge times are fitted, by least squares over their index, with a polynomial that follows a
    slow drift of the period plus a step at each kick. Edges within settle periods after a kick are
    left out. kicks must be ascending with three edges or more between any two.
    """
    edges = np.asarray(edges, float)
    kicks = np.asarray(kicks, float)
    if edges.size < 4 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("edge times must be finite and ascending")
    if not np.isfinite(period) or period <= 0:
        raise measure.MeasureError("period must be positive")
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0) or kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise measure.MeasureError("kicks must be ascending and inside the edge train")
    used = np.ones(edges.size, bool)
    for kick in kicks:
        used &= ~((edges > kick) & (edges < kick + settle * period))
    bounds = np.concatenate((kicks, [np.inf]))
    counts = [np.count_nonzero(used & (edges > a) & (edges < b)) for a, b in zip(bounds[:-1], bounds[1:])]
    if np.count_nonzero(used & (edges < kicks[0])) < 3 or min(counts) < 3:
        raise measure.MeasureError("fewer than three settled edges between two kicks")
    scale = np.linspace(-1, 1, edges.size)
    columns = [scale ** d for d in range(degree + 1)] + [(edges > kick).astype(float) for kick in kicks]
    matrix = np.array(columns).T[used]
    # subtract the nominal grid so that the fit works on small numbers
    grid = edges[0] + np.arange(edges.size) * period
    solution = np.linalg.lstsq(matrix, (edges - grid)[used], rcond=None)[0]
    return solution[degree + 1:]


def kick_phases(reference_edges, kicks, period):
    """Phase of each kick in cycles (0 to 1) after the last reference edge before it."""
    reference_edges = np.asarray(reference_edges, float)
    phases = []
    for kick in kicks:
        before = reference_edges[reference_edges <= kick]
        if before.size == 0:
            raise measure.MeasureError(f"no reference edge before the kick at {kick:.4g} s")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases)


def periodic_interp(x, xp, fp):
    """Linear interpolation of a function of phase with period 1."""
    order = np.argsort(xp)
    xp = np.asarray(xp, float)[order]
    fp = np.asarray(fp, float)[order]
    return np.interp(np.asarray(x, float) % 1.0, np.concatenate((xp - 1, xp, xp + 1)), np.tile(fp, 3))


def loop_error_transfer(f, sensitivity, prop_ps, integral_ps, prop_delay):
    """|1 / (1 + L)| of the linearised tracking loop at offsets f.

    sensitivity is the detector's gain in 1/ps for the dither, prop_ps and integral_ps the output
    time moved in one reference cycle by one decision through each path, and prop_delay the share
    of a cycle before the proportional step acts.
    """
    z = np.exp(2j * np.pi * np.asarray(f, float) / F_REF)
    delay = 1 / z
    proportional = prop_ps * ((1 - prop_delay) + prop_delay * delay)
    integral = integral_ps / (1 - delay)
    loop = sensitivity * delay * (proportional + integral) / (1 - delay)
    return np.abs(1 / (1 + loop)), np.abs(loop / (1 + loop))


def gain_for_bandwidth(target, prop_ps, integral_ps, delay, steps=60):
    """Detector gain that puts the closed loop's -3 dB point at target, by bisection."""
    wide = np.geomspace(BAND[0], F_REF / 2, 2000)
    low, high = 1e-4, 10.0
    for _ in range(steps):
        middle = math.sqrt(low * high)
        try:
            above = bandwidth(wide, loop_error_transfer(wide, middle, prop_ps, integral_ps, delay)[1]) > target
        except measure.MeasureError:
            above = True  # no -3 dB point below half the reference rate
        low, high = (low, middle) if above else (middle, high)
    return math.sqrt(low * high)


def bandwidth(f, closed):
    """Lowest offset at which the closed-loop gain falls below 1/sqrt(2)."""
    below = np.nonzero(np.asarray(closed) < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise measure.MeasureError("the closed loop does not fall to -3 dB within the band")
    return float(np.asarray(f)[below[0]])


def integrated_rms(f, psd):
    """Square root of the integral of a one-sided PSD over the grid f."""
    f = np.asarray(f, float)
    psd = np.asarray(psd, float)
    if f.shape != psd.shape or np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise measure.MeasureError("the spectrum is garbled or negative")
    return math.sqrt(float(np.trapezoid(psd, f)))


def read_raw(path):
    """{vector: array} of an ASCII raw file with one plot."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError) as exc:
        raise spice.SimulationError(f"{path} is not an ASCII raw file") from exc
    names = [line.split()[1].lower() for line in lines[first:first + count]]
    words = " ".join(lines[start:]).split()
    if len(words) != points * (count + 1):
        raise spice.SimulationError(f"{path}: {len(words)} words for {points} points of {count} vectors")
    table = np.array(words, dtype=object).reshape(points, count + 1)[:, 1:]
    values = np.array([[float(v.split(",")[0]) for v in row] for row in table])
    return {name: values[:, i] for i, name in enumerate(names)}


def group_of(device):
    """Source group of a noise contribution by its device path, or None outside the groups."""
    names = [part for part in device.split(".") if part.startswith("x")]
    if not names:
        return None
    if names[0] == "xring":
        return "tail_mirror" if len(names) > 1 and names[1] in TAIL_DEVICES else "ring_stages"
    if names[0] in ("xcoarse", "xintegral", "xprop"):
        return "dacs"
    if names[0] == "xbandgap":
        return "bias"
    return None


def device_totals(names):
    """The names that are whole devices: a name that extends another by '_' is a partial source of it."""
    names = sorted(names)
    keep = []
    for name in names:
        if not any(name.startswith(total + "_") for total in keep[-8:]):
            keep.append(name)
    return keep


def grouped_noise(vectors):
    """(frequency, {group: one-sided PSD}, dropped) from a noise1 plot; a density is squared per device."""
    f = vectors.get("frequency")
    if f is None:
        raise spice.SimulationError("no frequency in the noise plot")
    psd = {g: np.zeros_like(f) for g in GROUPS}
    dropped = 0
    names = [n[len("onoise_"):] for n in vectors if n.startswith("onoise_") and n != "onoise_spectrum"]
    if not names:
        raise spice.SimulationError("the noise plot holds no device contributions")
    for device in device_totals(names):
        group = group_of(device)
        if group is None:
            continue
        density = vectors[f"onoise_{device}"]
        if not np.all(np.isfinite(density)):
            dropped += 1
            continue
        psd[group] = psd[group] + density ** 2
    return f, psd, dropped


# decks

def lock_codes(tm_codes, tm_freq_hz, integral_step_hz):
    """TM and integral code of 3.2 GHz on the tuning curve."""
    tm = int(np.searchsorted(np.interp(np.arange(256), tm_codes, tm_freq_hz), TARGET_HZ)) - 1
    tm = max(tm, 0)
    code = model.INTEGRAL_MID + round((TARGET_HZ - float(np.interp(tm, tm_codes, tm_freq_hz))) / integral_step_hz)
    if not 0 <= code <= model.INTEGRAL_MAX:
        raise JitterError(f"3.2 GHz needs integral code {code} at TM {tm}")
    return tm, code


def kick_order():
    # kick phases in a seeded random order, so that a slow drift of the period shifts them without
    # bunching them
    return np.random.default_rng(KICK_SEED).permutation(KICKS)


def kick_signs():
    return np.array([1 if k % 2 == 0 else -1 for k in range(KICKS)])


def group_kicks(group, period):
    """(kick indices, kick times from the group's start) of one kick group."""
    size = KICKS // KICK_GROUPS
    order = kick_order()
    indices = np.arange(group * size, (group + 1) * size)
    times = [(i + 1) * KICK_SPACING * period + (order[k] / KICKS) * period for i, k in enumerate(indices)]
    return indices, np.array(times)


def group_stop(period):
    return (KICKS // KICK_GROUPS + 1.5) * KICK_SPACING * period


def sensed_chain(text):
    """The chain with 1 ohm sense resistors in the DACs' and switch's summing output and the ring's bias input.

    Resistors, because the initial point failed on KLU with zero-volt sources in both places. They drop
    0.5 mV and 10 uV at tt.
    """
    taps = {"xcoarse": ("sum", "sum_dac"), "xintegral": ("sum", "sum_dac"), "xprop": ("sum", "sum_dac"),
            "xbandgap": ("i_ring", "i_ring_bias")}
    lines, found = [], set()
    for line in text.splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if name in taps:
            net, tap = taps[name]
            if words.count(net) != 1:
                raise JitterError(f"{words[0]} of the chain has {words.count(net)} connections to {net}")
            words[words.index(net)] = tap
            line = " ".join(words)
            found.add(name)
        lines.append(line)
    if found != set(taps):
        raise JitterError(f"the chain lacks {', '.join(sorted(set(taps) - found))}")
    lines += ["Rsense_dac sum sum_dac 1", "Rsense_ring i_ring_bias i_ring 1"]
    return "\n".join(lines)


def ring_lines(text):
    """The ring, its supply and its loads from the chain's text."""
    lines = [line for line in text.splitlines() if line.lower().startswith(CHAIN_LOADS)]
    if sum(line.lower().startswith("xring ") for line in lines) != 1:
        raise JitterError("the chain holds no single ring instance")
    return "\n".join(lines)


def start_deck(settings, tm, code, hold, period):
    step = period / STEPS_PER_CYCLE
    stop = SETTLE + START_CYCLES * period
    saved = " ".join(f"v(xring.{n})" for n in STAGE_NODES) + " v(sum) " + " ".join(f"v(xring.{n})" for n in TAIL_NODES)
    return f"""* ring impulse sensitivity, start
{spice.includes(settings)}
.option method=trap

{sensed_chain(ring.chain(settings, tm, code))}
{chr(10).join(hold)}

* outbuf input: Nx=4 pair bases and wire
Cload_out_p out_p 0 40f
Cload_out_n out_n 0 40f

.tran {step:.4g} {stop:.6g} {SETTLE - period:.6g} {step:.4g}

.control
set num_threads=1
run
let div_d = v(div_p) - v(div_n)
let i_dac = v(sum) - v(sum_dac)
let i_bias = v(i_ring_bias) - v(i_ring)
wrdata isf_start.txt div_d {saved} i_dac i_bias
write isf_start.raw
.endc
.end
"""


def group_deck(settings, tm, code, state, sink, bias, group, period):
    """One kick group: the ring alone from the start run's last point, its bias and DACs as the currents
    they gave it there."""
    level = KICK_CHARGE / KICK_WIDTH
    indices, times = group_kicks(group, period)
    signs = kick_signs()[indices]
    pulses = " ".join(f"{t:.6e} 0 {t + 1e-13:.6e} {sign * level:.4e} "
                      f"{t + KICK_WIDTH:.6e} {sign * level:.4e} {t + KICK_WIDTH + 1e-13:.6e} 0"
                      for t, sign in zip(times, signs))
    step = period / STEPS_PER_CYCLE
    held = "\n".join(f".ic v({name})={volts:.9g}" for name, volts in sorted(state.items()))
    return f"""* ring impulse sensitivity, kick group {group}
{spice.includes(settings)}
.option method=trap

{ring_lines(ring.chain(settings, tm, code))}
Isum sum 0 dc {sink:.9g}
Iring 0 i_ring dc {bias:.9g}

* outbuf input: Nx=4 pair bases and wire
Cload_out_p out_p 0 40f
Cload_out_n out_n 0 40f

{held}

* charge kicks into one stage output
Ikick 0 xring.{KICK_NODE} pwl(0 0 {pulses})

.tran {step:.4g} {group_stop(period):.6g} 0 {step:.4g}

.control
set num_threads=1
run
let div_d = v(div_p) - v(div_n)
wrdata isf_group{group}.txt div_d v(xring.stage1_p) v(xring.stage1_n)
.endc
.end
"""


def last_state(path, keep):
    """{node: volts} at the last point of a binary raw file, for the nodes that keep accepts.

    Device-internal nodes (named with #) are left out, since the initial point solves them from the
    nodes held around them.
    """
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no raw file {path}")
    head, marker, body = path.read_bytes().partition(b"Binary:\n")
    if not marker:
        raise spice.SimulationError(f"{path} is not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
    except (StopIteration, ValueError) as exc:
        raise spice.SimulationError(f"{path} has no variable list") from exc
    if any(line.startswith("Flags:") and "complex" in line for line in lines):
        raise spice.SimulationError(f"{path} holds complex data")
    values = np.frombuffer(body[:len(body) // (8 * count) * 8 * count], "<f8")
    if values.size < count:
        raise spice.SimulationError(f"{path} holds no whole point")
    last = values[-count:]
    state = {}
    for line, value in zip(lines[first:first + count], last):
        words = line.split()
        if len(words) < 3 or words[2] != "voltage" or "#" in words[1]:
            continue
        name = words[1].lower()
        name = name[2:-1] if name.startswith("v(") else name
        if keep(name):
            state[name] = float(value)
    return state


def ring_node(name):
    return name.startswith("xring.") or name in ("sum", "i_ring", "div_p", "div_n", "out_p", "out_n")


def isf_start(settings, tm, code, hold):
    """(waveforms, stage reference edges, period, ring state, sink and bias currents) of the start run."""
    period = 1 / TARGET_HZ
    spice.run(start_deck(settings, tm, code, hold, period), settings["dir"], "isf_start")
    data = spice.read_wrdata(settings["dir"] / "isf_start.txt", SAVED + ("i_dac", "i_bias"))
    t = data["time"]
    free = measure.crossings(t, data["div_d"], 0.0, "rise")
    free = free[free > SETTLE]
    if free.size < 4:
        raise JitterError("too few free-running edges in the start run")
    measured = float(np.polyfit(np.arange(free.size), free, 1)[0])
    if abs(measured * TARGET_HZ - 1) > 0.01:
        raise JitterError(f"the ring runs at {1e-9 / measured:.4f} GHz, not 3.2 GHz")
    stage = data[KICK_NODE] - data[KICK_NODE.replace("_p", "_n")]
    reference = measure.crossings(t, stage, 0.0, "rise")
    # the currents' means over the last whole cycle, where the kick groups start
    window = t >= t[-1] - measured
    sink = float(np.mean(data["i_dac"][window]))
    bias = float(np.mean(data["i_bias"][window]))
    if not sink > 0 or not bias > 0:
        raise JitterError(f"the start run gives the ring {sink * 1e6:.1f} uA at sum and {bias * 1e6:.2f} uA of bias")
    state = last_state(settings["dir"] / "isf_start.raw", ring_node)
    return data, reference, measured, state, sink, bias


def kick_group(settings, tm, code, start, group):
    """(kick indices, phases, shifts in s) of one kick group."""
    _, _, period, state, sink, bias = start
    tag = f"isf_group{group}"
    with spice.urgent():
        spice.run(group_deck(settings, tm, code, state, sink, bias, group, period), settings["dir"], tag)
    data = spice.read_wrdata(settings["dir"] / f"{tag}.txt", ["div_d", "stage1_p", "stage1_n"])
    t = data["time"]
    indices, times = group_kicks(group, period)
    kicks = times + KICK_WIDTH / 2
    edges = measure.crossings(t, data["div_d"], 0.0, "rise")
    # the first period after the release is left out of the fit
    edges = edges[edges > period]
    free = edges[edges < kicks[0]]
    if free.size < 4:
        raise JitterError(f"too few free-running edges before the first kick of group {group}")
    measured = float(np.polyfit(np.arange(free.size), free, 1)[0])
    shifts = kick_shifts(edges, kicks, measured)
    reference = measure.crossings(t, data["stage1_p"] - data["stage1_n"], 0.0, "rise")
    return indices, kick_phases(reference, kicks, measured), shifts


def isf(groups):
    """(phases, shifts per coulomb) of every kick from the kick groups' results.

    The start run holds the bias, DACs and switch, so that the ring reaches the groups as it runs in
    the chain. A group carries the ring alone: it sees the rest of the chain only through its summing
    and bias inputs, which are held at the currents they carried at the start run's end. The ring is
    still settling from its held start (the period grows by about 0.4% over 50 ns at tt), so each
    group's shifts come from a fit that follows that drift.
    """
    phases, shifts = np.zeros(KICKS), np.zeros(KICKS)
    for indices, group_phases, group_shifts in groups:
        phases[indices], shifts[indices] = group_phases, group_shifts
    gaps = np.diff(np.concatenate((np.sort(phases), [np.min(phases) + 1])))
    if np.max(gaps) > 3.0 / KICKS:
        raise JitterError(f"the kicks leave {np.max(gaps):.2f} of the cycle unsampled")
    return phases, shifts / (kick_signs() * KICK_CHARGE)


def bias_points(data, reference, period):
    """Stage, sum and tail voltages at PHASES points of the last free-running cycle, and cycle means."""
    t = data["time"]
    start = reference[reference > SETTLE][1]
    times = start + np.arange(PHASES) / PHASES * period
    points = [{n: float(np.interp(when, t, data[n])) for n in STAGE_NODES} for when in times]
    window = (t >= start) & (t <= start + period)
    means = {n: float(np.mean(data[n][window])) for n in ("sum",) + TAIL_NODES + STAGE_NODES}
    return points, means


def frozen_circuit(settings, tm, code, forced):
    """The chain with the given ring nodes held by sources whose currents are sensed as voltages."""
    forces = "\n".join(f"Vf_{name} {node} 0 {volts:.6g}\nHs_{name} s_{name} 0 Vf_{name} 1"
                       for name, (node, volts) in forced.items())
    return f"""{spice.includes(settings)}
{ring.chain(settings, tm, code)}
{forces}

* input for .noise, which needs one; it drives nothing
Vnoise_in noise_in 0 dc 0 ac 1
XRnoise_in noise_in 0 0 rppd w=1u l=3.9u
"""


def settled_nodeset(settings, tm, code, hold, forced, tag):
    """.nodeset lines for every node, from a short transient of the frozen circuit.

    The operating point of the chain does not converge from the blocks' own nodesets (the npn13G2
    thermal nodes go to NaN), while the transient started from the held bandgap does.
    """
    deck = f"""* ring frozen at a bias point, settling
{frozen_circuit(settings, tm, code, forced)}
* rshunt: 1 pA/V on every node, as in the loop decks; without it the frozen chain's first time
* point failed at tt on the bandgap's npn13G2
.option method=gear rshunt=1e12
{chr(10).join(hold)}

.control
set num_threads=1
set filetype=ascii
tran 20p {SETTLE_FROZEN:.4g} {SETTLE_FROZEN - 0.2e-9:.4g} 20p
write {tag}.raw
.endc
.end
"""
    spice.run(deck, settings["dir"], tag)
    volts = detector.last_point(Path(settings["dir"]) / f"{tag}.raw")
    # thermal nodes are left out: they are still far from DC after the run, and Newton fails from them
    return "\n".join(f".nodeset v({name})={value:.6g}" for name, value in sorted(volts.items())
                     if not name.endswith(".t"))


def noise_deck(settings, tm, code, nodeset, forced, outputs, tag):
    body = [f"noise v(s_{output}) vnoise_in {NOISE_SWEEP} 1\nsetplot noise1\n"
            f"write noise_{tag}_{output}.raw\nsetplot const\ndestroy all" for output in outputs]
    return f"""* ring noise at a frozen bias point
{frozen_circuit(settings, tm, code, forced)}
.option itl1=1000
{nodeset}

.control
set num_threads=1
set filetype=ascii
{chr(10).join(body)}
.endc
.end
"""


def node(name):
    return "sum" if name == "sum" else f"xring.{name}"


def stage_point(settings, tm, code, hold, point, index):
    """Noise at the kicked node at one bias point, as grouped_noise gives it.

    Each bias point takes its own settling run and session, because Newton fails on moves between
    bias points and an operating point after a noise analysis fails too.
    """
    tag = f"phase{index}"
    forced = {n: (node(n), point[n]) for n in STAGE_NODES}
    nodeset = settled_nodeset(settings, tm, code, hold, forced, f"settle_{tag}")
    spice.run(noise_deck(settings, tm, code, nodeset, forced, [KICK_NODE], tag), settings["dir"], f"noise_{tag}")
    return grouped_noise(read_raw(Path(settings["dir"]) / f"noise_{tag}_{KICK_NODE}.raw"))


def stage_noise(results):
    """Ring-stage PSD per phase of the short-circuit current at the kicked node, and the count dropped."""
    freq = results[0][0]
    return freq, np.array([psd["ring_stages"] for _, psd, _ in results]), sum(lost for _, _, lost in results)


def tail_noise(settings, tm, code, hold, means):
    """{group: PSD} of the current into the summing node that moves the ring's frequency as its noise does.

    The summing node and the tail nodes are held at their cycle means and the stages at theirs.
    Noise at the tail reference is half the summing current's mirror, and each stage tail carries
    a third of the frequency at twice the summing current.
    """
    names = ("sum", "tail_ref", "tail1", "tail2", "tail3")
    forced = {n: (node(n), means[n]) for n in names + STAGE_NODES}
    nodeset = settled_nodeset(settings, tm, code, hold, forced, "settle_tail")
    spice.run(noise_deck(settings, tm, code, nodeset, forced, names, "mean"), settings["dir"], "noise_tail")
    weights = {"sum": 1.0, "tail_ref": 2.0, "tail1": 1 / 6, "tail2": 1 / 6, "tail3": 1 / 6}
    total, dropped, freq = None, 0, None
    for name in names:
        freq, psd, lost = grouped_noise(read_raw(settings["dir"] / f"noise_mean_{name}.raw"))
        dropped += lost
        if name != "sum":
            psd = {g: (v if g == "tail_mirror" else np.zeros_like(v)) for g, v in psd.items()}
        else:
            psd = {g: (np.zeros_like(v) if g == "ring_stages" else v) for g, v in psd.items()}
        scaled = {g: v * weights[name] ** 2 for g, v in psd.items()}
        total = scaled if total is None else {g: total[g] + scaled[g] for g in GROUPS}
    return freq, total, dropped


# the estimate

def log_interp(f, fp, yp):
    yp = np.maximum(np.asarray(yp, float), 1e-60)
    return np.exp(np.interp(np.log(f), np.log(fp), np.log(yp)))


def free_running(f, parts):
    """{group: one-sided timing PSD of the free-running ring, s^2/Hz} at offsets f.

    Stage noise at the carrier and its harmonics is taken as white at its level at the carrier and
    weighted by the ISF's mean square; the excess at low offsets (flicker, and resistor noise that the
    lift capacitors pass only below a few hundred MHz) is taken as slow and weighted by the ISF's mean.
    The tail, DAC and bias currents move the ring's frequency as its summing current does.
    """
    f = np.asarray(f, float)
    h = parts["h_points"]
    white = np.array([log_interp([TARGET_HZ], parts["f_noise"], row)[0] for row in parts["stage_psd"]])
    slow = np.array([np.maximum(log_interp(f, parts["f_noise"], row) - w, 0.0)
                     for row, w in zip(parts["stage_psd"], white)])
    stages = (len(STAGE_NODES) * (np.mean(h ** 2 * white) + np.mean(h[:, None] * np.sqrt(slow), axis=0) ** 2)
              / (2 * np.pi * f) ** 2)
    free = {"ring_stages": stages}
    for group in ("tail_mirror", "dacs", "bias"):
        current = log_interp(f, parts["f_tail"], parts["tail_psd"][group])
        free[group] = current * parts["hz_per_amp"] ** 2 / (TARGET_HZ ** 2 * (2 * np.pi * f) ** 2)
    return free


def check_spectrum(f, psd):
    f = np.asarray(f, float)
    psd = np.asarray(psd, float)
    if f.ndim != 1 or f.shape != psd.shape or f.size < 2:
        raise measure.MeasureError("the spectrum and its offsets differ in shape")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))) or np.any(psd < 0) or np.any(np.diff(f) <= 0):
        raise measure.MeasureError("the spectrum is garbled, negative or not on ascending offsets")
    return f, psd


def advance_psd(f, table_f, timing, rate=F_REF, folds=FOLDS):
    """One-sided PSDs (s^2/Hz) of the time that the DCO's own noise moves its edges in each reference
    cycle, at offsets f up to half the rate: the part from offsets below half the rate, and the part
    folded in from above it.

    timing is the free-running timing PSD on the offsets table_f, read between them on log scales.
    """
    table_f, timing = check_spectrum(table_f, timing)
    f = np.asarray(f, float)
    if np.any(f <= 0) or np.any(f > rate / 2):
        raise measure.MeasureError("offsets must lie above zero and up to half the rate")
    if table_f[0] > f[0] or table_f[-1] < folds * rate + f[-1]:
        raise measure.MeasureError("the timing spectrum does not cover the offsets and their folds")
    shape = 4 * np.sin(np.pi * f / rate) ** 2
    inside = shape * log_interp(f, table_f, timing)
    folded = np.zeros_like(f)
    for k in range(1, folds + 1):
        folded += log_interp(k * rate - f, table_f, timing) + log_interp(k * rate + f, table_f, timing)
    return inside, shape * folded


def synthesise(psd, cycles, rate, rng):
    """A real sequence of the given length whose one-sided PSD is psd on the bins of np.fft.rfftfreq(cycles).

    Each bin gets a complex Gaussian of the bin's power; the mean and the Nyquist bin are left empty.
    """
    psd = np.asarray(psd, float)
    if psd.shape != (cycles // 2 + 1,) or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise measure.MeasureError("the PSD does not match the sequence's bins or is garbled")
    scale = np.sqrt(cycles * rate * psd / 2)
    spectrum = scale * (rng.standard_normal(psd.size) + 1j * rng.standard_normal(psd.size)) / math.sqrt(2)
    spectrum[0] = 0
    if cycles % 2 == 0:
        spectrum[-1] = 0
    return np.fft.irfft(spectrum, n=cycles)


def drives(free, cycles, rate=F_REF, seeds=SEEDS):
    """{group: (advance a cycle from below half the rate, advance folded from above)} in seconds, seeded per group.

    free holds each group's timing PSD on TABLE.
    """
    bins = np.fft.rfftfreq(cycles, 1 / rate)
    result = {}
    for group, seed in seeds.items():
        if group not in free:
            raise measure.MeasureError(f"no spectrum for {group}")
        inside, folded = advance_psd(bins[1:], TABLE, free[group], rate)
        generator = np.random.default_rng(seed)
        result[group] = tuple(synthesise(np.concatenate(([0.0], part)), cycles, rate, generator)
                              for part in (inside, folded))
    return result


def tracking_run(corner, advance_s, settle=0, m=RATIO, lock_point=LOCK_POINT):
    """The model's plant and logic started in lock in tracking (preset and track modes), the DCO moved
    earlier by advance_s[n] in cycle n.

    A loss of lock or a lock timeout that the logic flags is counted, and the logic is then put back in
    tracking with lock set instead of searching again, so that the whole run is the tracking loop's.
    Returns the phase at the detector (s), the output's time error (s, edges early positive, from the
    DCO's own cycle count), and from cycle settle on, after the pull-in from the dividers' release, the
    counts of losses (a loss flagged on consecutive cycles counts once), of cycles flagged, and of
    losses by the rule that flagged them.
    """
    advance_s = np.asarray(advance_s, float)
    if advance_s.ndim != 1 or not np.all(np.isfinite(advance_s)):
        raise measure.MeasureError("the noise sequence must be one-dimensional and finite")
    corner = model.biased(corner)
    tm, code = model.lock_preset(corner, m)
    whole = math.floor(code)
    target = corner.band_hz(tm) + (whole + lock_point - model.INTEGRAL_MID) * corner.integral_step_hz
    plant = model.Plant(corner, m, f_ref_hz=target / (4 * m))
    plant.preset(tm, whole)
    logic = sequencer.Sequencer(dict(m=m - 5, preset_mode=1, track_mode=1, tm_preset=tm, int_preset=whole))
    outputs = logic.cycle(bb=1, count=0, overflow=0)

    phase = np.empty(advance_s.size)
    error = np.empty(advance_s.size)
    counts = dict(losses=0, cycles=0, one_sided=0, rail=0, count_check=0)
    before = False
    start_time, start_cycles = plant.time, plant.dco_cycles
    for n, advance in enumerate(advance_s.tolist()):
        sample = plant.cycle(**{k: outputs[k] for k in model.LOGIC_OUTPUTS}, advance_s=advance)
        outputs = logic.cycle(bb=sample["bb"], count=sample["count"], overflow=sample["overflow"])
        phase[n] = sample["phase_ps"] * 1e-12
        error[n] = (plant.dco_cycles - start_cycles) / target - (plant.time - start_time)
        now = logic.acquire_pending or logic.give_up_pending
        if now and n >= settle:
            counts["cycles"] += 1
            if not before:
                counts["losses"] += 1
                if logic.run_length >= sequencer.LOSS_RUN:
                    counts["one_sided"] += 1
                elif outputs["code"] in (0, sequencer.CODE_MAX):
                    counts["rail"] += 1
                else:
                    counts["count_check"] += 1
        if now:
            logic.acquire_pending = logic.give_up_pending = False
            logic.lock = logic.armed = True
        before = now
    return phase, error, counts


def spectrum(samples, rate, segment):
    """One-sided PSD by Welch's method: Hann windows overlapping by half, each segment's straight line removed."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or samples.size < segment or not np.all(np.isfinite(samples)):
        raise measure.MeasureError(f"need at least {segment} finite samples")
    frames = np.lib.stride_tricks.sliding_window_view(samples, segment)[::segment // 2]
    index = np.arange(segment)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * index / segment)
    slope, offset = np.polyfit(index, frames.T, 1)
    frames = frames - (slope[:, None] * index + offset[:, None])
    power = np.mean(np.abs(np.fft.rfft(frames * window, axis=1)) ** 2, axis=0) / (rate * np.sum(window ** 2))
    power[1:-1] *= 2
    return np.fft.rfftfreq(segment, 1 / rate), power


def band_rms(f, psd, band=BAND):
    """Square root of a one-sided PSD on an even grid summed over the offsets inside band."""
    f, psd = check_spectrum(f, psd)
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("the band holds fewer than two offsets")
    return math.sqrt(float(np.sum(psd[inside])) * (f[1] - f[0]))


def transfer_bandwidth(drive, output, rate, segment=TRANSFER_SEGMENT):
    """(-3 dB offset of the closed loop, offsets, |closed loop|) from a drive and the output's time error.

    drive[n] is the time the DCO's noise moved its edges in cycle n and output[n] the output's time
    error after it. The error transfer E is the cross spectrum of the drive and the output's change a
    cycle over the drive's spectrum, and the closed loop is 1 - E.
    """
    drive = np.asarray(drive, float)
    output = np.asarray(output, float)
    if drive.shape != output.shape or drive.ndim != 1:
        raise measure.MeasureError("the drive and the output differ in length")
    if drive.size < segment + 1 or not (np.all(np.isfinite(drive)) and np.all(np.isfinite(output))):
        raise measure.MeasureError(f"need at least {segment + 1} finite samples of each")
    change = np.diff(output)
    drive = drive[1:]
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(segment) / segment)
    frames = [np.lib.stride_tricks.sliding_window_view(x, segment)[::segment // 2] for x in (drive, change)]
    x, y = (np.fft.rfft((frame - frame.mean(axis=1, keepdims=True)) * window, axis=1) for frame in frames)
    error = np.mean(np.conj(x) * y, axis=0)[1:] / np.mean(np.abs(x) ** 2, axis=0)[1:]
    f = np.fft.rfftfreq(segment, 1 / rate)[1:]
    closed = np.abs(1 - error)
    return bandwidth(f, closed), f, closed


def log_bins(f, psd, edges):
    """(centres, mean PSD) over log-spaced bins, bins without an offset left out."""
    f, psd = check_spectrum(f, psd)
    centres, means = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (f >= low) & (f < high)
        if np.any(inside):
            centres.append(math.sqrt(low * high))
            means.append(float(np.mean(psd[inside])))
    return np.array(centres), np.array(means)


def time_domain_run(corner, inside, folded, transfer=False):
    """(figures, CPU seconds) of one time-domain run, the closed loop's -3 dB offset with transfer."""
    started = time.thread_time()
    drive = inside + folded
    phase, error, counts = tracking_run(corner, drive, SETTLE_CYCLES)
    # noise folded from above 50 MHz reaches the detector, but its own share of the output lies outside the band
    in_band = (error - np.cumsum(folded))[SETTLE_CYCLES:]
    f, psd = spectrum(in_band, F_REF, SPECTRUM_SEGMENT)
    recorded = phase[SETTLE_CYCLES:]
    run = dict(rms_ps=band_rms(f, psd) * 1e12, f=f, psd=psd, counts=counts,
               excursion_ps=float(np.max(np.abs(recorded))) * 1e12,
               cycle_ps=float(np.std(drive[SETTLE_CYCLES:])) * 1e12)
    if transfer:
        run["bandwidth_hz"] = transfer_bandwidth(drive[SETTLE_CYCLES:], error[SETTLE_CYCLES:], F_REF)[0]
    return run, time.thread_time() - started


def time_domain(corner, free, workers=1):
    """Time-domain runs of the tracking loop: no noise, each group alone, and every group together.

    free holds each group's free-running timing PSD on TABLE. Returns ({run: figures}, CPU seconds of
    the runs), where a run is "none", a group or "all", and the closed loop's -3 dB offset from the run
    with every group. More than one worker runs them side by side in processes of their own.
    """
    cycles = SETTLE_CYCLES + RECORD_CYCLES
    parts = drives(free, cycles)
    cases = {"none": (np.zeros(cycles), np.zeros(cycles))}
    cases.update(parts)
    cases["all"] = tuple(sum(parts[g][i] for g in GROUPS) for i in range(2))
    arguments = [(corner, inside, folded, name == "all") for name, (inside, folded) in cases.items()]
    if workers > 1:
        # spawn, because the bench's other threads may hold locks at a fork
        with ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("spawn")) as pool:
            done = list(pool.map(time_domain_run, *zip(*arguments)))
    else:
        done = [time_domain_run(*case) for case in arguments]
    return dict(zip(cases, (run for run, _ in done))), sum(cpu for _, cpu in done)


def linear_at(free, f, corner, target=NOMINAL_BANDWIDTH):
    """Integrated jitter of the tracking loop linearised with its detector gain set for a -3 dB offset of target."""
    pgain = sequencer.tracking_pgain(sequencer.FIELDS["track_pgain"][0], RATIO - 5)
    step = sequencer.FIELDS["track_step"][0] / (1 << sequencer.FRACTION_BITS)
    prop_ps = (pgain + corner.always_on_codes) * corner.pgain_step_hz / 2 / F_REF / TARGET_HZ * 1e12
    integral_ps = step * corner.integral_step_hz / F_REF / TARGET_HZ * 1e12
    delay = corner.prop_delay_ns * 1e-9 * F_REF
    error, _ = loop_error_transfer(f, gain_for_bandwidth(target, prop_ps, integral_ps, delay), prop_ps, integral_ps,
                                   delay)
    return integrated_rms(f, sum(free.values()) * error ** 2)


def write_phase_noise(path, runs, free_f, free):
    """Phase noise in dBc/Hz: the free-running ring, each group alone in the loop, and all together."""
    edges = np.geomspace(*BAND, PLOT_POINTS + 1)
    scale = (2 * np.pi * TARGET_HZ) ** 2 / 2
    columns = {}
    for name in GROUPS + ("all",):
        centres, columns[name] = log_bins(runs[name]["f"], runs[name]["psd"], edges)
    total_free = log_interp(centres, free_f, sum(free.values()))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "free_running"] + list(GROUPS) + ["total"])
        for i, offset in enumerate(centres):
            row = [total_free[i]] + [columns[g][i] for g in GROUPS] + [columns["all"][i]]
            writer.writerow([f"{offset:.6g}"] + [f"{10 * math.log10(max(v * scale, 1e-30)):.3f}" for v in row])


def estimate(settings, corner, hold=None, tuning=None):
    """Random jitter from 10 kHz to 50 MHz at 3.2 GHz from time-domain runs of the tracking loop.

    corner can be a future of the corner. The characterisation's bandgap hold and its tuning (TM codes,
    f(TM) there and the integral step) let the kicked run start before the corner is complete; without
    them the hold is solved here and the lock codes are taken from the corner.
    """
    local = dict(settings, dir=Path(settings["dir"]) / "jitter")
    local["dir"].mkdir(parents=True, exist_ok=True)
    cells = netlist.read(settings["netlist"])
    if tuning is None:
        corner = corner.result() if isinstance(corner, Future) else corner
        tuning = corner.tm_codes, corner.tm_freq_hz, corner.integral_step_hz
    tm, code = lock_codes(*tuning)
    # the bandgap held at the levels that the chain gives its outputs, as in the characterisation that chose the codes
    if hold is None:
        hold = ring.chain_hold(local)
    nodeset = characterise.nodeset_lines(hold)

    # start run, then the kick groups beside the device noise at the bias points and cycle means
    with spice.urgent():
        start = isf_start(local, tm, code, hold)
    data, reference, period = start[:3]
    points, means = bias_points(data, reference, period)
    with ThreadPoolExecutor(KICK_GROUPS + characterise.PARALLEL) as pool:
        groups = [pool.submit(kick_group, local, tm, code, start, group) for group in range(KICK_GROUPS)]
        tail = pool.submit(tail_noise, local, tm, code, hold, means)
        stages = [pool.submit(stage_point, local, tm, code, hold, point, index) for index, point in enumerate(points)]
        currents = pool.submit(characterise.dc_currents, local, cells, means["sum"], tm, nodeset)
        phases, h = isf([job.result() for job in groups])
        f_noise, stage_psd, dropped_stage = stage_noise([job.result() for job in stages])
        f_tail, tail_psd, dropped_tail = tail.result()
        lsb_amps, _ = currents.result()
    h_rms = float(np.sqrt(np.mean(h ** 2)))
    h_dc = float(np.mean(h))
    print("jitter: shift per charge at " + ", ".join(f"{p:.2f} {v * 1e-3:+.3f}" for p, v in sorted(zip(phases, h)))
          + " (cycle, ps/fC)")
    spice.figure("jitter_isf_rms_ps_per_fc", h_rms * 1e-3)
    spice.figure("jitter_isf_dc_ps_per_fc", h_dc * 1e-3)

    corner = corner.result() if isinstance(corner, Future) else corner
    if lock_codes(corner.tm_codes, corner.tm_freq_hz, corner.integral_step_hz) != (tm, code):
        raise JitterError(f"the corner's lock codes differ from TM {tm}, integral {code} of the kicked run")
    if dropped_stage or dropped_tail:
        print(f"jitter: {dropped_stage + dropped_tail} device contributions were not finite and are left out")
    parts = dict(f_noise=f_noise, stage_psd=stage_psd, f_tail=f_tail, tail_psd=tail_psd,
                 h_points=periodic_interp(np.arange(PHASES) / PHASES, phases, h),
                 hz_per_amp=corner.integral_step_hz / lsb_amps)
    free = free_running(TABLE, parts)
    f = np.geomspace(*BAND, GRID_POINTS)
    free_band = {g: log_interp(f, TABLE, free[g]) for g in GROUPS}

    # the tracking loop in the time domain
    runs, cpu = time_domain(corner, free, TIME_DOMAIN_WORKERS)
    every = runs["all"]
    print(f"jitter: time-domain runs of the model's tracking loop at M = {RATIO}, {RECORD_CYCLES} cycles recorded "
          f"after {SETTLE_CYCLES}, {cpu:.0f} s of CPU")
    for name in ("none",) + GROUPS + ("all",):
        run = runs[name]
        label = {"none": "no noise (dither alone)", "all": "every group together"}.get(name, f"{name} alone")
        print(f"jitter: {label}: {run['rms_ps']:.2f} ps rms, largest phase {run['excursion_ps']:.1f} ps, "
              f"DCO advance {run['cycle_ps']:.2f} ps rms a cycle, {run['counts']['losses']} losses of lock "
              f"({run['counts']['one_sided']} one-sided runs, {run['counts']['rail']} at a rail, "
              f"{run['counts']['count_check']} by the count) over {run['counts']['cycles']} cycles flagged")

    result = {"jitter_rms_ps": every["rms_ps"]}
    for group in GROUPS:
        result[f"jitter_{group}_ps"] = runs[group]["rms_ps"]
        result[f"jitter_{group}_losses"] = runs[group]["counts"]["losses"]
    result["jitter_dither_ps"] = runs["none"]["rms_ps"]
    result["jitter_excursion_ps"] = every["excursion_ps"]
    result["jitter_losses"] = every["counts"]["losses"]
    result["jitter_losses_one_sided"] = every["counts"]["one_sided"]
    result["jitter_losses_rail"] = every["counts"]["rail"]
    result["jitter_losses_count_check"] = every["counts"]["count_check"]
    result["jitter_loss_cycles"] = every["counts"]["cycles"]
    result["jitter_bandwidth_mhz"] = every["bandwidth_hz"] / 1e6
    result["jitter_dco_cycle_ps"] = every["cycle_ps"]
    result["jitter_rms_at_4mhz_ps"] = linear_at(free_band, f, corner) * 1e12
    result["jitter_free_running_ps"] = integrated_rms(f, sum(free_band.values())) * 1e12
    result["jitter_record_cycles"] = RECORD_CYCLES
    result["jitter_time_domain_cpu_s"] = cpu
    result["jitter_dropped_sources"] = dropped_stage + dropped_tail

    write_phase_noise(settings["dir"] / "phase_noise.csv", runs, TABLE, free)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"jitter: DCO noise from .noise and the ring's impulse sensitivity, an estimate; "
          f"ngspice CPU {children.ru_utime + children.ru_stime:.0f} s so far")
    return result
