"""Self-checking bench of the logic around the sampled plant (Icarus, cocotb)."""

import copy
import json
import math
import os
import traceback

import cocotb

from chetrim.model import INTEGRAL_FULL_SCALE_UNITS, TM_MAX, nominal_corner
from chetrim.sequencer import BIAS, CLOSE, LADDER, SEARCH, START, TRACK
from harness import PLANT_INPUTS, Loop

COLD_START_LIMIT_S = 10e-6
TOP_BAND_LIMIT_S = 20e-6
PRESET_LOCK_LIMIT = 40
FREQUENCY_TOLERANCE = 5e-4
HOLD_CYCLES = 128
MEAN_CYCLES = 64
ACQUIRE_CYCLES = 1500

# reference phase and divide-by-4 phase, each as a fraction of its period
CLOSING_PHASES = ((0.13, 0.1), (0.38, 0.55), (0.61, 0.77), (0.88, 0.32))


class Case:
    def __init__(self, name):
        self.name = name
        self.checks = []

    def check(self, what, passed, detail="", value=None):
        self.checks.append({"case": self.name, "check": what, "passed": bool(passed), "detail": str(detail),
                            "value": value})


def band_target(corner, tm, fraction):
    """Frequency a fraction of a TM step above band tm (integral at mid-scale)."""
    return corner.band_hz(tm) + fraction * (corner.band_hz(tm + 1) - corner.band_hz(tm))


def unit_hz(corner):
    return (corner.band_hz(TM_MAX) - corner.band_hz(0)) / TM_MAX


def lock_band(corner, target):
    return min(range(TM_MAX), key=lambda tm: abs(corner.band_hz(tm) - target))


def mean_frequency(records):
    window = records[-MEAN_CYCLES:]
    return sum(r["f_hz"] for r in window) / len(window)


def check_mirror(case, loop):
    detail = loop.mismatches[0] if loop.mismatches else ""
    case.check("mirror equals the RTL every cycle", not loop.mismatches, detail)


def check_never_locked(case, loop):
    locked = [n for n, r in enumerate(loop.records) if r["lock"]]
    case.check("never locked", not locked, f"first lock at cycle {locked[0]}" if locked else "")


def check_locked_at(case, loop, target, label=""):
    """After lock: lock held, no failure, mean output frequency at the target."""
    record = loop.records[-1]
    case.check(f"locked{label}", record["lock"] == 1, f"state {record['state']}")
    case.check(f"no failure flag{label}", record["fail"] == 0)
    frequency = mean_frequency(loop.records)
    error = frequency / target - 1
    case.check(f"output frequency{label}", abs(error) <= FREQUENCY_TOLERANCE,
               f"{frequency / 1e9:.6f} GHz against {target / 1e9:.6f} GHz")


async def cold_start(dut, case, corner_name, m, target, ref_phase, div4_phase, bb_delay_ns=0.5):
    corner = nominal_corner(corner_name)
    f_ref = target / (4 * m)
    loop = Loop(dut, corner, m, f_ref_hz=f_ref, ref_phase=ref_phase, div4_phase=div4_phase,
                bb_delay_ns=bb_delay_ns)
    await loop.reset()
    record = await loop.run(ACQUIRE_CYCLES, until=lambda r: r["lock"] or r["fail"])
    case.check("reaches lock", record is not None and record["lock"] == 1,
               "failure flag" if record is not None else f"no lock in {ACQUIRE_CYCLES} cycles")
    if record is not None and record["lock"]:
        # the limit holds at 100 MHz, so a range-edge case at another reference is scaled to it
        scaled = record["time_s"] * f_ref / 100e6
        case.check("cold start time", scaled <= COLD_START_LIMIT_S, f"{scaled * 1e6:.3f} us at 100 MHz",
                   scaled * 1e6)
        case.check("cold start without retry", loop.mirror.retries_used == 0 and record["loss_count"] == 0)
        await loop.run(HOLD_CYCLES)
        held = all(r["lock"] for r in loop.records[-HOLD_CYCLES:])
        case.check("lock held", held)
        check_locked_at(case, loop, target)
    check_mirror(case, loop)
    return loop


