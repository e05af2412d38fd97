"""Cycle-accurate mirror of the logic's sequencer and loop filter (rtl/chetrim_sequencer.sv).

Sequencer.cycle() stands for one rising reference edge. It takes the plant's
results for the cycle that just ended and returns the outputs for the next
one. The detector decision is captured on the falling edge, so a decision
acts at the second rising edge after it was made, as in the RTL.
"""

CODE_BITS = 11
FRACTION_BITS = 3
ACC_MAX = (1 << (CODE_BITS + FRACTION_BITS)) - 1
CODE_MAX = (1 << CODE_BITS) - 1
CODE_MID = 1 << (CODE_BITS - 1)
HALF_STEP = 1 << (FRACTION_BITS - 1)
TM_MAX = 255
COUNT_MAX = 2047

LOCK_RUN = 3
LOCK_WINDOW = 8
LOSS_RUN = 32
RUN_MAX = 63
CHECK_LOG2 = 6
CHECK_TOLERANCE = 2
DIVIDE_STEPS = 25
LOSS_COUNT_MAX = 255
RETRY_COUNT_MAX = 15

# one TM unit is 2048 / 48 integral LSB, so corrections are kept in thirds of an LSB
THIRDS_PER_UNIT = 128

START, BIAS, SEARCH, FINAL, COMPUTE, CLOSE, LADDER, TRACK, FAIL = range(9)
STATE_NAMES = ("start", "bias", "search", "final", "compute", "close", "ladder", "track", "fail")
SETTLE, COUNT, HOLD = range(3)

RUNGS = 3
TRACK_GEAR = 3

# register fields: (reset value, width in bits)
FIELDS = {
    "preset_mode": (0, 1),
    "track_mode": (0, 1),
    "tc": (16, 5),
    "m": (3, 2),
    "tm_preset": (128, 8),
    "int_preset": (CODE_MID, 11),
    "bias_wait": (100, 16),
    "coarse_log2": (4, 3),
    "fine_log2": (6, 3),
    "final_log2": (7, 3),
    "settle": (2, 4),
    "retries": (2, 4),
    "margin": (32, 8),
    "rung0_pgain": (160, 8),
    "rung0_step": (0, 8),
    "rung0_reversals": (1, 4),
    "rung0_cap": (24, 8),
    "rung1_pgain": (24, 8),
    "rung1_step": (24, 8),
    "rung1_reversals": (6, 4),
    "rung1_cap": (16, 8),
    "rung2_pgain": (8, 8),
    "rung2_step": (8, 8),
    "rung2_reversals": (2, 4),
    "rung2_cap": (12, 8),
    "track_pgain": (4, 8),
    "track_step": (4, 8),
}

# the straps of the d_cosim wrapper set these reset values
STRAP_FIELDS = ("preset_mode", "track_mode", "tc", "m", "tm_preset", "int_preset")

# a write to any of these, a start, or a write that changes track_mode restarts the sequence
RESTART_FIELDS = ("tc", "m", "tm_preset", "int_preset")


def _field(name, value):
    if name not in FIELDS:
        raise ValueError(f"no register field {name!r}")
    width = FIELDS[name][1]
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < (1 << width):
        raise ValueError(f"{name} takes a whole number from 0 to {(1 << width) - 1}, not {value!r}")
    return value


def tracking_pgain(base, m_code):
    """Tracking pgain at M = 5 + m_code from its value at M = 8, rounded half up."""
    return (base * (5 + m_code) + 4) >> 3


def round_third(value):
    """round(value / 3) with halves up, exact for |value| up to 4096."""
    return (value * 21846 + 32768) >> 16


