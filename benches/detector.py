import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import measure, netlist, spice  # noqa: E402

PERIOD = 10e-9
EDGE = 30e-12
FIRST_EDGE = 1e-9
TC_MID = 16
PGAIN = 255
RING_FLOOR_UNITS = 20  # 200 uA through the ring's input diode, the floor plus mid integral code

SEARCH_SPAN = 50e-12
SEARCH_STEPS = 12
# A run that ends with a timestep too small is repeated once with the smaller step.
MAX_STEPS = (10e-12, 4e-12)

UNUSED_BIAS = ["i_idac", "i_ring", "i_div", "i_c2c", "i_ob"]
# each used bias output loaded by a copy of the diode it feeds
BIAS_DIODES = {
    "i_pd": "sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
    "i_cdac": "sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
    "i_prop": "sg13_lv_nmos w=0.5u l=8u m=370 as=0.17p ad=0.17p ps=1.68u pd=1.68u",
}
CLOCK_SIGNALS = ["ref", "fb", "bb_d", "bb", "i_pd_a", "i_pd_d"]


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


def bias_deck(settings):
    """The bandgap alone, its used outputs into copies of their diodes, for a starting point."""
    ties = "\n".join([tie("en", True)] + [tie(f"tc{i}", (TC_MID >> i) & 1) for i in range(5)])
    tc = " ".join(f"tc{i}" for i in range(5))
    diodes = "\n".join(f"XM{name} {name} {name} 0 0 {device}" for name, device in BIAS_DIODES.items())
    return f"""* detector bias point
{spice.includes(settings, stdcells=True)}
Vdda vdda 0 {settings['vdd']}
Vddd vddd 0 {settings['vddd']}
{ties}
Xbandgap vdda vddd 0 en {tc} i_cdac i_idac i_prop i_ring i_div i_c2c i_pd i_ob bandgap
{bias_loads()}
{diodes}

.control
set num_threads=1
op
print all > bias_op.txt
.endc
.end
"""


def read_op(path, keep):
    """Node voltages that `print all` wrote after an op, for the names that keep() accepts."""
    if not path.is_file():
        raise spice.SimulationError(f"no operating point in {path}")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0] and "(" not in words[0]:
            name = words[0].lower()
            if keep(name):
                found[name] = float(words[2])
    return found


def nodeset_lines(values):
    return "\n".join(f".nodeset v({name})={value:.6g}" for name, value in sorted(values.items()))


def op_deck(settings, start):
    return f"""* detector operating point
{fixture(settings, 0.0, PERIOD, start)}
.control
set num_threads=1
op
print all > fixture_op.txt
.endc
.end
"""


def starting_point(settings):
    """.nodeset lines for every node of the fixture.

    The bandgap reaches its operating point only through ngspice's transient start, which fails
    once the detector shares the matrix. Its own operating point seeds one op of the whole
    fixture, and every later run starts from that, which also saves the op's gmin stepping.
    """
    work = settings["dir"]
    spice.run(bias_deck(settings), work, "bias")
    bias = read_op(work / "bias_op.txt", lambda n: n.startswith("xbandgap.") or n in BIAS_DIODES)
    if "i_pd" not in bias or len(bias) < 10:
        raise spice.SimulationError("the bias run gave no operating point")
    spice.run(op_deck(settings, nodeset_lines(bias)), work, "fixture")
    supplies = {"vdda", "vddd", "vdda_pd", "vddd_pd"}
    every = read_op(work / "fixture_op.txt", lambda n: n not in supplies and not n.endswith("branch"))
    if "xbbpd.vcas" not in every:
        raise spice.SimulationError("the fixture run gave no operating point")
    return nodeset_lines(every)


