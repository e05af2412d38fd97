"""Closed loop on transistors at 3.2 GHz (M = 8), with the logic in d_cosim.

The loop starts in band from its preset codes and bias voltages, with the
integral code eight LSB below its lock value and the divided clock 200 ps
behind the reference, and runs a fixed count of reference cycles.
"""

import csv
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import measure, netlist, spice, startup  # noqa: E402

ROOT = spice.ROOT
COSIM = ROOT / "build/cosim/chetrim_cosim.so"
TOP = ROOT / "blocks/chetrim_analog.sp"

PERIOD = 10e-9
EDGE = 40e-12
M_CODE = 3  # M = 8, N = 32, 3.2 GHz
TC_MID = 16

# in-band preset at tt and the integral code at which the loop at that preset
# runs at 3.2 GHz, from the open-loop run of this bench (schematic)
PRESETS = {"tt": {"tm": 153, "lock_code": 499}}
INTEGRAL_OFFSET = -8
PHASE_ERROR = 200e-12  # fb behind ref

RUN_CYCLES = 50
RESET_CYCLE = 0  # logic reset released in the middle of this reference cycle
START_CYCLE = RESET_CYCLE + 3  # first rung: release edge plus the logic's two-cycle wait
DIVIDER_RELEASE = 2e-9
STEP = 6.25e-12  # 50 steps a ring cycle at 3.2 GHz
KICK = 0.05  # initial imbalance of the first ring stage, V

# d_cosim takes every vector MSB first, inputs in din order and the outputs as
# dout_dac, dout_loop, dout_status (rtl/chetrim_cosim.sv)
DIN = ([f"cfg_tc{i}" for i in range(4, -1, -1)] + ["cfg_m1", "cfg_m0"]
       + [f"cfg_int{i}" for i in range(9, -1, -1)] + [f"cfg_tm{i}" for i in range(7, -1, -1)]
       + ["cfg_preset", "bb", "rst_n", "ref"])
DOUT = ([f"tmc{i}" for i in range(14, -1, -1)] + [f"tmf{i}" for i in range(14, -1, -1)]
        + [f"l_pg{i}" for i in range(7, -1, -1)] + [f"l_it{i}" for i in range(6, -1, -1)]
        + [f"l_ib{i}" for i in range(6, -1, -1)]
        + [f"code{i}" for i in range(9, -1, -1)] + ["gear1", "gear0", "lock", "div_rst_logic", "en"]
        + [f"tc{i}" for i in range(4, -1, -1)] + ["m1", "m0"])

CORE_PORTS = (
    ["vdda", "vddd", "0", "ref", "en"] + [f"tc{i}" for i in range(5)]
    + [f"tmc{i}" for i in range(15)] + [f"tmf{i}" for i in range(15)]
    + [f"l_it{i}" for i in range(7)] + [f"l_ib{i}" for i in range(7)]
    + [f"l_pg{i}" for i in range(8)]
    + ["m0", "m1", "div_rst_n", "bb", "pad_p", "pad_n"]
)


def config_levels(tm, code):
    """Static configuration inputs of the logic, {node: 0 or 1}."""
    levels = {"cfg_preset": 1}
    for name, value, width in (("cfg_tc", TC_MID, 5), ("cfg_m", M_CODE, 2), ("cfg_int", code, 10), ("cfg_tm", tm, 8)):
        levels.update({f"{name}{i}": (value >> i) & 1 for i in range(width)})
    return levels


def preset_outputs(tm, code):
    """Logic outputs while it holds the presets, {node: 0 or 1}: the decodes of rtl/."""
    out = {f"tmc{i}": int(i < tm >> 4) for i in range(15)}
    out.update({f"tmf{i}": int(i < tm & 15) for i in range(15)})
    out.update({f"l_it{i}": int(i < code >> 7) for i in range(7)})
    out.update({f"l_ib{i}": (code >> i) & 1 for i in range(7)})
    out.update({f"l_pg{i}": 0 for i in range(8)})
    out.update({f"code{i}": (code >> i) & 1 for i in range(10)})
    out.update({"gear1": 0, "gear0": 0, "lock": 0, "div_rst_logic": 0, "en": 1})
    out.update({f"tc{i}": (TC_MID >> i) & 1 for i in range(5)})
    out.update({"m1": (M_CODE >> 1) & 1, "m0": M_CODE & 1})
    return out


