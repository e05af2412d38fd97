"""Waveform measurements shared by the benches."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated.

    edge is 'rise', 'fall' or 'both'.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value arrays must match and hold two points or more")
    if not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds a value that is not finite")
    above = v > 0
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        idx = idx[~above[idx]]
    elif edge == "fall":
        idx = idx[above[idx]]
    elif edge != "both":
        raise MeasureError(f"unknown edge {edge!r}")
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (t[idx + 1] - t[idx]) * (-v0) / (v1 - v0)


def frequency(t, v, level, skip=2, minimum_edges=4):
    """Mean frequency from rising crossings, dropping the first `skip` edges."""
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < minimum_edges:
        raise MeasureError(f"only {edges.size} rising edges after the first {skip}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(t, diff, skip=2, minimum_cycles=3):
    """Duty cycle in percent of a differential signal, from its zero crossings."""
    rise = crossings(t, diff, 0.0, "rise")[skip:]
    fall = crossings(t, diff, 0.0, "fall")
    if rise.size < minimum_cycles + 1:
        raise MeasureError(f"only {rise.size} rising edges for the duty cycle")
    highs = []
    for start, stop in zip(rise[:-1], rise[1:]):
        falls = fall[(fall > start) & (fall < stop)]
        if falls.size != 1:
            raise MeasureError("one falling edge expected in every period")
        highs.append((falls[0] - start) / (stop - start))
    return 100.0 * float(np.mean(highs))


def peak_to_peak(t, v, t_from=None):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    sel = np.ones_like(t, bool) if t_from is None else t >= t_from
    if not np.any(sel):
        raise MeasureError("no samples after the start time")
    return float(np.max(v[sel]) - np.min(v[sel]))


def tie(edges, period=None):
    """Time-interval error of edge times against a straight line of the given period.

    With no period, the least-squares line through the edges is used.
    """
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise MeasureError("three edges or more are needed for a TIE")
    n = np.arange(edges.size)
    if period is None:
        slope, offset = np.polyfit(n, edges, 1)
    else:
        slope = period
        offset = np.mean(edges - n * period)
    return edges - (offset + slope * n)


def worst(values, key=max):
    """Worst of a list of figures; an empty list or a value that is not finite raises."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    if not all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return key(values)


def lock_figures(flags):
    """(first cycle with lock, count of falls after it) from per-cycle lock flags.

    The first figure is None when the flag never rises.
    """
    flags = [int(f) for f in flags]
    if not flags:
        raise MeasureError("no lock flags")
    if any(f not in (0, 1) for f in flags):
        raise MeasureError("lock flags must be 0 or 1")
    first = next((i for i, f in enumerate(flags) if f), None)
    if first is None:
        return None, 0
    drops = sum(1 for a, b in zip(flags[first:], flags[first + 1:]) if a and not b)
    return first, drops


