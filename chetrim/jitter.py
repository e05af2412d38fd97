"""Random jitter at 3.2 GHz, estimated from the ring's impulse sensitivity and .noise at its bias points.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here
is an estimate from simulated sensitivities and device noise, not a simulated jitter.
"""

import csv
import math
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from chetrim import characterise, measure, model, netlist, spice
from chetrim.characterise import detector_bench

TARGET_HZ = 3.2e9
RATIO = 8
F_REF = TARGET_HZ / (4 * RATIO)
BAND = (10e3, 50e6)
GRID_POINTS = 400
TRACKING_INTEGRAL_LSB = 0.25  # integral step a cycle in tracking
NOMINAL_BANDWIDTH = 4e6

# impulse sensitivity: charge kicks at one stage output, one every KICK_SPACING cycles
KICK_NODE = "stage1_p"
KICKS = 20
KICK_SEED = 1
KICK_SPACING = 6
KICK_SETTLE = 2
DRIFT_DEGREE = 4  # the bias chain is still settling during the run, see isf()
KICK_CHARGE = 0.5e-15  # about 3% of a stage node's swing charge, inside the linear range
KICK_WIDTH = 4e-12
SETTLE = 5e-9
STEPS_PER_CYCLE = 200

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


def detector_gain(dither_pp):
    """Gain in 1/ps of the detector's mean output for a slow phase offset under a sinusoidal dither of
    the given peak-to-peak (ps): 2 / (pi A) for an amplitude A."""
    if not np.isfinite(dither_pp) or dither_pp <= 0:
        raise measure.MeasureError("the dither must be positive and finite")
    return 4 / (np.pi * dither_pp)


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

def lock_codes(corner):
    tm = int(np.searchsorted(np.interp(np.arange(256), corner.tm_codes, corner.tm_freq_hz), TARGET_HZ)) - 1
    tm = max(tm, 0)
    code = model.INTEGRAL_MID + round((TARGET_HZ - corner.band_hz(tm)) / corner.integral_step_hz)
    if not 0 <= code <= model.INTEGRAL_MAX:
        raise JitterError(f"3.2 GHz needs integral code {code} at TM {tm}")
    return tm, code


def kick_times(period):
    # kick phases in a seeded random order, so that a slow drift of the period shifts them without
    # bunching them
    order = np.random.default_rng(KICK_SEED).permutation(KICKS)
    return [SETTLE + (k + 1) * KICK_SPACING * period + (order[k] / KICKS) * period for k in range(KICKS)]


def kick_signs():
    return np.array([1 if k % 2 == 0 else -1 for k in range(KICKS)])


def isf_deck(settings, tm, code, hold, period):
    level = KICK_CHARGE / KICK_WIDTH
    pulses = " ".join(f"{t:.6e} 0 {t + 1e-13:.6e} {sign * level:.4e} "
                      f"{t + KICK_WIDTH:.6e} {sign * level:.4e} {t + KICK_WIDTH + 1e-13:.6e} 0"
                      for t, sign in zip(kick_times(period), kick_signs()))
    step = period / STEPS_PER_CYCLE
    stop = SETTLE + (KICKS + 1.5) * KICK_SPACING * period
    saved = " ".join(f"v(xring.{n})" for n in STAGE_NODES) + " v(sum) " + " ".join(f"v(xring.{n})" for n in TAIL_NODES)
    return f"""* ring impulse sensitivity
{spice.includes(settings)}
.option method=trap

{characterise.ring_bench.chain(settings, tm, code)}
{chr(10).join(hold)}

* outbuf input: Nx=4 pair bases and wire
Cload_out_p out_p 0 40f
Cload_out_n out_n 0 40f

* charge kicks into one stage output
Ikick 0 xring.{KICK_NODE} pwl(0 0 {pulses})

.tran {step:.4g} {stop:.6g} 0 {step:.4g}

.control
set num_threads=1
run
let div_d = v(div_p) - v(div_n)
wrdata isf.txt div_d {saved}
.endc
.end
"""


