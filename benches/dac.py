"""Integral and coarse DACs on transistors, fed by the bandgap and loaded by the ring's summing-node input."""

import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import measure, netlist, spice, startup  # noqa: E402

TC_MID = 16
TM_HOLD = 153
INTEGRAL_HOLD = 1024
INTEGRAL_TOP = 2047
EDGE = 50e-12
STATIC = 15e-9
HALF_PERIOD = 10e-9
HALF_PERIODS = 6
SETTLE_BAND_LSB = 0.25
MAX_STEP = 50e-12
TAIL = 1e-9
WARM = 3e-6
WARM_STEP = 5e-9
WARM_DRIFT_LSB = 0.02
PARALLEL = 2
UNUSED_BIAS = ("i_prop", "i_ring", "i_div", "i_c2c", "i_pd", "i_ob")
RING_INPUT = ("XMS", "XMR", "XMK", "XMN")
COARSE_CELL = re.compile(r"^xm([cf])(\d+)[a-z]$")
COARSE_HELD = "coarse_dac_held"

# neighbouring codes around the lock region and across every thermometer carry
PAIRS = ((127, 128), (255, 256), (495, 496), (511, 512), (767, 768), (1023, 1024), (1279, 1280),
         (1535, 1536), (1791, 1792))
# static codes beside the pairs: both ends, the lower binary carries and a spread
SPREAD = (0, 31, 32, 63, 64, 333, 700, 1500, 1900, INTEGRAL_TOP)

INTEGRAL_LINES = [f"it{k}" for k in range(7)] + [f"ib{k}" for k in range(8)]
COARSE_LINES = [f"tmc{k}" for k in range(15)] + [f"tmf{k}" for k in range(15)]


def integral_levels(code):
    if not 0 <= code <= INTEGRAL_TOP:
        raise ValueError(f"integral code {code} outside 0 to {INTEGRAL_TOP}")
    levels = {f"it{k}": int(k < code >> 8) for k in range(7)}
    levels.update({f"ib{k}": (code >> k) & 1 for k in range(8)})
    return levels


def coarse_levels(tm):
    if not 0 <= tm <= 255:
        raise ValueError(f"TM code {tm} outside 0 to 255")
    levels = {f"tmc{k}": int(k < tm >> 4) for k in range(15)}
    levels.update({f"tmf{k}": int(k < tm & 15) for k in range(15)})
    return levels


def schedule(steps):
    """(start, stop, integral code, TM code) for each step of (duration, integral, tm), end to end."""
    rows, start = [], 0.0
    for duration, integral, tm in steps:
        rows.append((start, start + duration, integral, tm))
        start += duration
    return rows


def pwl(rows, levels, name, high):
    """Piecewise-linear source text for one line, with an edge of EDGE at every change."""
    points, previous = [], None
    for start, _, integral, tm in rows:
        level = levels(integral, tm)[name] * high
        if previous is None:
            points.append(f"0 {level:g}")
        elif level != previous:
            points.append(f"{start * 1e12:.0f}p {previous:g} {(start + EDGE) * 1e12:.0f}p {level:g}")
        previous = level
    return f"pwl({' '.join(points)})"


def line_levels(integral, tm):
    levels = integral_levels(integral)
    levels.update(coarse_levels(tm))
    return levels


def ring_input(path):
    """The ring's summing-node input devices, copied from its block."""
    found = {}
    for row in Path(path).read_text().splitlines():
        words = row.split()
        if words and words[0] in RING_INPUT:
            found[words[0]] = row.split(";")[0].strip()
    missing = [name for name in RING_INPUT if name not in found]
    if missing:
        raise spice.SimulationError(f"{path}: no {', '.join(missing)}")
    text = "\n".join(found[name] for name in RING_INPUT)
    return re.sub(r"\bgnd\b", "0", text)


def cell_word(word, bank, index):
    return re.sub(rf"^(xm|ns|nk|lb|tm){bank}{index}([a-z]?)$", rf"\g<1>{bank}#\2", word.lower())


def with_count(words, count):
    found = [k for k, word in enumerate(words) if word.lower().startswith("m=")]
    if not found:
        return words + [f"m={count}"]
    merged = list(words)
    merged[found[0]] = f"m={int(words[found[0]][2:]) * count}"
    return merged


