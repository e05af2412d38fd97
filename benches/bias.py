import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import measure, spice  # noqa: E402

U_NA = 2000.0
IP_NA = 0.027 * U_NA
PROP_MEAN_LIMIT_NA = 0.5 * IP_NA
SUM_VOLTS = 1.4
TC_MID = 16
TC_CODES = (0, TC_MID, 31)
TC_TEMPS = (-40.0, 27.0, 110.0)
PGAINS = (3, 11, 46, 200, 255)
# the cells couple weakly through gate leakage on iref, about 1e-4 of the current at full scale
INTEGRAL_CHECK_LSB = 0.25
BB_HIGH_DROP, BB_LOW_DROP = 0.05, 0.45
DIODE_LOADS = ["i_div", "i_c2c", "i_pd", "i_ob"]
DAC_INPUTS = {"coarse": "i_cdac", "integral": "i_idac", "prop": "i_prop"}
TRIM = [f"tc{i}" for i in range(5)]
COARSE = [f"tmc{i}" for i in range(15)]
FINE = [f"tmf{i}" for i in range(15)]
INTEGRAL = [f"it{i}" for i in range(7)] + [f"ib{i}" for i in range(7)]
PGAIN = [f"pg{i}" for i in range(8)]
# Newton gets up to 1000 steps from the blocks' guesses. The gmin stepping that ngspice falls back on can leave
# the bandgap settled a few tenths of a percent off, which the unit current check below then reports.
NEWTON_ITERATIONS = 1000
ROW = re.compile(r"^row (\S+) (\S*) (\S*)$", re.MULTILINE)
UNIT_SPREAD = 2e-4


def bits(code, count):
    return [(code >> i) & 1 for i in range(count)]


def integral_levels(code):
    thermometer = [1 if i < code >> 7 else 0 for i in range(7)]
    return thermometer + bits(code & 127, 7)


def driven(names):
    """A source behind a kit resistor for each line, altered between operating points."""
    return "\n".join(f"V{name} {name}_src 0 0\nXR{name} {name}_src {name} 0 rppd w=1u l=3.9u" for name in names)


def tied(names, levels):
    return "\n".join(f"Xtie{name} {name} vddd 0 sg13g2_{'tiehi' if level else 'tielo'}"
                     for name, level in zip(names, levels))


def setting(names, levels, vddd):
    return "\n".join(f"alter V{name} dc={vddd * level:g}" for name, level in zip(names, levels))


def point(tag, vector):
    """One operating point; the unit current rides along so that a point which settled elsewhere shows."""
    return f'op\necho "row {tag} $&{vector} $&i(vring)"\nsetplot const\ndestroy all'


def block_under_test(dac, vdd):
    if dac == "coarse":
        return f"{driven(COARSE + FINE)}\nXcoarse vdda 0 i_cdac sum {' '.join(COARSE + FINE)} coarse_dac"
    if dac == "integral":
        return f"{driven(INTEGRAL)}\nXintegral vdda 0 i_idac sum {' '.join(INTEGRAL)} integral_dac"
    return f"""{driven(PGAIN)}
Vbb_p bb_p_src 0 {vdd - BB_HIGH_DROP:g}
Vbb_n bb_n_src 0 {vdd - BB_LOW_DROP:g}
XRbb_p bb_p_src bb_p 0 rppd w=1u l=3.9u
XRbb_n bb_n_src bb_n 0 rppd w=1u l=3.9u
Xprop vdda 0 i_prop sum bb_p bb_n {' '.join(PGAIN)} prop_switch"""


def deck(settings, body, dac=None, options=""):
    vdd, vddd = settings["vdd"], settings["vddd"]
    trim = driven(TRIM) if dac is None else tied(TRIM, bits(TC_MID, 5))
    loads = "\n".join(
        f"XM{name} {name} {name} 0 0 sg13_lv_nmos w=0.5u l=4u m=5 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
        for name in DIODE_LOADS + [pin for key, pin in DAC_INPUTS.items() if key != dac]
    )
    test = f"{block_under_test(dac, vdd)}\nVsum sum 0 {SUM_VOLTS}" if dac else ""
    return f"""* bias chain, {dac or 'bandgap'}
{spice.includes(settings, stdcells=True)}
.option itl1={NEWTON_ITERATIONS} {options}

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bandgap, every output into a copy of its receiving diode
Xen en vddd 0 sg13g2_tiehi
{trim}
Xbandgap vdda vddd 0 en {' '.join(TRIM)} i_cdac i_idac i_prop i_ring_m {' '.join(DIODE_LOADS)} bandgap
Vring i_ring_m i_ring 0
XMring i_ring i_ring 0 0 sg13_lv_nmos w=0.5u l=4u m=5 as=0.17p ad=0.17p ps=1.68u pd=1.68u
{loads}

* block under test, sum held by a source, bb at cml levels behind a resistor
{test}

.control
set num_threads=1
setplot const
{body}
.endc
.end
"""


