"""The detector's fixture, its power-up and its flip-point search.

The fixture gives the detector the edges of the whole loop: the reference from a 40 ps source
through the loop deck's kit buffer and wire, and fb from a copy of the divider's last flip-flop
stage and output buffer, clocked through a kit buffer, with the divider's and the top's wire.
"""

import re

import numpy as np

from chetrim import closed_loop, measure, netlist, spice

ROOT = spice.ROOT
DIVIDER = ROOT / "blocks/tspc_divm.sp"
TOP = closed_loop.TOP

PERIOD = 10e-9
EDGE = 30e-12  # the proportional switch's bench drives its own inputs with these
REF_EDGE = closed_loop.EDGE
CLOCK_EDGE = closed_loop.EDGE
FIRST_EDGE = 1e-9
TC_MID = 16
PGAIN = 255
RING_FLOOR_UNITS = 20  # 200 uA through the ring's input diode, the floor plus mid integral code

# The clock source leads by the fb path's delay beyond the reference's at tt. The flip searches
# measure that delay at their own corner first and lead by it, so that a source shift of zero puts
# the two edges within a few ps of each other at the detector's pins at every corner.
CLOCK_LEAD = 180e-12
LEAD_STOP = FIRST_EDGE + 0.8e-9
RESET_RELEASE = 0.3e-9
DATA_DELAY = 0.5e-9  # data changes this long after the clock falls, clear of every clock edge

# the divider's last flip-flop from its second stage on, and its output buffer
STAGE_PORTS = ("vddd", "gnd", "clk4", "x4", "rst_n", "fb")
STAGE_NODES = STAGE_PORTS + ("y4", "b4", "qb4", "e4", "r4", "q4", "fbb")
STAGE_NEEDED = tuple(f"xm{n}" for n in range(73, 87)) + ("cw_fb",)

SEARCH_SPAN = 50e-12
SEARCH_STEPS = 10  # 0.1 ps resolution over the span, against a limit of 15 ps
# A run that ends with a timestep too small is repeated once with the smaller step. The search
# stops at a failed step and goes on in a new session that runs only that step at the smaller one.
MAX_STEPS = (10e-12, 4e-12)
SEARCH_SESSIONS = 4
FORCED = 60e-12

# Each flip search runs the forced decision once and stops in the quiet stretch before the decision
# under test. Every step of the search then starts from that state, so that only the last 2.2 ns are
# run again.
HOLD = FIRST_EDGE + PERIOD - 0.7e-9
DECISION = FIRST_EDGE + PERIOD - HOLD
STOP = DECISION + 1.5e-9
LATE = STOP - 0.05e-9

UNUSED_BIAS = ["i_idac", "i_ring", "i_div", "i_c2c", "i_ob"]
SUPPLIES = {"vdda": "vdd", "vddd": "vddd", "vdda_pd": "vdd", "vddd_pd": "vddd", "vbench": "vddd"}
SUPPLY_SOURCES = {"vdda": "Vdda", "vddd": "Vddd", "vdda_pd": "Vpd_a", "vddd_pd": "Vpd_d", "vbench": "Vbench"}
SOURCES = ("refsrc", "clk4_src", "x4", "rst_n")
HELD = "held_i_pd"
POWER_UP = 2e-6  # the bandgap starts near 0.3 us and settles by 1 us at tt
# The bandgap's start has ended power-up runs with a timestep too small, at times that move with
# the step, so a failed run is repeated with a smaller step and more damping (trap xmu).
POWER_UP_TRIES = ((2e-9, 0.5), (1e-9, 0.4), (0.5e-9, 0.3))


class FixtureError(netlist.NetlistError):
    pass


def tie(node, high):
    return f"X{node} {node} vddd 0 sg13g2_{'tiehi' if high else 'tielo'}"


def pulse(vddd, delay, period, edge, high=None):
    high = period / 2 - edge if high is None else high
    return f"pulse(0 {vddd} {delay:.9g} {edge} {edge} {high:.9g} {period:.9g})"


def bias_loads():
    return "\n".join(
        f"XM{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
        for name in UNUSED_BIAS
    )


# rows copied from the blocks and the loop deck

