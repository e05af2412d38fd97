"""Block figures at one corner for the sampled loop model."""

import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chetrim import detector, measure, model, netlist, ring, spice, startup

# runs side by side: the loop and dither benches that characterise first are the last to end in a sign-off run
PARALLEL = 4
TC_MID = 16
MID_CODE = model.INTEGRAL_MID
INTEGRAL_CODES = model.INTEGRAL_MAX + 1
TRACKING_PGAIN = model.PROP_MEAN_PGAIN
TARGET_HZ = 3.2e9

# ring runs
# f(TM) is a cubic in TM units through four ring runs, tabulated every 16 codes, and one more run at the
# lock code checks it. The cubic leaves under 0.05% against seven runs at tt.
RING_TM_CODES = (0, 96, 192, 255)
TM_CODES = tuple(range(0, 256, 16)) + (255,)
FIT_LIMIT = 0.0025
# The ring's period keeps lengthening for tens of ns after the start, even with the bias held at the
# chain's own levels (0.08% between the halves of the window at TM 0, slow), so the period is read from
# 10 ns on and its drift across the window is printed.
RING_SETTLE = 10e-9
RING_CYCLES = 12
INTEGRAL_SPAN = 256  # one thermometer cell each side of mid-scale
STEPS_PER_CYCLE = 55
GUESS_HZ_PER_UNIT = 13e6 * 1.5  # sets the time step only, with room for the fast corner
MIN_SWING = 0.2

# dac fixture
BB_HIGH_DROP, BB_LOW_DROP = 0.05, 0.45
PGAIN_CODES = (0, TRACKING_PGAIN, 255)
LINE_EDGE = 100e-12
UNUSED_BIAS = ("i_ring", "i_div", "i_c2c", "i_pd", "i_ob")
BIAS_OUTPUTS = ("i_cdac", "i_idac", "i_prop", "i_ring", "i_div", "i_c2c", "i_pd", "i_ob")

# coarse dac: a major carry, a large step down and the full range up
COARSE_STEPS = ((0.0, 127), (10e-9, 128), (60e-9, 0), (110e-9, 255))
COARSE_STOP = 160e-9
COARSE_BAND_UNITS = 0.25
# integral dac: one mid-size binary line up and down
INTEGRAL_STEPS = ((0.0, MID_CODE), (5e-9, MID_CODE + 64), (35e-9, MID_CODE))
INTEGRAL_STOP = 65e-9
SETTLED_WINDOW = 5e-9

# proportional step response with the detector toggling every reference edge
PROP_PERIODS = 9
# fb at half the reference rate, each edge this far ahead of a reference edge as in lock, so that
# every decision flips and the fb edges disturb the switch when they would in the loop
FB_LEAD = 150e-12
PROP_SETTLE_BAND = 0.07

# bias start-up
RAMP = 100e-9
START_STOP = 3e-6
# a bias not settled by START_STOP is run again to LATE_STOP, so that a late start-up is timed
LATE_STOP = 30e-6
START_STEPS = (2e-9, 1e-9, 0.5e-9)
START_BAND = 0.01
START_FLOOR = 5e-6  # half the unit current, below which the bias has not started
FINAL_WINDOW = 200e-9


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class InBand:
    """The band at 3.2 GHz as an open-loop chain measured it, for a loop that runs only in that band."""
    tm: int
    mid_hz: float  # ring frequency at TM tm with the integral code at mid-scale
    integral_step_hz: float
    sum_volts: float  # summing node at the lock code


# measurements

def window_mean(t, y, start, stop):
    """Time-weighted mean of y over [start, stop]."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.shape != y.shape or not np.all(np.isfinite(y)):
        raise measure.MeasureError("waveform is garbled")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise measure.MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, t, y)))


def step_response(t, y, event, stop, pre, band, before=None, until=None):
    """Delay to half the step, overshoot as a share of the step, and settling time within band.

    The levels are the means over pre before the event (or before `before`) and over pre before
    stop. The delay is taken at the last crossing of half the step up to `until` (default stop), so
    a kick that crosses it early and returns is not read as the step, and the overshoot up to the
    same time. band is absolute, in the unit of y. A step that is not settled by the last window
    raises.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    before = event if before is None else before
    initial = window_mean(t, y, before - pre, before)
    final = window_mean(t, y, stop - pre, stop)
    step = final - initial
    inside = (t >= event) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError("too few samples after the event")
    noise = float(np.std(y[(t >= stop - pre) & (t <= stop)]))
    if abs(step) <= max(4 * noise, band):
        raise measure.MeasureError(f"no step at {event:.4g} s: {step:.4g} against noise {noise:.4g}")
    tt, yy = t[inside], y[inside]
    until = stop if until is None else until
    half = measure.crossings(tt, yy, initial + step / 2, "both")
    half = half[half <= until]
    if half.size == 0:
        raise measure.MeasureError(f"the response to the event at {event:.4g} s never crosses half its step")
    delay = half[-1] - event
    # overshoot counts from the half-step crossing to until, after any kick against the step
    after = (tt >= half[-1]) & (tt <= until)
    overshoot = max(0.0, float(np.max((yy[after] - final) * np.sign(step)))) / abs(step)
    return delay, overshoot, settle_time(t, y, event, stop, pre, band)


