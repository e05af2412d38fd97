"""Starting states for benches that hold the bandgap.

The operating point of a bench with the bandgap and the blocks it feeds does
not converge in ngspice, although the bandgap alone converges at once. Each
bench therefore solves the bandgap alone and holds its inner nodes at that
solution with .ic while the transient's initial point is found. The hold is
released at time zero, so the run starts from the true operating point.
"""

from pathlib import Path

from chetrim import spice

OUTPUTS = ["i_cdac", "i_idac", "i_prop", "i_ring", "i_div", "i_c2c", "i_pd", "i_ob"]
TC_MID = 16


def read_op(path):
    """Node voltages and branch currents from `print all` of an operating point."""
    values = {}
    for row in Path(path).read_text().splitlines():
        name, _, value = row.partition("=")
        if value:
            values[name.strip()] = float(value)
    if len(values) < 20:
        raise spice.SimulationError(f"{path}: only {len(values)} values in the operating point")
    return values


def bandgap_deck(settings, outputs, tc=TC_MID):
    """The bandgap alone, enabled, with each output held at a voltage."""
    vddd = settings["vddd"]
    switches = "\n".join(f"Vtc{i} tc{i} 0 {vddd if (tc >> i) & 1 else 0}" for i in range(5))
    held = "\n".join(f"Vo_{name} {name} 0 {outputs.get(name, 0.6):.6g}" for name in OUTPUTS)
    return f"""* chetrim bandgap operating point
{spice.includes(settings)}
Vdda vdda 0 {settings['vdd']}
Vddd vddd 0 {vddd}
Ven en 0 {vddd}
{switches}
Xbandgap vdda vddd 0 en tc0 tc1 tc2 tc3 tc4 {' '.join(OUTPUTS)} bandgap
{held}

.control
set num_threads=1
op
print all > bandgap_op.txt
.endc
.end
"""


def bandgap_point(settings, work, outputs=None, tc=TC_MID):
    """(inner node voltages, output currents) of the bandgap alone."""
    spice.run(bandgap_deck(settings, outputs or {}, tc), work, "bandgap_op")
    values = read_op(Path(work) / "bandgap_op.txt")
    inner = {k[len("xbandgap."):]: v for k, v in values.items() if k.startswith("xbandgap.") and "#" not in k}
    currents = {name: values[f"vo_{name}#branch"] for name in OUTPUTS}
    if min(currents.values()) <= 0:
        raise spice.SimulationError(f"the bandgap gives no current at its operating point: {currents}")
    return inner, currents


def bandgap_ic(settings, work, instance="xbandgap", tc=TC_MID):
    """.ic lines that hold the inner nodes of a bandgap instance at its own solution."""
    inner, _ = bandgap_point(settings, work, tc=tc)
    return [f".ic v({instance}.{node})={volts:.6g}" for node, volts in sorted(inner.items())]