async def bad_reference(dut, case, corner_name, m, f_ref, limit_s):
    loop = Loop(dut, nominal_corner(corner_name), m, f_ref_hz=f_ref, ref_phase=0.3, div4_phase=0.4)
    await loop.reset()
    record = await loop.run(6000, until=lambda r: r["fail"])
    case.check("failure flag", record is not None, f"state {loop.records[-1]['state']}")
    if record is not None:
        case.check("failure within the time limit", record["time_s"] <= limit_s, f"{record['time_s'] * 1e6:.2f} us")
        await loop.run(64)
        case.check("failure flag holds", all(r["fail"] and not r["div_rst_n"] for r in loop.records[-64:]))
        case.check("integral code at mid-scale", loop.records[-1]["code"] == 1024, loop.records[-1]["code"])
    check_never_locked(case, loop)
    check_mirror(case, loop)


def dry_run(loop, jump):
    """Phase at the first divided edge with the reference moved by jump, on copies."""
    plant, mirror = copy.deepcopy(loop.plant), copy.deepcopy(loop.mirror)
    outputs = mirror.outputs()
    for _ in range(16):
        if outputs["div_rst_n"]:
            plant.jump_reference(jump)
            return plant.cycle(**{key: outputs[key] for key in PLANT_INPUTS})["phase_ps"]
        result = plant.cycle(**{key: outputs[key] for key in PLANT_INPUTS})
        outputs = mirror.cycle(bb=result["bb"], count=result["count"], overflow=result["overflow"])
    return None


async def preset_start(dut, case, corner_name, m, phase_ps, offset):
    corner = nominal_corner(corner_name)
    target = 4 * m * 100e6
    tm = lock_band(corner, target)
    code = 1024 + round((target - corner.band_hz(tm)) / corner.integral_step_hz)
    loop = Loop(dut, corner, m, registers={"preset_mode": 1, "tm_preset": tm, "int_preset": code + offset})

    # settle the bias, then place the phase of the first divided edge by dry runs
    idle = dict(loop.expected)
    for _ in range(100):
        loop.plant.cycle(**{key: idle[key] for key in PLANT_INPUTS})
    jump = 0.0
    for _ in range(4):
        first = dry_run(loop, jump)
        if first is None or math.isnan(first):
            case.check("divider released", False)
            return
        jump += (first - phase_ps) * 1e-12

    await loop.reset()
    released = None
    for cycle in range(200):
        if loop.expected["div_rst_n"] and released is None:
            released = cycle
            loop.plant.jump_reference(jump)
        record = await loop.step()
        if cycle == released:
            case.check("start phase", abs(record["phase_ps"] - phase_ps) < 1, f"{record['phase_ps']:.1f} ps")
        if record["lock"] or record["fail"]:
            break
    cycles = math.inf if released is None or not record["lock"] else cycle - released
    case.check("lock from the presets", cycles is not None and cycles <= PRESET_LOCK_LIMIT, f"{cycles} cycles",
               cycles)
    check_mirror(case, loop)


async def phase_jump(dut, case):
    target = 3.2e9
    loop = await cold_start(dut, case, "tt", 8, target, 0.2, 0.3)
    if not loop.records[-1]["lock"]:
        return
    loop.plant.jump_reference(2e-9)
    await loop.run(ACQUIRE_CYCLES, until=lambda r: not r["lock"])
    record = await loop.run(ACQUIRE_CYCLES, until=lambda r: r["lock"] or r["fail"])
    case.check("lock after the jump", record is not None and record["lock"] == 1)
    if record is not None and record["lock"]:
        await loop.run(HOLD_CYCLES)
        check_locked_at(case, loop, target, " after the jump")
    check_mirror(case, loop)


async def ratio_change(dut, case, m_from, m_to):
    f_ref = 100e6
    loop = await cold_start(dut, case, "tt", m_from, 4 * m_from * f_ref, 0.45, 0.6)
    if not loop.records[-1]["lock"]:
        return
    loop.write("m", m_to - 5)
    await loop.run(2)
    case.check("lock cleared by the write", loop.records[-1]["lock"] == 0)
    case.check("sequence restarted", loop.records[-1]["state"] in (START, BIAS), loop.records[-1]["state"])
    record = await loop.run(ACQUIRE_CYCLES, until=lambda r: r["lock"] or r["fail"])
    case.check("lock at the new ratio", record is not None and record["lock"] == 1)
    if record is not None and record["lock"]:
        await loop.run(HOLD_CYCLES)
        check_locked_at(case, loop, 4 * m_to * f_ref, " at the new ratio")
    check_mirror(case, loop)


