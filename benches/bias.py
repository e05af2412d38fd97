import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import measure, spice, startup  # noqa: E402

U_NA = 2000.0
IP_NA = 0.027 * U_NA
PROP_MEAN_LIMIT_NA = 0.5 * IP_NA
SUM_VOLTS = 1.4
TC_MID = 16
PGAINS = (3, 11, 46, 200, 255)
# the cells couple weakly through gate leakage on iref, about 1e-4 of the current at full scale
INTEGRAL_CHECK_LSB = 0.25
BB_HIGH_DROP, BB_LOW_DROP = 0.05, 0.45
DIODE_LOADS = ["i_div", "i_c2c", "i_pd", "i_ob"]
DAC_INPUTS = {"coarse": "i_cdac", "integral": "i_idac", "prop": "i_prop"}
TRIM = [f"tc{i}" for i in range(5)]
COARSE = [f"tmc{i}" for i in range(15)]
FINE = [f"tmf{i}" for i in range(15)]
INTEGRAL = [f"it{i}" for i in range(7)] + [f"ib{i}" for i in range(8)]
INTEGRAL_TOP = 2047
SEGMENT = 256
PGAIN = [f"pg{i}" for i in range(8)]
# Every dac deck steps one selector through its points from the bandgap's own solution. A held point is the
# initial point of a 2 ps transient with the bandgap's core held there by .ic lines. A plain op from nodesets
# fails newton at the slow corner's 110 C, and the gmin stepping, source stepping or transient op that ngspice
# falls back on left the free bandgap up to 0.1% apart from point to point. The unit current comes from a held
# point, and every point of a deck must give it within UNIT_SPREAD.
NEWTON_ITERATIONS = 1000
SWEEP_ITERATIONS = 200
UNIT_SPREAD = 2e-4
PAIRS_PER_LINE = 12
UNIT = re.compile(r"^unit_current (\S*)$", re.MULTILINE)
# print keeps ten digits where echo keeps six, 1e-10 A on a thermometer cell or 0.002 LSB
ROW = re.compile(r"^row (\S+)\s*\ncurrent = (\S*)\s*\nring = (\S*)$", re.MULTILINE)
# A dc sweep starts each point from the one before and keeps the bandgap free. It converges for the coarse dac
# and the switch, except for the switch at fast, where it lands off the bandgap's solution. Those decks try the
# sweep first and fall back on held points. The integral dac's steered cells stall newton in a sweep, so its
# points are always held.
METHODS = {"coarse": ("sweep", "held"), "prop": ("sweep", "held"), "integral": ("held",)}


def bits(code, count):
    return [(code >> i) & 1 for i in range(count)]