def fb_stage(divider_text, top_text):
    """A subcircuit of the divider's output stage and its wire, rows copied from the two netlists."""
    kept = [words for words in netlist.subckt_rows(divider_text, "tspc_divm")
            if set(netlist.element_nodes(words)) <= set(STAGE_NODES)]
    names = [words[0].lower() for words in kept]
    missing = [name for name in STAGE_NEEDED if name not in names]
    if missing:
        raise FixtureError(f"the divider lacks {', '.join(missing)}, which the fb stage copies")
    wire = [words for words in netlist.subckt_rows(top_text, "chetrim_analog") if words[0].lower() == "cw_fb"]
    if len(wire) != 1 or netlist.element_nodes(wire[0]) != ["fb", "gnd"]:
        raise FixtureError("the analog top has no single wire load Cw_fb from fb to gnd")
    rows = [" ".join(words) for words in kept] + [" ".join(["Cw_fb_top"] + wire[0][1:])]
    return f".subckt fb_stage {' '.join(STAGE_PORTS)}\n" + "\n".join(rows) + "\n.ends fb_stage"


INPUT_NODES = ("vddd", "gnd", "ref", "ref_b", "ref_i", "fb", "fb_b", "fb_i")
INPUT_NEEDED = ("xmra1", "xmra2", "xmrb1", "xmrb2", "xmfa1", "xmfa2", "xmfb1", "xmfb2")


def input_rows(netlist_text):
    """A subcircuit of the detector's local input buffers, the load that ref and fb see, rows copied."""
    kept = [words for words in netlist.subckt_rows(netlist_text, "bbpd")
            if set(netlist.element_nodes(words)) <= set(INPUT_NODES)]
    names = [words[0].lower() for words in kept]
    missing = [name for name in INPUT_NEEDED if name not in names]
    if missing or any(not name.startswith(("xm", "cw_")) for name in names):
        raise FixtureError(f"the detector's input buffers are {', '.join(names)}, where {', '.join(INPUT_NEEDED)} "
                           f"and their wires are copied")
    return (".subckt bbpd_inputs vddd gnd ref fb\n" + "\n".join(" ".join(words) for words in kept)
            + "\n.ends bbpd_inputs")


def reference_rows(deck):
    """The loop deck's reference buffer and wire, as it writes them."""
    rows = [line.split(";")[0].strip() for line in deck.splitlines()]
    buffer = [row for row in rows if row.lower().startswith("xrefbuf ")]
    wire = [row for row in rows if row.lower().startswith("cw_ref ")]
    if len(buffer) != 1 or len(wire) != 1:
        raise FixtureError("the loop deck has no single reference buffer Xrefbuf and wire Cw_ref")
    nodes = netlist.element_nodes(buffer[0].split())
    if nodes[:2] != ["ref", "refsrc"] or netlist.element_nodes(wire[0].split())[0] != "ref":
        raise FixtureError(f"the loop deck's reference buffer is not driven from refsrc: {buffer[0]}")
    return buffer + wire


def follower_rows(prop_text):
    """The proportional switch's followers on bb_p and bb_n, its only load on the detector, and their wiring.

    An extracted switch may draw a follower as several devices, and its wiring capacitance to nets that
    the fixture leaves out goes to ground.
    """
    fixture_nets = {"vdda", "bb_p", "bb_n", "lsp", "lsn", "gnd"}
    rows, sides = [], set()
    for words in netlist.subckt_rows(prop_text, "prop_switch"):
        nodes = netlist.element_nodes(words)
        if not {"bb_p", "bb_n"} & set(nodes):
            continue
        if words[0][0] in "Cc":
            words = [words[0]] + [n if n in fixture_nets else "gnd" for n in nodes] + words[3:]
        elif (nodes[1], {nodes[0], nodes[2]}) in (("bb_p", {"vdda", "lsp"}), ("bb_n", {"vdda", "lsn"})):
            sides.add(nodes[1])
        else:
            raise FixtureError(f"the proportional switch loads bb_p or bb_n with {words[0]}, which is no follower")
        rows.append(words)
    if sides != {"bb_p", "bb_n"}:
        raise FixtureError("the proportional switch has no follower on each of bb_p and bb_n")
    return [" ".join(words[:1] + ["0" if w.lower() == "gnd" else w for w in words[1:]]) for words in rows]