def preset_from_search(tm_search, error, slope, shift):
    """TM and integral preset from the final count, or None when out of range.

    error is the target minus the final count, slope the count difference of the
    first two coarse windows (64 TM units apart), and shift 13 less the
    difference of the final and coarse window exponents.
    """
    magnitude = abs(error)
    quotient = ((magnitude << shift) + (slope >> 1)) // slope
    correction = quotient if error >= 0 else -quotient
    total = tm_search * THIRDS_PER_UNIT + correction
    tm = min(max((total + THIRDS_PER_UNIT // 2) >> 7, 0), TM_MAX)
    remainder = total - tm * THIRDS_PER_UNIT
    if not -3073 <= remainder <= 3070:
        return None
    return tm, CODE_MID + round_third(remainder)


class Sequencer:
    def __init__(self, registers=None):
        self.registers = {name: reset for name, (reset, _) in FIELDS.items()}
        for name, value in (registers or {}).items():
            self.registers[name] = _field(name, value)
        self.pending = []

        r = self.registers
        self.fresh = True
        self.state = START
        self.en = bool(r["preset_mode"])
        self.tm = r["tm_preset"]
        self.acc = (r["int_preset"] << FRACTION_BITS) | HALF_STEP
        self.captured = 0
        self.pgain = 0
        self._clear_status()
        self._clear_loop()

    # register port

    def write(self, name, value):
        """A register write at the next rising edge, or name "start" for a start command."""
        if name != "start":
            _field(name, value)
        elif value != 1:
            raise ValueError("start takes 1")
        self.pending.append((name, value))

    def _clear_status(self):
        self.lock = False
        self.armed = False
        self.fail = False
        self.loss = False
        self.loss_count = 0
        self.retries_used = 0
        self.tm_found = 0

    def _clear_loop(self):
        self.timer = 0
        self.phase = SETTLE
        self.bit = 7
        self.first_count = 0
        self.first_overflow = False
        self.slope = 0
        self.slope_ok = False
        self.final_count = 0
        self.final_overflow = False
        self.error = 0
        self.shift_ok = False
        self.shift = 13
        self.gear = 0
        self.blank = False
        self.rung_cycles = 0
        self.rung_reversals = 0
        self.previous = 0
        self.have_previous = False
        self.run_length = 0
        self.quiet = 0
        self.closing = 0
        self.check_phase = SETTLE
        self.check_timer = 0
        self.acquire_pending = False
        self.give_up_pending = False
        self.direct = False

    # helpers

    def _settle(self):
        return max(self.registers["settle"], 1)

    def _m_code(self):
        return self.registers["m"]

    def _rung(self, gear, field):
        return self.registers[f"rung{gear}_{field}"]

    def _timeout(self):
        caps = sum(self._rung(g, "cap") for g in range(RUNGS))
        return caps + LOCK_WINDOW + self.registers["margin"]

    def _window_log2(self):
        if self.state == FINAL:
            return self.registers["final_log2"]
        return self.registers["coarse_log2"] if self.bit >= 3 else self.registers["fine_log2"]

    def _acquire(self):
        """Close again from the presets, or search, after a timeout or a loss."""
        self._clear_loop()
        self.lock = False
        self.armed = False
        if self.registers["preset_mode"]:
            self._enter_close(self.registers["tm_preset"], self.registers["int_preset"])
        else:
            self.state = SEARCH
            self.tm = 1 << 7
            self.acc = (CODE_MID << FRACTION_BITS) | HALF_STEP

    def _enter_close(self, tm, code):
        self.state = CLOSE
        self.tm = tm
        self.acc = (code << FRACTION_BITS) | HALF_STEP
        self.timer = 0

    def _enter_fail(self):
        self._clear_loop()
        self.state = FAIL
        self.fail = True
        self.lock = False
        self.armed = False
        self.acc = (CODE_MID << FRACTION_BITS) | HALF_STEP

    # one rising edge

    def _step(self, decision, count, overflow):
        r = self.registers
        state = self.state

        if state == START:
            self.en = True
            self.tm = r["tm_preset"]
            self.acc = (r["int_preset"] << FRACTION_BITS) | HALF_STEP
            # in track mode the first closing goes straight into tracking
            self.direct = self._direct_start()
            if r["preset_mode"]:
                self._enter_close(r["tm_preset"], r["int_preset"])
            else:
                self.state = BIAS
                self.timer = 0

        elif state == BIAS:
            self.timer += 1
            if self.timer >= r["bias_wait"]:
                self._acquire()

        elif state in (SEARCH, FINAL):
            if self.phase == SETTLE:
                self.timer += 1
                if self.timer >= self._settle():
                    self.phase, self.timer = COUNT, 0
            elif self.phase == COUNT:
                self.timer += 1
                if self.timer >= 1 << self._window_log2():
                    self.phase, self.timer = HOLD, 0
            elif state == SEARCH:
                self._decide(count, overflow)
            else:
                self.final_count, self.final_overflow = count, overflow
                self.error = ((5 + self._m_code()) << r["final_log2"]) - count
                self.shift_ok = r["final_log2"] >= r["coarse_log2"]
                self.shift = 13 - (r["final_log2"] - r["coarse_log2"])
                self.state, self.timer = COMPUTE, 0

        elif state == COMPUTE:
            if self.timer < DIVIDE_STEPS + 1:
                self.timer += 1
            else:
                self._finish_search()

        elif state == CLOSE:
            self.timer += 1
            if self.timer >= self._settle():
                self.state = TRACK if self.direct else LADDER
                self.gear = TRACK_GEAR if self.direct else 0
                self.blank = True
                self.rung_cycles = self.rung_reversals = 0
                self.closing = 0
                self.check_phase, self.check_timer = SETTLE, 0
                self.armed = self.direct

        elif state in (LADDER, TRACK):
            self._loop(decision, count, overflow)

    def _decide(self, count, overflow):
        target = (5 + self._m_code()) << self._window_log2()
        fast = overflow or count > target
        bit = self.bit
        if bit == 7:
            self.first_count, self.first_overflow = count, overflow
        elif bit == 6:
            upper = bool(self.tm & 0x80)
            slope = count - self.first_count if upper else self.first_count - count
            self.slope = slope & 0x7FF
            self.slope_ok = not (overflow or self.first_overflow) and slope > 0
        if fast:
            self.tm &= ~(1 << bit) & 0xFF
        if bit > 0:
            self.bit = bit - 1
            self.tm |= 1 << self.bit
            self.phase, self.timer = SETTLE, 0
        else:
            self.state = FINAL
            self.phase, self.timer = SETTLE, 0

    def _finish_search(self):
        if self.final_overflow or not self.slope_ok or not self.shift_ok:
            self._enter_fail()
            return
        result = preset_from_search(self.tm, self.error, self.slope, self.shift)
        if result is None:
            self._enter_fail()
            return
        tm, code = result
        self.tm_found = tm
        self._enter_close(tm, code)

    def _loop(self, decision, count, overflow):
        r = self.registers
        tracking = self.state == TRACK

        # a loss or a timeout found at one edge acts at the next
        if self.acquire_pending:
            self._acquire()
            return
        if self.give_up_pending:
            self._enter_fail()
            return

        if self.closing < 0xFFFF:
            self.closing += 1

        # frequency check in tracking
        check_bad = False
        if tracking:
            if self.check_phase == SETTLE:
                self.check_phase, self.check_timer = COUNT, 0
            elif self.check_phase == COUNT:
                self.check_timer += 1
                if self.check_timer >= 1 << CHECK_LOG2:
                    self.check_phase, self.check_timer = HOLD, 0
            else:
                target = (5 + self._m_code()) << CHECK_LOG2
                check_bad = overflow or abs(count - target) > CHECK_TOLERANCE
                self.check_phase = SETTLE

        if self.blank:
            self.blank = False
        else:
            reversal = self.have_previous and decision != self.previous
            if self.have_previous and decision == self.previous:
                self.run_length = min(self.run_length + 1, RUN_MAX)
            else:
                self.run_length = 1
            self.previous = decision
            self.have_previous = True

            step = r["track_step"] if tracking else self._rung(self.gear, "step")
            self.acc = min(self.acc + step, ACC_MAX) if decision else max(self.acc - step, 0)

            if not tracking:
                self.rung_cycles += 1
                self.rung_reversals += reversal
                if (self.rung_reversals >= self._rung(self.gear, "reversals")
                        or self.rung_cycles >= self._rung(self.gear, "cap")):
                    self.gear += 1
                    self.rung_cycles = self.rung_reversals = 0
                    if self.gear == TRACK_GEAR:
                        self.state = TRACK
                        self.check_phase, self.check_timer = SETTLE, 0
            else:
                self.quiet = min(self.quiet + 1, LOCK_WINDOW) if self.run_length <= LOCK_RUN else 0
                if self.quiet == LOCK_WINDOW and not self.lock:
                    self.lock = True
                    self.armed = True
                    self.retries_used = 0

        code = self.acc >> FRACTION_BITS
        if self.armed and tracking:
            if code in (0, CODE_MAX) or self.run_length >= LOSS_RUN or check_bad:
                self.loss = True
                self.loss_count = min(self.loss_count + 1, LOSS_COUNT_MAX)
                self.lock = False
                self.armed = False
                self.acquire_pending = True
                return

        # the timeout runs until the first lock, also when the loss rules are armed early
        if not self.lock and self.closing >= self._timeout():
            self.retries_used = min(self.retries_used + 1, RETRY_COUNT_MAX)
            if self.retries_used > r["retries"]:
                self.give_up_pending = True
            else:
                self.acquire_pending = True

    def cycle(self, *, bb, count, overflow):
        for name, value in (("bb", bb), ("count", count), ("overflow", overflow)):
            top = COUNT_MAX if name == "count" else 1
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
                raise ValueError(f"{name} must be a whole number from 0 to {top}, not {value!r}")

        decision = self.captured
        self._step(decision, count, bool(overflow))
        self.fresh = False

        # pgain is registered from the values held before this edge's writes
        if any(name == "start" or name in RESTART_FIELDS
               or (name == "track_mode" and value != self.registers["track_mode"])
               for name, value in self.pending):
            self._clear_status()
            self._clear_loop()
            self.state = START
        self.pgain = self._pgain()
        for name, value in self.pending:
            if name != "start":
                self.registers[name] = value
        self.pending = []

        self.captured = bb
        return self.outputs()

    def _direct_start(self):
        return bool(self.registers["preset_mode"] and self.registers["track_mode"])

    def _pgain(self):
        tracked = tracking_pgain(self.registers["track_pgain"], self._m_code())
        if self.state == TRACK:
            return tracked
        if self.state == LADDER:
            return self._rung(self.gear, "pgain")
        # a closing straight into tracking holds the tracking pgain from the start
        if (self.state == START and self._direct_start()) or (self.state == CLOSE and self.direct):
            return tracked
        return 0

    def outputs(self):
        r = self.registers
        state = self.state
        if self.fresh:
            tm, code, en = r["tm_preset"], r["int_preset"], bool(r["preset_mode"])
            pgain = tracking_pgain(r["track_pgain"], self._m_code()) if self._direct_start() else 0
        else:
            tm, code, en = self.tm, self.acc >> FRACTION_BITS, self.en
            pgain = self.pgain
        running = state in (LADDER, TRACK)
        counting = state in (SEARCH, FINAL) or state == TRACK
        phase = self.check_phase if state == TRACK else self.phase
        return {
            "tm": tm,
            "code": code,
            "pgain": pgain,
            "m": 5 + self._m_code(),
            "tc": r["tc"],
            "en": int(en),
            "div_rst_n": int(running),
            "cnt_en": int(counting and phase == COUNT),
            "cnt_clr": int(counting and phase == SETTLE),
            "lock": int(self.lock),
            "fail": int(self.fail),
            "state": state,
            "gear": (TRACK_GEAR if state == TRACK else self.gear) if running else 0,
            "loss": int(self.loss),
            "loss_count": self.loss_count,
            "retries": self.retries_used,
            "tm_found": self.tm_found,
        }