def settle_time(t, y, event, stop, pre, band):
    """Time after the event from which y stays within band (absolute) of its mean over pre before stop.

    A level that is still outside the band in the last window, or moves by more than the band over
    it, has not settled and raises.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    final = window_mean(t, y, stop - pre, stop)
    inside = (t >= event) & (t <= stop)
    tt, yy = t[inside], y[inside]
    outside = np.nonzero(np.abs(yy - final) > band)[0]
    settle = 0.0 if outside.size == 0 else tt[min(outside[-1] + 1, tt.size - 1)] - event
    # the level must not move by more than the band over the last window
    drift = window_mean(t, y, stop - pre / 2, stop) - window_mean(t, y, stop - pre, stop - pre / 2)
    if settle > stop - pre - event or 2 * abs(drift) > band:
        raise measure.MeasureError(f"the level after {event:.4g} s has not settled within {band:.3g} by the end")
    return settle


def charge_delay(t, y, event, stop, initial, final):
    """Delay of an ideal step from initial to final that carries the same charge over [event, stop]."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if final == initial or not np.isfinite(final - initial):
        raise measure.MeasureError("no step to take a charge delay of")
    grid = np.linspace(event, stop, 4001)
    if event < t[0] or stop > t[-1] or not np.all(np.isfinite(y)):
        raise measure.MeasureError("the charge window lies outside the run or the waveform is garbled")
    return float(np.trapezoid((final - np.interp(grid, t, y)) / (final - initial), grid))


def start_time(t, y, since, band):
    """Time after since from which y stays within band (relative) of its final mean."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    stop = t[-1]
    final = window_mean(t, y, stop - FINAL_WINDOW / 2, stop)
    earlier = window_mean(t, y, stop - FINAL_WINDOW, stop - FINAL_WINDOW / 2)
    if final == 0 or abs(earlier / final - 1) > band / 10:
        raise measure.MeasureError(f"no settled final value: {earlier:.5g} then {final:.5g}")
    outside = np.nonzero(np.abs(y / final - 1) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        raise measure.MeasureError("the value is outside its band at the end")
    # crossing into the band between the last sample outside and the next one
    t0, t1 = t[last], t[last + 1]
    e0, e1 = abs(y[last] / final - 1) - band, abs(y[last + 1] / final - 1) - band
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1)
    return max(0.0, crossing - since)


def tm_units(codes):
    codes = np.asarray(codes, int)
    return 16 * (codes >> 4) + (codes & 15)


def tuning_fit(codes, freqs):
    """Cubic of frequency against TM units through four or more codes, as numpy coefficients.

    The units are scaled to the full range before the fit to keep it well conditioned.
    """
    codes = np.asarray(codes, int)
    freqs = np.asarray(freqs, float)
    if codes.size < 4 or codes.shape != freqs.shape or np.any(np.diff(codes) <= 0):
        raise measure.MeasureError("four ascending codes or more are needed")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise measure.MeasureError("frequencies must be positive")
    return np.polyfit(tm_units(codes) / 255.0, freqs, 3)


def tuning_at(fit, codes):
    return np.polyval(fit, tm_units(codes) / 255.0)


def tuning_slope(fit, code):
    """Hz per TM unit of the fitted curve at a code."""
    return float(np.polyval(np.polyder(fit), tm_units(code) / 255.0)) / 255.0


def crossing_code(codes, freqs, target):
    """Code nearest to the target frequency on a rising tuning curve."""
    codes = np.asarray(codes, float)
    freqs = np.asarray(freqs, float)
    if np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError("the tuning curve is not rising")
    if not freqs[0] <= target <= freqs[-1]:
        raise measure.MeasureError(f"{target:.4g} Hz lies outside {freqs[0]:.4g} to {freqs[-1]:.4g} Hz")
    return int(round(float(np.interp(target, freqs, codes))))


def switch_figures(rows, pgain_codes=PGAIN_CODES):
    """(sink current per pgain code, always-on codes) from {(pgain, 'up'|'down'): sink current}.

    The up state sinks the steered current from the summing node, so up minus down is the
    whole steered current, always-on code included.
    """
    try:
        swing = {g: rows[g, "up"] - rows[g, "down"] for g in pgain_codes}
    except KeyError as exc:
        raise measure.MeasureError(f"no switch current for {exc}") from exc
    low, high = min(pgain_codes), max(pgain_codes)
    per_code = (swing[high] - swing[low]) / (high - low)
    if not np.isfinite(per_code) or per_code <= 0:
        raise measure.MeasureError(f"the switch steers {per_code:.4g} A per code")
    return per_code, swing[low] / per_code - low


# decks

def bits(code, count):
    return [(code >> i) & 1 for i in range(count)]


def ports(cells, name):
    if name not in cells:
        raise netlist.NetlistError(f"no subcircuit {name} in the netlist")
    return cells[name][0]


def instance(cells, name, model_name, nets):
    """An instance line with each port on the net that nets gives for its name."""
    missing = [p for p in ports(cells, model_name) if p not in nets]
    if missing:
        raise netlist.NetlistError(f"{model_name}: no net for ports {missing}")
    return f"{name} {' '.join(nets[p] for p in ports(cells, model_name))} {model_name}"


def coarse_levels(tm):
    return {**{f"tmc{i}": int(i < tm >> 4) for i in range(15)}, **{f"tmf{i}": int(i < tm & 15) for i in range(15)}}


def integral_levels(cells, code):
    """Line levels of the integral DAC at an 11-bit code, from its thermometer and binary ports."""
    names = ports(cells, "integral_dac")
    thermometer = sorted(p for p in names if p.startswith("it"))
    binary = sorted((p for p in names if p.startswith("ib")), key=lambda p: int(p[2:]))
    if (len(thermometer) + 1) << len(binary) != INTEGRAL_CODES:
        raise netlist.NetlistError(f"integral_dac has {len(thermometer)} thermometer and {len(binary)} "
                                   f"binary lines, not {INTEGRAL_CODES} codes")
    if not 0 <= code < INTEGRAL_CODES:
        raise ValueError(f"integral code {code} out of range")
    top = code >> len(binary)
    levels = {f"it{i}": int(i < top) for i in range(len(thermometer))}
    levels.update({f"ib{i}": b for i, b in enumerate(bits(code, len(binary)))})
    return levels


def pgain_levels(pgain):
    return {f"pg{i}": b for i, b in enumerate(bits(pgain, 8))}


def tied(levels):
    return {name: "vddd" if level else "0" for name, level in levels.items()}


def bias_lines(settings):
    tc = " ".join("vddd" if b else "0" for b in bits(TC_MID, 5))
    loads = "\n".join(f"XM{name} {name} {name} 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u"
                      for name in UNUSED_BIAS)
    return f"""Vdda vdda 0 {settings['vdd']}