def loop_reference(settings):
    return reference_rows(closed_loop.common(settings, closed_loop.Timing(FIRST_EDGE)))


def copied_parts(settings):
    netlist_text = settings["netlist"].read_text()
    return {
        "stage": fb_stage(DIVIDER.read_text(), TOP.read_text()),
        "reference": loop_reference(settings),
        "followers": follower_rows(netlist_text),
    }


# sources

def square_drive(settings, fb_delay, fb_period, ramp=False, lead=CLOCK_LEAD):
    """Sources for a reference at PERIOD and an fb square wave of fb_period rising fb_delay after it.

    Both fb edges follow rising clock edges, as in the divider: a low data input lets the stage's
    output rise, a high one makes it fall. The data changes while the clock is low.
    """
    vddd = settings["vddd"]
    if ramp:
        return {"refsrc": "0", "clk4_src": "0", "x4": "0", "rst_n": "0"}
    rise = FIRST_EDGE + fb_delay - lead
    if rise <= RESET_RELEASE + CLOCK_EDGE:
        raise FixtureError(f"the first fb edge at {fb_delay * 1e12:.0f} ps comes before the divider's release")
    data_at = rise + fb_period / 4 + DATA_DELAY
    return {
        "refsrc": pulse(vddd, FIRST_EDGE, PERIOD, REF_EDGE),
        "clk4_src": pulse(vddd, rise, fb_period / 2, CLOCK_EDGE),
        "x4": pulse(vddd, data_at, fb_period, CLOCK_EDGE),
        "rst_n": f"pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + CLOCK_EDGE:.6g} {vddd})",
    }


def decision_drive(settings, clock_at):
    """Sources from HOLD on: the decision's reference edge, and one clock edge at clock_at."""
    vddd = settings["vddd"]
    return {
        "refsrc": pulse(vddd, DECISION, PERIOD, REF_EDGE),
        "clk4_src": pulse(vddd, clock_at, PERIOD / 2, CLOCK_EDGE),
        "x4": "0",
        "rst_n": f"{vddd}",
    }


# the fixture

def fixture_text(settings, drive, start, parts, held=False, ramp=False, pgain=PGAIN):
    vdd, vddd = settings["vdd"], settings["vddd"]
    level = {"vdd": vdd, "vddd": vddd}
    supply = "\n".join(
        f"{SUPPLY_SOURCES[node]} {node} 0 {f'pwl(0 0 10n {level[kind]})' if ramp else level[kind]}"
        for node, kind in SUPPLIES.items())
    sources = "\n".join(f"V{node} {node} 0 {drive[node]}" for node in SOURCES)
    if held:
        # The bandgap is replaced by the current it gave the detector at the end of the power-up, and
        # the proportional switch by its two followers. Offsets from these decks moved by under 0.1 ps
        # against the whole fixture at tt (nominal and two mismatch samples).
        bias = f"Ihold_pd vdda i_pd {{{HELD}}}"
        loads = "\n".join(parts["followers"]) + "\nIfollow_p lsp 0 30u\nIfollow_n lsn 0 30u\nXbb_load bb_q bb vddd 0 sg13g2_inv_1"
    else:
        ties = "\n".join([tie("en", True)] + [tie(f"tc{i}", (TC_MID >> i) & 1) for i in range(5)]
                         + [tie(f"pg{i}", (pgain >> i) & 1) for i in range(8)])
        tc = " ".join(f"tc{i}" for i in range(5))
        pg = " ".join(f"pg{i}" for i in range(8))
        bias = f"""{ties}
Xbandgap vdda vddd 0 en {tc} i_cdac i_idac i_prop i_ring i_div i_c2c i_pd_out i_ob bandgap
Vpd_sense i_pd_out i_pd 0
{bias_loads()}"""
        loads = f"""Xprop vdda 0 i_prop sum_prop bb_p bb_n {pg} prop_switch
Vprop_sense sum_prop sum 0
Vsum_sense vdda vdda_sum 0
Xbb_load bb_q bb vddd 0 sg13g2_inv_1

* ring's summing node: a copy of its input diode, carrying a floor current mirrored from the bias
XMsum sum sum vdda_sum vdda_sum sg13_hv_pmos w=120u l=1u ng=12 as=34.8p ad=34.8p ps=127u pd=127u
XMfloor_ref i_cdac i_cdac 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfloor sum i_cdac 0 0 sg13_hv_nmos w=4u l=1u m={RING_FLOOR_UNITS} as=1.36p ad=1.36p ps=8.68u pd=8.68u"""
    reference = "\n".join(parts["reference"])
    return f"""{spice.includes(settings, stdcells=True)}
.option method=trap
* 1 pA/V on every node; at 1 nA/V (1e9), large against the proportional switch's tens of nA,
* the operating point at slow failed
.option rshunt=1e12
{start}

{parts['stage']}

* supplies, the detector on its own so that its power can be read
{supply}

* bias at mid TC code; outputs for other blocks feed copies of their input diodes
{bias}

* reference as in the loop deck, fb from the divider's own output stage
{sources}
{reference}
Xclk4_buf clk4 clk4_src vddd 0 sg13g2_buf_2
Xfb_stage {' '.join('0' if node == 'gnd' else node for node in STAGE_PORTS)} fb_stage

* detector under test
Xbbpd vdda_pd vddd_pd 0 i_pd ref fb bb_p bb_n bb bbpd

* its loads: the proportional switch and the logic's input
{loads}
"""


