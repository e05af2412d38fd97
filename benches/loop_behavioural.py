"""Closed loop with a behavioural DCO, divider and detector around the logic in d_cosim.

This is a development bench. It is not in the sign-off configuration and loads
no kit models.
"""

import argparse
import os
import resource
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import closed_loop, measure, model, spice  # noqa: E402

ROOT = spice.ROOT
COSIM = ROOT / "build/cosim/chetrim_cosim.so"

PERIOD = 10e-9
EDGE = 40e-12
REF_DELAY = 1e-9
VDDD = 1.2
TC_MID = 16
TM_PRESET = 148

RESET_CYCLE = 2  # rst_n released in the middle of this reference cycle
LOGIC_DELAY = 100e-12
BRIDGE_EDGE = 100e-12
DETECTOR_DELAY = 50e-12
MAX_STEP = 0.5e-12  # fb edges are placed to one time step by adc_bridge
GRID = 50e-12
DCO_RELEASE = 2e-9
CHECK_WINDOW = 64  # reference cycles of the logic's frequency check in tracking

# the wrapper's lines in d_cosim order (rtl/chetrim_cosim.sv); clk and bb are
# event nodes of this deck, the rest come through bridges
DIN = closed_loop.DIN
DIGITAL_IN = {"ref": "d_ref", "bb": "d_bb"}
STATIC_IN = [n for n in DIN if n not in DIGITAL_IN]
DOUT = closed_loop.DOUT
INTEGRAL_LINES = closed_loop.INTEGRAL_LINES
SAVED = (["fb_phase", "error"] + INTEGRAL_LINES + [f"l_pg{i}" for i in range(8)] + ["gear0", "gear1", "lock"])
ANALOG_OUT = INTEGRAL_LINES + [f"l_pg{i}" for i in range(8)] + ["gear0", "gear1", "lock"]


def static_levels(m, code):
    """Straps for the preset mode, and the counter's lines.

    The counter is not modelled. Its lines hold the count that a locked loop
    gives over the logic's frequency check, so that check passes.
    """
    levels = closed_loop.strap_levels(TM_PRESET, code)
    levels.update({f"strap_m{i}": ((m - 5) >> i) & 1 for i in range(2)})
    count = CHECK_WINDOW * m
    levels.update({f"cnt{i}": (count >> i) & 1 for i in range(11)})
    levels["ovf"] = 0
    return levels


def dco_offset_expression(corner, band_error_hz):
    """DCO frequency minus N * f_ref in Hz, from the logic's DAC lines and the detector."""
    def bit(node):
        return f"v({node})/{VDDD}"
    code = " + ".join([f"256*{bit(f'l_it{i}')}" for i in range(7)] + [f"{1 << i}*{bit(f'l_ib{i}')}" for i in range(8)])
    pgain = " + ".join(f"{1 << i}*{bit(f'l_pg{i}')}" for i in range(8))
    return (f"{band_error_hz:.6g} + {corner.integral_step_hz:.9g}*({code} - {closed_loop.CODE_MID})"
            f" + (2*{bit('bb')} - 1)*({pgain} + {corner.always_on_codes:.6g})*{corner.pgain_step_hz / 2:.9g}")


