"""Divider chain bench: cml_div4, cml2cmos and tspc_divm, biased by the bandgap."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import measure, netlist, spice, startup  # noqa: E402

COMMON_MODE = 1.65
RATIO_SWING = 0.30  # single-ended peak-to-peak, middle of the ring buffer's range
FMAX_SWING = 0.25  # lowest swing the ring buffer gives
SOURCE_OHMS = 100
EDGE = 30e-12
RATIO_FREQUENCY = 3.2e9
FMAX_LOW, FMAX_HIGH, FMAX_STEPS = 4e9, 12e9, 6
RELEASE = 0.5e-9
PERIODS = 3  # fb periods checked in every run
TC_MID = 16
MAX_STEP = 5e-12  # larger steps have ended runs with a timestep too small
UNUSED_BIAS = ["i_cdac", "i_idac", "i_prop", "i_ring", "i_pd", "i_ob"]
SIGNALS = ["in_d", "q_d", "clk4", "fb", "i_div", "i_c2c_a", "i_c2c_d", "i_tspc"]


def tie(node, high):
    return f"X{node} {node} vddd 0 sg13g2_{'tiehi' if high else 'tielo'}"


def source(side, frequency, swing):
    """Differential input, a trapezoid with 30 ps edges where the period allows, else a sine."""
    period = 1 / frequency
    low, high = COMMON_MODE - swing / 2, COMMON_MODE + swing / 2
    delay = 0 if side == "p" else period / 2
    if period >= 8 * EDGE:
        return f"pulse({low:.4g} {high:.4g} {delay:.6g} {EDGE} {EDGE} {period / 2 - EDGE:.6g} {period:.6g})"
    phase = 0 if side == "p" else 180
    return f"sin({COMMON_MODE} {swing / 2:.4g} {frequency:.6g} 0 0 {phase})"


def deck(settings, frequency, m_code, swing, stop, tag, vce_lines=(), hold=""):
    vdd, vddd = settings["vdd"], settings["vddd"]
    step = min(1 / frequency / 50, MAX_STEP)
    bias = " ".join(f"tc{i}" for i in range(5))
    outputs = "i_cdac i_idac i_prop i_ring i_div i_c2c i_pd i_ob"
    loads = "\n".join(
        f"XM{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
        for name in UNUSED_BIAS
    )
    ties = "\n".join([tie("en", True)] + [tie(f"tc{i}", (TC_MID >> i) & 1) for i in range(5)]
                     + [tie("m0", m_code & 1), tie("m1", m_code & 2)])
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

* bias at mid TC code; the outputs for other blocks feed copies of their input diodes
{ties}
Xbandgap vdda vddd 0 en {bias} {outputs} bandgap
{loads}

* bandgap held at its own solution while the initial point is found (chetrim/startup.py)
{hold}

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
Xdivm vddd_tspc 0 clk4 m0 m1 rst_n fb tspc_divm

* divider reset from the logic, and the detector's input as the load on fb
Vrst rst_src 0 pwl(0 0 {RELEASE} 0 {RELEASE + 50e-12} {vddd})
Xrstbuf rst_n rst_src vddd 0 sg13g2_buf_1
Xfbload fb_load fb vddd 0 sg13g2_inv_1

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
wrdata {tag}.txt in_d q_d v(clk4) v(fb) i_div i_c2c_a i_c2c_d i_tspc
{chr(10).join(vce_lines)}
.endc
.end
"""


def stop_time(frequency, m):
    # the first fb edge comes four clk4 cycles after the release
    return RELEASE + (4 + (PERIODS + 1) * m) * 4 / frequency + 1e-9