def bandgap_body(vddd, temp):
    """Each temperature is reached in steps of 25 K or less, since newton fails on larger jumps."""
    steps = [f"option temp={temp:g}", setting(TRIM, bits(TC_MID, 5), vddd), point("unit", "i(vring)")]
    path = [27.0, 5.0, -20.0, -40.0, -20.0, 5.0, 27.0, 50.0, 70.0, 90.0, 110.0, 90.0, 70.0, 50.0, 27.0]
    for code in TC_CODES:
        steps.append(f"option temp={path[0]:g}")
        steps.append(setting(TRIM, bits(code, 5), vddd))
        for index, point_temp in enumerate(path):
            steps.append(f"option temp={point_temp:g}")
            steps.append(point(f"tc_{code}_{point_temp:g}_{index}", "i(vring)"))
    steps.append(f"option temp={temp:g}")
    return "\n".join(steps)


def coarse_body(vddd):
    steps = []
    for group, names in (("coarse", COARSE), ("fine", FINE)):
        for cells in range(16):
            steps.append(setting(names, [1 if i < cells else 0 for i in range(15)], vddd))
            steps.append(point(f"{group}_{cells}", "i(vsum)"))
        steps.append(setting(names, [0] * 15, vddd))
    return "\n".join(steps)


def prop_body(vdd, vddd):
    steps = []
    for gain in PGAINS:
        steps.append(setting(PGAIN, bits(gain, 8), vddd))
        for state, (plus, minus) in (("up", (BB_HIGH_DROP, BB_LOW_DROP)), ("down", (BB_LOW_DROP, BB_HIGH_DROP))):
            steps.append(f"alter Vbb_p dc={vdd - plus:g}\nalter Vbb_n dc={vdd - minus:g}")
            steps.append(point(f"prop_{gain}_{state}", "i(vsum)"))
    return "\n".join(steps)


def integral_checks():
    """Codes on both sides of every thermometer boundary and of every binary carry at 64."""
    codes = set()
    for segment in range(8):
        codes.update((128 * segment + 63, 128 * segment + 64))
        if segment:
            codes.update((128 * segment - 1, 128 * segment))
    return sorted(codes)


def integral_body(vddd):
    steps = [setting(INTEGRAL, [0] * 14, vddd), point("integral_base", "i(vsum)")]
    for index, name in enumerate(INTEGRAL):
        steps.append(setting(INTEGRAL, [1 if i == index else 0 for i in range(14)], vddd))
        steps.append(point(f"integral_line_{name}", "i(vsum)"))
    for code in integral_checks():
        steps.append(setting(INTEGRAL, integral_levels(code), vddd))
        steps.append(point(f"integral_code_{code}", "i(vsum)"))
    return "\n".join(steps)


def rows(text, unit_ua=None):
    found = {}
    for name, value, unit in ROW.findall(text):
        try:
            found[name] = float(value)
            unit_now = float(unit) * 1e6
        except ValueError as exc:
            raise spice.SimulationError(f"no value for {name}") from exc
        if unit_ua is not None and abs(unit_now / unit_ua - 1) > UNIT_SPREAD:
            raise spice.SimulationError(f"bandgap at {unit_now:.5f} uA in {name}, not {unit_ua:.5f} uA")
    return found


def value(values, name, scale):
    if name not in values:
        raise spice.SimulationError(f"no result for {name}")
    return values[name] * scale


