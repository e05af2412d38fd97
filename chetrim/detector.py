"""The detector's fixture, its power-up and its flip-point search."""

import numpy as np

from chetrim import measure, spice

PERIOD = 10e-9
EDGE = 30e-12
FIRST_EDGE = 1e-9
TC_MID = 16
PGAIN = 255
RING_FLOOR_UNITS = 20  # 200 uA through the ring's input diode, the floor plus mid integral code

SEARCH_SPAN = 50e-12
SEARCH_STEPS = 10  # 0.1 ps resolution over the span, against a limit of 15 ps
# A run that ends with a timestep too small is repeated once with the smaller step. The search
# stops at a failed step and goes on in a new session that runs only that step at the smaller one.
MAX_STEPS = (10e-12, 4e-12)
SEARCH_SESSIONS = 4
FORCED = 25e-12

UNUSED_BIAS = ["i_idac", "i_ring", "i_div", "i_c2c", "i_ob"]
SUPPLIES = {"vdda": "vdd", "vddd": "vddd", "vdda_pd": "vdd", "vddd_pd": "vddd"}
POWER_UP = 2e-6  # the bandgap starts near 0.3 us and settles by 1 us at tt
# The bandgap's start has ended power-up runs with a timestep too small, at times that move with
# the step, so a failed run is repeated with a smaller step and more damping (trap xmu).
POWER_UP_TRIES = ((2e-9, 0.5), (1e-9, 0.4), (0.5e-9, 0.3))


def tie(node, high):
    return f"X{node} {node} vddd 0 sg13g2_{'tiehi' if high else 'tielo'}"


def pulse(settings, delay, period):
    high = period / 2 - EDGE
    return f"pulse(0 {settings['vddd']} {delay:.6g} {EDGE} {EDGE} {high:.6g} {period:.6g})"


def bias_loads():
    return "\n".join(
        f"XM{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
        for name in UNUSED_BIAS
    )


def power_up_deck(settings, max_step, xmu, power_up=POWER_UP):
    """The fixture powered up from rest with ref and fb low, keeping only its last moments."""
    return f"""* detector power-up
{fixture(settings, None, None, f".option xmu={xmu}", ramp=True)}
.control
set num_threads=1
set filetype=ascii
tran {max_step:.4g} {power_up:.6g} {power_up - 10 * max_step:.6g} {max_step:.4g} uic
write power_up.raw
.endc
.end
"""


def last_point(path):
    """{node: volts} at the last point of an ASCII raw file, device-internal nodes left out."""
    if not path.is_file():
        raise spice.SimulationError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError) as exc:
        raise spice.SimulationError(f"{path} is not an ASCII raw file") from exc
    names = []
    for line in lines[first:first + count]:
        words = line.split()
        names.append((words[1].lower(), words[2]))
    values = [line.split()[-1] for line in lines[start:] if line.strip()]
    if len(values) < count or len(values) % count:
        raise spice.SimulationError(f"{path} holds {len(values)} values for {count} vectors")
    last = [float(v) for v in values[-count:]]
    found = {}
    for (name, kind), value in zip(names, last):
        if kind == "voltage" and "#" not in name:
            name = name[2:-1] if name.startswith("v(") else name
            if name not in SUPPLIES:
                found[name] = value
    return found


def starting_point(settings, power_up=POWER_UP):
    """.nodeset lines for every node of the fixture, from a power-up transient.

    The bandgap's DC solution fails under mismatch, and so does the op of the whole fixture, so
    the fixture is started from rest once and every later run begins from its settled state.
    """
    for attempt, (max_step, xmu) in enumerate(POWER_UP_TRIES):
        try:
            spice.run(power_up_deck(settings, max_step, xmu, power_up), settings["dir"], f"power_up_{attempt}")
            break
        except spice.SimulationError as exc:
            if attempt == len(POWER_UP_TRIES) - 1:
                raise
            print(f"detector: power-up failed ({exc}), repeated")
    volts = last_point(settings["dir"] / "power_up.raw")
    if abs(volts.get("i_pd", 0.0) - 0.8) > 0.3 or len(volts) < 50:
        raise spice.SimulationError("the bias did not start in the power-up run")
    return "\n".join(f".nodeset v({name})={value:.6g}" for name, value in sorted(volts.items()))


