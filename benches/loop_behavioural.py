"""Closed loop with a behavioural DCO, divider and detector around the logic in d_cosim.

This is a development bench. It is not in the sign-off configuration and loads
no kit models.
"""

import argparse
import csv
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import measure, model, spice  # noqa: E402

ROOT = spice.ROOT
COSIM = ROOT / "build/cosim/chetrim_cosim.so"

PERIOD = 10e-9
EDGE = 40e-12
REF_DELAY = 1e-9
VDDD = 1.2
TC_MID = 16
TM_PRESET = 148

RESET_CYCLE = 2  # rst_n released in the middle of this reference cycle
START_CYCLE = RESET_CYCLE + 3  # release edge plus the logic's two-cycle wait
LOGIC_DELAY = 100e-12
BRIDGE_EDGE = 100e-12
DETECTOR_DELAY = 50e-12
MAX_STEP = 0.5e-12  # fb edges are placed to one time step by adc_bridge
GRID = 50e-12
DCO_RELEASE = 2e-9

# d_cosim takes every vector MSB first, inputs in din order and the outputs as
# dout_dac, dout_loop, dout_status (rtl/chetrim_cosim.sv)
DIN = ([f"cfg_tc{i}" for i in range(4, -1, -1)] + ["cfg_m1", "cfg_m0"]
       + [f"cfg_int{i}" for i in range(9, -1, -1)] + [f"cfg_tm{i}" for i in range(7, -1, -1)]
       + ["cfg_preset", "bb", "rst_n", "clk"])
DIGITAL_IN = {"bb": "d_bb", "clk": "d_ref"}
STATIC_IN = [n for n in DIN if n not in DIGITAL_IN]
DOUT = ([f"tmc{i}" for i in range(14, -1, -1)] + [f"tmf{i}" for i in range(14, -1, -1)]
        + [f"pg{i}" for i in range(7, -1, -1)] + [f"it{i}" for i in range(6, -1, -1)]
        + [f"ib{i}" for i in range(6, -1, -1)]
        + [f"code{i}" for i in range(9, -1, -1)] + ["gear1", "gear0", "lock", "div_rst_n", "en"]
        + [f"tc{i}" for i in range(4, -1, -1)] + ["m1", "m0"])
SAVED = ["fb_phase", "error"] + [f"code{i}" for i in range(10)] + [f"pg{i}" for i in range(8)] + ["gear0", "gear1", "lock"]
ANALOG_OUT = ([f"pg{i}" for i in range(8)] + [f"it{i}" for i in range(7)] + [f"ib{i}" for i in range(7)]
              + [f"code{i}" for i in range(10)] + ["gear0", "gear1", "lock"])


def static_levels(m, code):
    levels = []
    for name, value, width in (("cfg_tc", TC_MID, 5), ("cfg_m", m - 5, 2), ("cfg_int", code, 10), ("cfg_tm", TM_PRESET, 8)):
        levels += [(f"{name}{i}", (value >> i) & 1) for i in range(width)]
    return levels + [("cfg_preset", 1)]


def dco_offset_expression(params):
    """DCO frequency minus N * f_ref in Hz, from the logic's DAC lines and the detector."""
    def bit(node):
        return f"v({node})/{VDDD}"
    code = " + ".join([f"128*{bit(f'it{i}')}" for i in range(7)] + [f"{1 << i}*{bit(f'ib{i}')}" for i in range(7)])
    pgain = " + ".join(f"{1 << i}*{bit(f'pg{i}')}" for i in range(8))
    return (f"{params.band_error_hz:.6g} + {params.integral_step_hz:.9g}*({code} - {model.MID_CODE})"
            f" + (2*{bit('bb')} - 1)*({pgain})*{params.pgain_step_hz / 2:.9g}")