def common(settings, ref_delay, reset_release, divider_release, top=TOP):
    vddd = settings["vddd"]
    return f"""{spice.includes(settings, stdcells=True, extra=[top])}
.option method=trap

Vdda vdda 0 {settings['vdd']}
Vddd vddd 0 {vddd}
Vbench vbench 0 {vddd}

* reference behind a kit buffer
Vrefsrc refsrc 0 pulse(0 {vddd} {ref_delay} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Xrefbuf ref refsrc vbench 0 sg13g2_buf_2
Cw_ref ref 0 10f ; reference routing to the detector and the logic

* resets; the divider's own release places the divided clock apart from the reference
Vrst rst_n 0 pwl(0 0 {reset_release} 0 {reset_release + 50e-12} {vddd})
Vdivrst divrst_src 0 pwl(0 0 {divider_release} 0 {divider_release + 50e-12} {vddd})
Xdivrstbuf div_rst_n divrst_src vbench 0 sg13g2_buf_1

* device under test
Xcore {' '.join(CORE_PORTS)} chetrim_analog

* output load, 100 ohm differential
Rload pad_p pad_n 100
Cpad_p pad_p 0 200f
Cpad_n pad_n 0 200f
"""


def held_top(work, currents):
    """A copy of the analog top whose bandgap is replaced by its own output currents."""
    text = TOP.read_text()
    line = next(row for row in text.splitlines() if row.lower().startswith("xbandgap "))
    sources = "\n".join(f"Ihold_{name} vdda {name} {currents[name]:.6g}" for name in startup.OUTPUTS)
    path = Path(work) / "chetrim_analog_held.sp"
    path.write_text(text.replace(line, sources))
    return path


def operating_point_deck(settings, tm, code, top):
    """The loop at rest with the logic's outputs held at the presets by sources."""
    vddd = settings["vddd"]
    held = "\n".join(f"V{node} {node} 0 {vddd if level else 0}" for node, level in preset_outputs(tm, code).items())
    return f"""* chetrim loop operating point
{common(settings, 1.0, 1.0, 1.0, top)}
{held}

.control
set num_threads=1
op
print all > op.txt
.endc
.end
"""


def start_point(settings, tm, code, work):
    """Node voltages of the loop at rest with its presets.

    The loop's operating point is solved around the bandgap's own output
    currents (chetrim/startup.py), and the bandgap once more at the voltages
    that the blocks give its outputs.
    """
    _, currents = startup.bandgap_point(settings, work)
    spice.run(operating_point_deck(settings, tm, code, held_top(work, currents)), work, "op")
    loop_op = startup.read_op(work / "op.txt")
    outputs = {name: loop_op[f"xcore.{name}"] for name in startup.OUTPUTS}
    inner, _ = startup.bandgap_point(settings, work, outputs)

    voltages = {k: v for k, v in loop_op.items() if "#" not in k}
    voltages.update({f"xcore.xbandgap.{k}": v for k, v in inner.items()})
    return voltages


def loop_deck(settings, tm, code, ref_delay, stop, start, saves, vce_lines, tag, hold_reset=False):
    vddd = settings["vddd"]
    reset_release = 2 * stop if hold_reset else ref_delay + (RESET_CYCLE + 0.5) * PERIOD
    config = "\n".join(f"V{node} {node} 0 {vddd if level else 0}"
                       for node, level in config_levels(tm, code).items() if node != "cfg_preset")
    start = dict(start)
    start["xcore.xring.stage1_p"] += KICK
    ic_lines = [f".ic v({node})={volts:.6g}" for node, volts in sorted(start.items())]
    return f"""* chetrim closed loop {tag}
{common(settings, ref_delay, reset_release, DIVIDER_RELEASE)}

* logic configuration; cfg_preset rises at once so the presets reach the
* blocks within 0.1 ns of the start, before anything is measured
{config}
Vcfg_preset cfg_preset 0 pwl(0 0 1p {vddd})

* logic in d_cosim
Aadc [{' '.join(DIN)}] [{' '.join('d_' + n for n in DIN)}] adc_logic
Alogic [{' '.join('d_' + n for n in DIN)}] [{' '.join('d_' + n for n in DOUT)}] logic_model
Adac [{' '.join('d_' + n for n in DOUT)}] [{' '.join(DOUT)}] dac_logic
.model adc_logic adc_bridge(in_low={0.4 * vddd:.4g} in_high={0.6 * vddd:.4g} rise_delay=1p fall_delay=1p)
.model dac_logic dac_bridge(out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=100p t_fall=100p input_load=1f)
.model logic_model d_cosim(simulation="{COSIM}" delay=1p)

* start from the operating point with the presets applied; the logic then
* holds the blocks at the same codes within 0.1 ns
{chr(10).join(ic_lines)}

.tran {STEP} {stop} 0 {STEP}

.control
set num_threads=1
save {' '.join(saves)}
run
wrdata {tag}.txt v(ref) v(xcore.fb) v(lock) v(gear0) v(gear1) {' '.join(f'v(code{i})' for i in range(10))} i(vdda) i(vddd)
{chr(10).join(vce_lines)}
.endc
.end
"""


def read_run(path):
    names = ["ref", "fb", "lock", "gear0", "gear1"] + [f"code{i}" for i in range(10)] + ["i_vdda", "i_vddd"]
    return spice.read_wrdata(path, names)