def fixture(settings, fb_delay, fb_period, start, ramp=False, pgain=PGAIN):
    """Bias, detector, proportional switch and the ring's summing node, with the loop's ref and fb edges.

    fb rises fb_delay after the reference at the sources, less the clock's lead, and falls half of
    fb_period later. With ramp the supplies rise from zero in 10 ns and ref and fb stay low.
    """
    return fixture_text(settings, square_drive(settings, fb_delay, fb_period, ramp), start,
                        copied_parts(settings), ramp=ramp, pgain=pgain)


# power-up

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


def last_values(path):
    """[(name, kind, value)] at the last point of an ASCII raw file."""
    return spice.raw_point(path, last=True)


def last_point(path):
    """{node: volts} at the last point of an ASCII raw file, device-internal nodes left out."""
    found = {}
    for name, kind, value in last_values(path):
        if kind == "voltage" and "#" not in name:
            name = name[2:-1] if name.startswith("v(") else name
            if name not in SUPPLIES:
                found[name] = value
    return found


def branch_current(path, source):
    """A voltage source's current at the last point of an ASCII raw file."""
    wanted = {f"i({source})", f"{source}#branch"}
    found = [value for name, kind, value in last_values(path) if name in wanted]
    if len(found) != 1:
        raise spice.SimulationError(f"{path} holds no current of {source}")
    return found[0]


def starting_point(settings, power_up=POWER_UP):
    """.nodeset lines for every node of the fixture, from a power-up transient.

    The bandgap's DC solution fails under mismatch, and so does the op of the whole fixture, so
    the fixture is started from rest once and every later run begins from its settled state. The
    detector's bias current at the end comes along as a parameter for the decks that hold it.
    """
    for attempt, (max_step, xmu) in enumerate(POWER_UP_TRIES):
        try:
            spice.run(power_up_deck(settings, max_step, xmu, power_up), settings["dir"], f"power_up_{attempt}")
            break
        except spice.SimulationError as exc:
            if attempt == len(POWER_UP_TRIES) - 1:
                raise
            print(f"detector: power-up failed ({exc}), repeated")
    raw = settings["dir"] / "power_up.raw"
    volts = last_point(raw)
    current = branch_current(raw, "vpd_sense")
    if abs(volts.get("i_pd", 0.0) - 0.8) > 0.3 or len(volts) < 50 or not 5e-6 < current < 20e-6:
        raise spice.SimulationError("the bias did not start in the power-up run")
    lines = [f".nodeset v({name})={value:.6g}" for name, value in sorted(volts.items())]
    return "\n".join(lines + [f".param {HELD}={current:.6g}"])