def fixture(settings, fb_delay, fb_period, start):
    """Bias, detector, proportional switch and the ring's summing node, with ref and fb behind kit buffers."""
    vdd, vddd = settings["vdd"], settings["vddd"]
    ties = "\n".join([tie("en", True)] + [tie(f"tc{i}", (TC_MID >> i) & 1) for i in range(5)]
                     + [tie(f"pg{i}", (PGAIN >> i) & 1) for i in range(8)])
    tc = " ".join(f"tc{i}" for i in range(5))
    pg = " ".join(f"pg{i}" for i in range(8))
    return f"""{spice.includes(settings, stdcells=True)}
.option method=trap
.option rshunt=1e12
{start}

* supplies, the detector on its own so that its power can be read
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vpd_a vdda_pd 0 {vdd}
Vpd_d vddd_pd 0 {vddd}

* bias at mid TC code; outputs for other blocks feed copies of their input diodes
{ties}
Xbandgap vdda vddd 0 en {tc} i_cdac i_idac i_prop i_ring i_div i_c2c i_pd i_ob bandgap
{bias_loads()}

* ref and fb through identical kit buffers
Vref_src ref_src 0 {pulse(settings, FIRST_EDGE, PERIOD)}
Vfb_src fb_src 0 {pulse(settings, FIRST_EDGE + fb_delay, fb_period)}
Xref_buf ref ref_src vddd 0 sg13g2_buf_2
Xfb_buf fb fb_src vddd 0 sg13g2_buf_2
Cw_ref ref 0 5f ; wire load estimate, buffer to detector
Cw_fb fb 0 5f ; wire load estimate, buffer to detector

* detector under test
Xbbpd vdda_pd vddd_pd 0 i_pd ref fb bb_p bb_n bb bbpd

* its loads: the proportional switch at full gain and the logic's input
Xprop vdda 0 i_prop sum bb_p bb_n {pg} prop_switch
Xbb_load bb_q bb vddd 0 sg13g2_inv_1

* ring's summing node: a copy of its input diode, carrying a floor current mirrored from the bias
XMsum sum sum vdda vdda sg13_hv_pmos w=120u l=1u ng=12 as=34.8p ad=34.8p ps=127u pd=127u
XMfloor_ref i_cdac i_cdac 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfloor sum i_cdac 0 0 sg13_hv_nmos w=4u l=1u m={RING_FLOOR_UNITS} as=1.36p ad=1.36p ps=8.68u pd=8.68u
"""


def clock_deck(settings, max_step, vce_lines, start):
    """fb at half the reference rate, edges on the falling ref edges, so every ref edge flips the output."""
    stop = FIRST_EDGE + 2 * PERIOD + 3e-9
    return f"""* detector clock to output
{fixture(settings, PERIOD / 2, 2 * PERIOD, start)}
.tran {max_step:.4g} {stop:.6g} 0 {max_step:.4g}

.control
set num_threads=1
run
let bb_d = v(bb_p) - v(bb_n)
let i_pd_a = i(vpd_a)
let i_pd_d = i(vpd_d)
wrdata clock.txt v(ref) v(fb) bb_d v(bb) i_pd_a i_pd_d
{chr(10).join(vce_lines)}
.endc
.end
"""


