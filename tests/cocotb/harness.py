"""Closes the RTL's loops around the sampled plant, one reference cycle at a time."""

from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from chetrim.model import Plant, nominal_corner
from chetrim.sequencer import FIELDS, STRAP_FIELDS, Sequencer

PLANT_INPUTS = ("tm", "code", "pgain", "m", "div_rst_n", "cnt_en", "cnt_clr")
COMPARED = ("tm", "code", "pgain", "m", "tc", "en", "div_rst_n", "cnt_en", "cnt_clr", "lock", "fail",
            "state", "gear", "loss_count")
CLOCK_NS = 10

# register address and lowest bit of every field
ADDRESS = {
    "preset_mode": (0x0, 1), "track_mode": (0x0, 2),
    "tc": (0x1, 0), "m": (0x2, 0), "tm_preset": (0x3, 0), "int_preset": (0x4, 0), "bias_wait": (0x5, 0),
    "coarse_log2": (0x6, 0), "fine_log2": (0x6, 4), "final_log2": (0x6, 8), "settle": (0x6, 12),
    "retries": (0x6, 16), "margin": (0x6, 24),
    "track_pgain": (0xA, 0), "track_step": (0xA, 8),
}
for _gear in range(3):
    for _name, _bit in (("pgain", 0), ("step", 8), ("reversals", 16), ("cap", 24)):
        ADDRESS[f"rung{_gear}_{_name}"] = (0x7 + _gear, _bit)


def thermometer(value, width):
    """Number of lines on, or None when the lines are not a thermometer code."""
    ones = bin(value).count("1")
    return ones if value == (1 << ones) - 1 and ones <= width else None


class Loop:
    def __init__(self, dut, corner, m, f_ref_hz=100e6, ref_phase=0.0, div4_phase=0.0, registers=None,
                 bb_delay_ns=0.5, seed=1):
        self.dut = dut
        self.corner = nominal_corner(corner) if isinstance(corner, str) else corner
        self.registers = {"m": m - 5}
        self.registers.update(registers or {})
        for name in self.registers:
            if name not in STRAP_FIELDS:
                raise ValueError(f"{name} has no strap; write it with Loop.write after reset")
        self.plant = Plant(self.corner, m, f_ref_hz=f_ref_hz, ref_phase_s=ref_phase / f_ref_hz,
                           div4_phase=div4_phase, seed=seed)
        self.mirror = Sequencer(self.registers)
        self.bb_delay_ns = bb_delay_ns
        self.records = []
        self.mismatches = []
        self.expected = self.mirror.outputs()
        self.cycle = 0
        self.writing = False

    async def reset(self):
        """Reset with the straps, released between a falling and a rising edge."""
        dut = self.dut
        values = {name: reset for name, (reset, _) in FIELDS.items()}
        values.update(self.registers)
        dut.rst_n.value = 0
        dut.bb.value = 0
        dut.count.value = 0
        dut.overflow.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.strap_preset.value = values["preset_mode"]
        dut.strap_track.value = values["track_mode"]
        dut.strap_tm.value = values["tm_preset"]
        dut.strap_int.value = values["int_preset"]
        dut.strap_m.value = values["m"]
        dut.strap_tc.value = values["tc"]
        if not hasattr(dut, "_clock_started"):
            Clock(dut.clk, CLOCK_NS, unit="ns").start()
            dut._clock_started = True
        await Timer(3 * CLOCK_NS, unit="ns")
        await RisingEdge(dut.clk)
        await Timer(0.6 * CLOCK_NS, unit="ns")
        dut.rst_n.value = 1
        await Timer(0.1 * CLOCK_NS, unit="ns")

    def _word(self, address, values):
        word = 0
        for name, (where, bit) in ADDRESS.items():
            if where == address:
                word |= values[name] << bit
        return word

    def read(self):
        dut = self.dut
        tm_c = thermometer(int(dut.tm_c.value), 15)
        tm_f = thermometer(int(dut.tm_f.value), 15)
        int_t = thermometer(int(dut.int_t.value), 7)
        code = int(dut.int_code.value)
        if tm_c is None or tm_f is None or int_t is None:
            raise AssertionError(f"cycle {self.cycle}: a decoder output is not a thermometer code")
        if int_t != code >> 8 or int(dut.int_b.value) != code & 0xFF:
            raise AssertionError(f"cycle {self.cycle}: int_t and int_b disagree with int_code {code}")
        return {
            "tm": 16 * tm_c + tm_f,
            "code": code,
            "pgain": int(dut.pgain.value),
            "m": 5 + int(dut.m.value),
            "tc": int(dut.tc.value),
            "en": int(dut.en.value),
            "div_rst_n": int(dut.div_rst_n.value),
            "cnt_en": int(dut.cnt_en.value),
            "cnt_clr": int(dut.cnt_clr.value),
            "lock": int(dut.lock.value),
            "fail": int(dut.fail.value),
            "state": int(dut.state.value),
            "gear": int(dut.gear.value),
            "loss_count": int(dut.sequencer.loss_count.value),
        }

    def write(self, name, value):
        """Register write at the next edge, in the RTL and in the mirror."""
        values = dict(self.mirror.registers)
        if name == "start":
            address = 0x0
            word = 1 | self._word(address, values)
        else:
            values[name] = value
            address = ADDRESS[name][0]
            word = self._word(address, values)
        self.dut.reg_we.value = 1
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = word
        self.mirror.write(name, value)
        self.writing = True

    async def read_register(self, address):
        """Register read between edges; the port's read data is combinational."""
        self.dut.reg_addr.value = address
        await Timer(0.1, unit="ns")
        return int(self.dut.reg_rdata.value)

    async def step(self):
        """One reference cycle: read, compare, run the plant, feed the RTL and move to the next edge."""
        dut = self.dut
        out = self.read()
        differing = [key for key in COMPARED if out[key] != self.expected[key]]
        if differing:
            self.mismatches.append((self.cycle, {key: (out[key], self.expected[key]) for key in differing}))
        result = self.plant.cycle(**{key: out[key] for key in PLANT_INPUTS})
        dut.count.value = result["count"]
        dut.overflow.value = result["overflow"]
        self.expected = self.mirror.cycle(bb=result["bb"], count=result["count"], overflow=result["overflow"])
        self.records.append({**out, "bb": result["bb"], "phase_ps": result["phase_ps"], "f_hz": result["f_hz"],
                             "time_s": self.plant.time})
        await RisingEdge(dut.clk)
        if self.writing:
            dut.reg_we.value = 0
            self.writing = False
        await Timer(self.bb_delay_ns, unit="ns")
        dut.bb.value = result["bb"]
        self.cycle += 1
        return self.records[-1]

    async def run(self, cycles, until=None):
        """Run a bounded number of cycles, stopping early when until(record) holds."""
        for _ in range(cycles):
            record = await self.step()
            if until is not None and until(record):
                return record
        return None