def main():
    settings = spice.corner()
    work = settings["dir"]
    if settings["name"] not in PRESETS:
        print(f"loop: no in-band preset for corner {settings['name']}; the loop is closed at tt only")
        return 1
    if not COSIM.is_file():
        print(f"loop: {COSIM} missing; run make cosim")
        return 1
    preset = PRESETS[settings["name"]]
    tm = preset["tm"]
    code = preset["lock_code"] + INTEGRAL_OFFSET
    vddd = settings["vddd"]

    cells = netlist.read(settings["netlist"], TOP)
    terminals = netlist.npn_terminals(cells, "chetrim_analog", "xcore", CORE_PORTS)
    vce_lines = netlist.vce_control(terminals)
    saves = ["v(ref)", "v(xcore.fb)", "v(lock)", "v(gear0)", "v(gear1)", "i(vdda)", "i(vddd)"]
    saves += [f"v(code{i})" for i in range(10)]
    saves += [f"v({n})" for n in netlist.saved_nodes(terminals)]

    start = start_point(settings, tm, code, work)

    # open-loop run with the logic held in reset: the divided clock's edges do
    # not depend on the reference while the presets hold, so they place it
    probe_stop = (START_CYCLE + 1.5) * PERIOD
    spice.run(loop_deck(settings, tm, code, 0.5e-9, probe_stop, start, saves, [], "probe", hold_reset=True),
              work, "probe")
    probe = read_run(work / "probe.txt")
    fb_edges = measure.crossings(probe["time"], probe["fb"], vddd / 2, "rise")
    ref_probe = measure.crossings(probe["time"], probe["ref"], vddd / 2, "rise")
    if ref_probe.size == 0 or fb_edges.size < 2:
        raise spice.SimulationError("the open-loop run shows no reference edge or fewer than two divided edges")
    fb_period = fb_edges[-1] - fb_edges[-2]
    print(f"loop: divided clock period {fb_period * 1e9:.4f} ns in the open-loop run")
    buffer_delay = ref_probe[0] - (0.5e-9 + EDGE / 2)
    offset = START_CYCLE * PERIOD + EDGE / 2 + buffer_delay
    usable = fb_edges[fb_edges - PHASE_ERROR - offset >= 0.2e-9]
    if usable.size == 0:
        raise spice.SimulationError("no divided clock edge near the loop start")
    ref_start = usable[0] - PHASE_ERROR
    ref_delay = ref_start - offset
    print(f"loop: reference delay {ref_delay * 1e9:.3f} ns, loop starts at {ref_start * 1e9:.3f} ns")

    stop = ref_start + (RUN_CYCLES + 0.6) * PERIOD
    spice.run(loop_deck(settings, tm, code, ref_delay, stop, start, saves, vce_lines, "loop"), work, "loop")
    run = read_run(work / "loop.txt")
    text = (work / "loop.log").read_text()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    t = run["time"]
    ref_seen = measure.crossings(t, run["ref"], vddd / 2, "rise")
    fb_seen = measure.crossings(t, run["fb"], vddd / 2, "rise")
    ref_loop = ref_seen[ref_seen > ref_start - PERIOD / 2][:RUN_CYCLES]
    if ref_loop.size < RUN_CYCLES:
        raise spice.SimulationError(f"{ref_loop.size} reference edges in the loop window")
    errors = measure.phase_errors(ref_loop, fb_seen, PERIOD)

    def word(prefix, width, at):
        return sum(int(np.interp(at, t, run[f"{prefix}{i}"]) > vddd / 2) << i for i in range(width))

    cycles = []
    for k, (r, e) in enumerate(zip(ref_loop, errors)):
        sample = r + PERIOD / 2
        cycles.append((k, e * 1e12, word("code", 10, sample), word("gear", 2, sample),
                       int(np.interp(sample, t, run["lock"]) > vddd / 2)))

    with open(work / "lock.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "phase_error_ps", "integral_code", "gear", "lock"])
        writer.writerows(cycles)

    first, drops = measure.lock_figures([c[4] for c in cycles])
    if first is None:
        print(f"loop: no lock within {RUN_CYCLES} reference cycles")
        lock_cycles = RUN_CYCLES + 1
    else:
        lock_cycles = first

    power = measure.average_power(t, [(settings["vdd"], run["i_vdda"]), (vddd, run["i_vddd"])],
                                  t[-1] - 10 * PERIOD)

    found = spice.measures(text)
    if "vce_max" not in found:
        raise spice.SimulationError("highest VCE was not printed")

    spice.figure("lock_cycles", lock_cycles)
    spice.figure("lock_drops", drops)
    spice.figure("power_mw", power * 1e3)
    spice.figure("vce_max_v", found["vce_max"])
    spice.figure("start_phase_ps", cycles[0][1])
    spice.figure("lock_code", float(np.mean([c[2] for c in cycles[-10:]])))
    spice.figure("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError) as exc:
        print(f"loop: {exc}")
        sys.exit(1)
