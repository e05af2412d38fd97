"""Sampled models of the bang-bang loop at the reference rate.

Phase error is the divided clock's lag at each reference edge, in ps of output
time, so a positive error means fb lags and the detector asks for more
frequency.
"""

import math
import random
from dataclasses import dataclass, replace

import numpy as np

INTEGRAL_BITS = 11
INTEGRAL_MID = 1 << (INTEGRAL_BITS - 1)
INTEGRAL_MAX = (1 << INTEGRAL_BITS) - 1
COUNTER_BITS = 11
COUNTER_WRAP = 1 << COUNTER_BITS
TM_MAX = 255
PGAIN_MAX = 255
RATIOS = (5, 6, 7, 8)
LOGIC_OUTPUTS = ("tm", "code", "pgain", "m", "div_rst_n", "cnt_en", "cnt_clr")

# design values from the DAC structure, in 2 uA units
FLOOR_UNITS = 76
INTEGRAL_FULL_SCALE_UNITS = 48
PGAIN_LSB_UNITS = 0.027

# Corner.prop_mean_hz is read as measured at this pgain code (plus the always-on
# code), and the plant scales the switch's mean error with its steered current.
PROP_MEAN_PGAIN = 4


@dataclass(frozen=True)
class Corner:
    name: str
    tm_codes: tuple
    tm_freq_hz: tuple
    integral_step_hz: float
    pgain_step_hz: float
    always_on_codes: float
    prop_mean_hz: float
    detector_offset_ps: float
    detector_hysteresis_ps: float
    prop_delay_ns: float
    integral_delay_ns: float
    bias_start_us: float
    coarse_settle_ns: float

    def __post_init__(self):
        codes, freqs = tuple(self.tm_codes), tuple(self.tm_freq_hz)
        if len(codes) != len(freqs) or len(codes) < 2:
            raise ValueError("tm_codes and tm_freq_hz need the same length, at least two")
        if any(int(c) != c for c in codes) or list(codes) != sorted(set(codes)):
            raise ValueError("tm_codes must be distinct whole codes in ascending order")
        if codes[0] != 0 or codes[-1] != TM_MAX:
            raise ValueError("tm_codes must include 0 and 255")
        if not all(math.isfinite(f) and f > 0 for f in freqs):
            raise ValueError("tm_freq_hz must be positive and finite")
        for name in ("integral_step_hz", "pgain_step_hz"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive and finite, not {value!r}")
        for name in ("always_on_codes", "detector_hysteresis_ps", "prop_delay_ns", "integral_delay_ns",
                     "bias_start_us", "coarse_settle_ns"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must be finite and not negative, not {value!r}")
        for name in ("prop_mean_hz", "detector_offset_ps"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} is not finite")
        object.__setattr__(self, "tm_codes", tuple(int(c) for c in codes))
        object.__setattr__(self, "tm_freq_hz", tuple(float(f) for f in freqs))

    def band_hz(self, tm):
        """Free-running frequency at TM with the integral code at mid-scale."""
        return float(np.interp(tm, self.tm_codes, self.tm_freq_hz))


# first-loop figures: ring range at (TM 0, integral 0) and (TM 255, integral
# full scale), ring gain per unit, detector offset
NOMINAL = {
    "tt": (1.004e9, 5.104e9, 13.36e6, 0.44),
    "slow": (0.785e9, 3.638e9, 9.33e6, 6.1),
    "fast": (1.30e9, 6.938e9, 18.4e6, -2.8),
}


def nominal_corner(name):
    """Corner built from the first loop's ring, bias and detector figures.

    f(TM) is a straight line through the measured range ends. The switch's
    mean is the bias bench's 7.5 nA at tt, the delays are estimates, and no
    hysteresis was measured.
    """
    if name not in NOMINAL:
        raise ValueError(f"no nominal figures for corner {name!r}")
    low, high, gain, offset = NOMINAL[name]
    span = TM_MAX + INTEGRAL_FULL_SCALE_UNITS
    codes = tuple(range(TM_MAX + 1))
    freqs = tuple(low + (high - low) * (tm + INTEGRAL_FULL_SCALE_UNITS / 2) / span for tm in codes)
    return Corner(
        name=name,
        tm_codes=codes,
        tm_freq_hz=freqs,
        integral_step_hz=gain * INTEGRAL_FULL_SCALE_UNITS / (1 << INTEGRAL_BITS),
        pgain_step_hz=gain * PGAIN_LSB_UNITS,
        always_on_codes=1.0,
        prop_mean_hz=gain * 7.5e-9 / 2e-6,
        detector_offset_ps=offset,
        detector_hysteresis_ps=0.0,
        prop_delay_ns=0.5,
        integral_delay_ns=0.5,
        bias_start_us=0.2,
        coarse_settle_ns=5.0,
    )


def _code(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise ValueError(f"{name} must be a whole number from {low} to {high}, not {value!r}")
    return int(value)


class Plant:
    """DCO, dividers, counter and detector between two reference edges.

    Time runs from the supply ramp. The DCO runs from there with TM 0 and the
    integral at mid-scale until the logic's first cycle, the first reference
    edge lies at ref_phase_s, and the CML divide-by-4 starts at div4_phase of
    its period. f = bias(t) * (f_TM + integral_step * (code - 1024) + proportional),
    where bias(t) rises as 1 - exp(-t / tau) and reaches 1% at bias_start_us.
    A TM change acts after coarse_settle_ns, a code change after
    integral_delay_ns, and a new detector decision or pgain after
    prop_delay_ns. The proportional term is +-(pgain + always_on) *
    pgain_step / 2 by the decision, plus the switch's mean error scaled from
    PROP_MEAN_PGAIN.

    The divide-by-M leaves reset on the reference edge that starts the first
    cycle with div_rst_n high, and its first fb edge is the M-th divide-by-4
    edge after that. The detector compares the nearest fb edge with the
    reference edge: bb is 1 when fb lags by more than the offset plus half the
    hysteresis, 0 when it lags by less than the offset minus half the
    hysteresis, and holds in between (an exact tie takes the seeded random
    generator). With the divider in reset fb stays low, which reads as late,
    and phase_ps is NaN.
    """

    def __init__(self, corner, m, f_ref_hz=100e6, ref_phase_s=0.0, div4_phase=0.0, seed=1):
        if not isinstance(corner, Corner):
            raise ValueError("corner must be a Corner")
        self.corner = corner
        self.ratio = _code("m", m, RATIOS[0], RATIOS[-1])
        self.period = self._period(f_ref_hz)
        if not (math.isfinite(ref_phase_s) and 0 <= ref_phase_s < self.period):
            raise ValueError("ref_phase_s must lie within one reference period")
        if not (math.isfinite(div4_phase) and 0 <= div4_phase < 1):
            raise ValueError("div4_phase must lie from 0 to below 1")
        self.random = random.Random(seed)
        self.band = [corner.band_hz(tm) for tm in range(TM_MAX + 1)]
        self.tau = corner.bias_start_us * 1e-6 / math.log(100)

        self.time = 0.0
        self.dco_cycles = 0.0
        self.div4_phase = float(div4_phase)
        self.tm = 0
        self.tm_requested = 0
        self.tm_pending = []
        self.code = INTEGRAL_MID
        self.prop_hz = 0.0
        self.bb = 1
        self.jump = 0.0
        self.running = False
        self.next_fb = None
        self.last_fb = None
        self.count = 0
        self.overflow = 0
        self.cycles = 0
        self.first_edge = float(ref_phase_s)
        self._advance(self.first_edge, [])

    def preset(self, tm, code):
        """Start with these codes already acting, as a loop started from its operating point does."""
        if self.cycles:
            raise ValueError("presets act only before the first cycle")
        self.tm = self.tm_requested = _code("tm", tm, 0, TM_MAX)
        self.code = _code("code", code, 0, INTEGRAL_MAX)
        self.time, self.dco_cycles = 0.0, 0.0
        self._advance(self.first_edge, [])

    @staticmethod
    def _period(f_ref_hz):
        if not (isinstance(f_ref_hz, (int, float)) and math.isfinite(f_ref_hz) and 1e6 <= f_ref_hz <= 1e9):
            raise ValueError(f"reference frequency must lie from 1 MHz to 1 GHz, not {f_ref_hz!r}")
        return 1.0 / f_ref_hz

    def jump_reference(self, seconds):
        """Move every later reference edge by seconds (positive is later)."""
        if not (isinstance(seconds, (int, float)) and math.isfinite(seconds) and abs(seconds) < self.period / 2):
            raise ValueError("a reference jump must be finite and under half a period")
        self.jump += seconds

    def set_reference(self, f_ref_hz):
        """Run at another reference frequency from the next cycle."""
        self.period = self._period(f_ref_hz)

    def div4_position(self):
        return self.dco_cycles / 4 + self.div4_phase

    def frequency(self, time=None):
        """DCO frequency with the codes now acting."""
        time = self.time if time is None else time
        return self._bias(time) * max(self._static_hz(), 0.0)

    def _bias(self, time):
        return 1.0 if self.tau == 0 else 1.0 - math.exp(-time / self.tau)

    def _bias_integral(self, start, stop):
        if self.tau == 0 or start > 40 * self.tau:
            return stop - start
        return stop - start - self.tau * (math.exp(-start / self.tau) - math.exp(-stop / self.tau))

    def _static_hz(self):
        return self.band[self.tm] + self.corner.integral_step_hz * (self.code - INTEGRAL_MID) + self.prop_hz

    def _advance(self, stop, events):
        """Run the DCO to stop, applying (time, attribute, value) events in order."""
        for when, name, value in sorted(events + [e for e in self.tm_pending if e[0] < stop],
                                        key=lambda e: e[0]):
            when = max(when, self.time)
            self.dco_cycles += max(self._static_hz(), 0.0) * self._bias_integral(self.time, when)
            self.time = when
            setattr(self, name, value)
        self.tm_pending = [e for e in self.tm_pending if e[0] >= stop]
        self.dco_cycles += max(self._static_hz(), 0.0) * self._bias_integral(self.time, stop)
        self.time = stop

    def _proportional_hz(self, bb, pgain):
        corner = self.corner
        steered = pgain + corner.always_on_codes
        mean = corner.prop_mean_hz * steered / (PROP_MEAN_PGAIN + corner.always_on_codes)
        return (1 if bb else -1) * steered * corner.pgain_step_hz / 2 + mean

    def cycle(self, *, tm, code, pgain, m, div_rst_n, cnt_en, cnt_clr, advance_s=0.0):
        """One reference cycle; advance_s is the time by which the DCO's own noise moves its edges earlier
        over the cycle, in seconds of output time."""
        if isinstance(advance_s, bool) or not isinstance(advance_s, (int, float)) or not math.isfinite(advance_s):
            raise ValueError(f"advance_s must be a finite number of seconds, not {advance_s!r}")
        tm = _code("tm", tm, 0, TM_MAX)
        code = _code("code", code, 0, INTEGRAL_MAX)
        pgain = _code("pgain", pgain, 0, PGAIN_MAX)
        m = _code("m", m, RATIOS[0], RATIOS[-1])
        div_rst_n = _code("div_rst_n", div_rst_n, 0, 1)
        cnt_en = _code("cnt_en", cnt_en, 0, 1)
        cnt_clr = _code("cnt_clr", cnt_clr, 0, 1)
        corner = self.corner
        start = self.time
        stop = start + self.period + self.jump
        self.jump = 0.0
        self.ratio = m

        # divider reset and release
        if not div_rst_n:
            self.running, self.next_fb, self.last_fb = False, None, None
        elif not self.running:
            self.running = True
            self.next_fb = math.floor(self.div4_position()) + m
            self.last_fb = None

        # dco through the cycle
        if tm != self.tm_requested:
            self.tm_requested = tm
            self.tm_pending.append((start + corner.coarse_settle_ns * 1e-9, "tm", tm))
        events = [(start + corner.prop_delay_ns * 1e-9, "prop_hz", self._proportional_hz(self.bb, pgain))]
        if code != self.code:
            events.append((start + corner.integral_delay_ns * 1e-9, "code", code))
        before = self.div4_position()
        self._advance(stop, events)
        self.dco_cycles += advance_s * self.frequency()
        after = self.div4_position()

        # divide-by-M edges
        if self.running:
            while self.next_fb <= after:
                self.last_fb = self.next_fb
                self.next_fb += m

        # counter of divide-by-4 edges
        if cnt_clr:
            self.count, self.overflow = 0, 0
        elif cnt_en:
            self.count += math.floor(after) - math.floor(before)
            if self.count >= COUNTER_WRAP:
                self.count %= COUNTER_WRAP
                self.overflow = 1

        # detector at the rising reference edge
        if self.running:
            late = (self.next_fb - after) / m
            if self.last_fb is not None and (after - self.last_fb) / m < late:
                late = -(after - self.last_fb) / m
            phase_ps = late * self.period * 1e12
            error = phase_ps - corner.detector_offset_ps
            half = corner.detector_hysteresis_ps / 2
            if error > half:
                self.bb = 1
            elif error < -half:
                self.bb = 0
            elif half == 0:
                self.bb = self.random.randint(0, 1)
        else:
            phase_ps = math.nan
            self.bb = 1

        self.cycles += 1
        return {"bb": self.bb, "count": self.count, "overflow": self.overflow,
                "phase_ps": phase_ps, "f_hz": self.frequency()}


def biased(corner):
    """The corner with its bias already up, for runs that start from the presets as the transistor loop does."""
    return replace(corner, bias_start_us=0.0)


def lock_preset(corner, m, f_ref_hz=100e6):
    """TM nearest the target and the integral code, possibly fractional, at which the DCO runs there."""
    target = 4 * m * f_ref_hz
    tm = min(range(TM_MAX + 1), key=lambda code: abs(corner.band_hz(code) - target))
    code = INTEGRAL_MID + (target - corner.band_hz(tm)) / corner.integral_step_hz
    if not 0 <= code <= INTEGRAL_MAX:
        raise ValueError(f"no integral code reaches {target / 1e9:.3f} GHz at TM {tm}")
    return tm, code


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