def deck_nodes(deck):
    """(top-level nodes, instance prefixes) of a deck's element rows."""
    nodes, prefixes = set(), set()
    inside = False
    for line in deck.splitlines():
        body = line.split(";")[0].strip()
        lowered = body.lower()
        if lowered.startswith(".subckt"):
            inside = True
        elif lowered.startswith(".ends"):
            inside = False
        elif body and not inside and body[0].lower() in "xcrvib":
            words = body.split()
            nodes.update(netlist.element_nodes(words) if body[0].lower() != "b" else words[1:3])
            if words[0][0].lower() == "x":
                prefixes.add(words[0].lower() + ".")
    return nodes, prefixes


def kept_start(start, deck):
    """The .nodeset and .ic lines of start whose nodes the deck holds, and its other lines."""
    nodes, prefixes = deck_nodes(deck)
    kept = []
    for line in start.splitlines():
        named = re.findall(r"v\(([^)]+)\)", line.lower())
        if line.lower().startswith((".nodeset", ".ic")) and named:
            if not all(node in nodes or node.startswith(tuple(prefixes)) for node in named):
                continue
        kept.append(line)
    return "\n".join(kept)


def held_fixture(settings, drive, start, parts):
    """The fixture with the detector's bias held, start cut to the nodes it holds."""
    bare = fixture_text(settings, drive, "", parts, held=True)
    if not re.search(rf"^\.param {HELD}=", start, re.MULTILINE):
        raise FixtureError(f"the starting point holds no {HELD}, so the held fixture has no bias")
    return fixture_text(settings, drive, kept_start(start, bare), parts, held=True)


# flip-point search

def lead_deck(settings, start, parts, max_step):
    """The first reference and fb edges with the clock source at CLOCK_LEAD and no shift."""
    vddd = settings["vddd"]
    return f"""* detector clock lead
{held_fixture(settings, square_drive(settings, 0.0, PERIOD), start, parts)}
.control
set num_threads=1
tran {max_step:.4g} {LEAD_STOP:.6g} 0 {max_step:.4g}
meas tran ref_edge when v(ref)={vddd / 2} rise=1
meas tran fb_edge when v(fb)={vddd / 2} rise=1
echo lead_edges $&ref_edge $&fb_edge
.endc
.end
"""


def clock_lead(settings, start, parts, tag):
    """The clock source's lead that puts fb's edge on the reference's at the pins at this corner."""
    text = run_retried(lambda step: lead_deck(settings, start, parts, step), settings, f"{tag}_lead")
    edges = [line.split()[1:] for line in text.splitlines() if line.startswith("lead_edges")]
    try:
        ref_edge, fb_edge = (float(word) for word in edges[-1])
    except (IndexError, ValueError) as exc:
        raise measure.MeasureError(f"the {tag} lead run printed no edges") from exc
    if not FIRST_EDGE < ref_edge < LEAD_STOP or abs(fb_edge - ref_edge) > 0.3e-9:
        raise measure.MeasureError(f"the {tag} lead run's edges at {ref_edge:.4g} and {fb_edge:.4g} s are off")
    return CLOCK_LEAD + fb_edge - ref_edge


def forced_deck(settings, start, parts, pre, max_step, raw="forced.raw", lead=CLOCK_LEAD):
    """The decision forced by an fb edge pre after the reference, run up to HOLD."""
    return f"""* detector forced decision
{held_fixture(settings, square_drive(settings, pre, PERIOD, lead=lead), start, parts)}
.control
set num_threads=1
set filetype=ascii
tran {max_step:.4g} {HOLD:.6g} {HOLD - 10 * max_step:.6g} {max_step:.4g}
write {raw}
.endc
.end
"""


def forced_side(volts, vddd):
    """The decision that a forced run holds at its end, 1 for fb late, from bb_p - bb_n and bb."""
    try:
        held, cmos = volts["bb_p"] - volts["bb_n"], volts["bb"]
    except KeyError as exc:
        raise measure.MeasureError(f"the forced run's end holds no {exc.args[0]}") from exc
    if abs(held) < 0.1:
        raise measure.MeasureError(f"the forced decision is not resolved: bb_p - bb_n = {held:+.3f} V")
    up = held > 0
    if up != (cmos > vddd / 2):
        raise measure.MeasureError(f"the forced decision reads {int(up)} on bb_p - bb_n and not on bb ({cmos:.3f} V)")
    return int(up)


def hold_lines(volts):
    return "\n".join(f".ic v({name})={value:.10g}" for name, value in sorted(volts.items()) if name not in SOURCES)