async def reference_step_at_closing(dut, case, step):
    """The reference moves after the search, so the closing cannot capture and must retry."""
    f_ref = 100e6
    loop = Loop(dut, "tt", 8, f_ref_hz=f_ref, ref_phase=0.5, div4_phase=0.5)
    await loop.reset()
    record = await loop.run(ACQUIRE_CYCLES, until=lambda r: r["state"] == CLOSE)
    case.check("search finished", record is not None)
    if record is None:
        return
    loop.plant.set_reference(f_ref * (1 + step))
    start = len(loop.records)
    record = await loop.run(3 * ACQUIRE_CYCLES, until=lambda r: r["lock"] or r["fail"])
    states = [r["state"] for r in loop.records[start:]]
    retried = any(a in (LADDER, TRACK) and b == SEARCH for a, b in zip(states, states[1:]))
    case.check("closing timed out and searched again", retried)
    case.check("lock after the retry", record is not None and record["lock"] == 1)
    if record is not None and record["lock"]:
        await loop.run(HOLD_CYCLES)
        check_locked_at(case, loop, 32 * f_ref * (1 + step), " after the retry")
    check_mirror(case, loop)


async def reference_step_while_locked(dut, case, step):
    f_ref = 100e6
    loop = await cold_start(dut, case, "tt", 8, 32 * f_ref, 0.25, 0.65)
    if not loop.records[-1]["lock"]:
        return
    loop.plant.set_reference(f_ref * (1 + step))
    await loop.run(ACQUIRE_CYCLES, until=lambda r: not r["lock"])
    record = await loop.run(ACQUIRE_CYCLES, until=lambda r: r["lock"] or r["fail"])
    case.check("loss of lock counted", loop.records[-1]["loss_count"] >= 1, loop.records[-1]["loss_count"])
    case.check("lock after the step", record is not None and record["lock"] == 1)
    if record is not None and record["lock"]:
        await loop.run(HOLD_CYCLES)
        check_locked_at(case, loop, 32 * f_ref * (1 + step), " after the step")
    check_mirror(case, loop)


async def register_port(dut, case):
    """Ladder writes take effect without a restart, a start relocks, and status reads back."""
    loop = await cold_start(dut, case, "tt", 8, 3.2e9, 0.55, 0.15)
    if not loop.records[-1]["lock"]:
        return
    status = await loop.read_register(0xB)
    result = await loop.read_register(0xC)
    mirror = loop.mirror
    case.check("status reads lock", status & 1 == 1, hex(status))
    case.check("status reads the state and gear", (status >> 3) & 0xF == TRACK and (status >> 7) & 3 == 3, hex(status))
    case.check("result reads TM found and the code", result & 0xFF == mirror.tm_found
               and (result >> 8) & 0x7FF == loop.records[-1]["code"], hex(result))

    for name, value in (("rung1_pgain", 28), ("track_step", 3), ("bias_wait", 40)):
        loop.write(name, value)
        await loop.step()
    case.check("ladder writes keep lock", loop.records[-1]["lock"] == 1)
    word = await loop.read_register(0xA)
    case.check("tracking register reads back", word == (3 << 8) | 4, hex(word))

    loop.write("start", 1)
    await loop.step()
    record = await loop.run(ACQUIRE_CYCLES, until=lambda r: r["lock"] or r["fail"])
    case.check("lock after a start", record is not None and record["lock"] == 1)
    if record is not None and record["lock"]:
        await loop.run(HOLD_CYCLES)
        check_locked_at(case, loop, 3.2e9, " after a start")
    check_mirror(case, loop)