Vddd vddd 0 {settings['vddd']}
Xbandgap vdda vddd 0 vddd {tc} {' '.join(BIAS_OUTPUTS)} bandgap
{loads}"""


def summing_node():
    """A copy of the ring's summing node: its input diode and the tail reference it drives."""
    return """XMsum sum sum vdda vdda sg13_hv_pmos w=120u l=1u ng=12 as=34.8p ad=34.8p ps=127u pd=127u
XMsum_ref sum_ref sum vdda vdda sg13_hv_pmos w=60u l=1u ng=6 as=17.4p ad=17.4p ps=63.5u pd=63.5u
XMsum_k sum_ref sum_ref 0 0 sg13_hv_nmos w=80u l=0.5u ng=16 as=23.2p ad=23.2p ps=89.3u pd=89.3u
Cw_sum sum 0 20f ; wire load estimate"""


def dac_blocks(cells, coarse_nets, integral_nets, pgain_nets):
    rails = {"vdda": "vdda", "vddd": "vddd", "gnd": "0"}
    return "\n".join([
        instance(cells, "Xcoarse", "coarse_dac", {**rails, "iref": "i_cdac", "sum": "sum_c", **coarse_nets}),
        "Vsense_c sum_c sum 0",
        instance(cells, "Xintegral", "integral_dac", {**rails, "iref": "i_idac", "sum": "sum_i", **integral_nets}),
        "Vsense_i sum_i sum 0",
        instance(cells, "Xprop", "prop_switch",
                 {**rails, "iref": "i_prop", "sum": "sum_p", "bb_p": "bb_p", "bb_n": "bb_n", **pgain_nets}),
        "Vsense_p sum_p sum 0",
    ])


def driven_lines(sequence, levels_of, vddd):
    """Lines that change in a code sequence, each a PWL source behind a kit buffer; the rest tied.

    sequence is [(time, code)], levels_of maps a code to {line: level}.
    """
    levels = [(when, levels_of(code)) for when, code in sequence]
    names = levels[0][1].keys()
    nets, lines = {}, []
    for name in names:
        values = [lv[name] for _, lv in levels]
        if all(v == values[0] for v in values):
            nets[name] = "vddd" if values[0] else "0"
            continue
        points = [f"0 {vddd * values[0]:g}"]
        for (when, lv), previous in zip(levels[1:], values):
            points.append(f"{when:.6g} {vddd * previous:g} {when + LINE_EDGE:.6g} {vddd * lv[name]:g}")
        lines.append(f"Vsrc_{name} src_{name} 0 pwl({' '.join(points)})")
        lines.append(f"Xbuf_{name} {name} src_{name} vddd 0 sg13g2_buf_1")
        lines.append(f"Cw_{name} {name} 0 5f ; wire load estimate")
        nets[name] = name
    return nets, "\n".join(lines)