def search_deck(settings, hold, parts, first_step, low, high, steps, first, lead=CLOCK_LEAD):
    """Bisection over the fb delay inside one ngspice session, each step from the held state."""
    vddd = settings["vddd"]
    clock_base = FIRST_EDGE + PERIOD - lead - HOLD
    width = PERIOD / 4 - CLOCK_EDGE
    return f"""* detector flip search
{fixture_text(settings, decision_drive(settings, clock_base), hold, parts, held=True)}
.save v(ref) v(fb) v(bb_p) v(bb_n) v(bb)

.control
set num_threads=1
let low = {low:.6e}
let high = {high:.6e}
let count = {first}
while count < {first + steps}
  let shift = (low + high) / 2
  let start = {clock_base:.6e} + shift
  alter @vclk4_src[pulse] = [ 0 {vddd} $&start {CLOCK_EDGE} {CLOCK_EDGE} {width:.6g} {PERIOD / 2:.6g} ]
  if count = {first}
    tran {first_step:.4g} {STOP:.6g} 0 {first_step:.4g}
  else
    tran {MAX_STEPS[0]:.4g} {STOP:.6g} 0 {MAX_STEPS[0]:.4g}
  end
  let finish = time[length(time) - 1]
  if finish < {STOP - 1e-12:.6g}
    break
  end
  meas tran late_p find v(bb_p) at={LATE:.6g}
  meas tran late_n find v(bb_n) at={LATE:.6g}
  meas tran late_bb find v(bb) at={LATE:.6g}
  meas tran ref_edge when v(ref)={vddd / 2} rise=1
  meas tran fb_edge when v(fb)={vddd / 2} rise=1
  let late_d = late_p - late_n
  echo search $&count $&shift $&late_d $&late_bb $&ref_edge $&fb_edge $&finish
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
    """Steps a session finished, up to the first that did not reach the stop time or lost an edge.

    Each row is (step, shift, late bb_p - bb_n, late bb, ref edge, fb edge) with the edges at vddd/2.
    """
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["search"]:
            continue
        try:
            row = [float(w) for w in words[1:]]
        except ValueError:
            break
        if len(row) != 7 or row[6] < STOP - 1e-12:
            break
        step, shift, late_d, late_bb, ref_edge, fb_edge, _ = row
        if not DECISION < ref_edge < DECISION + 0.5e-9 or abs(fb_edge - ref_edge - shift) > 0.3e-9:
            break
        rows.append((step, shift, late_d, late_bb, ref_edge, fb_edge))
    return rows


def bracket_skew(rows, low, high):
    """Mean pin skew less the source shift over the steps at the bracket's two ends."""
    ends = [fb - ref - shift for _, shift, _, _, ref, fb in rows
            if abs(shift - low) < 1e-16 or abs(shift - high) < 1e-16]
    if not ends:
        raise measure.MeasureError("no search step lies at either end of the bracket")
    return float(np.mean(ends))


def forced_hold(settings, start, parts, pre, tag, lead=CLOCK_LEAD):
    """.ic lines of the state after a decision forced by an fb edge pre, checked to be on its side."""
    raw = f"{tag}_forced.raw"
    run_retried(lambda step: forced_deck(settings, start, parts, pre, step, raw, lead), settings, f"{tag}_forced")
    volts = last_point(settings["dir"] / raw)
    if forced_side(volts, settings["vddd"]) != int(pre > 0):
        raise measure.MeasureError(f"the forced decision of the {tag} search is off its side")
    held = [line for line in start.splitlines() if line.startswith(f".param {HELD}=")]
    return "\n".join([hold_lines(volts)] + held)


