"""Sampled model of the bang-bang loop at the reference rate.

Phase error is the DCO's phase lag at each reference edge, in ps of output
time, so a positive error means fb lags and the detector asks for more
frequency.
"""

from dataclasses import dataclass, replace

import numpy as np

MID_CODE = 512
CODE_BITS = 10
FRACTION_BITS = 3
ACC_MAX = (1 << (CODE_BITS + FRACTION_BITS)) - 1
HALF_STEP = 1 << (FRACTION_BITS - 1)
LOSS_RUN = 32
LOCK_RUN = 3
LOCK_WINDOW = 8


@dataclass(frozen=True)
class Rung:
    pgain: int
    step: int  # integral step in eighths of an LSB
    cycles: int


DEFAULT_LADDER = (
    Rung(pgain=160, step=0, cycles=3),
    Rung(pgain=32, step=12, cycles=12),
    Rung(pgain=11, step=4, cycles=7),
)


def scaled_pgain(pgain_at_m8, m):
    """pgain code for divider M from its value at M = 8, rounded half up."""
    return int(np.floor(pgain_at_m8 * m / 8 + 0.5))


@dataclass(frozen=True)
class LoopParams:
    m: int = 8
    f_ref_hz: float = 100e6
    kdco_hz_per_unit: float = 12.9e6
    unit_ua: float = 2.0
    integral_lsb_units: float = 48 / 1024
    pgain_lsb_units: float = 0.027
    band_error_hz: float = 0.0  # f(TM) at integral mid-scale minus N * f_ref
    detector_offset_ps: float = 0.0
    prop_delay_ns: float = 0.5
    integral_delay_ns: float = 0.5
    ladder: tuple = DEFAULT_LADDER
    tracking_base: int = 4  # tracking pgain at M = 8
    tracking_step: int = 2

    def __post_init__(self):
        if not isinstance(self.m, (int, np.integer)) or not 5 <= self.m <= 8:
            raise ValueError(f"M must be an integer from 5 to 8, not {self.m!r}")
        for name in ("f_ref_hz", "kdco_hz_per_unit", "unit_ua", "integral_lsb_units", "pgain_lsb_units"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive and finite, not {value!r}")
        for name in ("band_error_hz", "detector_offset_ps"):
            if not np.isfinite(getattr(self, name)):
                raise ValueError(f"{name} is not finite")
        period_ns = 1e9 / self.f_ref_hz
        for name in ("prop_delay_ns", "integral_delay_ns"):
            value = getattr(self, name)
            if not 0 <= value < period_ns:
                raise ValueError(f"{name} must lie within one reference period, not {value!r}")
        if not self.ladder:
            raise ValueError("the gear ladder needs at least one rung")
        for rung in self.ladder:
            if not (0 <= rung.pgain <= 255 and 0 <= rung.step <= 255 and 1 <= rung.cycles <= 255):
                raise ValueError(f"rung {rung} is out of range")
        if not (0 <= self.tracking_base <= 255 and 0 <= self.tracking_step <= 255):
            raise ValueError("tracking base and step must be codes from 0 to 255")

    @property
    def n(self):
        return 4 * self.m

    @property
    def f_target_hz(self):
        return self.n * self.f_ref_hz

    @property
    def period_s(self):
        return 1.0 / self.f_ref_hz

    @property
    def integral_step_hz(self):
        return self.kdco_hz_per_unit * self.integral_lsb_units

    @property
    def pgain_step_hz(self):
        return self.kdco_hz_per_unit * self.pgain_lsb_units

    @property
    def kdco_hz_per_ua(self):
        return self.kdco_hz_per_unit / self.unit_ua

    def gear(self, cycle):
        """Rung index in force at a reference edge; len(ladder) is tracking."""
        start = 0
        for index, rung in enumerate(self.ladder):
            start += rung.cycles
            if cycle < start:
                return index
        return len(self.ladder)

    def gains(self, gear):
        if gear < len(self.ladder):
            return self.ladder[gear].pgain, self.ladder[gear].step
        return scaled_pgain(self.tracking_base, self.m), self.tracking_step

    def prop_hz(self, pgain, up):
        """Net proportional step: pgain * I_p steered against a pgain * I_p / 2 companion."""
        return (2 * np.asarray(up) - 1) * pgain * self.pgain_step_hz / 2

    def dco_offset_hz(self, code, pgain, up):
        """DCO frequency minus N * f_ref."""
        return self.band_error_hz + (code - MID_CODE) * self.integral_step_hz + self.prop_hz(pgain, up)


@dataclass
class LoopRun:
    params: LoopParams
    phase_ps: np.ndarray
    bb: np.ndarray
    code: np.ndarray
    gear: np.ndarray
    pgain: np.ndarray
    lock: np.ndarray
    loss: np.ndarray

    @property
    def cycles(self):
        return self.phase_ps.size

    def table(self):
        """One row a reference cycle, with the columns of the loop benches' CSV files."""
        return [{"cycle": n, "phase_error_ps": float(self.phase_ps[n]), "integral_code": int(self.code[n]),
                 "gear": int(self.gear[n]), "pgain": int(self.pgain[n]), "lock": int(self.lock[n]),
                 "bb": int(self.bb[n])}
                for n in range(self.cycles)]


def _wrap(phase_s, period_s):
    return (phase_s + period_s / 2) % period_s - period_s / 2


def _run(params, start_phase_ps, integral_offset_lsb, cycles, bb_stuck=None):
    """The loop for a batch of starts at once; every array is (cycles, starts)."""
    if cycles < 1 or int(cycles) != cycles:
        raise ValueError("cycles must be a positive integer")
    start_phase_ps, integral_offset_lsb = np.broadcast_arrays(
        np.atleast_1d(np.asarray(start_phase_ps, float)), np.atleast_1d(integral_offset_lsb))
    if not np.all(np.isfinite(start_phase_ps)):
        raise ValueError("start phase is not finite")
    if np.any(integral_offset_lsb != np.round(integral_offset_lsb)):
        raise ValueError("integral offset must be a whole number of LSB")
    start_code = MID_CODE + integral_offset_lsb.astype(int)
    if np.any((start_code < 1) | (start_code >= ACC_MAX >> FRACTION_BITS)):
        raise ValueError("start code lies on or outside the integral DAC rails")

    period = params.period_s
    f_target = params.f_target_hz
    t_prop = params.prop_delay_ns * 1e-9
    t_integral = params.integral_delay_ns * 1e-9
    offset = params.detector_offset_ps * 1e-12
    tracking = len(params.ladder)
    shape = (int(cycles), start_code.size)

    phase = np.zeros(shape)
    bb = np.zeros(shape, dtype=int)
    code = np.zeros(shape, dtype=int)
    gear = np.zeros(shape, dtype=int)
    pgain = np.zeros(shape, dtype=int)
    lock = np.zeros(shape, dtype=bool)
    loss = np.zeros(shape, dtype=bool)

    error = start_phase_ps * 1e-12
    # preset loaded half a code step up, as the logic does
    acc = (start_code << FRACTION_BITS) | HALF_STEP
    previous_code = start_code
    previous_prop = np.zeros(start_code.size)
    captured = None
    run_bb = np.full(start_code.size, -1)
    run_length = np.zeros(start_code.size, dtype=int)
    quiet = np.zeros(start_code.size, dtype=int)
    locked = np.zeros(start_code.size, dtype=bool)
    lost = np.zeros(start_code.size, dtype=bool)

    for n in range(int(cycles)):
        # detector at the rising edge
        if bb_stuck is None:
            up = (_wrap(error, period) > offset).astype(int)
        else:
            up = np.full(start_code.size, int(bool(bb_stuck)))

        # logic clock: last cycle's bb, captured on the falling edge, acts
        # with the gains of the gear that was in force while it was taken
        g = params.gear(n)
        p = params.gains(g)[0]
        if captured is not None:
            g_last = params.gear(n - 1)
            ki = params.gains(g_last)[1]
            acc = np.clip(acc + np.where(captured == 1, ki, -ki), 0, ACC_MAX)
            run_length = np.where(captured == run_bb, run_length + 1, 1)
            run_bb = captured
            if g_last == tracking:
                quiet = np.where(run_length <= LOCK_RUN, quiet + 1, 0)
                locked |= quiet >= LOCK_WINDOW
            rail = np.isin(acc >> FRACTION_BITS, (0, ACC_MAX >> FRACTION_BITS))
            lost |= (run_length >= LOSS_RUN) | rail
        c = acc >> FRACTION_BITS
        prop = params.prop_hz(p, up)

        phase[n], bb[n], code[n], gear[n], pgain[n] = error * 1e12, up, c, g, p
        lock[n], loss[n] = locked, lost

        # dco over the cycle, with the proportional and integral changes late by their delays
        integral_time = (previous_code - MID_CODE) * t_integral + (c - MID_CODE) * (period - t_integral)
        prop_time = previous_prop * t_prop + prop * (period - t_prop)
        cycles_gained = params.band_error_hz * period + params.integral_step_hz * integral_time + prop_time
        error = error - cycles_gained / f_target

        captured = up
        previous_code, previous_prop = c, prop

    return phase, bb, code, gear, pgain, lock, loss


def simulate(params, start_phase_ps=200.0, integral_offset_lsb=-8, cycles=64, bb_stuck=None):
    """Run the loop from its closing edge for a number of reference cycles.

    Entry n of each array belongs to reference edge n. bb[n] is sampled at that
    edge, and code[n], gear[n] and pgain[n] hold during the cycle that follows
    it. bb_stuck forces the detector output to 0 or 1.
    """
    if np.ndim(start_phase_ps) or np.ndim(integral_offset_lsb):
        raise ValueError("simulate takes one start; use worst_lock for a grid")
    arrays = _run(params, start_phase_ps, integral_offset_lsb, cycles, bb_stuck)
    return LoopRun(params, *(a[:, 0] for a in arrays))


def lock_cycles(run):
    """Reference cycles from loop closing to the first lock flag, or None."""
    hits = np.nonzero(run.lock)[0]
    return int(hits[0]) if hits.size else None


def dither_pp_ps(run):
    """Peak-to-peak TIE at the output over the run from first lock to its end."""
    start = lock_cycles(run)
    if start is None:
        raise ValueError("the loop never locked, so there is no dither to measure")
    if run.cycles - start < 2 * LOCK_WINDOW:
        raise ValueError("too few cycles after lock to measure the dither")
    window = run.phase_ps[start:]
    return float(window.max() - window.min())


def _first_lock(lock):
    hit = lock.any(axis=0)
    return np.where(hit, lock.argmax(axis=0), -1)


def worst_lock(params, phases_ps, offsets_lsb, cycles=64):
    """Largest lock_cycles over a grid of starts and the start that gave it.

    A start that never locks within the cycles counts as None, which is worst.
    """
    phase, offset = np.meshgrid(np.asarray(phases_ps, float), np.asarray(offsets_lsb), indexing="ij")
    phase, offset = phase.ravel(), offset.ravel()
    first = _first_lock(_run(params, phase, offset, cycles)[5])
    if np.any(first < 0):
        i = int(np.argmax(first < 0))
        return None, (float(phase[i]), int(offset[i]))
    i = int(np.argmax(first))
    return int(first[i]), (float(phase[i]), int(offset[i]))


def worst_lock_over(params, phases_ps, offsets_lsb, ms=(5, 6, 7, 8), k_scales=(0.7, 1.0, 1.3), cycles=64):
    """worst_lock over divider settings and DCO gains scaled from params.

    Returns the worst lock_cycles (None if a start never locks) and its M, K
    scale and start.
    """
    worst, where = -1, None
    for m in ms:
        for scale in k_scales:
            trial = replace(params, m=m, kdco_hz_per_unit=params.kdco_hz_per_unit * scale)
            cycles_to_lock, start = worst_lock(trial, phases_ps, offsets_lsb, cycles)
            if cycles_to_lock is None:
                return None, (m, scale, *start)
            if cycles_to_lock > worst:
                worst, where = cycles_to_lock, (m, scale, *start)
    return worst, where
