"""The bias, DACs and ring at static codes, and the free-running deck around them."""

from chetrim import spice

TC_MID = 16
FLOOR_UNITS = 76
INTEGRAL_FULL_SCALE_UNITS = 48
INTEGRAL_STEPS = 2048
INTEGRAL_TOP = INTEGRAL_STEPS - 1
MIN_SWING = 0.2  # differential peak-to-peak at div that counts as running
UNUSED_BIAS = ("i_div", "i_c2c", "i_pd", "i_ob")
RING_PORTS = ["vdda_ring", "0", "sum", "i_ring", "div_p", "div_n", "out_p", "out_n"]


def units(tm, integral):
    """Nominal summing-node current in DAC units."""
    return FLOOR_UNITS + 16 * (tm >> 4) + (tm & 15) + INTEGRAL_FULL_SCALE_UNITS * integral / INTEGRAL_STEPS


def lines(count, asserted):
    return " ".join("vddd" if i < asserted else "0" for i in range(count))


def binary(code, bits):
    return " ".join("vddd" if (code >> i) & 1 else "0" for i in range(bits))


def chain(settings, tm, integral, diode_loads=UNUSED_BIAS, tc=TC_MID):
    """Supplies, bias, DACs and ring at static codes; the ring has its own supply source."""
    vdd, vddd = settings["vdd"], settings["vddd"]
    if not 0 <= integral <= INTEGRAL_TOP:
        raise ValueError(f"integral code {integral} outside 0 to {INTEGRAL_TOP}")
    trim = binary(tc, 5)
    coarse = lines(15, tm >> 4)
    fine = lines(15, tm & 15)
    thermometer = lines(7, integral >> 8)
    low_bits = binary(integral & 255, 8)
    loads = "\n".join(
        f"XM{name} {name} {name} 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u" for name in diode_loads
    )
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

* cml_div4 input: 150 fF coupling caps into about 20 fF of base, plus 10 fF of wire
Cload_div_p div_p 0 28f
Cload_div_n div_n 0 28f
"""


def free_run(settings, title, chain_text, hold, step, stop, control):
    """A free-running deck of the chain with its ring loaded as in the loop, control lines after run."""
    return f"""* {title}
{spice.includes(settings)}
.option method=trap

{chain_text}
{chr(10).join(hold)}

* outbuf input: Nx=4 pair bases and wire
Cload_out_p out_p 0 40f
Cload_out_n out_n 0 40f

.tran {step:.4g} {stop:.6g} 0 {step:.4g}

.control
set num_threads=1
run
let div_d = v(div_p) - v(div_n)
{chr(10).join(control)}
.endc
.end
"""