def ring_deck(settings, tm, integral, tag, hold):
    units = model.FLOOR_UNITS + 16 * (tm >> 4) + (tm & 15) + model.INTEGRAL_FULL_SCALE_UNITS * integral / INTEGRAL_CODES
    guess = GUESS_HZ_PER_UNIT * units
    step = 1 / (guess * STEPS_PER_CYCLE)
    stop = RING_SETTLE + RING_CYCLES / guess * 1.5
    return ring.free_run(settings, f"characterisation ring run {tag}", ring.chain(settings, tm, integral),
                         hold, step, stop, [f"wrdata {tag}.txt div_d v(sum)"])


def period_drift(t, wave, skip=2):
    """Relative change of the mean period from the first half of the edges to the second."""
    edges = measure.crossings(t, wave, 0.0, "rise")[skip:]
    if edges.size < 6:
        raise measure.MeasureError(f"only {edges.size} rising edges to take a drift from")
    half = edges.size // 2
    early = (edges[half - 1] - edges[0]) / (half - 1)
    late = (edges[-1] - edges[half]) / (edges.size - half - 1)
    return float(late / early - 1)


def ring_run(settings, hold, tm, integral):
    """(frequency, mean summing-node voltage) of the ring at static codes."""
    tag = f"ring_tm{tm:03d}_int{integral:04d}"
    spice.run(ring_deck(settings, tm, integral, tag, hold), settings["dir"], tag)
    data = spice.read_wrdata(settings["dir"] / f"{tag}.txt", ["div_d", "sum"])
    t = data["time"]
    sel = t > RING_SETTLE
    if np.count_nonzero(sel) < 2:
        raise spice.SimulationError(f"{tag}: run ended before the measurement window")
    if measure.peak_to_peak(t, data["div_d"], RING_SETTLE) < MIN_SWING:
        raise CharacteriseError(f"{tag}: the ring does not oscillate")
    f = measure.frequency(t[sel], data["div_d"][sel], 0.0)
    per_cycle = (np.count_nonzero(sel) - 1) / ((t[sel][-1] - t[sel][0]) * f)
    if per_cycle < 50:
        raise spice.SimulationError(f"{tag}: {per_cycle:.0f} time steps per cycle, fewer than 50")
    return f, float(np.mean(data["sum"][sel])), period_drift(t[sel], data["div_d"][sel])


def dc_deck(settings, cells, sum_volts, tm, start):
    """Switch and DAC currents at operating points with the summing node held.

    Each point is the initial point of a short transient with the bandgap held, because a plain op
    from nodesets falls back on gmin stepping at the slow corner and takes minutes a point.
    """
    vdd, vddd = settings["vdd"], settings["vddd"]
    integral_nets = {name: name for name in integral_levels(cells, MID_CODE)}
    pgain_nets = {name: name for name in pgain_levels(0)}
    coarse_nets = {name: name for name in coarse_levels(0)}
    sources = "\n".join(f"Vl_{name} {name} 0 0"
                        for name in list(integral_nets) + list(pgain_nets) + list(coarse_nets))
    steps = []

    def point(tag, sense="vsense_i"):
        steps.append(f"tran 1p 2p\nlet first = i({sense})[0]\nlet second = i(vsense_p)[0]\n"
                     f'echo "row {tag} $&first $&second"\ndestroy all')

    def setting(levels):
        steps.append("\n".join(f"alter Vl_{name} dc={vddd * level:g}" for name, level in levels.items()))

    setting(pgain_levels(0))
    setting(integral_levels(cells, MID_CODE))
    for code in coarse_pair(tm):
        setting(coarse_levels(code))
        point(f"coarse_{code}", "vsense_c")
    setting(coarse_levels(tm))
    for code in (MID_CODE - INTEGRAL_SPAN, MID_CODE + INTEGRAL_SPAN):
        setting(integral_levels(cells, code))
        point(f"integral_{code}")
    for pgain in PGAIN_CODES:
        setting(pgain_levels(pgain))
        for state, (plus, minus) in (("up", (BB_HIGH_DROP, BB_LOW_DROP)), ("down", (BB_LOW_DROP, BB_HIGH_DROP))):
            steps.append(f"alter Vbb_p dc={vdd - plus:g}\nalter Vbb_n dc={vdd - minus:g}")
            point(f"prop_{pgain}_{state}")
    # Plain Newton fails on npn13G2 at 100 and 110 °C and spends its 1000 iterations on every point
    # before gmin stepping, so there each point starts in gmin stepping.
    newton = " noopiter" if settings["temp"] >= 100 else ""
    return f"""* characterisation dac currents
{spice.includes(settings)}
.option itl1=1000{newton}
{start}

{bias_lines(settings)}
{sources}
Vbb_p bb_p_src 0 {vdd - BB_HIGH_DROP:g}
Vbb_n bb_n_src 0 {vdd - BB_LOW_DROP:g}
XRbb_p bb_p_src bb_p 0 rppd w=1u l=3.9u
XRbb_n bb_n_src bb_n 0 rppd w=1u l=3.9u
{dac_blocks(cells, coarse_nets, integral_nets, pgain_nets)}
Vsum sum 0 {sum_volts:.5g}

.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""


def coarse_pair(tm):
    """Two TM codes a coarse step apart around tm, for the coarse DAC's unit current."""
    low = min(tm - (tm & 15), 224)
    return low, low + 16


