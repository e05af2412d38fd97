"""Starting states for benches that hold the bandgap.

The operating point of a bench with the bandgap and the blocks it feeds does
not converge in ngspice, and newton from the bandgap's own guess fails at some
corners and temperatures even for the bandgap alone. Each bench therefore
solves the bandgap alone first, at its own corner, temperature and TC code,
and starts its deck from that solution: .ic lines hold the inner nodes while
the transient's initial point is found (the hold is released at time zero),
and .nodeset lines let an operating point converge directly.
"""

import re
import threading
from pathlib import Path

import numpy as np

from chetrim import spice

OUTPUTS = ["i_cdac", "i_idac", "i_prop", "i_ring", "i_div", "i_c2c", "i_pd", "i_ob"]
# Holding the node between an output's mirror and its cascode fixes that output's current at the level
# it had in the lone solution (0.6 V), 0.1% off at the slow corner for a diode load.
OUTPUT_SOURCES = [f"no{index}" for index in range(1, len(OUTPUTS) + 1)]
TC_MID = 16
TC_CODES = range(32)

# The bandgap is solved at 27 C first. Where newton fails from the block's guess, ngspice goes straight to
# a transient operating point, since gmin and source stepping stop in states a few tenths of a percent off.
# Every other temperature is reached in steps of at most TEMP_STEP, each newton starting at the solution of
# the step before, since newton from the block's guess fails at some corners away from 27 C and so does a
# transient from rest when cold. The steps run at a reltol of 1e-6, because the default of 1e-3 allows
# 0.7 mV on the VBE nodes, about 1% of the ptat current.
POWER_UP = "optran 0 0 0 10n 4u 0"
# A start-up too slow for that transient ends with its time step too small or with the bias still off, so it
# is repeated once, ten times as long at a fifth of the step.
LATE_POWER_UP = "optran 0 0 0 2n 40u 0"
RELTOL = 1e-6
ROOM = 27.0
TEMP_STEP = 10.0
START_UP_NODE = "x"


def read_op(path):
    """Node voltages and branch currents from `print all` of an operating point."""
    values = {}
    for row in Path(path).read_text().splitlines():
        name, _, value = row.partition("=")
        if value:
            try:
                values[name.strip()] = float(value)
            except ValueError as exc:
                raise spice.SimulationError(f"{path}: no value in '{row}'") from exc
            if not np.isfinite(values[name.strip()]):
                raise spice.SimulationError(f"{path}: '{row}' in the operating point")
    if len(values) < 20:
        raise spice.SimulationError(f"{path}: only {len(values)} values in the operating point")
    return values


def check_code(tc):
    if tc not in TC_CODES:
        raise ValueError(f"TC code {tc} outside 0 to 31")


def tag(tc, temp):
    return f"bandgap_op_tc{tc:02d}_{'m' if temp < 0 else ''}{abs(temp):g}c"


def bandgap_deck(settings, outputs, tc=TC_MID, temp=None, name="bandgap_op", guess=None, power_up=POWER_UP):
    """The bandgap alone, enabled, with each output held at a voltage.

    Without a guess, a transient operating point follows if newton fails; with one, newton starts at
    the guess and converges to the tight reltol.
    """
    check_code(tc)
    vddd = settings["vddd"]
    switches = "\n".join(f"Vtc{i} tc{i} 0 {vddd if (tc >> i) & 1 else 0}" for i in range(5))
    held = "\n".join(f"Vo_{output} {output} 0 {outputs.get(output, 0.6):.6g}" for output in OUTPUTS)
    temperature = "" if temp is None else f"option temp={temp:.6f}"
    if guess is None:
        options, start = ".option itl1=1000", power_up
    else:
        options = f".option itl1=1000 reltol={RELTOL:g}\n" + "\n".join(
            f".nodeset v(xbandgap.{node})={volts:.9g}" for node, volts in sorted(guess.items()))
        start = ""
    return f"""* chetrim bandgap operating point
{spice.includes(settings)}
{options}
Vdda vdda 0 {settings['vdd']}
Vddd vddd 0 {vddd}
Ven en 0 {vddd}
{switches}
Xbandgap vdda vddd 0 en tc0 tc1 tc2 tc3 tc4 {' '.join(OUTPUTS)} bandgap
{held}

.control
set num_threads=1
{temperature}
{start}
op
print all > {name}.txt
.endc
.end
"""


