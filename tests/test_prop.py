import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import prop  # noqa: E402
from chetrim import measure  # noqa: E402

T = np.arange(0, prop.FIRST_EDGE + prop.PERIODS * prop.PERIOD + 1e-9, 5e-12)
REF_EDGES = prop.FIRST_EDGE + prop.PERIOD * np.arange(prop.PERIODS + 1)


def alternating_steps(delays, tau, size, kick=0.0):
    """A level that steps by +-size after each reference edge, first order after a dead time.

    delays is taken in turn for the up and the down steps; a kick against the step, of charge kick,
    lasts 0.1 ns after the edge.
    """
    y = np.zeros_like(T)
    for index, edge in enumerate(REF_EDGES):
        sign = 1 if index % 2 == 0 else -1
        after = np.clip(T - edge - delays[index % 2], 0, None)
        y += sign * size * np.where(T > edge + delays[index % 2], 1 - np.exp(-after / tau), 0.0)
        if index:
            y += sign * size
        y -= sign * np.where((T > edge) & (T < edge + 0.1e-9), kick / 0.1e-9, 0.0)
    return y


def test_ring_mean_removes_ripple_and_keeps_a_ramp():
    period = 0.3e-9
    edges = np.arange(0.1e-9, 30e-9, period)
    y = 1.5 + 2e-3 * np.sin(2 * np.pi * (T - 0.1e-9) / period) + 1e4 * T
    grid, means = prop.ring_mean(T, y, edges)
    assert grid[0] == pytest.approx(0.1e-9 + period / 2)
    assert grid[-1] <= edges[-1] - period / 2 + 1e-15
    assert means == pytest.approx(1.5 + 1e4 * grid, abs=2e-6)


def test_ring_mean_keeps_the_timing_of_a_step():
    period = 0.3e-9
    edges = np.arange(0.1e-9, 30e-9, period)
    y = np.where(T > 10e-9, 1.0, 0.0)
    grid, means = prop.ring_mean(T, y, edges)
    assert measure.crossings(grid, means, 0.5, "rise")[0] == pytest.approx(10e-9, abs=5e-12)