def fixture(settings, fb_delay, fb_period, start, ramp=False, pgain=PGAIN):
    """Bias, detector, proportional switch and the ring's summing node, with ref and fb behind kit buffers.

    With ramp the supplies rise from zero in 10 ns and ref and fb stay low.
    """
    vdd, vddd = settings["vdd"], settings["vddd"]
    level = {"vdd": vdd, "vddd": vddd}
    supply = {node: (f"pwl(0 0 10n {level[kind]})" if ramp else f"{level[kind]}") for node, kind in SUPPLIES.items()}
    ref_source = "0" if ramp else pulse(settings, FIRST_EDGE, PERIOD)
    fb_source = "0" if ramp else pulse(settings, FIRST_EDGE + fb_delay, fb_period)
    ties = "\n".join([tie("en", True)] + [tie(f"tc{i}", (TC_MID >> i) & 1) for i in range(5)]
                     + [tie(f"pg{i}", (pgain >> i) & 1) for i in range(8)])
    tc = " ".join(f"tc{i}" for i in range(5))
    pg = " ".join(f"pg{i}" for i in range(8))
    return f"""{spice.includes(settings, stdcells=True)}
.option method=trap
* 1 pA/V on every node; at 1 nA/V (1e9), large against the proportional switch's tens of nA,
* the operating point at slow failed
.option rshunt=1e12
{start}

* supplies, the detector on its own so that its power can be read
Vdda vdda 0 {supply['vdda']}
Vddd vddd 0 {supply['vddd']}
Vpd_a vdda_pd 0 {supply['vdda_pd']}
Vpd_d vddd_pd 0 {supply['vddd_pd']}

* bias at mid TC code; outputs for other blocks feed copies of their input diodes
{ties}
Xbandgap vdda vddd 0 en {tc} i_cdac i_idac i_prop i_ring i_div i_c2c i_pd i_ob bandgap
{bias_loads()}

* ref and fb through identical kit buffers
Vref_src ref_src 0 {ref_source}
Vfb_src fb_src 0 {fb_source}
Xref_buf ref ref_src vddd 0 sg13g2_buf_2
Xfb_buf fb fb_src vddd 0 sg13g2_buf_2
Cw_ref ref 0 5f ; wire load estimate, buffer to detector
Cw_fb fb 0 5f ; wire load estimate, buffer to detector

* detector under test
Xbbpd vdda_pd vddd_pd 0 i_pd ref fb bb_p bb_n bb bbpd

* its loads: the proportional switch at full gain and the logic's input
Xprop vdda 0 i_prop sum_prop bb_p bb_n {pg} prop_switch
Vprop_sense sum_prop sum 0
Vsum_sense vdda vdda_sum 0
Xbb_load bb_q bb vddd 0 sg13g2_inv_1

* ring's summing node: a copy of its input diode, carrying a floor current mirrored from the bias
XMsum sum sum vdda_sum vdda_sum sg13_hv_pmos w=120u l=1u ng=12 as=34.8p ad=34.8p ps=127u pd=127u
XMfloor_ref i_cdac i_cdac 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfloor sum i_cdac 0 0 sg13_hv_nmos w=4u l=1u m={RING_FLOOR_UNITS} as=1.36p ad=1.36p ps=8.68u pd=8.68u
"""


def search_deck(settings, first_step, start, low, high, steps, first, pre=None):
    """Bisection over the fb delay inside one ngspice session, two ref edges a step.

    The first fb edge lies at pre when given, so that the decision under test follows a known one,
    and at the delay under test otherwise.
    """
    vddd = settings["vddd"]
    stop = FIRST_EDGE + PERIOD + 2e-9
    early = FIRST_EDGE + PERIOD - 0.1e-9
    late = stop - 0.05e-9
    width = PERIOD / 2 - EDGE
    first_edge = f"{FIRST_EDGE} + shift" if pre is None else f"{FIRST_EDGE + pre:.6e}"
    return f"""* detector static phase error
{fixture(settings, 0.0, PERIOD, start)}
.save v(ref) v(fb) v(bb_p) v(bb_n) v(bb)

.control
set num_threads=1
let low = {low:.6e}
let high = {high:.6e}
let count = {first}
while count < {first + steps}
  let shift = (low + high) / 2
  let start = {first_edge}
  let period = {PERIOD} + {FIRST_EDGE} + shift - start
  alter @vfb_src[pulse] = [ 0 {vddd} $&start {EDGE} {EDGE} {width:.6g} $&period ]
  if count = {first}
    tran {first_step:.4g} {stop:.6g} 0 {first_step:.4g}
  else
    tran {MAX_STEPS[0]:.4g} {stop:.6g} 0 {MAX_STEPS[0]:.4g}
  end
  let finish = time[length(time) - 1]
  if finish < {stop - 1e-12:.6g}
    break
  end
  meas tran early_p find v(bb_p) at={early:.6g}
  meas tran early_n find v(bb_n) at={early:.6g}
  meas tran late_p find v(bb_p) at={late:.6g}
  meas tran late_n find v(bb_n) at={late:.6g}
  meas tran late_bb find v(bb) at={late:.6g}
  meas tran ref_edge when v(ref)={vddd / 2} rise=2
  meas tran fb_edge when v(fb)={vddd / 2} rise=2
  let early_d = early_p - early_n
  let late_d = late_p - late_n
  let skew = fb_edge - ref_edge - shift
  echo search $&count $&shift $&early_d $&late_d $&late_bb $&skew $&finish
  if late_d > 0
    let high = shift
  else
    let low = shift
  end
  let count = count + 1
end
.endc
.end
"""