def isf(settings, tm, code, hold):
    """(phases, shifts per coulomb, period, waveforms, reference edges) from one kicked transient.

    The bias chain is still settling from its held start through the run (the period grows by about
    0.4% over 50 ns at tt), so the shifts come from a fit that follows that drift.
    """
    period = 1 / TARGET_HZ
    spice.run(isf_deck(settings, tm, code, hold, period), settings["dir"], "isf")
    data = spice.read_wrdata(settings["dir"] / "isf.txt", SAVED)
    t = data["time"]
    edges = measure.crossings(t, data["div_d"], 0.0, "rise")
    kicks = np.array(kick_times(period)) + KICK_WIDTH / 2
    free = edges[(edges > SETTLE) & (edges < kicks[0])]
    if free.size < 4:
        raise JitterError("too few free-running edges before the first kick")
    measured = float(np.polyfit(np.arange(free.size), free, 1)[0])
    if abs(measured * TARGET_HZ - 1) > 0.01:
        raise JitterError(f"the ring runs at {1e-9 / measured:.4f} GHz, not 3.2 GHz")
    used = edges[edges > SETTLE]
    shifts = kick_shifts(used, kicks, measured)
    stage = data[KICK_NODE] - data[KICK_NODE.replace("_p", "_n")]
    reference = measure.crossings(t, stage, 0.0, "rise")
    phases = kick_phases(reference, kicks, measured)
    gaps = np.diff(np.concatenate((np.sort(phases), [np.min(phases) + 1])))
    if np.max(gaps) > 3.0 / KICKS:
        raise JitterError(f"the kicks leave {np.max(gaps):.2f} of the cycle unsampled")
    return phases, shifts / (kick_signs() * KICK_CHARGE), measured, data, reference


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
{characterise.ring_bench.chain(settings, tm, code)}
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
    volts = detector_bench.last_point(Path(settings["dir"]) / f"{tag}.raw")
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


def stage_noise(settings, tm, code, hold, points):
    """Ring-stage PSD per phase of the short-circuit current at the kicked node, and the count dropped.

    Each bias point takes its own settling run and session, because Newton fails on moves between
    bias points and an operating point after a noise analysis fails too.
    """
    def one(index):
        tag = f"phase{index}"
        forced = {n: (node(n), points[index][n]) for n in STAGE_NODES}
        nodeset = settled_nodeset(settings, tm, code, hold, forced, f"settle_{tag}")
        spice.run(noise_deck(settings, tm, code, nodeset, forced, [KICK_NODE], tag), settings["dir"], f"noise_{tag}")
        return grouped_noise(read_raw(Path(settings["dir"]) / f"noise_{tag}_{KICK_NODE}.raw"))

    with ThreadPoolExecutor(characterise.PARALLEL) as pool:
        results = list(pool.map(one, range(len(points))))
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


def dither_pp(corner):
    """Peak-to-peak tracking dither of the model at M = 8, lock point half an LSB above a code."""
    from chetrim import model_bench
    point = model_bench.dither_point(corner, RATIO, 0.5)
    if not math.isfinite(point["pp_ps"]):
        raise JitterError("the model does not track at M = 8, so the detector gain is unknown")
    return point["pp_ps"]


