"""Output buffer into 100 ohm differential with the ring tuned to 3.2 GHz."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import measure, netlist, spice, startup  # noqa: E402
from benches import ring  # noqa: E402

TARGET_HZ = 3.2e9
TM_START = (128, 192)
TM_STEPS = 2  # secant steps after the two starting points
INTEGRAL_STEPS = 2
INTEGRAL_MID = 512
SETTLE = 5e-9
SEARCH_CYCLES = 12
SEARCH_STEPS_PER_CYCLE = 55
FINAL_CYCLES = 20
FINAL_STEPS_PER_CYCLE = 150
PAD_CAP = "300f"
OUTBUF_PORTS = ["vdda_ob", "0", "i_ob", "vddd", "out_p", "out_n", "pad_p", "pad_n"]


def deck(settings, tm, integral, tag, step, stop, vce_lines, hold):
    vdd = settings["vdd"]
    body = ring.chain(settings, tm, integral, [name for name in ring.UNUSED_BIAS if name != "i_ob"])
    return f"""* output buffer {tag}
{spice.includes(settings)}
.option method=trap

{body}
{chr(10).join(hold)}
Vob vdda_ob 0 {vdd}
Xoutbuf vdda_ob 0 i_ob vddd out_p out_n pad_p pad_n outbuf

* pads and the receiver's 100 ohm termination, off chip
Cpad_p pad_p 0 {PAD_CAP} ; bondpad and ESD estimate
Cpad_n pad_n 0 {PAD_CAP} ; bondpad and ESD estimate
Rterm pad_p pad_n 100

.tran {step:.4g} {stop:.6g} 0 {step:.4g}

.control
set num_threads=1
run
let pad_d = v(pad_p) - v(pad_n)
let ring_i = i(vring)
let ob_i = i(vob)
wrdata {tag}.txt pad_d ring_i ob_i
{chr(10).join(vce_lines)}
.endc
.end
"""


def run(settings, vce_lines, hold, tm, integral, cycles, steps_per_cycle, tag):
    guess = ring.GUESS_HZ_PER_UNIT * ring.units(tm, integral)
    step = 1 / (guess * steps_per_cycle)
    stop = SETTLE + cycles / guess * 1.3
    text = spice.run(deck(settings, tm, integral, tag, step, stop, vce_lines, hold), settings["dir"], tag)
    vce = spice.measures(text).get("vce_max")
    if vce is None:
        raise spice.SimulationError(f"{tag}: no vce_max in the log")
    data = spice.read_wrdata(settings["dir"] / f"{tag}.txt", ["pad_d", "ring_i", "ob_i"])
    t = data["time"]
    sel = t > SETTLE
    f = measure.frequency(t[sel], data["pad_d"][sel], 0.0)
    per_cycle = (np.count_nonzero(sel) - 1) / ((t[sel][-1] - t[sel][0]) * f)
    if per_cycle < 0.9 * steps_per_cycle:
        raise spice.SimulationError(f"{tag}: {per_cycle:.0f} time steps per cycle, fewer than {steps_per_cycle}")
    print(f"outbuf: TM {tm} integral {integral} at {f / 1e9:.4f} GHz")
    return f, vce, data


def secant(x0, f0, x1, f1, low, high):
    if f1 == f0:
        raise measure.MeasureError("two search points at the same frequency")
    x = x1 + (TARGET_HZ - f1) * (x1 - x0) / (f1 - f0)
    return int(np.clip(round(x), low, high))


def smallest_swing(t, diff, t_from):
    """Smallest peak-to-peak over the whole periods after t_from."""
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[edges > t_from]
    if edges.size < 3:
        raise measure.MeasureError("fewer than two whole periods at the pads")
    swings = []
    for start, stop in zip(edges[:-1], edges[1:]):
        sel = (t >= start) & (t <= stop)
        swings.append(float(np.max(diff[sel]) - np.min(diff[sel])))
    return min(swings)


def main():
    settings = spice.corner()
    cells = netlist.read(settings["netlist"])
    terminals = netlist.npn_terminals(cells, "ring", "xring", ring.RING_PORTS)
    terminals += netlist.npn_terminals(cells, "outbuf", "xoutbuf", OUTBUF_PORTS)
    vce_lines = netlist.vce_control(terminals)
    hold = startup.bandgap_ic(settings, settings["dir"])
    vce = []

    def search(tm, integral, tag):
        f, v, _ = run(settings, vce_lines, hold, tm, integral, SEARCH_CYCLES, SEARCH_STEPS_PER_CYCLE, tag)
        vce.append(v)
        return f

    # TM at integral mid, secant steps from two starting codes
    tried = {tm: search(tm, INTEGRAL_MID, f"tm{tm:03d}") for tm in TM_START}
    for _ in range(TM_STEPS):
        (x0, f0), (x1, f1) = sorted(tried.items(), key=lambda item: abs(item[1] - TARGET_HZ))[:2][::-1]
        tm = secant(x0, f0, x1, f1, 0, 255)
        if tm in tried:
            break
        tried[tm] = search(tm, INTEGRAL_MID, f"tm{tm:03d}")
    tm = min(tried, key=lambda x: abs(tried[x] - TARGET_HZ))

    # integral code at that TM, from the TM slope scaled to integral codes
    codes = sorted(tried)
    hz_per_tm = (tried[codes[-1]] - tried[codes[0]]) / (codes[-1] - codes[0])
    hz_per_code = hz_per_tm * ring.INTEGRAL_FULL_SCALE_UNITS / 1024
    found = {INTEGRAL_MID: tried[tm]}
    code = int(np.clip(round(INTEGRAL_MID + (TARGET_HZ - tried[tm]) / hz_per_code), 0, 1023))
    for _ in range(INTEGRAL_STEPS):
        if code in found:
            break
        found[code] = search(tm, code, f"tm{tm:03d}_int{code:04d}")
        (x0, f0), (x1, f1) = sorted(found.items(), key=lambda item: abs(item[1] - TARGET_HZ))[:2][::-1]
        code = secant(x0, f0, x1, f1, 0, 1023)
    integral = min(found, key=lambda x: abs(found[x] - TARGET_HZ))

    # pads at the chosen codes
    f, v, data = run(settings, vce_lines, hold, tm, integral, FINAL_CYCLES, FINAL_STEPS_PER_CYCLE, "final")
    vce.append(v)
    t = data["time"]
    sel = t > SETTLE
    duty = measure.duty_cycle(t[sel], data["pad_d"][sel])
    swing = smallest_swing(t, data["pad_d"], SETTLE)
    vdd = settings["vdd"]
    ring_power = measure.average_power(t, [(vdd, data["ring_i"])], SETTLE)
    outbuf_power = measure.average_power(t, [(vdd, data["ob_i"])], SETTLE)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"outbuf: set to TM {tm}, integral {integral}; ngspice CPU {cpu:.0f} s")
    spice.figure("f_ghz", f / 1e9)
    spice.figure("duty_pct", duty)
    spice.figure("swing_mvppd", swing * 1e3)
    spice.figure("outbuf_power_mw", outbuf_power * 1e3)
    spice.figure("ring_power_mw", ring_power * 1e3)
    spice.figure("vce_max_v", measure.worst(vce))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError) as exc:
        print(f"outbuf: {exc}", file=sys.stderr)
        sys.exit(1)