def deck(params, code, start_phase_s, cycles, cosim):
    f_target = params.f_target_hz
    ref_edge = REF_DELAY + EDGE / 2
    start = ref_edge + START_CYCLE * PERIOD
    stop = start + (cycles + 0.5) * PERIOD

    # The preset code runs the DCO off target before the loop closes, so the
    # start error is set back by the drift up to the first rung. The drift is
    # held until the bridges show the preset, since they start from code 0.
    preset_offset = params.band_error_hz + params.integral_step_hz * (code - model.MID_CODE)
    error_ic = start_phase_s + preset_offset / f_target * (start - DCO_RELEASE)

    release = REF_DELAY + (RESET_CYCLE + 0.5) * PERIOD
    levels = "\n".join(f"V{node} {node} 0 {VDDD if level else 0}" for node, level in static_levels(params.m, code))

    digital_in = " ".join(DIGITAL_IN.get(n, "d_" + n) for n in DIN)

    return f"""* chetrim behavioural loop
.option method=trap reltol=1e-6 abstol=1e-15

* reference, resets and static configuration
Vref ref 0 pulse(0 {VDDD} {REF_DELAY} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Vrst rst_n 0 pwl(0 0 {release} 0 {release + 50e-12} {VDDD})
{levels}

* dco as a time error in ps, integrating its own frequency offset
Cerror error 0 1p
Vdco_en dco_en 0 pwl(0 0 {DCO_RELEASE - 5e-12} 0 {DCO_RELEASE + 5e-12} 1)
Berror 0 error i=-v(dco_en)*({dco_offset_expression(params)})/{f_target:.9g}
.ic v(error)={error_ic * 1e12:.6f}

* divide by N on the phase, so fb rises where the time error meets a reference period
Bfb fb_phase 0 v=1e3*sin(6.283185307179586*({1 / PERIOD:.9g}*(time - {ref_edge:.6g}) - v(error)*{1e-12 / PERIOD:.9g}))

* bang-bang detector, bb high when fb is still low at the rising ref edge
Aref [ref] [d_ref] adc_ref
.model adc_ref adc_bridge(in_low={VDDD / 2} in_high={VDDD / 2} rise_delay=1p fall_delay=1p)
Afb [fb_phase] [d_fb] adc_fb
.model adc_fb adc_bridge(in_low=-1e-3 in_high=1e-3 rise_delay=1p fall_delay=1p)
Adet d_fb d_ref NULL NULL d_fb_seen d_bb detector
.model detector d_dff(clk_delay={DETECTOR_DELAY} set_delay={DETECTOR_DELAY} reset_delay={DETECTOR_DELAY} rise_delay=1p fall_delay=1p ic=0)
Abb [d_bb] [bb] dac_logic

* logic
Ain [{' '.join(STATIC_IN)}] [{' '.join('d_' + n for n in STATIC_IN)}] adc_logic
.model adc_logic adc_bridge(in_low={0.4 * VDDD:.4g} in_high={0.6 * VDDD:.4g} rise_delay=1p fall_delay=1p)
Alogic [{digital_in}] [{' '.join('d_' + n for n in DOUT)}] logic_model
.model logic_model d_cosim(simulation="{cosim}" delay={LOGIC_DELAY})
Aout [{' '.join('d_' + n for n in ANALOG_OUT)}] [{' '.join(ANALOG_OUT)}] dac_logic
.model dac_logic dac_bridge(out_low=0 out_high={VDDD} out_undef={VDDD / 2} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE} input_load=1f)

.tran {GRID} {stop} 0 {MAX_STEP} uic

.control
set num_threads=1
save {' '.join(f'v({n})' for n in SAVED)}
run
linearize
wrdata loop.txt {' '.join(f'v({n})' for n in SAVED)}
.endc
.end
"""


def per_cycle(data, start, cycles):
    """Phase error, code, gear, pgain and lock at each reference edge from the loop start."""
    t = data["time"]
    ref_edges = start + PERIOD * np.arange(cycles)
    fb_edges = measure.crossings(t, data["fb_phase"], 0.0, "rise")
    errors = measure.phase_errors(ref_edges, fb_edges, PERIOD)

    def word(prefix, width, at):
        return sum(int(np.interp(at, t, data[f"{prefix}{i}"]) > VDDD / 2) << i for i in range(width))

    rows = []
    for k, (edge, error) in enumerate(zip(ref_edges, errors)):
        sample = edge + PERIOD / 2
        rows.append({
            "cycle": k,
            "phase_error_ps": error * 1e12,
            "integral_code": word("code", 10, sample),
            "gear": word("gear", 2, sample),
            "pgain": word("pg", 8, sample),
            "lock": int(np.interp(sample, t, data["lock"]) > VDDD / 2),
        })
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def ladder(text):
    """Rungs written as pgain/step/cycles, comma separated."""
    try:
        return tuple(model.Rung(*(int(v) for v in rung.split("/"))) for rung in text.split(","))
    except (TypeError, ValueError) as exc:
        raise argparse.ArgumentTypeError(f"rungs are pgain/step/cycles, not {text!r}") from exc