def dac_currents(settings, cells, sum_volts, tm, start):
    """(integral LSB, coarse unit, switch rows) in amps at operating points with the summing node held.

    start holds the bandgap, as .ic lines or as the .nodeset lines of nodeset_lines, which are held
    all the same.
    """
    start = "\n".join(line.replace(".nodeset ", ".ic ", 1) for line in
                      (start.splitlines() if isinstance(start, str) else start))
    text = spice.run(dc_deck(settings, cells, sum_volts, tm, start), settings["dir"], "dac_dc")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["row"] and len(words) == 4:
            try:
                found[words[1]] = (float(words[2]), float(words[3]))
            except ValueError as exc:
                raise spice.SimulationError(f"dac_dc: no value in '{line}'") from exc
    # a sink from the summing node reads as a negative current through the sense source
    integral = [-found[f"integral_{c}"][0] for c in (MID_CODE - INTEGRAL_SPAN, MID_CODE + INTEGRAL_SPAN)
                if f"integral_{c}" in found]
    rows = {(g, s): -found[f"prop_{g}_{s}"][1] for g in PGAIN_CODES for s in ("up", "down") if f"prop_{g}_{s}" in found}
    coarse = [-found[f"coarse_{c}"][0] for c in coarse_pair(tm) if f"coarse_{c}" in found]
    if len(integral) != 2 or len(coarse) != 2 or len(rows) != 2 * len(PGAIN_CODES):
        raise spice.SimulationError("dac_dc: an operating point is missing")
    return (integral[1] - integral[0]) / (2 * INTEGRAL_SPAN), (coarse[1] - coarse[0]) / 16, rows


def dc_currents(settings, cells, sum_volts, tm, start):
    """(integral LSB, switch rows) in amps, as dac_currents gives them."""
    lsb_amps, _, rows = dac_currents(settings, cells, sum_volts, tm, start)
    return lsb_amps, rows


def nodeset_lines(hold):
    return "\n".join(line.replace(".ic ", ".nodeset ", 1) for line in hold)


def transient_deck(settings, cells, tag, coarse_nets, integral_nets, drivers, stop, hold, sense):
    # gear, because trap leaves the sense currents alternating from point to point after each edge
    return f"""* characterisation {tag}
{spice.includes(settings, stdcells=True)}
.option method=gear reltol=1e-4
{chr(10).join(hold)}

{bias_lines(settings)}
Vbb_p bb_p_src 0 {settings['vdd'] - BB_HIGH_DROP:g}
Vbb_n bb_n_src 0 {settings['vdd'] - BB_LOW_DROP:g}
XRbb_p bb_p_src bb_p 0 rppd w=1u l=3.9u
XRbb_n bb_n_src bb_n 0 rppd w=1u l=3.9u
{drivers}
{dac_blocks(cells, coarse_nets, integral_nets, tied(pgain_levels(0)))}
{summing_node()}

.tran 10p {stop:.6g} 0 50p

.control
set num_threads=1
run
let sink = -i({sense})
wrdata {tag}.txt sink
.endc
.end
"""


def coarse_settling(settings, cells, unit_amps, hold):
    nets, drivers = driven_lines(COARSE_STEPS, coarse_levels, settings["vddd"])
    deck = transient_deck(settings, cells, "coarse_step", nets, tied(integral_levels(cells, MID_CODE)),
                          drivers, COARSE_STOP, hold, "vsense_c")
    spice.run(deck, settings["dir"], "coarse_step")
    data = spice.read_wrdata(settings["dir"] / "coarse_step.txt", ["sink"])
    events = [when for when, _ in COARSE_STEPS[1:]]
    worst = 0.0
    for event, stop in zip(events, events[1:] + [COARSE_STOP]):
        settle = settle_time(data["time"], data["sink"], event + LINE_EDGE / 2, stop, SETTLED_WINDOW,
                             COARSE_BAND_UNITS * unit_amps)
        worst = max(worst, settle)
    return worst