def coarse_held(netlist_text, tm=TM_HOLD):
    """(subcircuit, {line: cells}) of the coarse dac at one TM code with the cells of each bank and level
    merged into the first, or None.

    The cells of a bank that share a level see the same nodes and lines driven alike, so one cell of m times
    the devices carries their currents and charges. A netlist whose cells differ beyond their names, as a
    drawn one with its own parasitics would, gets None.
    """
    lines = netlist.logical_lines(netlist_text)
    lowered = [line.lower().split() for line in lines]
    try:
        first = next(i for i, words in enumerate(lowered) if words[:2] == [".subckt", "coarse_dac"])
        last = next(i for i in range(first, len(lines)) if lowered[i][0] == ".ends")
    except StopIteration as exc:
        raise spice.SimulationError("the netlist has no coarse_dac") from exc
    levels = coarse_levels(tm)
    kept, cells, counts = [], {}, {}
    for line in lines[first + 1:last]:
        words = line.split()
        found = COARSE_CELL.match(words[0].lower())
        if not found:
            kept.append(words)
            continue
        bank, index = found.group(1), int(found.group(2))
        group = cells.setdefault((bank, levels[f"tm{bank}{index}"]), {})
        group.setdefault(index, []).append(words)
    for (bank, _), group in cells.items():
        shapes = {index: sorted(" ".join(cell_word(w, bank, index) for w in words) for words in rows)
                  for index, rows in group.items()}
        lead = min(group)
        if any(shape != shapes[lead] for shape in shapes.values()):
            return None
        kept += [with_count(words, len(group)) for words in group[lead]]
        counts[f"tm{bank}{lead}"] = len(group)
    header = lines[first].split()
    text = "\n".join([" ".join([header[0], COARSE_HELD] + header[2:])] + [" ".join(words) for words in kept]
                      + [f".ends {COARSE_HELD}"])
    return text, counts


def line_drive(name, source, count=None):
    """A code line from its source through the logic's input resistor and kit buffer, count of them merged.

    The merged lines drive count cells, so count kit buffers in parallel drive them.
    """
    drive = f"V{name} {name}_src 0 {source}\n"
    if count is None:
        return drive + f"XR{name} {name}_src {name}_in 0 rppd w=1u l=3.9u\nXbuf_{name} {name} {name}_in vddd 0 sg13g2_buf_1"
    buffers = "\n".join(f"Xbuf_{name}_{k} {name} {name}_in vddd 0 sg13g2_buf_1" for k in range(count))
    return drive + f"XR{name} {name}_src {name}_in 0 rppd w=1u l=3.9u m={count}\n" + buffers


def deck(settings, rows, tag, start, probes, max_step=MAX_STEP):
    vdd, vddd = settings["vdd"], settings["vddd"]
    if any(tm != TM_HOLD for _, _, _, tm in rows):
        raise ValueError(f"the dac decks hold TM at {TM_HOLD}")
    trim = " ".join("vddd" if (TC_MID >> k) & 1 else "0" for k in range(5))
    loads = "\n".join(
        f"XM{name} {name} {name} 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u" for name in UNUSED_BIAS
    )
    merged, counts = coarse_held(settings["netlist"].read_text()) or (None, {})
    drives = [line_drive(name, pwl(rows, line_levels, name, vddd)) for name in INTEGRAL_LINES]
    for name in COARSE_LINES:
        if merged and name not in counts:
            drives.append(f"V{name} {name} 0 {coarse_levels(TM_HOLD)[name] * vddd:g} ; its cell merged into another")
        else:
            drives.append(line_drive(name, pwl(rows, line_levels, name, vddd), counts.get(name)))
    sources = "\n".join(drives)
    stop = rows[-1][1]
    return f"""* dac bench {tag}
{spice.includes(settings, stdcells=True)}
* gear, because trap leaves the ammeter currents ringing from step to step for tens of nanoseconds
.option method=gear
{merged or ""}

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias at mid TC code, unused outputs into copies of their input diodes
Xbandgap vdda vddd 0 vddd {trim} i_cdac i_idac i_prop i_ring i_div i_c2c i_pd i_ob bandgap
{loads}
{chr(10).join(start)}

* code lines from the logic's kit buffers
{sources}

* both dacs into the ring's summing-node input, each through its own ammeter
Xcoarse vdda vddd 0 i_cdac coarse_out {' '.join(COARSE_LINES)} {COARSE_HELD if merged else 'coarse_dac'}
Xintegral vdda vddd 0 i_idac integral_out {' '.join(INTEGRAL_LINES)} integral_dac
Vcoarse sum coarse_out 0
Vintegral sum integral_out 0
{ring_input(spice.ROOT / 'blocks/ring.sp')}
Cw_sum sum 0 30f ; summing node routed to three DACs and the switch

.tran {max_step:.4g} {stop + TAIL:.6g} 0 {max_step:.4g}

.control
set num_threads=1
run
wrdata {tag}.txt {' '.join(probes)}
.endc
.end
"""


