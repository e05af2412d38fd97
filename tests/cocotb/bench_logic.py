"""Self-checking bench of the logic around the sampled plant (Icarus, cocotb)."""

import copy
import json
import math
import os
import traceback

import cocotb

from chetrim.model import INTEGRAL_FULL_SCALE_UNITS, Plant, TM_MAX, nominal_corner
from chetrim.sequencer import (
    BIAS, CLOSE, FAIL, FIELDS, LADDER, LOCK_WINDOW, SEARCH, START, TRACK, TRACK_GEAR, Sequencer, tracking_pgain,
)
from harness import COMPARED, PLANT_INPUTS, Loop

COLD_START_LIMIT_S = 10e-6
TOP_BAND_LIMIT_S = 20e-6
PRESET_LOCK_LIMIT = 40
TRACK_LOCK_LIMIT = 12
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


def lock_codes(corner, target):
    """TM and integral code of the lock point at the model's parameters."""
    tm = lock_band(corner, target)
    return tm, 1024 + round((target - corner.band_hz(tm)) / corner.integral_step_hz)


def place_first_edge(case, loop, phase_ps):
    """Settle the bias, then find the reference jump that puts the first divided edge at phase_ps."""
    idle = dict(loop.expected)
    for _ in range(100):
        loop.plant.cycle(**{key: idle[key] for key in PLANT_INPUTS})
    jump = 0.0
    for _ in range(4):
        first = dry_run(loop, jump)
        if first is None or math.isnan(first):
            case.check("divider released", False)
            return None
        jump += (first - phase_ps) * 1e-12
    return jump


async def preset_start(dut, case, corner_name, m, phase_ps, offset):
    corner = nominal_corner(corner_name)
    tm, code = lock_codes(corner, 4 * m * 100e6)
    loop = Loop(dut, corner, m, registers={"preset_mode": 1, "tm_preset": tm, "int_preset": code + offset})
    jump = place_first_edge(case, loop, phase_ps)
    if jump is None:
        return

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


async def track_start(dut, case, corner_name, m, lead_ps):
    """Preset and track straps: straight into tracking at the preset codes, lock by the usual rule.

    The first divided edge lands lead_ps from the detector's offset, where the loop settles.
    """
    corner = nominal_corner(corner_name)
    target = 4 * m * 100e6
    tm, code = lock_codes(corner, target)
    phase_ps = corner.detector_offset_ps + lead_ps
    loop = Loop(dut, corner, m, registers={"preset_mode": 1, "track_mode": 1, "tm_preset": tm,
                                            "int_preset": code})
    jump = place_first_edge(case, loop, phase_ps)
    if jump is None:
        return

    await loop.reset()
    tracked = tracking_pgain(FIELDS["track_pgain"][0], m - 5)
    pgains = [int(dut.pgain.value)]
    released = None
    armed = []
    for cycle in range(64):
        if loop.expected["div_rst_n"] and released is None:
            released = cycle
            loop.plant.jump_reference(jump)
        if released is not None:
            armed.append(int(dut.sequencer.armed.value))
        record = await loop.step()
        if released is None or cycle == released:
            pgains.append(record["pgain"])
        if cycle == released:
            case.check("pgain steady from reset to tracking", pgains == [tracked] * len(pgains), pgains)
            case.check("start phase", abs(record["phase_ps"] - phase_ps) < 1, f"{record['phase_ps']:.1f} ps")
            case.check("tracking from the release", record["state"] == TRACK and record["gear"] == TRACK_GEAR
                       and record["pgain"] == tracked,
                       f"state {record['state']}, gear {record['gear']}, pgain {record['pgain']}")
            case.check("preset codes at the release", (record["tm"], record["code"]) == (tm, code),
                       f"TM {record['tm']}, code {record['code']}")
        if record["lock"] or record["fail"]:
            break
    states = [r["state"] for r in loop.records]
    case.check("no gear ladder", LADDER not in states)
    case.check("loss rules armed from the release", bool(armed) and all(armed), armed[:4])
    if released is None or not record["lock"]:
        case.check("lock in tracking", False, "failure flag" if record["fail"] else "no lock in 64 cycles")
    else:
        cycles = cycle - released
        case.check("lock not before the lock window", cycles >= LOCK_WINDOW, f"{cycles} cycles")
        case.check("lock in tracking", cycles <= TRACK_LOCK_LIMIT, f"{cycles} cycles", cycles)
        await loop.run(HOLD_CYCLES)
        case.check("lock held", all(r["lock"] for r in loop.records[-HOLD_CYCLES:]))
        case.check("no loss of lock", loop.records[-1]["loss_count"] == 0, loop.records[-1]["loss_count"])
        check_locked_at(case, loop, target)
    check_mirror(case, loop)


