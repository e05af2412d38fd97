"""Cold start, dither and lock from presets: the logic's Python mirror closed around the plant."""

import copy
import csv
import importlib
import math
import sys
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass, field

from chetrim import jitter, model, spice

TRACE_COLUMNS = ("cycle", "time_us", "target_hz", "state", "gear", "tm", "code", "pgain", "div_rst_n", "cnt_en",
                 "cnt_clr", "count", "overflow", "bb", "phase_ps", "f_hz", "lock", "fail")

# cold start
COLD_CYCLES = 3000
DIV4_PHASES = tuple(k / 8 for k in range(8))
REF_PHASES = tuple(k / 4 for k in range(4))
RESIDUALS = (0.02, 0.25, 0.5, 0.75, 0.98)

# a lock counts only if it holds with the phase inside this bound for the cycles after it
CONFIRM_CYCLES = 100
CONFIRM_BOUND_PS = 100.0

# dither in tracking
DITHER_SETTLE = 500
DITHER_CYCLES = 1500
LOCK_POINTS = tuple(k / 8 for k in range(8))
WINDOW = 16
DITHER_M = 8

# lock from the presets
START_PHASES_PS = (-200.0, 200.0)
START_OFFSETS_LSB = (-8, 8)
START_CYCLES = 200


def logic_class():
    return importlib.import_module("chetrim.sequencer").Sequencer


def logic_registers(m, tm=None, code=None):
    """Register values for a start at ratio M, from the presets when tm and code are given."""
    registers = {"m": m - 5}
    if tm is not None:
        registers.update(preset_mode=1, tm_preset=int(tm), int_preset=int(code))
    return registers


@dataclass
class Run:
    m: int
    f_ref_hz: float
    lock_cycle: int = None
    lock_time_us: float = None
    release_cycle: int = None
    failed: bool = False
    held: bool = True
    phases: list = field(default_factory=list)
    rows: list = field(default_factory=list)

    @property
    def locked(self):
        return self.lock_cycle is not None and self.held and not self.failed

    @property
    def cycles_to_lock(self):
        """Reference cycles from the divider's release to the lock flag."""
        return self.lock_cycle - self.release_cycle if self.locked else None


def _closing_jump(plant, outputs, phase_ps):
    """Reference jump that puts the first compared fb edge at phase_ps."""
    jump = 0.0
    for _ in range(3):
        trial = copy.deepcopy(plant)
        trial.jump_reference(jump)
        seen = trial.cycle(**{k: outputs[k] for k in model.LOGIC_OUTPUTS})["phase_ps"]
        jump += (seen - phase_ps) * 1e-12
        if not abs(jump) < plant.period / 2:
            raise ValueError(f"a start phase of {phase_ps} ps needs a reference jump of {jump * 1e9:.2f} ns")
    return jump


def run(corner, m, registers, cycles, *, logic=None, f_ref_hz=100e6, ref_phase_s=0.0, div4_phase=0.0,
        start_phase_ps=None, trace=False, confirm=CONFIRM_CYCLES):
    """Close the logic around the plant; stop `confirm` cycles after the first lock.

    A run in preset mode starts with the preset codes already acting on the DCO.
    """
    logic = logic or logic_class()
    plant = model.Plant(corner, m, f_ref_hz=f_ref_hz, ref_phase_s=ref_phase_s, div4_phase=div4_phase)
    if registers.get("preset_mode"):
        plant.preset(registers["tm_preset"], registers["int_preset"])
    sequencer = logic(registers)
    outputs = sequencer.cycle(bb=1, count=0, overflow=0)
    result = Run(m=m, f_ref_hz=f_ref_hz)
    stop = cycles

    for n in range(cycles):
        if result.release_cycle is None and outputs["div_rst_n"]:
            result.release_cycle = n
            if start_phase_ps is not None:
                plant.jump_reference(_closing_jump(plant, outputs, start_phase_ps))
        sample = plant.cycle(**{k: outputs[k] for k in model.LOGIC_OUTPUTS})
        outputs = sequencer.cycle(bb=sample["bb"], count=sample["count"], overflow=sample["overflow"])
        result.phases.append(sample["phase_ps"])
        if trace:
            row = {k: outputs.get(k, "") for k in TRACE_COLUMNS}
            row.update(cycle=n, time_us=plant.time * 1e6, target_hz=4 * m * f_ref_hz, count=sample["count"],
                       overflow=sample["overflow"], bb=sample["bb"], phase_ps=sample["phase_ps"], f_hz=sample["f_hz"])
            result.rows.append(row)

        if outputs["fail"]:
            result.failed = True
        if result.lock_cycle is None:
            if outputs["lock"]:
                result.lock_cycle, result.lock_time_us = n + 1, plant.time * 1e6
                stop = min(cycles, n + 1 + confirm)
        elif not outputs["lock"] or not abs(sample["phase_ps"]) <= CONFIRM_BOUND_PS:
            result.held = False
        if n + 1 >= stop or result.failed:
            break
    return result


