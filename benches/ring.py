"""Ring tuning over TM and integral codes, open loop, with the bias chain and DACs on transistors."""

import csv
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import measure, netlist, spice, startup  # noqa: E402

TM_CODES = (0, 1, 15, 16, 32, 64, 127, 128, 192, 254, 255)
INTEGRAL_CODES = (0, 1024, 2047)
OVERLAP_PAIRS = ((0, 1), (15, 16), (127, 128), (254, 255))
TC_MID = 16
FLOOR_UNITS = 76
INTEGRAL_FULL_SCALE_UNITS = 48
INTEGRAL_STEPS = 2048
INTEGRAL_TOP = INTEGRAL_STEPS - 1
SETTLE = 5e-9  # the ring starts within 2 ns at tt
CYCLES = 12  # measured after SETTLE
STEPS_PER_CYCLE = 55
GUESS_HZ_PER_UNIT = 13e6 * 1.3  # sets the time step only, with room for the fast corner
MIN_SWING = 0.2  # differential peak-to-peak at div that counts as running
PARALLEL = 2
UNUSED_BIAS = ("i_div", "i_c2c", "i_pd", "i_ob")
RING_PORTS = ["vdda_ring", "0", "sum", "i_ring", "div_p", "div_n", "out_p", "out_n"]


def units(tm, integral):
    """Nominal summing-node current in DAC units."""
    return FLOOR_UNITS + 16 * (tm >> 4) + (tm & 15) + INTEGRAL_FULL_SCALE_UNITS * integral / INTEGRAL_STEPS


def lines(count, asserted):
    return " ".join("vddd" if i < asserted else "0" for i in range(count))


def binary(code, bits):
    return " ".join("vddd" if (code >> i) & 1 else "0" for i in range(bits))


def chain(settings, tm, integral, diode_loads=UNUSED_BIAS, tc=TC_MID):
    """Supplies, bias, DACs and ring at static codes; the ring has its own supply source."""
    vdd, vddd = settings["vdd"], settings["vddd"]
    if not 0 <= integral <= INTEGRAL_TOP:
        raise ValueError(f"integral code {integral} outside 0 to {INTEGRAL_TOP}")
    trim = binary(tc, 5)
    coarse = lines(15, tm >> 4)
    fine = lines(15, tm & 15)
    thermometer = lines(7, integral >> 8)
    low_bits = binary(integral & 255, 8)
    loads = "\n".join(
        f"XM{name} {name} {name} 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u" for name in diode_loads
    )
    return f"""Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vring vdda_ring 0 {vdd}

* bias, unused outputs into copies of their input diodes
Xbandgap vdda vddd 0 vddd {trim} i_cdac i_idac i_prop i_ring i_div i_c2c i_pd i_ob bandgap
{loads}

* static codes; pgain = 0 with bb held in the up state
Xcoarse vdda vddd 0 i_cdac sum {coarse} {fine} coarse_dac
Xintegral vdda vddd 0 i_idac sum {thermometer} {low_bits} integral_dac
Vbb_p bb_p 0 {vdd - 0.1:.4g}
Vbb_n bb_n 0 {vdd - 0.5:.4g}
Xprop vdda 0 i_prop sum bb_p bb_n {binary(0, 8)} prop_switch

Xring vdda_ring 0 sum i_ring div_p div_n out_p out_n ring

* cml_div4 input: 150 fF coupling caps into about 20 fF of base, plus 10 fF of wire
Cload_div_p div_p 0 28f
Cload_div_n div_n 0 28f
"""


def free_run(settings, title, chain_text, hold, step, stop, control):
    """A free-running deck of the chain with its ring loaded as in the loop, control lines after run."""
    return f"""* {title}
{spice.includes(settings)}
.option method=trap

{chain_text}
{chr(10).join(hold)}

* outbuf input: Nx=4 pair bases and wire
Cload_out_p out_p 0 40f
Cload_out_n out_n 0 40f

.tran {step:.4g} {stop:.6g} 0 {step:.4g}

.control
set num_threads=1
run
let div_d = v(div_p) - v(div_n)
{chr(10).join(control)}
.endc
.end
"""


def deck(settings, tm, integral, tag, step, stop, vce_lines, hold):
    # Every run starts from the DC operating point with nothing to kick the ring, so each run is also a
    # start-up test. Supplies are not ramped, since the bandgap's own start-up would set the run time.
    control = ["let ring_i = i(vring)", f"wrdata {tag}.txt div_d v(sum) ring_i v(xring.tail1)"] + list(vce_lines)
    return free_run(settings, f"ring tuning {tag}", chain(settings, tm, integral), hold, step, stop, control)