async def track_strap_alone(dut, case, corner_name, m, ref_phase, div4_phase):
    """strap_track without strap_preset: the cold start of the mirror without the strap, cycle for cycle."""
    corner = nominal_corner(corner_name)
    target = 4 * m * 100e6
    loop = Loop(dut, corner, m, ref_phase=ref_phase, div4_phase=div4_phase, registers={"track_mode": 1})
    await loop.reset()
    record = await loop.run(ACQUIRE_CYCLES, until=lambda r: r["lock"] or r["fail"])
    case.check("reaches lock", record is not None and record["lock"] == 1)
    await loop.run(HOLD_CYCLES)
    states = [r["state"] for r in loop.records]
    case.check("bias wait, search and ladder", all(s in states for s in (BIAS, SEARCH, LADDER)))

    plant = Plant(corner, m, ref_phase_s=ref_phase / 100e6, div4_phase=div4_phase, seed=1)
    plain = Sequencer({"m": m - 5})
    out = plain.outputs()
    differing = None
    for n, seen in enumerate(loop.records):
        if any(seen[key] != out[key] for key in COMPARED):
            differing = n
            break
        result = plant.cycle(**{key: out[key] for key in PLANT_INPUTS})
        out = plain.cycle(bb=result["bb"], count=result["count"], overflow=result["overflow"])
    case.check("same as without the strap", differing is None, f"first difference at cycle {differing}")
    check_locked_at(case, loop, target)
    check_mirror(case, loop)


async def lock_in_track(case, loop):
    """Reset with the first divided edge in phase, then run to the first lock."""
    jump = place_first_edge(case, loop, 0.0)
    if jump is None:
        return False
    await loop.reset()
    for _ in range(8):
        if loop.expected["div_rst_n"]:
            break
        await loop.step()
    loop.plant.jump_reference(jump)
    record = await loop.run(64, until=lambda r: r["lock"] or r["fail"])
    case.check("lock in tracking", record is not None and record["lock"] == 1)
    if record is None or not record["lock"]:
        check_mirror(case, loop)
        return False
    return True


async def track_loss(dut, case, corner_name, m):
    """A loss of lock in track mode closes again from the presets through the ladder."""
    corner = nominal_corner(corner_name)
    target = 4 * m * 100e6
    tm, code = lock_codes(corner, target)
    loop = Loop(dut, corner, m, registers={"preset_mode": 1, "track_mode": 1, "tm_preset": tm,
                                            "int_preset": code})
    if not await lock_in_track(case, loop):
        return

    loop.plant.jump_reference(2e-9)
    start = len(loop.records)
    await loop.run(ACQUIRE_CYCLES, until=lambda r: not r["lock"])
    record = await loop.run(ACQUIRE_CYCLES, until=lambda r: r["lock"] or r["fail"])
    after = loop.records[start:]
    states = [r["state"] for r in after]
    case.check("loss of lock counted", loop.records[-1]["loss_count"] == 1, loop.records[-1]["loss_count"])
    closing = states.index(CLOSE) if CLOSE in states else None
    case.check("closes again from the presets", closing is not None
               and (after[closing]["tm"], after[closing]["code"]) == (tm, code))
    case.check("through the ladder", closing is not None and LADDER in states[closing:])
    case.check("lock after the loss", record is not None and record["lock"] == 1)
    if record is not None and record["lock"]:
        await loop.run(HOLD_CYCLES)
        check_locked_at(case, loop, target, " after the loss")
    check_mirror(case, loop)