def estimate(settings, corner, dither_pp_ps=None):
    """Integrated random jitter from 10 kHz to 50 MHz at 3.2 GHz, with the share of each source group."""
    local = dict(settings, dir=Path(settings["dir"]) / "jitter")
    local["dir"].mkdir(parents=True, exist_ok=True)
    cells = netlist.read(settings["netlist"])
    tm, code = lock_codes(corner)
    # the bandgap held at the levels that the chain gives its outputs, as in the characterisation that chose the codes
    hold = characterise.chain_hold(local)
    nodeset = characterise.nodeset_lines(hold)

    # impulse sensitivity
    phases, h, period, data, reference = isf(local, tm, code, hold)
    h_rms = float(np.sqrt(np.mean(h ** 2)))
    h_dc = float(np.mean(h))
    print("jitter: shift per charge at " + ", ".join(f"{p:.2f} {v * 1e-3:+.3f}" for p, v in sorted(zip(phases, h)))
          + " (cycle, ps/fC)")
    spice.figure("jitter_isf_rms_ps_per_fc", h_rms * 1e-3)
    spice.figure("jitter_isf_dc_ps_per_fc", h_dc * 1e-3)

    # device noise at the bias points and at the cycle means
    points, means = bias_points(data, reference, period)
    h_points = periodic_interp(np.arange(PHASES) / PHASES, phases, h)
    f_noise, stage_psd, dropped_stage = stage_noise(local, tm, code, hold, points)
    f_tail, tail_psd, dropped_tail = tail_noise(local, tm, code, hold, means)
    lsb_amps, _ = characterise.dc_currents(local, cells, means["sum"], tm, nodeset)
    hz_per_amp = corner.integral_step_hz / lsb_amps
    if dropped_stage or dropped_tail:
        print(f"jitter: {dropped_stage + dropped_tail} device contributions were not finite and are left out")

    # timing PSD of the free-running ring, s^2/Hz, one-sided. Stage noise at the carrier and its
    # harmonics is taken as white at its level at the carrier and weighted by the ISF's mean square;
    # the excess at low offsets (flicker, and resistor noise that the lift capacitors pass only
    # below a few hundred MHz) is taken as slow and weighted by the ISF's mean.
    f = np.geomspace(*BAND, GRID_POINTS)
    white = np.array([log_interp([TARGET_HZ], f_noise, row)[0] for row in stage_psd])
    slow = np.array([np.maximum(log_interp(f, f_noise, row) - w, 0.0) for row, w in zip(stage_psd, white)])
    stages = (len(STAGE_NODES) * (np.mean(h_points ** 2 * white) + np.mean(h_points[:, None] * np.sqrt(slow), axis=0) ** 2)
              / (2 * np.pi * f) ** 2)
    free = {"ring_stages": stages}
    for group in ("tail_mirror", "dacs", "bias"):
        free[group] = log_interp(f, f_tail, tail_psd[group]) * hz_per_amp ** 2 / (TARGET_HZ ** 2 * (2 * np.pi * f) ** 2)

    # tracking loop linearised with the detector's gain for the model's dither; the same estimate
    # with the gain set for the specification's bandwidth of about 4 MHz is printed beside it
    pgain = model.scaled_pgain(model.PROP_MEAN_PGAIN, RATIO)
    prop_ps = (pgain + corner.always_on_codes) * corner.pgain_step_hz / 2 / F_REF / TARGET_HZ * 1e12
    integral_ps = TRACKING_INTEGRAL_LSB * corner.integral_step_hz / F_REF / TARGET_HZ * 1e12
    delay = corner.prop_delay_ns * 1e-9 * F_REF
    dither = dither_pp(corner) if dither_pp_ps is None else dither_pp_ps
    sensitivity = detector_gain(dither)
    wide = np.geomspace(BAND[0], F_REF / 2, 2000)
    loop_bw = bandwidth(wide, loop_error_transfer(wide, sensitivity, prop_ps, integral_ps, delay)[1])
    error, _ = loop_error_transfer(f, sensitivity, prop_ps, integral_ps, delay)
    locked = {g: free[g] * error ** 2 for g in GROUPS}
    total = sum(locked.values())
    narrow, _ = loop_error_transfer(f, gain_for_bandwidth(NOMINAL_BANDWIDTH, prop_ps, integral_ps, delay),
                                    prop_ps, integral_ps, delay)

    result = {}
    for group in GROUPS:
        result[f"jitter_{group}_ps"] = integrated_rms(f, locked[group]) * 1e12
    result["jitter_rms_ps"] = integrated_rms(f, total) * 1e12
    result["jitter_rms_at_4mhz_ps"] = integrated_rms(f, sum(free.values()) * narrow ** 2) * 1e12
    result["jitter_free_running_ps"] = integrated_rms(f, sum(free.values())) * 1e12
    result["jitter_bandwidth_mhz"] = loop_bw / 1e6
    result["jitter_dither_pp_ps"] = dither
    result["jitter_dropped_sources"] = dropped_stage + dropped_tail

    # phase noise by source, dBc/Hz
    with open(settings["dir"] / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "free_running"] + list(GROUPS) + ["total"])
        scale = (2 * np.pi * TARGET_HZ) ** 2 / 2
        for i, offset in enumerate(f):
            row = [sum(free[g][i] for g in GROUPS)] + [locked[g][i] for g in GROUPS] + [total[i]]
            writer.writerow([f"{offset:.6g}"] + [f"{10 * math.log10(v * scale):.3f}" for v in row])

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"jitter: estimate from .noise and the ring's impulse sensitivity, not a simulated jitter; "
          f"ngspice CPU {cpu.ru_utime + cpu.ru_stime:.0f} s so far")
    return result