def window_mean(t, value, start, stop):
    """Mean of a sampled waveform over [start, stop], by the trapezoidal rule."""
    t = np.asarray(t, float)
    value = np.asarray(value, float)
    if t.shape != value.shape or stop <= start:
        raise measure.MeasureError("a window needs matching arrays and stop after start")
    if t[0] > start or t[-1] < stop:
        raise measure.MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, value)], value[inside], [np.interp(stop, t, value)]))
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("waveform holds a value that is not finite")
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


def settle_time(t, value, edge, stop, final, band):
    """Time from edge after which value stays within band of final, up to stop."""
    t = np.asarray(t, float)
    value = np.asarray(value, float)
    if band <= 0:
        raise measure.MeasureError("the settling band must be positive")
    inside = (t >= edge) & (t <= stop)
    if np.count_nonzero(inside) < 2 or t[-1] < stop:
        raise measure.MeasureError(f"no samples from {edge:.4g} to {stop:.4g} s")
    outside = np.nonzero(np.abs(value[inside] - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times = t[inside]
    if last + 1 >= times.size:
        raise measure.MeasureError(f"not settled within {band:.3g} of {final:.4g} by {stop:.4g} s")
    return float(times[last + 1] - edge)


def linearity(currents):
    """(LSB, worst DNL, worst INL) from {code: current}; DNL only where both neighbours were measured."""
    if 0 not in currents or INTEGRAL_TOP not in currents:
        raise measure.MeasureError("codes 0 and 2047 are needed for the end points")
    lsb = (currents[INTEGRAL_TOP] - currents[0]) / INTEGRAL_TOP
    if not lsb > 0:
        raise measure.MeasureError("the dac current does not rise from code 0 to 2047")
    inl = [(current - currents[0]) / lsb - code for code, current in currents.items()]
    dnl = [(currents[code + 1] - currents[code]) / lsb - 1 for code in currents if code + 1 in currents]
    if not dnl:
        raise measure.MeasureError("no pair of neighbouring codes")
    signed_worst = lambda values: max(values, key=abs)  # noqa: E731
    return lsb, measure.worst(dnl, signed_worst), measure.worst(inl, signed_worst)


class Plan:
    """Steps of (duration, integral code, TM code) and the measurements taken on them."""

    def __init__(self):
        self.steps, self.probes = [], []

    def add(self, integral, tm, duration=STATIC):
        self.steps.append((duration, integral, tm))
        return len(self.steps) - 1

    def static(self, code):
        before = self.steps[-1][1] if self.steps else None
        row = self.add(code, TM_HOLD)
        self.probes.append(("static", code, row))
        if before is not None and before != code:
            self.probes.append(("settle", before, code, row))
        return row

    def pair(self, low, high):
        """low static, the two codes alternating, high static, low static again."""
        first = self.static(low)
        rows = [self.add(high if k % 2 == 0 else low, TM_HOLD, HALF_PERIOD) for k in range(HALF_PERIODS)]
        high_row = self.static(high)
        self.static(low)
        # the first period is skipped, then whole periods only
        self.probes.append(("alternate", low, high, rows[2], rows[-1], first, high_row))


def plans():
    """Two plans run side by side: the pairs split between them, and the spread in the second."""
    first, second = Plan(), Plan()
    for low, high in PAIRS[:5]:
        first.pair(low, high)
    for low, high in PAIRS[5:]:
        second.pair(low, high)
    for code in SPREAD:
        second.static(code)
    return [first, second]


def static_currents(plan, data):
    """{code: [mean current over the second half of each static step]} of one run."""
    rows = schedule(plan.steps)
    found = {}
    for probe in plan.probes:
        if probe[0] == "static":
            start, stop = rows[probe[2]][:2]
            found.setdefault(probe[1], []).append(window_mean(data["time"], data["integral"], (start + stop) / 2, stop))
    return found


def analyse(plan, data, lsb):
    """Alternation errors, and settling times of one-code steps, of one run."""
    rows = schedule(plan.steps)
    t, integral = data["time"], data["integral"]

    def tail_mean(row):
        start, stop = rows[row][:2]
        return window_mean(t, integral, (start + stop) / 2, stop)

    errors, settles = [], []
    for probe in plan.probes:
        kind = probe[0]
        if kind == "alternate":
            _, low, high, first, last, low_row, high_row = probe
            mean = window_mean(t, integral, rows[first][0], rows[last][1])
            errors.append((low, high, mean - (tail_mean(low_row) + tail_mean(high_row)) / 2))
        elif kind == "settle" and abs(probe[2] - probe[1]) == 1:
            _, before, after, row = probe
            start, stop = rows[row][:2]
            settles.append((before, after, settle_time(t, integral, start + EDGE / 2, stop, tail_mean(row),
                                                       SETTLE_BAND_LSB * lsb)))
    return errors, settles


def bias_state(settings, work, hold):
    """.ic lines that start a run at the settled bias.

    A run released from the bandgap's own solution drifts by about 1% over the first microsecond while the
    bandgap loop and the 60 pF of the integral dac's mirror settle, which would swamp a quarter LSB. One slow
    run at static codes settles them first, and every bias node is then held at its end value.
    """
    nodes = [line[len(".ic v("):line.index(")")] for line in hold]
    nodes += ["i_cdac", "i_idac", "sum", "ref_top", "tail_ref"]
    nodes += [f"{dac}.{node}" for dac in ("xintegral", "xcoarse") for node in ("vbc", "nb1", "nb2")]
    nodes.append("xintegral.dump")
    probes = ["i(vintegral)"] + [f"v({node})" for node in nodes]
    rows = schedule([(WARM, INTEGRAL_HOLD, TM_HOLD)])
    spice.run(deck(settings, rows, "dac_bias", hold, probes, WARM_STEP), work, "dac_bias")
    data = spice.read_wrdata(work / "dac_bias.txt", ["integral"] + nodes)
    t = data["time"]
    late = t >= WARM * 0.75
    if np.count_nonzero(late) < 2:
        raise measure.MeasureError("the bias run ended early")
    drift = np.ptp(data["integral"][late]) / (data["integral"][-1] / INTEGRAL_HOLD)
    print(f"dac: bias settled to {drift:.4f} LSB over the last {WARM / 4 * 1e6:.2f} us of the bias run")
    if drift > WARM_DRIFT_LSB:
        raise measure.MeasureError(f"the bias still drifts {drift:.3f} LSB at the end of its run")
    return [f".ic v({node})={data[node][-1]:.8g}" for node in nodes]


def main():
    settings = spice.corner()
    work = settings["dir"]
    start = bias_state(settings, work, startup.bandgap_ic(settings, work))
    runs = plans()
    names = ["integral", "sum", "nk_integral", "ns_integral", "nk_coarse", "ns_coarse"]
    probes = ["i(vintegral)", "v(sum)", "v(xintegral.nkt0)", "v(xintegral.nst0)", "v(xcoarse.nkc0)",
              "v(xcoarse.nsc0)"]

    def run(job):
        index, plan = job
        tag = f"dac_{index}"
        spice.run(deck(settings, schedule(plan.steps), tag, start, probes), work, tag)
        return spice.read_wrdata(work / f"{tag}.txt", names)

    with ThreadPoolExecutor(PARALLEL) as pool:
        waves = list(pool.map(run, enumerate(runs)))

    static, errors, settles, headroom, sums = {}, [], [], [], []
    for plan, data in zip(runs, waves):
        for code, values in static_currents(plan, data).items():
            static.setdefault(code, []).extend(values)
        # static headroom of the cascodes, since every edge dips nk for a few tens of picoseconds
        headroom += [float(np.median(data["nk_integral"] - data["ns_integral"])),
                     float(np.median(data["nk_coarse"] - data["ns_coarse"]))]
        sums += [float(np.min(data["sum"])), float(np.max(data["sum"]))]

    # a code held more than once must read the same each time, or the dac remembers
    memory = max(max(values) - min(values) for values in static.values())
    currents = {code: float(np.mean(values)) for code, values in static.items()}
    lsb, dnl, inl = linearity(currents)
    for plan, data in zip(runs, waves):
        run_errors, run_settles = analyse(plan, data, lsb)
        errors += run_errors
        settles += run_settles
    for low, high, error in errors:
        print(f"dac: {low}/{high} alternating, {error / lsb:+.3f} LSB from the mean of the static codes")
    for before, after, seconds in settles:
        print(f"dac: {before} to {after} settles in {seconds * 1e9:.3f} ns")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"dac: summing node {min(sums):.3f} to {max(sums):.3f} V; ngspice CPU {usage.ru_utime + usage.ru_stime:.0f} s")

    spice.figure("lsb_na", lsb * 1e9)
    spice.figure("dnl_worst_lsb", dnl)
    spice.figure("inl_worst_lsb", inl)
    spice.figure("alt_error_lsb", measure.worst([abs(error) / lsb for _, _, error in errors]))
    spice.figure("memory_lsb", memory / lsb)
    spice.figure("settle_ns", measure.worst([seconds for _, _, seconds in settles]) * 1e9)
    spice.figure("cascode_vds_v", measure.worst(headroom, min))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as exc:
        print(f"dac: {exc}", file=sys.stderr)
        sys.exit(1)