def simulate(settings, terminals, hold, tm, integral):
    """One static-code run: (frequency or None, highest VCE, mean sum voltage, lowest tail voltage)."""
    work = settings["dir"]
    tag = f"tm{tm:03d}_int{integral:04d}"
    guess = GUESS_HZ_PER_UNIT * units(tm, integral)
    step = 1 / (guess * STEPS_PER_CYCLE)
    stop = SETTLE + CYCLES / guess * 1.3
    text = spice.run(deck(settings, tm, integral, tag, step, stop, netlist.vce_control(terminals), hold), work, tag)
    vce = spice.measures(text).get("vce_max")
    if vce is None:
        raise spice.SimulationError(f"{tag}: no vce_max in the log")
    data = spice.read_wrdata(work / f"{tag}.txt", ["div_d", "sum", "ring_i", "tail"])
    t = data["time"]
    sel = t > SETTLE
    if np.count_nonzero(sel) < 2:
        raise spice.SimulationError(f"{tag}: run ended before the measurement window")
    sum_v = float(np.mean(data["sum"][sel]))
    tail_v = float(np.min(data["tail"][sel]))
    if measure.peak_to_peak(t, data["div_d"], SETTLE) < MIN_SWING:
        return None, vce, sum_v, tail_v
    try:
        f = measure.frequency(t[sel], data["div_d"][sel], 0.0)
    except measure.MeasureError:
        return None, vce, sum_v, tail_v
    window = t[sel][-1] - t[sel][0]
    per_cycle = (np.count_nonzero(sel) - 1) / (window * f)
    if per_cycle < 50:
        raise spice.SimulationError(f"{tag}: {per_cycle:.0f} time steps per cycle, fewer than 50")
    return f, vce, sum_v, tail_v


def main():
    settings = spice.corner()
    work = settings["dir"]
    cells = netlist.read(settings["netlist"])
    terminals = netlist.npn_terminals(cells, "ring", "xring", RING_PORTS)
    hold = startup.bandgap_ic(settings, work)

    codes = [(tm, integral) for tm in TM_CODES for integral in INTEGRAL_CODES]
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda c: simulate(settings, terminals, hold, *c), codes))

    freq, vce, sums, tails, fails = {}, [], [], [], 0
    with open(work / "ring_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["tm", "integral", "units", "f_hz", "sum_v", "vce_max_v", "tail_min_v"])
        for (tm, integral), (f, v, sum_v, tail_v) in zip(codes, results):
            vce.append(v)
            sums.append(sum_v)
            tails.append(tail_v)
            writer.writerow([tm, integral, f"{units(tm, integral):.4f}", "" if f is None else f"{f:.6e}", f"{sum_v:.4f}", f"{v:.4f}",
                             f"{tail_v:.4f}"])
            if f is None:
                fails += 1
                print(f"ring: TM {tm} integral {integral} did not oscillate")
            else:
                freq[tm, integral] = f
                print(f"ring: TM {tm} integral {integral} at {f / 1e9:.4f} GHz, sum {sum_v:.3f} V")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ring: {len(codes)} runs, ngspice CPU {cpu:.0f} s")
    spice.figure("startup_fails", fails, "{:d}")
    spice.figure("vce_max_v", measure.worst(vce))
    spice.figure("sum_min_v", measure.worst(sums, min))
    spice.figure("sum_max_v", measure.worst(sums))
    spice.figure("tail_min_v", measure.worst(tails, min))
    if fails:
        return 1

    overlap = []
    for low, high in OVERLAP_PAIRS:
        width = freq[high, INTEGRAL_TOP] - freq[high, 0]
        overlap.append(100 * (freq[low, INTEGRAL_TOP] - freq[high, 0]) / width)
    x = np.array([units(*c) for c in codes])
    y = np.array([freq[c] for c in codes])
    slope, intercept = np.polyfit(x, y, 1)
    lsb = (freq[128, INTEGRAL_TOP] - freq[128, 0]) / INTEGRAL_TOP

    spice.figure("fmin_ghz", freq[0, 0] / 1e9)
    spice.figure("fmax_ghz", freq[255, INTEGRAL_TOP] / 1e9)
    spice.figure("f_tm0_ghz", freq[0, INTEGRAL_STEPS // 2] / 1e9)
    spice.figure("f_tm255_ghz", freq[255, INTEGRAL_STEPS // 2] / 1e9)
    spice.figure("overlap_pct", measure.worst(overlap, min))
    spice.figure("k_mhz_per_unit", slope / 1e6)
    spice.figure("k_offset_ghz", intercept / 1e9)
    spice.figure("integral_lsb_mhz", lsb / 1e6)
    spice.figure("integral_step_mhz", lsb / 1e6)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError) as exc:
        print(f"ring: {exc}", file=sys.stderr)
        sys.exit(1)