def band_below(corner, target_hz):
    """Highest TM whose band lies at or below target_hz, and the next one up."""
    tm = max((code for code in range(model.TM_MAX) if corner.band_hz(code) <= target_hz), default=0)
    return tm, tm + 1


def cold_start(corner, logic=None, ms=model.RATIOS):
    """Worst cold start over M, the closing phase and the search residual."""
    cases = []
    for m in ms:
        low, high = band_below(corner, 4 * m * 100e6)
        for residual in RESIDUALS:
            target = corner.band_hz(low) + residual * (corner.band_hz(high) - corner.band_hz(low))
            f_ref = target / (4 * m)
            for div4 in DIV4_PHASES:
                for ref in REF_PHASES:
                    outcome = run(corner, m, logic_registers(m), COLD_CYCLES, logic=logic, f_ref_hz=f_ref,
                                  ref_phase_s=ref / f_ref, div4_phase=div4)
                    time_us = outcome.lock_time_us if outcome.locked else math.inf
                    cases.append(dict(m=m, residual=residual, div4_phase=div4, ref_phase=ref, f_ref_hz=f_ref,
                                      time_us=time_us, failed=outcome.failed))
    return cases


def worst_case(cases, key):
    """The case with the largest key; an infinite or missing value is worst."""
    if not cases:
        raise ValueError("no cases to judge")
    return max(cases, key=lambda case: math.inf if case[key] is None else case[key])


def windows(phases, width=WINDOW):
    """Peak-to-peak of every `width`-cycle window, by start index."""
    if len(phases) < width or not all(math.isfinite(p) for p in phases):
        raise ValueError(f"need at least {width} finite phase samples")
    return [max(phases[i:i + width]) - min(phases[i:i + width]) for i in range(len(phases) - width + 1)]


def dither_point(corner, m, lock_point, logic=None):
    """Steady tracking with the lock point lock_point of an LSB above a whole code."""
    corner = model.biased(corner)
    tm, code = model.lock_preset(corner, m)
    whole = math.floor(code)
    target = corner.band_hz(tm) + (whole + lock_point - model.INTEGRAL_MID) * corner.integral_step_hz
    f_ref = target / (4 * m)
    outcome = run(corner, m, logic_registers(m, tm, whole), DITHER_SETTLE + DITHER_CYCLES, logic=logic,
                  f_ref_hz=f_ref, confirm=DITHER_SETTLE + DITHER_CYCLES, trace=True)
    settled = outcome.lock_cycle is not None and outcome.lock_cycle <= DITHER_SETTLE and outcome.held
    tail = outcome.phases[DITHER_SETTLE:]
    point = dict(m=m, lock_point=lock_point, f_ref_hz=f_ref, tm=tm, code=whole, locked=settled, pp_ps=math.inf,
                 window_pp_ps=math.inf, window_start=None, window_code=None, window_phase_ps=None)
    # a short run ended in the failure flag, and a divider in reset means the loop restarted
    if len(tail) == DITHER_CYCLES and all(math.isfinite(phase) for phase in tail):
        spans = windows(tail)
        start = max(range(len(spans)), key=spans.__getitem__)
        first = DITHER_SETTLE + start
        point.update(pp_ps=max(tail) - min(tail), window_pp_ps=spans[start], window_start=first,
                     window_code=outcome.rows[first - 1]["code"], window_phase_ps=outcome.phases[first - 1])
    return point


def dither(corner, logic=None, ms=model.RATIOS):
    return [dither_point(corner, m, point, logic) for m in ms for point in LOCK_POINTS]


def worst_window(corner, logic=None, m=DITHER_M):
    """The lock point and 16-cycle window with the largest TIE at ratio M, for the transistor dither run."""
    return worst_case([dither_point(corner, m, point, logic) for point in LOCK_POINTS], "window_pp_ps")


def four_starts(corner, logic=None, m=DITHER_M):
    """Lock cycles from the presets for start phases of +-200 ps and integral codes +-8 LSB off."""
    corner = model.biased(corner)
    tm, code = model.lock_preset(corner, m)
    starts = []
    for phase in START_PHASES_PS:
        for offset in START_OFFSETS_LSB:
            outcome = run(corner, m, logic_registers(m, tm, round(code) + offset), START_CYCLES, logic=logic,
                          start_phase_ps=phase)
            starts.append(dict(m=m, phase_ps=phase, offset_lsb=offset, tm=tm, code=round(code) + offset,
                               cycles=outcome.cycles_to_lock))
    return starts


def worst_start(corner, logic=None, m=DITHER_M):
    """The start of the four that locks last (a start that never locks is worst)."""
    return worst_case(four_starts(corner, logic, m), "cycles")