def deck(corner, m, band_error_hz, code, start_phase_s, start_cycle, cycles, cosim):
    f_target = 4 * m / PERIOD
    ref_edge = REF_DELAY + EDGE / 2
    start = ref_edge + start_cycle * PERIOD
    stop = start + (cycles + 0.5) * PERIOD

    # The preset code runs the DCO off target before the loop closes, so the
    # start error is set back by the drift up to the first rung.
    preset_offset = band_error_hz + corner.integral_step_hz * (code - closed_loop.CODE_MID)
    error_ic = start_phase_s + preset_offset / f_target * (start - DCO_RELEASE)

    release = REF_DELAY + (RESET_CYCLE + 0.5) * PERIOD
    levels = static_levels(m, code)
    sources = "\n".join(f"V{node} {node} 0 {VDDD if level else 0}" for node, level in levels.items())
    digital_in = " ".join(DIGITAL_IN.get(n, "d_" + n) for n in DIN)

    return f"""* chetrim behavioural loop
.option method=trap reltol=1e-6 abstol=1e-15

* reference, reset, straps and counter lines
Vref ref 0 pulse(0 {VDDD} {REF_DELAY} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Vrst rst_n 0 pwl(0 0 {release} 0 {release + 50e-12} {VDDD})
{sources}

* dco as a time error in ps, integrating its own frequency offset
Cerror error 0 1p
Vdco_en dco_en 0 pwl(0 0 {DCO_RELEASE - 5e-12} 0 {DCO_RELEASE + 5e-12} 1)
Berror 0 error i=-v(dco_en)*({dco_offset_expression(corner, band_error_hz)})/{f_target:.9g}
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
    ref_edges = [start + PERIOD * k for k in range(cycles)]
    fb_edges = measure.crossings(t, data["fb_phase"], 0.0, "rise")
    rows = closed_loop.cycle_table(dict(data, bb=0 * t), ref_edges, fb_edges, VDDD)
    for row in rows:
        del row["bb"]
    return rows


def first_lock(rows):
    hits = [r["cycle"] for r in rows if r["lock"]]
    return hits[0] if hits else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="behavioural loop around the logic in d_cosim")
    parser.add_argument("--corner", default="tt", help="the model's nominal corner whose steps the DCO takes")
    parser.add_argument("--m", type=int, default=8)
    parser.add_argument("--band-error", type=float, default=0.0, help="f(TM) at integral mid-scale minus N*f_ref, Hz")
    parser.add_argument("--phase", type=float, default=200.0, help="start phase error in ps, positive when fb lags")
    parser.add_argument("--offset", type=int, default=-8, help="start integral code minus lock code, LSB")
    parser.add_argument("--cycles", type=int, default=60)
    parser.add_argument("--start-cycle", type=int, default=RESET_CYCLE + 3,
                        help="reference edge at which the first rung acts")
    parser.add_argument("--cosim", type=Path, default=COSIM)
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/loop_behavioural")))
    args = parser.parse_args(argv)

    if not args.cosim.is_file():
        print(f"loop_behavioural: {args.cosim} missing; run make cosim")
        return 1
    corner = replace(model.nominal_corner(args.corner), detector_offset_ps=0.0, detector_hysteresis_ps=0.0,
                     prop_mean_hz=0.0, prop_delay_ns=(DETECTOR_DELAY + BRIDGE_EDGE / 2) * 1e9,
                     integral_delay_ns=(LOGIC_DELAY + BRIDGE_EDGE / 2) * 1e9, bias_start_us=0.0)
    lock_code = closed_loop.CODE_MID - args.band_error / corner.integral_step_hz
    code = int(round(lock_code)) + args.offset
    start = REF_DELAY + EDGE / 2 + args.start_cycle * PERIOD

    spice.run(deck(corner, args.m, args.band_error, code, args.phase * 1e-12, args.start_cycle, args.cycles,
                   args.cosim.resolve()), args.dir, "loop")
    data = spice.read_wrdata(args.dir / "loop.txt", SAVED)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    rows = per_cycle(data, start, args.cycles)
    if rows[0]["pgain"] == 0 or rows[0]["gear"] != 0:
        raise spice.SimulationError("the first rung is not in force at the loop start")
    closed_loop.write_csv(args.dir / "lock.csv", rows)

    shift = 4 * args.m / PERIOD + args.band_error - corner.band_hz(TM_PRESET)
    plant_corner = replace(corner, tm_freq_hz=tuple(f + shift for f in corner.tm_freq_hz))
    expected = closed_loop.model_run(plant_corner, TM_PRESET, code, rows[0]["phase_error_ps"], args.cycles)
    closed_loop.write_csv(args.dir / "model.csv", expected)

    lock = first_lock(rows)
    lock_model = first_lock(expected)
    if lock is None:
        print(f"loop_behavioural: no lock within {args.cycles} reference cycles")
    phase = [r["phase_error_ps"] for r in rows]
    phase_model = [r["phase_error_ps"] for r in expected]
    code_gap = max(abs(a["integral_code"] - b["integral_code"]) for a, b in zip(rows, expected))
    phase_gap = max(abs(a - b) for a, b in zip(phase, phase_model))

    spice.figure("start_phase_ps", phase[0])
    spice.figure("lock_cycles", args.cycles + 1 if lock is None else lock)
    spice.figure("model_lock_cycles", args.cycles + 1 if lock_model is None else lock_model)
    spice.figure("peak_error_ps", measure.peak_error(phase)[0])
    spice.figure("model_peak_error_ps", measure.peak_error(phase_model)[0])
    spice.figure("phase_gap_ps", phase_gap)
    spice.figure("code_gap_lsb", code_gap)
    spice.figure("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, closed_loop.LoopError, ValueError) as exc:
        print(f"loop_behavioural: {exc}")
        sys.exit(1)