def integral_levels(code):
    thermometer = [1 if i < code // SEGMENT else 0 for i in range(7)]
    return thermometer + bits(code % SEGMENT, 8)


def stepped(names, table):
    """A source behind a kit resistor for each line, following its column of table as sel counts points."""
    sources = []
    for index, name in enumerate(names):
        pairs = [f"{point},{levels[index]:g}" for point, levels in enumerate(table)]
        rows = [", ".join(pairs[i:i + PAIRS_PER_LINE]) for i in range(0, len(pairs), PAIRS_PER_LINE)]
        sources.append(f"B{name} {name}_src 0 V=pwl(v(sel),\n+ " + ",\n+ ".join(rows) + ")")
        sources.append(f"XR{name} {name}_src {name} 0 rppd w=1u l=3.9u")
    return "\n".join(sources)


def tied(names, levels):
    return "\n".join(f"Xtie{name} {name} vddd 0 sg13g2_{'tiehi' if level else 'tielo'}"
                     for name, level in zip(names, levels))


def block_under_test(dac, table, vdd, vddd):
    lines = {"coarse": COARSE + FINE, "integral": INTEGRAL, "prop": PGAIN}[dac]
    codes = [[vddd * level for level in levels[:len(lines)]] for levels in table]
    if dac == "coarse":
        return f"{stepped(lines, codes)}\nXcoarse vdda vddd 0 i_cdac sum {' '.join(lines)} coarse_dac"
    if dac == "integral":
        return f"{stepped(lines, codes)}\nXintegral vdda vddd 0 i_idac sum {' '.join(lines)} integral_dac"
    drops = [levels[len(lines):] for levels in table]
    rails = [[vdd - plus, vdd - minus] for plus, minus in drops]
    return f"""{stepped(lines, codes)}
{stepped(["bb_p", "bb_n"], rails)}
Xprop vdda 0 i_prop sum bb_p bb_n {' '.join(lines)} prop_switch"""


def held_points(count):
    return "set numdgt=10\n" + "\n".join(
        f"alter Vsel dc={point}\ntran 1p 2p\nlet current = i(vsum)[0]\nlet ring = i(vring)[0]\n"
        f'echo "row {point}"\nprint current ring\nsetplot const\ndestroy all' for point in range(count))


def deck(settings, start, dac=None, table=None, name="bias_unit", options="", method="held"):
    """The bias chain at TC mid, a held point alone, or sel stepped over the rows of table."""
    vdd, vddd = settings["vdd"], settings["vddd"]
    loads = "\n".join(
        f"XM{load} {load} {load} 0 0 sg13_lv_nmos w=0.5u l=4u m=5 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
        for load in DIODE_LOADS + [pin for key, pin in DAC_INPUTS.items() if key != dac]
    )
    if dac:
        test = f"Vsel sel 0 0\n{block_under_test(dac, table, vdd, vddd)}\nVsum sum 0 {SUM_VOLTS}"
        if method == "sweep":
            analysis = f"dc Vsel 0 {len(table) - 1} 1\nwrdata {name}.txt i(vsum) i(vring)"
        elif method == "held":
            analysis = held_points(len(table))
        else:
            raise ValueError(f"no method {method}")
    else:
        test = ""
        analysis = 'tran 1p 2p\nlet ring = i(vring)[0]\necho "unit_current $&ring"'
    return f"""* bias chain, {dac or 'bandgap'}
{spice.includes(settings, stdcells=True)}
.option itl1={NEWTON_ITERATIONS} itl2={SWEEP_ITERATIONS} {options}
{chr(10).join(start)}

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bandgap, every output into a copy of its receiving diode
Xen en vddd 0 sg13g2_tiehi
{tied(TRIM, bits(TC_MID, 5))}
Xbandgap vdda vddd 0 en {' '.join(TRIM)} i_cdac i_idac i_prop i_ring_m {' '.join(DIODE_LOADS)} bandgap
Vring i_ring_m i_ring 0
XMring i_ring i_ring 0 0 sg13_lv_nmos w=0.5u l=4u m=5 as=0.17p ad=0.17p ps=1.68u pd=1.68u
{loads}

* block under test, sum held by a source, bb at cml levels behind a resistor
{test}

.control
set num_threads=1
setplot const
{analysis}
.endc
.end
"""


def coarse_table():
    table, tags = [], []
    for group in ("coarse", "fine"):
        for cells in range(16):
            step = [1 if i < cells else 0 for i in range(15)]
            table.append(step + [0] * 15 if group == "coarse" else [0] * 15 + step)
            tags.append(f"{group}_{cells}")
    return table, tags


def prop_table():
    table, tags = [], []
    for gain in PGAINS:
        for state, drops in (("up", (BB_HIGH_DROP, BB_LOW_DROP)), ("down", (BB_LOW_DROP, BB_HIGH_DROP))):
            table.append(bits(gain, 8) + list(drops))
            tags.append(f"prop_{gain}_{state}")
    return table, tags


def integral_checks():
    """Codes on both sides of every thermometer boundary and of every binary carry at 128."""
    codes = set()
    for segment in range(8):
        codes.update((SEGMENT * segment + 127, SEGMENT * segment + 128))
        if segment:
            codes.update((SEGMENT * segment - 1, SEGMENT * segment))
    return sorted(codes)


def integral_table():
    table, tags = [[0] * len(INTEGRAL)], ["integral_base"]
    for index, name in enumerate(INTEGRAL):
        table.append([1 if i == index else 0 for i in range(len(INTEGRAL))])
        tags.append(f"integral_line_{name}")
    for code in integral_checks():
        table.append(integral_levels(code))
        tags.append(f"integral_code_{code}")
    return table, tags


def unit_current(settings, start):
    found = UNIT.findall(spice.run(deck(settings, start), settings["dir"], "bias_unit"))
    try:
        ring = float(found[0]) if len(found) == 1 else float("nan")
    except ValueError:
        ring = float("nan")
    if not ring > 0:
        raise spice.SimulationError(f"bias_unit: no unit current in {found}")
    return ring * 1e6


def swept(settings, starts, dac, table, tags, unit_ua, options=""):
    """{tag: current into sum} by the first method that solves every point at the unit current.

    starts gives each method its starting lines, nodesets for a sweep and .ic holds for held points.
    """
    for attempt, method in enumerate(METHODS[dac], 1):
        try:
            return solved(settings, starts[method], dac, table, tags, unit_ua, options, method)
        except spice.SimulationError as exc:
            if attempt == len(METHODS[dac]):
                raise
            print(f"bias_{dac}: {method} points failed ({exc}), solving held points")


def solved(settings, start, dac, table, tags, unit_ua, options, method):
    work = settings["dir"]
    name = f"bias_{dac}_{method}"
    text = spice.run(deck(settings, start, dac, table, name, options, method), work, name)
    if method == "sweep":
        data = spice.read_wrdata(work / f"{name}.txt", ["sum", "ring"])
        points, sums, rings = data["time"], data["sum"], data["ring"]
    else:
        try:
            points, sums, rings = np.array([[float(v) for v in row] for row in ROW.findall(text)]).reshape(-1, 3).T
        except ValueError as exc:
            raise spice.SimulationError(f"{name}: a point without a value") from exc
    if points.size != len(tags) or not np.allclose(points, np.arange(len(tags))):
        raise spice.SimulationError(f"{name}: {points.size} of {len(tags)} points solved")
    found = {}
    for tag, current, ring in zip(tags, sums, rings):
        if not (np.isfinite(current) and np.isfinite(ring)):
            raise spice.SimulationError(f"no value for {tag}")
        if abs(ring * 1e6 / unit_ua - 1) > UNIT_SPREAD:
            raise spice.SimulationError(f"bandgap at {ring * 1e6:.5f} uA in {tag}, not {unit_ua:.5f} uA")
        found[tag] = current
    return found


def value(values, name, scale):
    if name not in values:
        raise spice.SimulationError(f"no result for {name}")
    return values[name] * scale


def main():
    settings = spice.corner()

    # bandgap at mid code, and every deck started from its own solution
    start = startup.bandgap_nodeset(settings, settings["dir"], tc=TC_MID)
    starts = {"sweep": start, "held": startup.bandgap_core_ic(settings, settings["dir"], tc=TC_MID)}
    unit_ua = unit_current(settings, starts["held"])

    # coarse dac, a sink reads as a negative source current
    values = swept(settings, starts, "coarse", *coarse_table(), unit_ua)
    coarse = np.array([value(values, f"coarse_{n}", -1e6) for n in range(16)])
    fine = np.array([value(values, f"fine_{n}", -1e6) for n in range(16)])
    failures = []
    if np.any(np.diff(coarse) <= 0) or np.any(np.diff(fine) <= 0):
        failures.append("coarse dac not monotonic")

    # proportional switch
    values = swept(settings, starts, "prop", *prop_table(), unit_ua)
    means, steps = [], {}
    for gain in PGAINS:
        up = value(values, f"prop_{gain}_up", -1e9)
        down = value(values, f"prop_{gain}_down", -1e9)
        means.append(abs(up + down) / 2)
        steps[gain] = (up - down) / gain
        print(f"pgain {gain}: {up:+.2f} nA out of sum when up, {down:+.2f} nA when down")
    # row bias_prop_mean holds the mean to half a pgain code, so a miss is a figure and not a stop
    prop_mean = measure.worst(means)
    if prop_mean > PROP_MEAN_LIMIT_NA:
        print(f"proportional mean of {prop_mean:.1f} nA beyond {PROP_MEAN_LIMIT_NA:.0f} nA")

    # integral dac: every line alone, then the full sweep by superposition, which holds because sum is held
    # and no cell loads another; codes around each boundary and carry are also simulated as a check
    # plain Newton fails on every held point at 100 C and above and spends its iterations before gmin
    # stepping, so there each point starts in gmin stepping, as in the characterisation's DAC points
    newton = " noopiter" if settings["temp"] >= 100 else ""
    values = swept(settings, starts, "integral", *integral_table(), unit_ua, "reltol=1e-5" + newton)
    base = value(values, "integral_base", -1e9)
    lines = np.array([value(values, f"integral_line_{name}", -1e9) - base for name in INTEGRAL])
    sweep = np.array([base + np.dot(integral_levels(code), lines) for code in range(INTEGRAL_TOP + 1)])
    lsb_na = (sweep[-1] - sweep[0]) / INTEGRAL_TOP
    dnl = np.diff(sweep) / lsb_na - 1
    checked = {code: value(values, f"integral_code_{code}", -1e9) for code in integral_checks()}
    mismatch = max(abs(current - sweep[code]) for code, current in checked.items()) / lsb_na
    if mismatch > INTEGRAL_CHECK_LSB:
        failures.append(f"integral superposition off by {mismatch:.3f} LSB")
    if np.any(np.diff(sweep) <= 0):
        failures.append("integral dac not monotonic")
    boundaries = [(checked[SEGMENT * k] - checked[SEGMENT * k - 1]) / lsb_na - 1 for k in range(1, 8)]
    print("integral dnl at the thermometer boundaries in LSB: "
          + ", ".join(f"{SEGMENT * k} {step:+.4f}" for k, step in zip(range(1, 8), boundaries)))
    integral_dnl = measure.worst(list(dnl) + boundaries, key=lambda v: max(v, key=abs))

    spice.figure("unit_ua", unit_ua)
    spice.figure("floor_ua", coarse[0])
    spice.figure("coarse_step_ua", (coarse[-1] - coarse[0]) / 15)
    spice.figure("fine_step_ua", (fine[-1] - fine[0]) / 15)
    spice.figure("integral_lsb_na", lsb_na)
    spice.figure("integral_dnl_lsb", integral_dnl)
    spice.figure("prop_step_na_per_code", steps[max(PGAINS)])
    spice.figure("prop_mean_na_worst", prop_mean)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.1f} s")
    if failures:
        print("failed: " + "; ".join(failures))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as exc:
        print(f"bias bench failed: {exc}")
        sys.exit(1)