def search_rows(text):
    """Steps a session finished, up to the first that did not reach the stop time."""
    stop = FIRST_EDGE + PERIOD + 2e-9
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["search"]:
            continue
        try:
            row = [float(w) for w in words[1:]]
        except ValueError:
            break
        if len(row) != 7 or row[6] < stop - 1e-12:
            break
        rows.append(row)
    return rows


def search(settings, start, pre=None, tag="search"):
    """Switching delay, mean buffer skew and the count of steps whose decisions disagreed."""
    work = settings["dir"]
    low, high = -SEARCH_SPAN, SEARCH_SPAN
    rows = []
    disagree = 0
    first_step = MAX_STEPS[0]
    for session in range(SEARCH_SESSIONS):
        name = f"{tag}_{session}"
        deck = search_deck(settings, first_step, start, low, high, SEARCH_STEPS - len(rows), len(rows), pre)
        failure = None
        try:
            text = spice.run(deck, work, name)
        except spice.SimulationError as exc:
            failure = exc
            log = work / f"{name}.log"
            text = log.read_text() if log.is_file() else ""
        done = search_rows(text)
        for step, shift, early_d, late_d, late_bb, skew, finish in done:
            if abs(shift - (low + high) / 2) > 1e-15:
                raise spice.SimulationError(f"search step {step:.0f} ran at {shift:.4g} s, out of order")
            up = late_d > 0
            first_up = up if pre is None else pre > 0
            if first_up != (early_d > 0) or up != (late_bb > settings["vddd"] / 2):
                disagree += 1
            if up:
                high = shift
            else:
                low = shift
            rows.append((shift, skew))
        if len(rows) == SEARCH_STEPS:
            break
        if failure is None:
            raise spice.SimulationError(f"search stopped after {len(rows)} of {SEARCH_STEPS} steps")
        if not done and first_step == MAX_STEPS[-1]:
            raise failure
        first_step = MAX_STEPS[-1]
        print(f"detector: search step {len(rows)} failed ({failure}), run again with "
              f"{first_step * 1e12:.0f} ps steps")
    else:
        raise spice.SimulationError(f"search took more than {SEARCH_SESSIONS} sessions")
    if low == -SEARCH_SPAN or high == SEARCH_SPAN:
        raise measure.MeasureError(f"the output does not switch within +-{SEARCH_SPAN * 1e12:.0f} ps")
    return (low + high) / 2, float(np.mean([skew for _, skew in rows])), disagree


def flip_points(settings, start):
    """fb delays at which the output flips for a slowly rising and a slowly falling delay, and the skew.

    In a slow sweep the decision before each flip lies on the side the delay comes from, so each search
    forces that decision with an fb edge FORCED to that side one reference cycle earlier.
    """
    rising, rising_skew, rising_bad = search(settings, start, -FORCED, "rising")
    falling, falling_skew, falling_bad = search(settings, start, FORCED, "falling")
    return rising, falling, (rising_skew + falling_skew) / 2, rising_bad + falling_bad


def run_retried(make_deck, settings, tag):
    """Run a deck at the first step size, and once more at the second if ngspice fails."""
    for attempt, max_step in enumerate(MAX_STEPS):
        try:
            return spice.run(make_deck(max_step), settings["dir"], f"{tag}_{attempt}")
        except spice.SimulationError as exc:
            if attempt == len(MAX_STEPS) - 1:
                raise
            print(f"detector: {tag} run failed ({exc}), repeated with {MAX_STEPS[attempt + 1] * 1e12:.0f} ps steps")