def phase_errors(ref_edges, fb_edges, period):
    """fb minus ref, for each reference edge, against the nearest divided edge.

    Positive means the divided clock lags. A reference edge with no divided
    edge within half a period raises.
    """
    ref_edges = np.asarray(ref_edges, float)
    fb_edges = np.asarray(fb_edges, float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to compare")
    out = []
    for r in ref_edges:
        f = fb_edges[np.argmin(np.abs(fb_edges - r))]
        if abs(f - r) > period / 2:
            raise MeasureError(f"no divided edge within half a period of {r:.4g} s")
        out.append(f - r)
    return np.array(out)


def average_power(t, supplies, t_from):
    """Mean power drawn from supplies [(volts, current into the source's + node)] after t_from.

    ngspice gives a source's current flowing into its positive node, so a load
    draws negative current and positive power.
    """
    t = np.asarray(t, float)
    sel = t >= t_from
    if np.count_nonzero(sel) < 2:
        raise MeasureError("fewer than two samples in the power window")
    span = t[sel][-1] - t[sel][0]
    energy = 0.0
    for volts, current in supplies:
        energy -= volts * np.trapezoid(np.asarray(current, float)[sel], t[sel])
    return energy / span


def detector_runs(bb):
    """Length of the run of equal detector decisions that ends at each cycle."""
    bb = [int(b) for b in bb]
    if any(b not in (0, 1) for b in bb):
        raise MeasureError("detector decisions must be 0 or 1")
    runs = []
    for n, b in enumerate(bb):
        runs.append(runs[-1] + 1 if n and b == bb[n - 1] else 1)
    return runs


def lock_drops(phase_ps, bb, first_lock, bound_ps, longest_run):
    """Drops of lock seen in the waveforms after the first lock.

    A cycle is out of lock when its phase error lies beyond bound_ps either
    way, or when the detector's run ending there is longer than longest_run.
    Every stretch of such cycles from first_lock on counts as one drop,
    whatever the logic's lock flag shows.
    """
    phase_ps = np.asarray(phase_ps, float)
    if phase_ps.size != len(bb) or phase_ps.size == 0:
        raise MeasureError("phase errors and detector decisions must be equal in number and not empty")
    if not np.all(np.isfinite(phase_ps)):
        raise MeasureError("a phase error is not finite")
    if first_lock is None or not 0 <= first_lock < phase_ps.size:
        raise MeasureError("the first lock must be a cycle of the run")
    out = (np.abs(phase_ps) > bound_ps) | (np.asarray(detector_runs(bb)) > longest_run)
    out = out[first_lock:]
    return int(np.count_nonzero(out[1:] & ~out[:-1]) + out[0])


def peak_error(phase_ps):
    """Largest phase error beyond the first zero crossing, signed, and its cycle.

    The start error is left out, since model and circuit start from the same
    value. What counts is the overshoot of the first rung and what follows.
    """
    phase_ps = np.asarray(phase_ps, float)
    if phase_ps.size < 2 or not np.all(np.isfinite(phase_ps)):
        raise MeasureError("two finite phase errors or more are needed")
    sign = np.sign(phase_ps[0])
    if sign == 0:
        raise MeasureError("the run starts with no phase error")
    crossed = np.nonzero(np.sign(phase_ps) != sign)[0]
    if crossed.size == 0:
        raise MeasureError("the phase error never crosses zero")
    tail = phase_ps[crossed[0]:]
    index = int(np.argmax(np.abs(tail)))
    return float(tail[index]), int(crossed[0] + index)


def settling_cycle(phase_ps, band_ps, tail=8):
    """First cycle from which the phase error stays within band_ps of its final value.

    The final value is the mean of the last `tail` cycles, so a static offset
    does not count as an error. None when the last cycle before the tail is
    still outside the band.
    """
    phase_ps = np.asarray(phase_ps, float)
    if phase_ps.size <= tail or not np.all(np.isfinite(phase_ps)):
        raise MeasureError(f"more than {tail} finite phase errors are needed")
    if band_ps <= 0:
        raise MeasureError("the settling band must be positive")
    final = np.mean(phase_ps[-tail:])
    outside = np.nonzero(np.abs(phase_ps - final) > band_ps)[0]
    if outside.size == 0:
        return 0
    if outside[-1] >= phase_ps.size - tail:
        return None
    return int(outside[-1] + 1)


def percent_difference(value, reference):
    """|value - reference| in percent of |reference|."""
    if not (np.isfinite(value) and np.isfinite(reference)) or reference == 0:
        raise MeasureError("a difference needs finite values and a reference that is not zero")
    return 100.0 * abs(value - reference) / abs(reference)


def segmented_code(thermometer, binary, segment):
    """Code of a DAC whose top part is thermometer-coded in cells of `segment` LSB.

    thermometer and binary are line levels, LSB first. Lines that are not a
    thermometer code (a 0 below a 1) raise.
    """
    levels = [int(v) for v in (*thermometer, *binary)]
    if any(v not in (0, 1) for v in levels):
        raise MeasureError("line levels must be 0 or 1")
    count = sum(thermometer)
    if [int(v) for v in thermometer] != [1] * count + [0] * (len(thermometer) - count):
        raise MeasureError(f"lines {list(thermometer)} are not a thermometer code")
    if segment != 1 << len(binary):
        raise MeasureError(f"{len(binary)} binary lines do not fill a segment of {segment}")
    return segment * count + sum(int(v) << i for i, v in enumerate(binary))


def window_tie_pp(edges, start, stop, period):
    """Peak-to-peak TIE of the edges from start to stop against a clock of the given period.

    The window must hold every edge of that clock, give or take one, so a
    missing or extra edge raises rather than shrinking the figure.
    """
    edges = np.asarray(edges, float)
    if period <= 0 or stop <= start:
        raise MeasureError("a TIE window needs a positive period and length")
    inside = edges[(edges >= start) & (edges < stop)]
    expected = (stop - start) / period
    if abs(inside.size - expected) > 1:
        raise MeasureError(f"{inside.size} edges in a window of {expected:.1f} periods")
    if np.any(np.diff(inside) < period / 2) or np.any(np.diff(inside) > 1.5 * period):
        raise MeasureError("an edge is missing or doubled inside the window")
    values = tie(inside, period)
    return float(values.max() - values.min())


def window_mean(t, v, start, stop):
    """Time average of v from start to stop, the ends interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size != v.size or t.size < 2:
        raise MeasureError("a window mean needs equal time and value arrays of two samples or more")
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run or is empty")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value in the window is not finite")
    return float(np.trapezoid(values, times) / (stop - start))


def start_difference(currents, bb, codes, tail):
    """(first cycle's current less the mean of the matching cycles, their indices).

    The matching cycles are those of the last `tail` cycles, the first one
    excluded, that hold the first cycle's detector decision and integral
    code. With none, the difference is None.
    """
    currents = np.asarray(currents, float)
    if not currents.size == len(bb) == len(codes) or currents.size < 2:
        raise MeasureError("currents, decisions and codes must be equal in number, two or more")
    if not np.all(np.isfinite(currents)):
        raise MeasureError("a current is not finite")
    if any(int(b) not in (0, 1) for b in bb):
        raise MeasureError("detector decisions must be 0 or 1")
    if not 1 <= tail < currents.size:
        raise MeasureError(f"a tail of {tail} cycles does not fit a run of {currents.size}")
    matching = [k for k in range(currents.size - tail, currents.size)
                if int(bb[k]) == int(bb[0]) and codes[k] == codes[0]]
    if not matching:
        return None, []
    return float(currents[0] - np.mean(currents[matching])), matching


def start_difference_corrected(currents, bb, codes, tail, lsb_a):
    """(first cycle's current less the code-corrected mean of the last cycles at its decision, their indices).

    Each matching cycle's current is moved by its integral code's distance
    from the first cycle's at lsb_a a code. With no cycle at the first
    decision, the difference is None.
    """
    if not lsb_a > 0:
        raise MeasureError("the integral LSB must be a positive current")
    start_difference(currents, bb, codes, tail)
    currents = np.asarray(currents, float)
    matching = [k for k in range(currents.size - tail, currents.size) if int(bb[k]) == int(bb[0])]
    if not matching:
        return None, []
    corrected = [currents[k] - (codes[k] - codes[0]) * lsb_a for k in matching]
    return float(currents[0] - np.mean(corrected)), matching