def cases():
    """(name, coroutine factory) for every case, in a fixed order."""
    listed = []

    # cold start: every corner and M, residual both ways, two closing phases
    for corner_name in ("tt", "slow", "fast"):
        corner = nominal_corner(corner_name)
        for m in (5, 6, 7, 8):
            tm = lock_band(corner, 4 * m * 100e6)
            for fraction in (0.2, 0.8):
                for ref_phase, div4_phase in CLOSING_PHASES:
                    target = band_target(corner, tm, fraction)
                    name = f"cold_{corner_name}_m{m}_res{fraction}_ref{ref_phase}_div{div4_phase}"
                    listed.append((name, lambda dut, case, c=corner_name, m=m, t=target, a=ref_phase, b=div4_phase:
                                   cold_start(dut, case, c, m, t, a, b)))

    # references outside every band
    listed.append(("ref_16mhz_m8_tt", lambda dut, case: bad_reference(dut, case, "tt", 8, 16e6, 1.0)))
    listed.append(("ref_below_range_tt", lambda dut, case: bad_reference(dut, case, "tt", 7, 25e6, 1.0)))
    listed.append(("ref_above_range_fast", lambda dut, case: bad_reference(dut, case, "fast", 8, 250e6, 1.0)))
    slow = nominal_corner("slow")
    top = slow.band_hz(TM_MAX) + (INTEGRAL_FULL_SCALE_UNITS / 2 + 3) * unit_hz(slow)
    listed.append(("top_band_slow_plus3", lambda dut, case: bad_reference(dut, case, "slow", 8, top / 32,
                                                                          TOP_BAND_LIMIT_S)))

    # count rounding at band edges and at both ends of the range
    tt = nominal_corner("tt")
    for fraction in (0.45, 0.55):
        listed.append((f"rounding_tt_res{fraction}", lambda dut, case, f=fraction:
                       cold_start(dut, case, "tt", 8, band_target(tt, 137, f), 0.3, 0.5)))
    low = tt.band_hz(0) - 20 * unit_hz(tt)
    high = tt.band_hz(TM_MAX) + 20 * unit_hz(tt)
    listed.append(("range_bottom_tt", lambda dut, case: cold_start(dut, case, "tt", 5, low, 0.3, 0.5)))
    listed.append(("range_top_tt", lambda dut, case: cold_start(dut, case, "tt", 8, high, 0.3, 0.5)))

    # detector latency: bb early and late in the cycle
    for delay in (0.2, 4.5):
        listed.append((f"bb_delay_{delay}ns", lambda dut, case, d=delay:
                       cold_start(dut, case, "tt", 8, 3.2e9, 0.7, 0.2, bb_delay_ns=d)))

    # lock from the presets
    for corner_name in ("tt", "slow", "fast"):
        for m in (5, 6, 7, 8):
            for phase_ps in (-200, 200):
                for offset in (-8, 8):
                    listed.append((f"preset_{corner_name}_m{m}_{phase_ps}ps_{offset}lsb",
                                   lambda dut, case, c=corner_name, m=m, p=phase_ps, o=offset:
                                   preset_start(dut, case, c, m, p, o)))

    # events while locked
    listed.append(("phase_jump_2ns", phase_jump))
    listed.append(("ratio_8_to_6", lambda dut, case: ratio_change(dut, case, 8, 6)))
    listed.append(("ratio_5_to_8", lambda dut, case: ratio_change(dut, case, 5, 8)))
    listed.append(("reference_up_2pct_at_closing", lambda dut, case: reference_step_at_closing(dut, case, 0.02)))
    listed.append(("reference_down_2pct_at_closing", lambda dut, case: reference_step_at_closing(dut, case, -0.02)))
    listed.append(("register_port", register_port))
    listed.append(("reference_up_1pct_while_locked", lambda dut, case: reference_step_while_locked(dut, case, 0.01)))
    return listed


@cocotb.test()
async def bench(dut):
    results = os.environ["LOGIC_RESULTS"]
    selected = os.environ.get("LOGIC_CASES")
    for name, factory in cases():
        if selected and name not in selected.split(","):
            continue
        case = Case(name)
        try:
            await factory(dut, case)
        except Exception:
            case.check("case ran", False, traceback.format_exc(limit=3).replace("\n", " | "))
        if not case.checks:
            case.check("case ran", False, "no checks")
        with open(results, "a") as handle:
            for check in case.checks:
                handle.write(json.dumps(check) + "\n")