def main():
    settings = spice.corner()
    vdd, vddd, temp = settings["vdd"], settings["vddd"], settings["temp"]
    workdir = settings["dir"]

    # bandgap output at mid code, and its slope over temperature
    values = rows(spice.run(deck(settings, bandgap_body(vddd, temp)), workdir, "bias_bandgap"))
    unit_ua = value(values, "unit", 1e6)
    slopes = {}
    for code in TC_CODES:
        cold, room, hot = (value(values, f"tc_{code}_{t:g}_{index}", 1e6) for t, index in zip(TC_TEMPS, (3, 6, 10)))
        slopes[code] = (hot - cold) / (TC_TEMPS[2] - TC_TEMPS[0]) / room * 1e6

    # coarse dac, a sink reads as a negative source current
    values = rows(spice.run(deck(settings, coarse_body(vddd), "coarse"), workdir, "bias_coarse"), unit_ua)
    coarse = np.array([value(values, f"coarse_{n}", -1e6) for n in range(16)])
    fine = np.array([value(values, f"fine_{n}", -1e6) for n in range(16)])
    failures = []
    if np.any(np.diff(coarse) <= 0) or np.any(np.diff(fine) <= 0):
        failures.append("coarse dac not monotonic")

    # proportional switch
    values = rows(spice.run(deck(settings, prop_body(vdd, vddd), "prop"), workdir, "bias_prop"), unit_ua)
    means, steps = [], {}
    for gain in PGAINS:
        up = value(values, f"prop_{gain}_up", -1e9)
        down = value(values, f"prop_{gain}_down", -1e9)
        means.append(abs(up + down) / 2)
        steps[gain] = (up - down) / gain
        print(f"pgain {gain}: {up:+.2f} nA out of sum when up, {down:+.2f} nA when down")
    prop_mean = measure.worst(means)
    if prop_mean > PROP_MEAN_LIMIT_NA:
        failures.append(f"proportional mean of {prop_mean:.1f} nA beyond {PROP_MEAN_LIMIT_NA:.0f} nA")

    # integral dac: every line alone, then the full sweep by superposition, which holds because sum is held
    # and no cell loads another; codes around each boundary and carry are also simulated as a check
    values = rows(spice.run(deck(settings, integral_body(vddd), "integral", "reltol=1e-5"),
                            workdir, "bias_integral"), unit_ua)
    base = value(values, "integral_base", -1e9)
    lines = np.array([value(values, f"integral_line_{name}", -1e9) - base for name in INTEGRAL])
    sweep = np.array([base + np.dot(integral_levels(code), lines) for code in range(1024)])
    lsb_na = (sweep[-1] - sweep[0]) / 1023
    dnl = np.diff(sweep) / lsb_na - 1
    checked = {code: value(values, f"integral_code_{code}", -1e9) for code in integral_checks()}
    mismatch = max(abs(current - sweep[code]) for code, current in checked.items()) / lsb_na
    if mismatch > INTEGRAL_CHECK_LSB:
        failures.append(f"integral superposition off by {mismatch:.3f} LSB")
    if np.any(np.diff(sweep) <= 0):
        failures.append("integral dac not monotonic")
    boundaries = [(checked[128 * k] - checked[128 * k - 1]) / lsb_na - 1 for k in range(1, 8)]
    print("integral dnl at the thermometer boundaries in LSB: "
          + ", ".join(f"{128 * k} {step:+.4f}" for k, step in zip(range(1, 8), boundaries)))
    integral_dnl = measure.worst(list(dnl) + boundaries, key=lambda v: max(v, key=abs))
    print("unit current slope in ppm/K over -40 to 110 C: "
          + ", ".join(f"tc {code} {slope:+.0f}" for code, slope in slopes.items()))

    spice.figure("unit_ua", unit_ua)
    spice.figure("floor_ua", coarse[0])
    spice.figure("coarse_step_ua", (coarse[-1] - coarse[0]) / 15)
    spice.figure("fine_step_ua", (fine[-1] - fine[0]) / 15)
    spice.figure("integral_lsb_na", lsb_na)
    spice.figure("integral_dnl_lsb", integral_dnl)
    spice.figure("prop_step_na_per_code", steps[max(PGAINS)])
    spice.figure("prop_mean_na_worst", prop_mean)
    for code, slope in slopes.items():
        spice.figure(f"unit_tc{code}_ppm_k", slope, "{:.0f}")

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