def divided_correctly(data, frequency, m, vddd):
    """True when every q period holds 4 input cycles and at least PERIODS fb periods hold 4*M."""
    t = data["time"]
    f_in = measure.frequency(t, data["in_d"], 0.0)
    if abs(f_in / frequency - 1) > 1e-3:
        raise spice.SimulationError(f"input at {f_in:.5g} Hz, set to {frequency:.5g} Hz")
    settle = RELEASE + 1e-9
    q_edges = measure.crossings(t, data["q_d"], 0.0, "rise")
    fb_edges = measure.crossings(t, data["fb"], vddd / 2, "rise")
    q_cycles = np.diff(q_edges[q_edges > settle]) * f_in
    fb_cycles = np.diff(fb_edges) * f_in
    if q_cycles.size < PERIODS or fb_cycles.size < PERIODS:
        return False, fb_edges
    good = np.all(np.abs(q_cycles - 4) < 0.5) and np.all(np.abs(fb_cycles - 4 * m) < 0.5)
    return bool(good), fb_edges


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

    hold = "\n".join(startup.bandgap_ic(settings, work))

    # every ratio at 3.2 GHz
    ratio_errors = 0
    vce = []
    for m_code in range(4):
        m = 5 + m_code
        tag = f"ratio_m{m}"
        stop = stop_time(RATIO_FREQUENCY, m)
        text = spice.run(deck(settings, RATIO_FREQUENCY, m_code, RATIO_SWING, stop, tag, vce_lines, hold), work, tag)
        found = spice.measures(text)
        if "vce_max" not in found:
            raise spice.SimulationError(f"{tag}: no vce_max in the log")
        vce.append(found["vce_max"])
        data = spice.read_wrdata(work / f"{tag}.txt", SIGNALS)
        good, _ = divided_correctly(data, RATIO_FREQUENCY, m, vddd)
        print(f"divider: M {m} at 3.2 GHz {'divides correctly' if good else 'WRONG RATIO'}")
        ratio_errors += 0 if good else 1
        if m == 8:
            # power and clk4 duty over the last PERIODS * 32 input cycles
            t = data["time"]
            window = t[-1] - PERIODS * 4 * m / RATIO_FREQUENCY

            def power(*pairs):
                return measure.average_power(t, [(v, data[n]) for v, n in pairs], window)

            div_power = power((vdd, "i_div"))
            conv_power = power((vdd, "i_c2c_a"), (vddd, "i_c2c_d"), (vddd, "i_tspc"))
            sel = t > window
            duty = measure.duty_cycle(t[sel], data["clk4"][sel] - vddd / 2, skip=0)

    # highest input frequency at M = 8, by bisection
    def passes(frequency):
        tag = f"fmax_{frequency / 1e9:.4f}ghz"
        stop = stop_time(frequency, 8)
        spice.run(deck(settings, frequency, 3, FMAX_SWING, stop, tag, hold=hold), work, tag)
        data = spice.read_wrdata(work / f"{tag}.txt", SIGNALS)
        good, _ = divided_correctly(data, frequency, 8, vddd)
        print(f"divider: {frequency / 1e9:.4f} GHz {'divides correctly' if good else 'fails'}")
        return good

    if passes(FMAX_HIGH):
        fmax = FMAX_HIGH
        print("divider: the top of the search range divides correctly, so fmax_ghz is a lower bound")
    elif not passes(FMAX_LOW):
        fmax = 0.0
        print("divider: the bottom of the search range fails")
    else:
        low, high = FMAX_LOW, FMAX_HIGH
        for _ in range(FMAX_STEPS):
            middle = (low + high) / 2
            if passes(middle):
                low = middle
            else:
                high = middle
        fmax = low

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"divider: ngspice CPU {cpu:.0f} s")
    spice.figure("ratio_errors", ratio_errors, "{:d}")
    spice.figure("fmax_ghz", fmax / 1e9)
    spice.figure("div_power_mw", div_power * 1e3)
    spice.figure("conv_power_mw", conv_power * 1e3)
    spice.figure("clk4_duty_pct", duty)
    spice.figure("vce_max_v", measure.worst(vce))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError) as exc:
        print(f"divider: {exc}", file=sys.stderr)
        sys.exit(1)
