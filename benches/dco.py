"""Top of the drawn oscillator: the extracted ring and switch at the summing-node current of TM 255."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import measure, spice, startup  # noqa: E402
from chetrim.ring import (INTEGRAL_TOP, MIN_SWING, TC_MID, binary, free_run, highest_gain, lines,  # noqa: E402
                          units)

TM = 255
SETTLE = 3e-9
CYCLES = 8
STEPS_PER_CYCLE = 51
# The reference current comes from the DACs and bandgap as drawn in their schematics, since the drawn
# block's own configuration holds only the ring and the switch.
SOURCE_BLOCKS = ("bandgap", "coarse_dac", "integral_dac")


class DcoError(Exception):
    pass


def merged_netlist(settings):
    """The extracted cells and the reference's schematics in one file, for the library's decks."""
    work = settings["dir"]
    parts = [settings["netlist"].read_text()]
    parts += [(spice.ROOT / "blocks" / f"{name}.sp").read_text() for name in SOURCE_BLOCKS]
    path = work / "dco_netlist.sp"
    path.write_text("\n".join(parts))
    return dict(settings, netlist=path)


def sources(bias):
    return "\n".join(f"I{name} vdda {name} {bias[name]:.7g}" for name in ("i_cdac", "i_idac", "i_prop", "i_ring"))


def switch_and_ring(vdd):
    # pgain 0 with bb held in the up state, as in the open-loop chain
    return f"""Xprop vdda 0 i_prop sum bb_p bb_n {binary(0, 8)} prop_switch
Vbb_p bb_p 0 {vdd - 0.1:.4g}
Vbb_n bb_n 0 {vdd - 0.5:.4g}
Xring vdda_ring 0 sum i_ring div_p div_n out_p out_n ring
* cml_div4 input: 150 fF coupling caps into about 20 fF of base, plus 10 fF of wire
Cload_div_p div_p 0 28f
Cload_div_n div_n 0 28f"""


def reference_deck(settings, bias):
    """Operating point of the DACs at TM 255 and full integral into the ring's summing node."""
    vdd, vddd = settings["vdd"], settings["vddd"]
    return f"""* summing-node current at TM {TM}, integral full scale
{spice.includes(settings)}

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vring vdda_ring 0 {vdd}
{sources(bias)}

Xcoarse vdda vddd 0 i_cdac sum_dac {lines(15, TM >> 4)} {lines(15, TM & 15)} coarse_dac
Xintegral vdda vddd 0 i_idac sum_dac {lines(7, INTEGRAL_TOP >> 8)} {binary(INTEGRAL_TOP & 255, 8)} integral_dac
Vsum_sense sum_dac sum 0
{switch_and_ring(vdd)}
Cload_out_p out_p 0 40f
Cload_out_n out_n 0 40f

.control
set num_threads=1
op
let i_sum = -i(vsum_sense)
echo "i_sum $&i_sum"
.endc
.end
"""


def reference_current(settings, bias):
    text = spice.run(reference_deck(settings, bias), settings["dir"], "dco_reference")
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["i_sum"] and len(words) == 2:
            current = float(words[1])
            if current <= 0:
                raise DcoError(f"summing-node current {current:.4g} A flows the wrong way")
            return current
    raise DcoError("dco_reference: no i_sum in the log")


def free_run_deck(settings, bias, i_sum):
    vdd = settings["vdd"]
    gain = highest_gain(settings["name"]) * units(TM, INTEGRAL_TOP)
    step = 1 / (gain * STEPS_PER_CYCLE)
    stop = SETTLE + CYCLES / gain
    chain = f"""Vdda vdda 0 {vdd}
Vring vdda_ring 0 {vdd}
Ii_prop vdda i_prop {bias["i_prop"]:.7g}
Ii_ring vdda i_ring {bias["i_ring"]:.7g}
Isum sum 0 {i_sum:.7g}
{switch_and_ring(vdd)}"""
    control = ["wrdata dco.txt div_d"]
    return free_run(settings, f"drawn oscillator at TM {TM}, integral full scale", chain, [], step, stop, control)


def main():
    settings = merged_netlist(spice.corner())
    work = settings["dir"]
    _, bias = startup.bandgap_point(settings, work, tc=TC_MID)
    i_sum = reference_current(settings, bias)
    print(f"dco: summing-node current {i_sum * 1e6:.2f} uA at TM {TM}, integral {INTEGRAL_TOP}")

    spice.run(free_run_deck(settings, bias, i_sum), work, "dco")
    data = spice.read_wrdata(work / "dco.txt", ["div_d"])
    t, v = data["time"], data["div_d"]
    if measure.peak_to_peak(t, v, SETTLE) < MIN_SWING:
        raise DcoError("the ring did not oscillate")
    sel = t > SETTLE
    f = measure.frequency(t[sel], v[sel], 0.0)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"dco: ngspice CPU {usage.ru_utime + usage.ru_stime:.0f} s")
    spice.figure("i_sum_ua", i_sum * 1e6)
    spice.figure("fmax_ghz", f / 1e9)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, DcoError) as exc:
        print(f"dco: {exc}", file=sys.stderr)
        sys.exit(1)