def search(settings, start, pre, tag="search", span=SEARCH_SPAN, steps=SEARCH_STEPS, lead=None):
    """Switching delay at the sources, pin skew less the source shift, and the count of steps whose
    bb_p - bb_n and bb disagreed, for a decision that follows one forced by an fb edge pre.

    Without a lead the search measures the clock source's lead at its corner first.
    """
    work = settings["dir"]
    parts = copied_parts(settings)
    if lead is None:
        lead = clock_lead(settings, start, parts, tag)
    hold = forced_hold(settings, start, parts, pre, tag, lead)
    low, high = -span, span
    rows = []
    disagree = 0
    first_step = MAX_STEPS[0]
    for session in range(SEARCH_SESSIONS):
        name = f"{tag}_{session}"
        deck = search_deck(settings, hold, parts, first_step, low, high, steps - len(rows), len(rows), lead)
        failure = None
        try:
            text = spice.run(deck, work, name)
        except spice.SimulationError as exc:
            failure = exc
            log = work / f"{name}.log"
            text = log.read_text() if log.is_file() else ""
        done = search_rows(text)
        for row in done:
            step, shift, late_d, late_bb = row[:4]
            if abs(shift - (low + high) / 2) > 1e-15:
                raise spice.SimulationError(f"search step {step:.0f} ran at {shift:.4g} s, out of order")
            up = late_d > 0
            if up != (late_bb > settings["vddd"] / 2):
                disagree += 1
            if up:
                high = shift
            else:
                low = shift
            rows.append(row)
        if len(rows) == steps:
            break
        if failure is None:
            raise spice.SimulationError(f"search stopped after {len(rows)} of {steps} steps")
        if not done and first_step == MAX_STEPS[-1]:
            raise failure
        first_step = MAX_STEPS[-1]
        print(f"detector: search step {len(rows)} failed ({failure}), run again with "
              f"{first_step * 1e12:.0f} ps steps")
    else:
        raise spice.SimulationError(f"search took more than {SEARCH_SESSIONS} sessions")
    if low == -span or high == span:
        raise measure.MeasureError(f"the output does not switch within +-{span * 1e12:.0f} ps")
    return (low + high) / 2, bracket_skew(rows, low, high), disagree


def flip_points(settings, start, span=SEARCH_SPAN, steps=SEARCH_STEPS):
    """fb delays at which the output flips for a slowly rising and a slowly falling delay, and the skew.

    In a slow sweep the decision before each flip lies on the side the delay comes from, so each search
    forces that decision with an fb edge FORCED to that side one reference cycle earlier.
    """
    return joined_flips(flip_search(settings, start, "rising", span, steps),
                        flip_search(settings, start, "falling", span, steps))


def flip_search(settings, start, direction, span=SEARCH_SPAN, steps=SEARCH_STEPS, lead=None):
    """One of the two searches of flip_points, direction "rising" or "falling"."""
    if direction not in ("rising", "falling"):
        raise ValueError(f"unknown direction {direction!r}")
    return search(settings, start, -FORCED if direction == "rising" else FORCED, direction, span, steps, lead)


def joined_flips(rising, falling):
    """flip_points' figures from its rising and falling searches."""
    return rising[0], falling[0], (rising[1] + falling[1]) / 2, rising[2] + falling[2]


def run_retried(make_deck, settings, tag):
    """Run a deck at the first step size, and once more at the second if ngspice fails."""
    for attempt, max_step in enumerate(MAX_STEPS):
        try:
            return spice.run(make_deck(max_step), settings["dir"], f"{tag}_{attempt}")
        except spice.SimulationError as exc:
            if attempt == len(MAX_STEPS) - 1:
                raise
            print(f"detector: {tag} run failed ({exc}), repeated with {MAX_STEPS[attempt + 1] * 1e12:.0f} ps steps")


# edges at the detector's pins

def transition_time(t, v, vddd, edge="rise", after=None):
    """20 to 80% time of the first edge of v after a time, and its mid-swing crossing."""
    if edge not in ("rise", "fall"):
        raise measure.MeasureError(f"unknown edge {edge!r}")
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if after is not None:
        keep = t >= after
        t, v = t[keep], v[keep]
    mid = measure.crossings(t, v, vddd / 2, edge)
    if mid.size == 0:
        raise measure.MeasureError(f"no {edge} edge through {vddd / 2:.3g} V")
    first, last = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    starts = measure.crossings(t, v, first * vddd, edge)
    ends = measure.crossings(t, v, last * vddd, edge)
    starts, ends = starts[starts <= mid[0]], ends[ends >= mid[0]]
    if starts.size == 0 or ends.size == 0:
        raise measure.MeasureError(f"the {edge} edge at {mid[0]:.4g} s does not span 20 to 80%")
    return float(ends[0] - starts[-1]), float(mid[0])