def test_ring_mean_fails_on_garbled_input():
    y = np.ones_like(T)
    with pytest.raises(measure.MeasureError):
        prop.ring_mean(T, y, [1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        prop.ring_mean(T, y, [1e-9, 3e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        prop.ring_mean(T, y, [1e-9, 2e-9, 2 * T[-1]])
    y[100] = np.nan
    with pytest.raises(measure.MeasureError):
        prop.ring_mean(T, y, [1e-9, 2e-9, 3e-9])


@pytest.mark.parametrize("size", [1e-4, -1e-4])
def test_step_figures_of_a_known_first_order_step(size):
    y = alternating_steps((0.3e-9, 0.3e-9), 0.4e-9, size)
    charge, half, overshoot, settle = prop.step_figures(T, y, REF_EDGES)
    assert charge == pytest.approx(0.7e-9, abs=10e-12)
    assert half == pytest.approx(0.3e-9 + 0.4e-9 * np.log(2), abs=10e-12)
    assert overshoot == pytest.approx(0.0, abs=1e-6)
    assert settle == pytest.approx(0.3e-9 + 0.4e-9 * np.log(1 / prop.SETTLE_BAND), abs=10e-12)


def test_step_figures_count_a_kick_against_the_step():
    size = 1e-4
    kick = 2e-9 * size
    y = alternating_steps((0.3e-9, 0.3e-9), 0.4e-9, size, kick=kick)
    charge, *_ = prop.step_figures(T, y, REF_EDGES)
    assert charge == pytest.approx(0.7e-9 + 2e-9, abs=20e-12)


@pytest.mark.parametrize("delays", [(0.2e-9, 0.9e-9), (0.9e-9, 0.2e-9)])
def test_step_figures_take_the_worst_edge_in_either_order(delays):
    y = alternating_steps(delays, 0.4e-9, 1e-4)
    charge, half, _, _ = prop.step_figures(T, y, REF_EDGES)
    assert charge == pytest.approx(1.3e-9, abs=10e-12)
    assert half == pytest.approx(0.9e-9 + 0.4e-9 * np.log(2), abs=10e-12)


def test_step_figures_fail_without_a_step():
    with pytest.raises(measure.MeasureError):
        prop.step_figures(T, np.full_like(T, 1.5), REF_EDGES)
    with pytest.raises(measure.MeasureError):
        prop.step_figures(T, alternating_steps((0.3e-9, 0.3e-9), 0.4e-9, 1e-4), REF_EDGES[:2])


@pytest.mark.parametrize("offset", [5e-9, -5e-9])
def test_whole_period_mean_of_a_toggling_current(offset):
    sink = offset + 1e-6 * np.where(np.floor((T - prop.FIRST_EDGE) / prop.PERIOD) % 2 == 0, 1.0, -1.0)
    mean = prop.whole_period_mean(T, sink, REF_EDGES)
    assert mean == pytest.approx(offset, abs=0.5e-9)


def test_whole_period_mean_fails_on_short_or_garbled_runs():
    sink = np.zeros_like(T)
    with pytest.raises(measure.MeasureError):
        prop.whole_period_mean(T, sink, REF_EDGES[:4])
    sink[500] = np.inf
    with pytest.raises(measure.MeasureError):
        prop.whole_period_mean(T, sink, REF_EDGES)


def gear_level(t, tau):
    """Sink level stepping to 27 nA per pgain at each change of the schedule, first order."""
    level = np.zeros_like(t)
    previous = 0.0
    for when, gain in prop.GEAR_SCHEDULE[1:]:
        target = gain * 27e-9
        level += np.where(t > when, (target - previous) * (1 - np.exp(-np.clip(t - when, 0, None) / tau)), 0.0)
        previous = target
    return level


def test_gear_figures_of_a_first_order_response():
    stop = prop.GEAR_SCHEDULE[-1][0] + prop.GEAR_HOLD
    t = np.arange(0.0, stop, 10e-12)
    tau = 1e-9
    settle, charge = prop.gear_figures(t, gear_level(t, tau), prop.GEAR_SCHEDULE, t[-1])
    assert settle == pytest.approx(tau * np.log(1 / prop.SETTLE_BAND), abs=20e-12)
    assert charge == pytest.approx(tau, rel=0.01)


def test_gear_figures_see_a_slow_tail():
    stop = prop.GEAR_SCHEDULE[-1][0] + prop.GEAR_HOLD
    t = np.arange(0.0, stop, 10e-12)
    slow = gear_level(t, 0.5e-9) + 0.2 * (gear_level(t, 8e-9) - gear_level(t, 0.5e-9))
    settle, charge = prop.gear_figures(t, slow, prop.GEAR_SCHEDULE, t[-1])
    assert settle > 5e-9
    assert charge > 1.5e-9


def test_gear_drive_steps_each_line_once_per_change():
    text = prop.gear_drive(1.2, prop.GEAR_SCHEDULE)
    assert text.count("sg13g2_buf_1") == 8
    line = next(l for l in text.splitlines() if l.startswith("Vpg7_src"))
    assert line == "Vpg7_src pg7_src 0 pwl(0 0 8e-09 0 8.03e-09 1.2 3.8e-08 1.2 3.803e-08 0)"


@pytest.fixture
def settings(monkeypatch):
    monkeypatch.setattr(prop.spice, "includes", lambda *args, **kwargs: "")
    return {"vdd": 2.5, "vddd": 1.2}


def test_step_deck_takes_the_bandgap_currents_and_static_pgain_lines(settings):
    bias = {name: 10e-6 + index * 1e-9 for index, name in enumerate(prop.BIAS)}
    text = prop.deck(settings, 24, bias, 5e-12)
    assert not any(line.startswith(("Xbandgap", ".ic")) for line in text.splitlines())
    assert "sg13g2_tie" not in text
    assert "Ii_prop vdda i_prop 1.0001e-05" in text
    lines = [line for line in text.splitlines() if line.startswith("Vpg")]
    assert lines == [f"Vpg{i} pg{i} 0 {1.2 if (24 >> i) & 1 else 0:g}" for i in range(8)]


def test_gear_deck_drives_the_pgain_lines_through_buffers(settings):
    bias = dict.fromkeys(prop.BIAS, 10e-6)
    text = prop.deck(settings, 0, bias, 5e-12, prop.GEAR_SCHEDULE)
    assert text.count("sg13g2_buf_1") == 8
    assert not any(line.startswith("Vpg") and " pwl(" not in line for line in text.splitlines())


@pytest.mark.parametrize("argv", [["gears"], ["gear", "steps"]])
def test_unknown_part_is_refused(argv):
    with pytest.raises(prop.PropError):
        prop.main(argv)