async def track_reference_step(dut, case, step):
    """A reference step beyond the presets' reach in track mode ends in the failure flag."""
    corner = nominal_corner("tt")
    tm, code = lock_codes(corner, 3.2e9)
    loop = Loop(dut, corner, 8, registers={"preset_mode": 1, "track_mode": 1, "tm_preset": tm,
                                           "int_preset": code})
    if not await lock_in_track(case, loop):
        return
    loop.plant.set_reference(100e6 * (1 + step))
    start = len(loop.records)
    record = await loop.run(3 * ACQUIRE_CYCLES, until=lambda r: r["fail"])
    case.check("failure flag", record is not None, f"state {loop.records[-1]['state']}")
    case.check("loss of lock counted", loop.records[-1]["loss_count"] >= 1, loop.records[-1]["loss_count"])
    after = [r["lock"] for r in loop.records[start:]]
    case.check("no lock after the loss", 0 in after and not any(after[after.index(0):]))
    if record is not None:
        await loop.run(64)
        case.check("failure flag holds", all(r["fail"] and r["state"] == FAIL for r in loop.records[-64:]))
    check_mirror(case, loop)


async def track_register(dut, case):
    """The track bit reads back, and only a write that changes it restarts."""
    corner = nominal_corner("tt")
    tm, code = lock_codes(corner, 3.2e9)
    loop = Loop(dut, corner, 8, registers={"preset_mode": 1, "track_mode": 1, "tm_preset": tm,
                                           "int_preset": code})
    if not await lock_in_track(case, loop):
        return
    word = await loop.read_register(0x0)
    case.check("control reads both modes", word == 0b110, bin(word))

    loop.write("preset_mode", 1)
    await loop.run(4)
    case.check("an unchanged track bit keeps lock", all(r["lock"] for r in loop.records[-4:]))

    loop.write("track_mode", 0)
    await loop.run(2)
    case.check("a changed track bit restarts", loop.records[-1]["lock"] == 0
               and loop.records[-1]["state"] in (START, CLOSE), loop.records[-1]["state"])
    start = len(loop.records)
    record = await loop.run(ACQUIRE_CYCLES, until=lambda r: r["lock"] or r["fail"])
    states = [r["state"] for r in loop.records[start:]]
    case.check("closes through the ladder without the track bit", LADDER in states)
    case.check("lock without the track bit", record is not None and record["lock"] == 1)
    word = await loop.read_register(0x0)
    case.check("control reads preset mode alone", word == 0b010, bin(word))

    loop.write("track_mode", 1)
    await loop.step()
    start = len(loop.records)
    record = await loop.run(64, until=lambda r: r["lock"] or r["fail"])
    states = [r["state"] for r in loop.records[start:]]
    case.check("straight into tracking after setting the bit", LADDER not in states and TRACK in states)
    case.check("lock with the track bit again", record is not None and record["lock"] == 1)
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

    # straight into tracking from the presets
    for corner_name in ("tt", "slow", "fast"):
        for m in (5, 6, 7, 8):
            for lead_ps in (-5, 5):
                listed.append((f"track_{corner_name}_m{m}_{lead_ps}ps",
                               lambda dut, case, c=corner_name, m=m, p=lead_ps: track_start(dut, case, c, m, p)))
    listed.append(("track_strap_alone_tt_m8", lambda dut, case: track_strap_alone(dut, case, "tt", 8, 0.2, 0.3)))
    listed.append(("track_strap_alone_slow_m5", lambda dut, case: track_strap_alone(dut, case, "slow", 5, 0.6, 0.7)))
    listed.append(("track_loss_tt_m8", lambda dut, case: track_loss(dut, case, "tt", 8)))
    listed.append(("track_loss_fast_m5", lambda dut, case: track_loss(dut, case, "fast", 5)))
    listed.append(("track_reference_up_3pct", lambda dut, case: track_reference_step(dut, case, 0.03)))
    listed.append(("track_register", track_register))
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