def solve(settings, work, outputs, tc, temp, name, guess=None, power_up=POWER_UP):
    text = spice.run(bandgap_deck(settings, outputs, tc, temp, name, guess, power_up), work, name)
    if temp is not None and not re.search(rf"TEMP = {temp:.6f}\b", text):
        raise spice.SimulationError(f"{name}: the log does not show the analysis at {temp:g} C")
    values = read_op(Path(work) / f"{name}.txt")
    inner = {k[len("xbandgap."):]: v for k, v in values.items() if k.startswith("xbandgap.") and "#" not in k}
    currents = {output: values[f"vo_{output}#branch"] for output in OUTPUTS}
    if min(currents.values()) <= 0:
        raise spice.SimulationError(f"{name}: the bandgap gives no current at its operating point: {currents}")
    if inner.get(START_UP_NODE, 0.0) < settings["vdd"] / 2:
        raise spice.SimulationError(f"{name}: the start-up circuit is still on at the operating point")
    return inner, currents


def first_guess(settings, work, outputs, tc):
    """The bandgap's nodes at 27 C from a transient operating point, the newton start of every later solution."""
    name = f"{tag(tc, ROOM)}_start"
    try:
        return solve(settings, work, outputs, tc, ROOM, name)[0]
    except spice.SimulationError as exc:
        print(f"startup: {exc}; repeated with the longer transient")
    return solve(settings, work, outputs, tc, ROOM, f"{name}_late", power_up=LATE_POWER_UP)[0]


def temperature_path(start, temp):
    """Temperatures from start to temp in equal steps of at most TEMP_STEP, start excluded."""
    steps = max(0, int(np.ceil(abs(temp - start) / TEMP_STEP - 1e-9)))
    return [round(float(t), 2) for t in np.linspace(start, temp, steps + 1)[1:]]


# solutions already found in this process, by corner, outputs, code and temperature; one walk at a time
# for each code, since the walks of one code share file names
_solved = {}
_walks = {}
_walks_lock = threading.Lock()


def bandgap_point(settings, work, outputs=None, tc=TC_MID, temp=None):
    """(inner node voltages, output currents) of the bandgap alone.

    temp overrides the corner's temperature, and the log must show that it did; without it the
    corner's own temperature holds.
    """
    outputs = outputs or {}
    target = round(float(settings["temp"] if temp is None else temp), 2)
    key = (str(settings["header"]), str(settings["netlist"]), str(work), settings["vdd"], settings["vddd"],
           tuple(sorted(outputs.items())), tc)
    with _walks_lock:
        walk = _walks.setdefault(key, threading.Lock())
    with walk:
        known = _solved.setdefault(key, {})
        if target in known:
            return known[target]
        if known:
            start = min(known, key=lambda t: abs(t - target))
        else:
            guess = first_guess(settings, work, outputs, tc)
            start = ROOM
            known[ROOM] = solve(settings, work, outputs, tc, ROOM, tag(tc, ROOM), guess)
        for point in temperature_path(start, target):
            known[point] = solve(settings, work, outputs, tc, point, tag(tc, point), known[start][0])
            start = point
        return known[target]


def bandgap_ic(settings, work, instance="xbandgap", tc=TC_MID, temp=None):
    """.ic lines that hold the inner nodes of a bandgap instance at its own solution."""
    inner, _ = bandgap_point(settings, work, tc=tc, temp=temp)
    return [f".ic v({instance}.{node})={volts:.8g}" for node, volts in sorted(inner.items())]


def core_nodes(inner):
    """The inner nodes of a bandgap solution without the output cascodes' sources."""
    return {node: volts for node, volts in inner.items() if node not in OUTPUT_SOURCES}


def bandgap_core_ic(settings, work, instance="xbandgap", tc=TC_MID, temp=None):
    """.ic lines that hold the bandgap's core at its own solution and leave every output free.

    The core's solution does not depend on the output levels, so a deck whose outputs sit at other
    levels than the lone solution's still gets each output's own current.
    """
    inner, _ = bandgap_point(settings, work, tc=tc, temp=temp)
    return [f".ic v({instance}.{node})={volts:.8g}" for node, volts in sorted(core_nodes(inner).items())]


def bandgap_nodeset(settings, work, instance="xbandgap", tc=TC_MID, temp=None):
    """.nodeset lines that start newton at the bandgap's own solution, for decks that run op."""
    inner, _ = bandgap_point(settings, work, tc=tc, temp=temp)
    return [f".nodeset v({instance}.{node})={volts:.8g}" for node, volts in sorted(inner.items())]