def write_trace(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=TRACE_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def kept_estimate(settings, corner, hold=None, tuning=None):
    """(jitter figures, lines the estimate printed), the lines kept back to follow the model's figures.

    A failed estimate prints its lines at once.
    """
    lines = []
    try:
        with sys.stdout.kept(lines):
            return jitter.estimate(settings, corner, hold, tuning), lines
    except Exception:
        sys.stdout.write("".join(lines))
        raise


def main(settings, characterised, logic=None):
    """Print the model's figures at one corner; the worst cold start's trace goes to the run folder.

    characterised(tuned) returns the corner. At tt the jitter estimate runs on its own thread beside
    the model's runs, its kicked ring run started from tuned while the characterisation goes on.
    """
    typical = settings["name"] == "tt"
    with ThreadPoolExecutor(1) as pool:
        ready = Future()
        started = []

        def tuned(hold, tm_codes, tm_freq_hz, integral_step_hz):
            started.append(pool.submit(kept_estimate, settings, ready, hold, (tm_codes, tm_freq_hz, integral_step_hz)))

        try:
            corner = characterised(tuned if typical else None)
        except BaseException as exc:
            ready.set_exception(exc)
            raise
        ready.set_result(corner)
        if typical and not started:
            started.append(pool.submit(kept_estimate, settings, corner))
        model_figures(settings, corner, logic)

        # random jitter, typical corner only
        if not typical:
            print(f"random jitter is estimated at tt only, not at {settings['name']}")
            return
        estimate, lines = started[0].result()
        sys.stdout.write("".join(lines))
        spice.figure("jitter_rms_ps", estimate["jitter_rms_ps"])
        for name, value in estimate.items():
            if name != "jitter_rms_ps" and isinstance(value, (int, float)):
                spice.figure(name if name.startswith("jitter_") else f"jitter_{name}", value)


def model_figures(settings, corner, logic=None):
    """The cold start, dither and lock-from-preset figures of the model at one corner."""
    logic = logic or logic_class()
    figure = spice.figure

    # cold start
    cases = cold_start(corner, logic)
    worst = worst_case(cases, "time_us")
    unlocked = sum(1 for case in cases if not math.isfinite(case["time_us"]))
    figure("coldstart_us", worst["time_us"] if unlocked == 0 else COLD_CYCLES / worst["f_ref_hz"] * 1e6)
    figure("coldstart_unlocked", unlocked)
    figure("coldstart_runs", len(cases))
    figure("coldstart_worst_m", worst["m"])
    figure("coldstart_worst_residual", worst["residual"])
    figure("coldstart_worst_div4_phase", worst["div4_phase"])
    figure("coldstart_worst_ref_phase", worst["ref_phase"])
    trace = run(corner, worst["m"], logic_registers(worst["m"]), COLD_CYCLES, logic=logic, f_ref_hz=worst["f_ref_hz"],
                ref_phase_s=worst["ref_phase"] / worst["f_ref_hz"], div4_phase=worst["div4_phase"], trace=True)
    write_trace(trace.rows, settings["dir"] / "coldstart.csv")

    # dither over M and lock points
    points = dither(corner, logic)
    figure("dither_unlocked", sum(1 for p in points if not p["locked"]))
    worst = worst_case(points, "pp_ps")
    if math.isfinite(worst["pp_ps"]):
        figure("dither_pp_ps", worst["pp_ps"])
    else:
        print(f"dither not measured: the loop failed or restarted within the window at M {worst['m']}, "
              f"lock point {worst['lock_point']} LSB")
    figure("dither_worst_m", worst["m"])
    figure("dither_worst_lock_point_lsb", worst["lock_point"])
    for m in model.RATIOS:
        value = max(p["pp_ps"] for p in points if p["m"] == m)
        if math.isfinite(value):
            figure(f"dither_m{m}_pp_ps", value)
    window = worst_case([p for p in points if p["m"] == DITHER_M], "window_pp_ps")
    figure("dither_window_lock_point_lsb", window["lock_point"])
    figure("dither_window_f_ref_hz", window["f_ref_hz"], "{:.10g}")
    figure("dither_window_ref_offset_ppm", (window["f_ref_hz"] / 100e6 - 1) * 1e6)
    figure("dither_window_tm", window["tm"])
    figure("dither_window_code", window["code"])
    if window["window_start"] is not None:
        figure("dither_window_pp_ps", window["window_pp_ps"])
        figure("dither_window_start", window["window_start"])
        figure("dither_window_start_code", window["window_code"])
        figure("dither_window_start_phase_ps", window["window_phase_ps"])

    # lock from the presets
    starts = [start for m in model.RATIOS for start in four_starts(corner, logic, m)]
    worst = worst_case(starts, "cycles")
    figure("lock_worst_cycles", START_CYCLES if worst["cycles"] is None else worst["cycles"])
    figure("lock_unlocked", sum(1 for start in starts if start["cycles"] is None))
    figure("lock_worst_m", worst["m"])
    figure("lock_worst_phase_ps", worst["phase_ps"])
    figure("lock_worst_offset_lsb", worst["offset_lsb"])
    worst = worst_case([s for s in starts if s["m"] == DITHER_M], "cycles")
    figure(f"lock_m{DITHER_M}_worst_cycles", START_CYCLES if worst["cycles"] is None else worst["cycles"])
    figure(f"lock_m{DITHER_M}_worst_phase_ps", worst["phase_ps"])
    figure(f"lock_m{DITHER_M}_worst_offset_lsb", worst["offset_lsb"])