def integral_latency(settings, cells, tm, hold):
    nets, drivers = driven_lines(INTEGRAL_STEPS, lambda code: integral_levels(cells, code), settings["vddd"])
    deck = transient_deck(settings, cells, "integral_step", tied(coarse_levels(tm)), nets,
                          drivers, INTEGRAL_STOP, hold, "vsense_i")
    spice.run(deck, settings["dir"], "integral_step")
    data = spice.read_wrdata(settings["dir"] / "integral_step.txt", ["sink"])
    events = [when for when, _ in INTEGRAL_STEPS[1:]]
    delays = []
    for event, stop in zip(events, events[1:] + [INTEGRAL_STOP]):
        step = abs(window_mean(data["time"], data["sink"], stop - SETTLED_WINDOW, stop)
                   - window_mean(data["time"], data["sink"], event - SETTLED_WINDOW, event))
        delay, _, _ = step_response(data["time"], data["sink"], event + LINE_EDGE / 2, stop,
                                    SETTLED_WINDOW, 0.1 * step)
        delays.append(delay)
    return measure.worst(delays)


def bias_start_deck(settings, max_step, stop=START_STOP):
    vdd, vddd = settings["vdd"], settings["vddd"]
    tc = " ".join("vddd" if b else "0" for b in bits(TC_MID, 5))
    loads = "\n".join(f"XM{name} {name} {name} 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u"
                      for name in BIAS_OUTPUTS if name != "i_ring")
    return f"""* characterisation bias start-up
{spice.includes(settings)}
.option method=gear

Vdda vdda 0 pwl(0 0 {RAMP:.4g} {vdd})
Vddd vddd 0 pwl(0 0 {RAMP:.4g} {vddd})
Xbandgap vdda vddd 0 vddd {tc} {' '.join(n if n != 'i_ring' else 'i_unit' for n in BIAS_OUTPUTS)} bandgap
{loads}
Vsense_u i_unit i_ring 0
XMi_ring i_ring i_ring 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u

.control
set num_threads=1
tran {max_step:.4g} {stop:.6g} 0 {max_step:.4g} uic
let unit = i(vsense_u)
wrdata bias_start.txt unit
.endc
.end
"""


def bias_start_run(settings, stop, name):
    for attempt, max_step in enumerate(START_STEPS):
        try:
            spice.run(bias_start_deck(settings, max_step, stop), settings["dir"], f"{name}_{attempt}")
            break
        except spice.SimulationError as exc:
            if attempt == len(START_STEPS) - 1:
                raise
            print(f"characterise: bias start-up run failed ({exc}), repeated")
    return spice.read_wrdata(settings["dir"] / "bias_start.txt", ["unit"])


def bias_start(settings):
    for stop, name in ((START_STOP, "bias_start"), (LATE_STOP, "bias_start_late")):
        data = bias_start_run(settings, stop, name)
        unit = data["unit"]
        if window_mean(data["time"], unit, stop - FINAL_WINDOW, stop) <= START_FLOOR:
            reason = "below half the unit current"
        else:
            try:
                return start_time(data["time"], np.abs(unit), 0.9 * RAMP, START_BAND)
            except measure.MeasureError as exc:
                reason = str(exc)
        print(f"characterise: unit current not settled {stop * 1e6:g} us after power-up ({reason})")
    raise CharacteriseError(f"the bandgap gives no settled unit current {LATE_STOP * 1e6:g} us after power-up")


def prop_deck(settings, start, max_step):
    stop = detector.FIRST_EDGE + PROP_PERIODS * detector.PERIOD + 1e-9
    period = detector.PERIOD
    return f"""* characterisation proportional step response
{detector.fixture(settings, -FB_LEAD, 2 * period, start, pgain=TRACKING_PGAIN)}
.option reltol=1e-5
.tran {max_step:.4g} {stop:.6g} 0 {max_step:.4g}

.control
set num_threads=1
run
let sink = -i(vprop_sense)
let diode = i(vsum_sense)
wrdata prop_step.txt v(ref) sink diode
.endc
.end
"""


