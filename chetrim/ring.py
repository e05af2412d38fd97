"""The bias, DACs and ring at static codes, and the free-running deck around them."""

import re
from pathlib import Path

from chetrim import spice, startup

TC_MID = 16
FLOOR_UNITS = 76
INTEGRAL_FULL_SCALE_UNITS = 48
INTEGRAL_STEPS = 2048
INTEGRAL_TOP = INTEGRAL_STEPS - 1
MIN_SWING = 0.2  # differential peak-to-peak at div that counts as running
UNUSED_BIAS = ("i_div", "i_c2c", "i_pd", "i_ob")
LOOP_LOADS = UNUSED_BIAS
TOP = spice.ROOT / "blocks/chetrim_analog.sp"
CLOCK_LOAD = "30f"  # tspc_divm's clock input, a dozen gates and 12 fF of wire
RING_PORTS = ["vdda_ring", "0", "sum", "i_ring", "div_p", "div_n", "out_p", "out_n"]
# Highest f/units of each corner over every TM and integral code, rounded up (13.41, 11.17 and
# 16.76 MHz at tt, slow and fast, at TM 255 or TM 0). A time step from it leaves every run at least
# 55 steps a cycle. Any other corner takes 1.3 times the typical gain.
HZ_PER_UNIT = {"tt": 13.8e6, "slow": 11.5e6, "fast": 16.9e6}
OTHER_HZ_PER_UNIT = 13e6 * 1.3


def units(tm, integral):
    """Nominal summing-node current in DAC units."""
    return FLOOR_UNITS + 16 * (tm >> 4) + (tm & 15) + INTEGRAL_FULL_SCALE_UNITS * integral / INTEGRAL_STEPS


def highest_gain(corner):
    """Hz per unit that no code of the corner exceeds, for the time step of a free run."""
    return HZ_PER_UNIT.get(corner, OTHER_HZ_PER_UNIT)


def lines(count, asserted):
    return " ".join("vddd" if i < asserted else "0" for i in range(count))


def binary(code, bits):
    return " ".join("vddd" if (code >> i) & 1 else "0" for i in range(bits))


def chain(settings, tm, integral, diode_loads=UNUSED_BIAS, tc=TC_MID, loaded=False):
    """Supplies, bias, DACs and ring at static codes; the ring has its own supply source.

    A loaded chain drives the loop's own divider input, converter and output buffer from the ring and
    the bias, so that its ring runs where the whole loop's does.
    """
    vdd, vddd = settings["vdd"], settings["vddd"]
    if not 0 <= integral <= INTEGRAL_TOP:
        raise ValueError(f"integral code {integral} outside 0 to {INTEGRAL_TOP}")
    trim = binary(tc, 5)
    coarse = lines(15, tm >> 4)
    fine = lines(15, tm & 15)
    thermometer = lines(7, integral >> 8)
    low_bits = binary(integral & 255, 8)
    if loaded:
        diode_loads = [name for name in diode_loads if name not in LOOP_LOADS]
    loads = "\n".join(
        f"XM{name} {name} {name} 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u" for name in diode_loads
    )
    outputs = loop_loads(settings) if loaded else """* cml_div4 input: 150 fF coupling caps into about 20 fF of base, plus 10 fF of wire
Cload_div_p div_p 0 28f
Cload_div_n div_n 0 28f"""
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

{outputs}
"""


def input_diode(netlist_path, cell, node, port="iref"):
    """The device of a cell whose drain and gate are its bias input, as a line on node of the deck."""
    inside = False
    for line in Path(netlist_path).read_text().splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and words[1:3] == [port, port]:
            nodes = [node if word == port else "0" if word == "gnd" else word for word in words[1:5]]
            return " ".join([f"{words[0]}_{cell}"] + nodes + words[5:])
    raise ValueError(f"{netlist_path}: {cell} has no diode on {port}")


def top_wires(nets):
    """The top level's wire load estimates on the given nets, ground named 0."""
    lines = []
    for line in Path(TOP).read_text().splitlines():
        words = line.split(";")[0].split()
        if len(words) == 4 and words[0].lower().startswith("cw_") and words[1] in nets:
            lines.append(f"{words[0]}_top {words[1]} 0 {words[3]}")
    return "\n".join(lines)


def loop_loads(settings):
    """The loop's divider input, converter, output buffer and pads on the ring's buffers, as in the top level.

    The detector's bias output feeds a copy of its input diode, and the converter's clock output the
    divider's clock input estimate.
    """
    return f"""* the loop's own loads on the ring and the bias
Xdiv4 vdda 0 i_div div_p div_n q_p q_n cml_div4
Xc2c vdda vddd 0 i_c2c q_p q_n clk4 cml2cmos
Cclk4 clk4 0 {CLOCK_LOAD}
{input_diode(settings["netlist"], "bbpd", "i_pd")}
Xoutbuf vdda 0 i_ob vddd out_p out_n pad_p pad_n outbuf
Rload pad_p pad_n 100
Cpad_p pad_p 0 200f
Cpad_n pad_n 0 200f
{top_wires(("sum", "div_p", "div_n", "out_p", "out_n"))}"""


def loaded(chain_text):
    return "Xoutbuf " in chain_text


def free_run(settings, title, chain_text, hold, step, stop, control):
    """A free-running deck of the chain with its ring loaded as in the loop, control lines after run."""
    outputs = "" if loaded(chain_text) else """* outbuf input: Nx=4 pair bases and wire
Cload_out_p out_p 0 40f
Cload_out_n out_n 0 40f"""
    return f"""* {title}
{spice.includes(settings)}
.option method=trap

{chain_text}
{chr(10).join(hold)}

{outputs}

.tran {step:.4g} {stop:.6g} 0 {step:.4g}

.control
set num_threads=1
run
let div_d = v(div_p) - v(div_n)
{chr(10).join(control)}
.endc
.end
"""


def outputs_deck(settings, hold, loaded):
    return f"""* bias output levels in the chain
{spice.includes(settings)}

{chain(settings, 128, INTEGRAL_STEPS // 2, loaded=loaded)}
{chr(10).join(hold)}
{"" if loaded else "Cload_out_p out_p 0 40f" + chr(10) + "Cload_out_n out_n 0 40f"}

.control
set num_threads=1
tran 1p 2p
{chr(10).join(f'let level = v({name})[0]{chr(10)}echo "output {name} $&level"' for name in startup.OUTPUTS)}
.endc
.end
"""


def chain_hold(settings, loaded=False):
    """.ic lines for the bandgap solved with its outputs at the levels that the chain gives them.

    A hold solved with every output at the default level is a few mV off at the output cascodes and
    leaves the bias drifting for tens of ns after its release, so the levels are read first from the
    chain started at that hold.
    """
    work = settings["dir"]
    first = startup.bandgap_ic(settings, work, tc=TC_MID)
    name = "bias_outputs_loaded" if loaded else "bias_outputs"
    text = spice.run(outputs_deck(settings, first, loaded), work, name)
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["output"] and len(words) == 3:
            try:
                levels[words[1]] = round(float(words[2]), 4)
            except ValueError as exc:
                raise spice.SimulationError(f"{name}: no value in '{line}'") from exc
    if set(levels) != set(startup.OUTPUTS) or not all(0 < v < settings["vdd"] for v in levels.values()):
        raise spice.SimulationError(f"{name}: output levels {levels}")
    inner, _ = startup.bandgap_point(settings, work, outputs=levels, tc=TC_MID)
    return [f".ic v(xbandgap.{node})={volts:.8g}" for node, volts in sorted(inner.items())]