def search_deck(settings, max_step, start):
    """Bisection over the fb delay inside one ngspice session, two ref edges a step."""
    vddd = settings["vddd"]
    stop = FIRST_EDGE + PERIOD + 2e-9
    early = FIRST_EDGE + PERIOD - 0.1e-9
    late = stop - 0.05e-9
    width = PERIOD / 2 - EDGE
    return f"""* detector static phase error
{fixture(settings, 0.0, PERIOD, start)}
.save v(ref) v(fb) v(bb_p) v(bb_n) v(bb)

.control
set num_threads=1
let low = {-SEARCH_SPAN}
let high = {SEARCH_SPAN}
let count = 0
while count < {SEARCH_STEPS}
  let shift = (low + high) / 2
  let start = {FIRST_EDGE} + shift
  alter @vfb_src[pulse] = [ 0 {vddd} $&start {EDGE} {EDGE} {width:.6g} {PERIOD} ]
  tran {max_step:.4g} {stop:.6g} 0 {max_step:.4g}
  let finish = time[length(time) - 1]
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


def read_search(text, settings):
    """Steps of the bisection from the log, checked against the bisection they should make."""
    stop = FIRST_EDGE + PERIOD + 2e-9
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["search"] and len(words) == 8:
            rows.append([float(w) for w in words[1:]])
    if len(rows) != SEARCH_STEPS:
        raise spice.SimulationError(f"search gave {len(rows)} of {SEARCH_STEPS} steps")
    low, high = -SEARCH_SPAN, SEARCH_SPAN
    disagree = 0
    for step, delay, early_d, late_d, late_bb, skew, finish in rows:
        if finish < stop - 1e-12:
            raise spice.SimulationError(f"search step {step:.0f} ended at {finish:.4g} s")
        if abs(delay - (low + high) / 2) > 1e-15:
            raise spice.SimulationError(f"search step {step:.0f} ran at {delay:.4g} s, out of order")
        up = late_d > 0
        if up != (early_d > 0) or up != (late_bb > settings["vddd"] / 2):
            disagree += 1
        if up:
            high = delay
        else:
            low = delay
    if low == -SEARCH_SPAN or high == SEARCH_SPAN:
        raise measure.MeasureError(f"the output does not switch within +-{SEARCH_SPAN * 1e12:.0f} ps")
    return (low + high) / 2, float(np.mean([row[5] for row in rows])), disagree


def run_retried(make_deck, settings, tag):
    """Run a deck at the first step size, and once more at the second if ngspice fails."""
    for attempt, max_step in enumerate(MAX_STEPS):
        try:
            return spice.run(make_deck(max_step), settings["dir"], f"{tag}_{attempt}")
        except spice.SimulationError as exc:
            if attempt == len(MAX_STEPS) - 1:
                raise
            print(f"detector: {tag} run failed ({exc}), repeated with {MAX_STEPS[attempt + 1] * 1e12:.0f} ps steps")


def clock_figures(data, settings):
    """Worst ref-to-output delays over the flips after the first edge, and the detector's power."""
    vddd = settings["vddd"]
    t = data["time"]
    ref_edges = measure.crossings(t, data["ref"], vddd / 2, "rise")
    flips = measure.crossings(t, data["bb_d"], 0.0, "both")
    cmos = measure.crossings(t, data["bb"], vddd / 2, "both")
    clk_to_q, cmos_delay = [], []
    for edge in ref_edges[1:]:
        after = flips[(flips > edge) & (flips < edge + PERIOD / 2)]
        after_cmos = cmos[(cmos > edge) & (cmos < edge + PERIOD / 2)]
        if after.size != 1 or after_cmos.size != 1:
            raise measure.MeasureError(f"no single output flip after the ref edge at {edge:.4g} s")
        clk_to_q.append(after[0] - edge)
        cmos_delay.append(after_cmos[0] - edge)
    if len(clk_to_q) < 2:
        raise measure.MeasureError(f"only {len(clk_to_q)} output flips")

    # two whole reference periods, one flip each way
    window = t <= ref_edges[2]
    power = measure.average_power(
        t[window], [(settings["vdd"], data["i_pd_a"][window]), (vddd, data["i_pd_d"][window])], ref_edges[0])
    settled = t > ref_edges[1] - 1e-9
    high = float(np.max(data["bb_d"][settled]))
    low = float(np.min(data["bb_d"][settled]))
    return measure.worst(clk_to_q), measure.worst(cmos_delay), power, high, low


def main():
    settings = spice.corner()
    work = settings["dir"]

    cells = netlist.read(settings["netlist"])
    terminals = netlist.npn_terminals(
        cells, "bbpd", "xbbpd", ["vdda_pd", "vddd_pd", "0", "i_pd", "ref", "fb", "bb_p", "bb_n", "bb"])
    vce_lines = netlist.vce_control(terminals)

    start = starting_point(settings)

    # clock to output, power and VCE
    text = run_retried(lambda step: clock_deck(settings, step, vce_lines, start), settings, "clock")
    vce = spice.measures(text).get("vce_max")
    if vce is None:
        raise spice.SimulationError("no vce_max in the clock run")
    data = spice.read_wrdata(work / "clock.txt", CLOCK_SIGNALS)
    clk_to_q, cmos_delay, power, high, low = clock_figures(data, settings)
    print(f"detector: bb_p - bb_n swings from {low:.3f} V to {high:.3f} V")

    # static phase error
    text = run_retried(lambda step: search_deck(settings, step, start), settings, "search")
    switch, skew, disagree = read_search(text, settings)
    offset = switch + skew
    print(f"detector: output switches at fb {switch * 1e12:.3f} ps after ref at the sources, "
          f"buffer skew {skew * 1e12:.3f} ps")
    if disagree:
        print(f"detector: {disagree} search steps near the switching point gave unlike decisions "
              "on the two edges or on bb")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"detector: ngspice CPU {cpu:.0f} s")
    spice.figure("offset_ps", offset * 1e12)
    spice.figure("clk_to_q_ps", clk_to_q * 1e12)
    spice.figure("cmos_delay_ns", cmos_delay * 1e9)
    spice.figure("pd_power_mw", power * 1e3)
    spice.figure("vce_max_v", vce)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError) as exc:
        print(f"detector: {exc}", file=sys.stderr)
        sys.exit(1)
