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