def prop_response(settings, start):
    """Worst charge delay, half-step delay, overshoot and settling over the switch's steps at the
    summing node's diode, and the switch's mean over whole bb periods.

    The charge delay is the instant of an ideal step that moves the ring's phase by as much over the
    cycle, which is what a sampled model needs. The kick of the steering pair and the disturbances at
    the fb edge and the falling reference edge are part of it.
    """
    detector.run_retried(lambda step: prop_deck(settings, start, step), settings, "prop_step")
    data = spice.read_wrdata(settings["dir"] / "prop_step.txt", ["ref", "sink", "diode"])
    t, diode = data["time"], data["diode"]
    edges = measure.crossings(t, data["ref"], settings["vddd"] / 2, "rise")
    if edges.size < PROP_PERIODS:
        raise measure.MeasureError(f"only {edges.size} reference edges in the step run")

    # each step's levels end just before the next fb edge, which disturbs the switch
    figures = []
    for edge, following in zip(edges[1:-1], edges[2:]):
        settled, next_settled = edge - FB_LEAD - 20e-12, following - FB_LEAD - 20e-12
        initial = window_mean(t, diode, settled - 2e-9, settled)
        final = window_mean(t, diode, next_settled - 2e-9, next_settled)
        half, overshoot, settle = step_response(t, diode, edge, next_settled, 2e-9,
                                                PROP_SETTLE_BAND * abs(final - initial), before=settled,
                                                until=edge + detector.PERIOD / 2 - 0.1e-9)
        figures.append((charge_delay(t, diode, edge, next_settled, initial, final), half, overshoot, settle))

    # whole bb periods after the first two edges
    last = edges[2] + 2 * ((edges.size - 3) // 2) * detector.PERIOD
    mean = window_mean(t, data["sink"], edges[2], last)
    return tuple(max(f[i] for f in figures) for i in range(4)) + (mean,)


def held_start(start, instance="xbandgap"):
    """The fixture's power-up state with the bandgap's nodes turned from .nodeset into .ic.

    The op of the whole fixture with a free bandgap fails at the slow corner. The held values are the
    fixture's own settled state, not the bandgap solved alone, because a hold at the lone solution
    leaves the bias drifting by 0.5% over the next 50 ns.
    """
    prefix = f".nodeset v({instance}."
    lines = [".ic " + line[len(".nodeset "):] if line.startswith(prefix) else line for line in start.splitlines()]
    if not any(line.startswith(".ic ") for line in lines):
        raise spice.SimulationError(f"the starting point holds no node of {instance}")
    return "\n".join(lines)


def detector_starting_point(settings, started):
    """The detector fixture's power-up state, its run at least twice as long as the bias start-up."""
    return detector.starting_point(settings, max(detector.POWER_UP, 2 * started.result()))


def detector_flips(searches):
    """(offset, hysteresis) from the rising and falling searches of detector.flip_points."""
    rising, falling, skew, bad = detector.joined_flips(*searches)
    if bad:
        print(f"characterise: {bad} flip-point steps gave a first decision off the forced side or unlike bb")
    return (rising + falling) / 2 + skew, rising - falling


# the corner

def in_band_curve(band, lsb_amps, unit_amps):
    """(TM codes, f(TM)) of a loop held in one band: the chain's band, a TM unit worth its integral steps."""
    unit_hz = band.integral_step_hz * unit_amps / lsb_amps
    codes = sorted({0, band.tm, model.TM_MAX})
    freqs = [band.mid_hz + (code - band.tm) * unit_hz for code in codes]
    if min(freqs) <= 0:
        raise CharacteriseError(f"the chain's band at TM {band.tm} carried to TM 0 gives no frequency")
    return tuple(codes), tuple(freqs)


def characterise(settings, tuned=None, band=None):
    """(model.Corner, extra figures) at the corner signoff started; prints every figure as it comes.

    tuned, when given, is called with the bandgap hold, TM_CODES, f(TM) there and the integral step as
    soon as they are known, ahead of the slower figures, so that a caller can start runs that need
    only those.

    band, when given, is a future of the InBand that an open-loop chain measured. A loop that stays in
    that band takes its band, integral step and summing-node level from it, so the ring runs across
    TM are left out and f(TM) is the chain's band carried by the TM unit's share of integral steps.
    """
    local = dict(settings, dir=Path(settings["dir"]) / "characterise")
    local["dir"].mkdir(parents=True, exist_ok=True)
    cells = netlist.read(settings["netlist"])
    integral_levels(cells, MID_CODE)
    # the ring runs leave out the loop's loads on the ring (dividers, output buffer, pads): at tt they
    # moved the frequency by 0.02%, and the divide-by-4 stalled the run at TM 0 on either solver
    hold = ring.chain_hold(local)
    extra = {}

    def figure(name, value, scale=1.0):
        extra[name] = value
        spice.figure(f"char_{name}", value * scale)

    with ThreadPoolExecutor(PARALLEL) as pool:
        tuning = [] if band else [pool.submit(ring_run, local, hold, tm, MID_CODE) for tm in RING_TM_CODES]
        started = pool.submit(bias_start, local)
        detector_start = pool.submit(detector_starting_point, local, started)

        if band:
            chain = band.result()
            tm_lock, sum_volts, check = chain.tm, chain.sum_volts, None
            print(f"characterise: the chain's band is TM {tm_lock} at {chain.mid_hz / 1e9:.5f} GHz at mid-scale, "
                  f"sum {sum_volts:.3f} V at the lock code")
        else:
            runs = [job.result() for job in tuning]
            for tm, (f, volts, drift) in zip(RING_TM_CODES, runs):
                print(f"characterise: TM {tm} at {f / 1e9:.4f} GHz, sum {volts:.3f} V, "
                      f"period {100 * drift:+.3f}% from the first half of the window to the second")
            figure("ring_drift_pct", max(abs(drift) for _, _, drift in runs), 100)
            fit = tuning_fit(RING_TM_CODES, [f for f, _, _ in runs])
            freqs = [float(f) for f in tuning_at(fit, TM_CODES)]
            figure("k_mhz_per_unit", (freqs[-1] - freqs[0]) / 255, 1e-6)
            figure("f_tm0_ghz", freqs[0], 1e-9)
            figure("f_tm255_ghz", freqs[-1], 1e-9)
            tm_lock = crossing_code(TM_CODES, freqs, TARGET_HZ)
            sum_volts = float(np.interp(tm_lock, RING_TM_CODES, [v for _, v, _ in runs]))
            # a check at one of the fitted codes would be empty
            check_code = tm_lock if tm_lock not in RING_TM_CODES else min(tm_lock + 8, 254)
            check = pool.submit(ring_run, local, hold, check_code, MID_CODE)
        figure("tm_lock", tm_lock)
        currents = pool.submit(dac_currents, local, cells, sum_volts, tm_lock, hold)

        start = held_start(detector_start.result())
        flips = [pool.submit(detector.flip_search, local, start, direction) for direction in ("rising", "falling")]
        prop = pool.submit(prop_response, local, start)
        integral_run = pool.submit(integral_latency, local, cells, tm_lock, hold)

        lsb_amps, unit_amps, switch = currents.result()
        figure("integral_lsb_na", lsb_amps, 1e9)
        figure("coarse_unit_na", unit_amps, 1e9)
        if band:
            integral_step = chain.integral_step_hz
            codes, freqs = in_band_curve(chain, lsb_amps, unit_amps)
            figure("k_mhz_per_unit", (freqs[-1] - freqs[0]) / model.TM_MAX, 1e-6)
        else:
            codes = TM_CODES
            integral_step = tuning_slope(fit, tm_lock) * lsb_amps / unit_amps
        figure("integral_step_mhz", integral_step, 1e-6)
        if tuned is not None:
            tuned(hold, codes, tuple(freqs), integral_step)
        hz_per_amp = integral_step / lsb_amps
        per_code_amps, always_on = switch_figures(switch)
        figure("pgain_step_mhz", per_code_amps * hz_per_amp, 1e-6)
        figure("pgain_step_na", per_code_amps, 1e9)
        figure("always_on_codes", always_on)
        settling = pool.submit(coarse_settling, local, cells, unit_amps, hold)

        if check is not None:
            f_check, _, _ = check.result()
            error = abs(f_check / float(tuning_at(fit, check_code)) - 1)
            figure("tm_fit_err_pct", error, 100)
            if error > FIT_LIMIT:
                raise CharacteriseError(f"the ring at TM {check_code} lies {100 * error:.2f}% off the fitted f(TM)")

        offset, hysteresis = detector_flips([job.result() for job in flips])
        figure("detector_offset_ps", offset, 1e12)
        figure("detector_hysteresis_ps", hysteresis, 1e12)
        charge, delay, overshoot, settle, mean_amps = prop.result()
        figure("prop_delay_ns", delay, 1e9)
        figure("prop_charge_delay_ns", charge, 1e9)
        figure("prop_overshoot_pct", overshoot, 100)
        figure("prop_settle_ns", settle, 1e9)
        figure("prop_mean_mhz", mean_amps * hz_per_amp, 1e-6)
        figure("integral_delay_ns", integral_run.result(), 1e9)
        figure("coarse_settle_ns", settling.result(), 1e9)
        figure("bias_start_us", started.result(), 1e6)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"characterise: ngspice CPU {cpu.ru_utime + cpu.ru_stime:.0f} s so far")
    extra["hz_per_amp"] = hz_per_amp
    extra["sum_volts"] = sum_volts
    corner = model.Corner(
        name=settings["name"],
        tm_codes=codes,
        tm_freq_hz=tuple(freqs),
        integral_step_hz=integral_step,
        pgain_step_hz=per_code_amps * hz_per_amp,
        always_on_codes=max(always_on, 0.0),
        prop_mean_hz=mean_amps * hz_per_amp,
        detector_offset_ps=offset * 1e12,
        detector_hysteresis_ps=max(hysteresis, 0.0) * 1e12,
        prop_delay_ns=delay * 1e9,
        integral_delay_ns=extra["integral_delay_ns"] * 1e9,
        bias_start_us=extra["bias_start_us"] * 1e6,
        coarse_settle_ns=extra["coarse_settle_ns"] * 1e9,
    )
    return corner, extra


def measure_corner(settings):
    return characterise(settings)[0]