def first_lock(rows):
    hits = [r["cycle"] for r in rows if r["lock"]]
    return hits[0] if hits else None


def main(argv=None):
    defaults = model.LoopParams()
    parser = argparse.ArgumentParser(description="behavioural loop around the logic in d_cosim")
    parser.add_argument("--m", type=int, default=8)
    parser.add_argument("--kdco", type=float, default=defaults.kdco_hz_per_unit,
                        help="DCO gain in Hz per unit current u at the sum node (from benches/ring.py)")
    parser.add_argument("--band-error", type=float, default=0.0, help="f(TM) at integral mid-scale minus N*f_ref, Hz")
    parser.add_argument("--phase", type=float, default=200.0, help="start phase error in ps, positive when fb lags")
    parser.add_argument("--offset", type=int, default=-8, help="start integral code minus lock code, LSB")
    parser.add_argument("--cycles", type=int, default=60)
    parser.add_argument("--ladder", type=ladder, default=defaults.ladder,
                        help="the rungs built into the cosim library, as pgain/step/cycles,...")
    parser.add_argument("--tracking-base", type=int, default=defaults.tracking_base)
    parser.add_argument("--tracking-step", type=int, default=defaults.tracking_step)
    parser.add_argument("--cosim", type=Path, default=COSIM)
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/loop_behavioural")))
    args = parser.parse_args(argv)

    if not args.cosim.is_file():
        print(f"loop_behavioural: {args.cosim} missing; run make cosim")
        return 1
    params = model.LoopParams(m=args.m, kdco_hz_per_unit=args.kdco, band_error_hz=args.band_error,
                              ladder=args.ladder, tracking_base=args.tracking_base, tracking_step=args.tracking_step,
                              prop_delay_ns=(DETECTOR_DELAY + BRIDGE_EDGE / 2) * 1e9,
                              integral_delay_ns=(LOGIC_DELAY + BRIDGE_EDGE / 2) * 1e9)
    code = model.MID_CODE + args.offset
    start = REF_DELAY + EDGE / 2 + START_CYCLE * PERIOD

    spice.run(deck(params, code, args.phase * 1e-12, args.cycles, args.cosim.resolve()), args.dir, "loop")
    data = spice.read_wrdata(args.dir / "loop.txt", SAVED)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    rows = per_cycle(data, start, args.cycles)
    if rows[0]["pgain"] == 0 or rows[0]["gear"] != 0:
        raise spice.SimulationError("the first rung is not in force at the loop start")
    write_csv(args.dir / "lock.csv", rows)

    reference = model.simulate(params, rows[0]["phase_error_ps"], args.offset, args.cycles)
    expected = reference.table()
    write_csv(args.dir / "model.csv", expected)

    lock = first_lock(rows)
    lock_model = first_lock(expected)
    if lock is None:
        print(f"loop_behavioural: no lock within {args.cycles} reference cycles")
    peak = max(abs(r["phase_error_ps"]) for r in rows[1:])
    peak_model = max(abs(r["phase_error_ps"]) for r in expected[1:])
    code_gap = max(abs(a["integral_code"] - b["integral_code"]) for a, b in zip(rows, expected))
    phase_gap = max(abs(a["phase_error_ps"] - b["phase_error_ps"]) for a, b in zip(rows, expected))

    spice.figure("start_phase_ps", rows[0]["phase_error_ps"])
    spice.figure("lock_cycles", args.cycles + 1 if lock is None else lock)
    spice.figure("model_lock_cycles", args.cycles + 1 if lock_model is None else lock_model)
    spice.figure("peak_error_ps", peak)
    spice.figure("model_peak_error_ps", peak_model)
    spice.figure("phase_gap_ps", phase_gap)
    spice.figure("code_gap_lsb", code_gap)
    spice.figure("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as exc:
        print(f"loop_behavioural: {exc}")
        sys.exit(1)
