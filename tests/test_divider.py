import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider  # noqa: E402
from chetrim import measure  # noqa: E402

VDDD = 1.2
STEP = 5e-12


def square(t, period, delay=0.0):
    return np.where(((t - delay) / period) % 1.0 < 0.5, VDDD, 0.0)


def step_line(t, changes, start_high=False):
    high = start_high
    level = np.full_like(t, VDDD if high else 0.0)
    for when in changes:
        high = not high
        level[t >= when] = VDDD if high else 0.0
    return level


def counter_outputs(t, values):
    """Output waveforms holding (from_time, count, overflow) values in turn."""
    data = {name: np.zeros_like(t) for name in divider.COUNT_OUTPUTS}
    for when, count, overflow in values:
        sel = t >= when
        for k in range(divider.BITS):
            data[f"cnt{k}"][sel] = VDDD * ((count >> k) & 1)
        data["ovf"][sel] = VDDD * overflow
    return data


def test_window_edges_counts_only_inside():
    edges = np.arange(10) * 1e-9 + 0.5e-9
    assert divider.window_edges(edges, 2e-9, 6e-9) == 4
    assert divider.window_edges(edges, 0, 20e-9) == 10


def test_window_edges_rejects_an_inverted_window():
    with pytest.raises(measure.MeasureError):
        divider.window_edges([1e-9], 5e-9, 2e-9)


def test_read_count_gives_value_and_overflow():
    t = np.arange(0, 10e-9, STEP)
    data = counter_outputs(t, [(0, 1, 0), (5e-9, 1234, 1)])
    assert divider.read_count(t, data, 2e-9, VDDD) == (1, 0)
    assert divider.read_count(t, data, 8e-9, VDDD) == (1234, 1)


def test_read_count_bit_order():
    t = np.arange(0, 2e-9, STEP)
    data = counter_outputs(t, [(0, 1024, 0)])
    assert divider.read_count(t, data, 1e-9, VDDD) == (1024, 0)


def test_read_count_rejects_a_mid_level():
    t = np.arange(0, 2e-9, STEP)
    data = counter_outputs(t, [(0, 5, 0)])
    data["cnt3"][:] = 0.55
    with pytest.raises(measure.MeasureError):
        divider.read_count(t, data, 1e-9, VDDD)


def test_read_count_rejects_a_time_outside_the_run():
    t = np.arange(0, 2e-9, STEP)
    data = counter_outputs(t, [(0, 5, 0)])
    with pytest.raises(measure.MeasureError):
        divider.read_count(t, data, 3e-9, VDDD)


def test_read_count_needs_every_output():
    t = np.arange(0, 2e-9, STEP)
    data = counter_outputs(t, [(0, 5, 0)])
    del data["ovf"]
    with pytest.raises(measure.MeasureError):
        divider.read_count(t, data, 1e-9, VDDD)


def test_count_is_wrong_allows_one_edge_either_way():
    assert not divider.count_is_wrong(100, 0, 101, 0)
    assert not divider.count_is_wrong(101, 0, 100, 0)
    assert divider.count_is_wrong(98, 0, 100, 0)
    assert divider.count_is_wrong(100, 0, 98, 0)
    assert divider.count_is_wrong(50, 0, 100, 0)


def test_count_is_wrong_across_the_wrap_and_on_overflow():
    assert not divider.count_is_wrong(0, 1, 2047, 1)
    assert divider.count_is_wrong(8, 0, 8, 1)
    assert divider.count_is_wrong(8, 1, 8, 0)


def test_first_edges_known_delays():
    t = np.arange(0, 30e-9, STEP)
    rst_n = step_line(t, [1e-9, 9e-9, 11e-9])
    fb = step_line(t, [6e-9, 7e-9, 16.5e-9, 18e-9])
    delays = divider.first_edges(t, rst_n, fb, VDDD, 7e-9)
    assert delays == pytest.approx([5e-9, 5.5e-9], abs=2 * STEP)


def test_first_edges_ignores_a_falling_edge():
    t = np.arange(0, 20e-9, STEP)
    rst_n = step_line(t, [1e-9])
    fb = step_line(t, [3e-9], start_high=True)
    fb[t >= 8e-9] = VDDD
    assert divider.first_edges(t, rst_n, fb, VDDD, 10e-9) == pytest.approx([7e-9], abs=2 * STEP)


def test_first_edges_needs_an_edge_before_the_next_reset():
    t = np.arange(0, 30e-9, STEP)
    rst_n = step_line(t, [1e-9, 4e-9, 11e-9])
    fb = step_line(t, [6e-9, 7e-9, 16e-9, 18e-9])
    with pytest.raises(measure.MeasureError):
        divider.first_edges(t, rst_n, fb, VDDD, 20e-9)


def test_first_edges_needs_a_release():
    t = np.arange(0, 10e-9, STEP)
    with pytest.raises(measure.MeasureError):
        divider.first_edges(t, np.zeros_like(t), square(t, 1e-9), VDDD, 5e-9)


def test_schedule_rejects_overlap_and_late_windows():
    with pytest.raises(ValueError):
        divider.schedule([(1e-9, 5e-9), (7e-9, 2e-9)], 100e-9)
    with pytest.raises(ValueError):
        divider.schedule([(1e-9, 5e-9)], 8e-9)
    plan = divider.schedule([(1e-9, 5e-9), (12e-9, 2e-9)], 100e-9)
    assert plan[0]["read"] == pytest.approx(6e-9 + divider.READ_DELAY)


def test_pwl_flips_and_rejects_order():
    text = divider.pwl([1e-9, 2e-9], VDDD)
    assert text.startswith("pwl(0 0 1e-09 0 1.05e-09 1.2 2e-09 1.2 2.05e-09 0")
    with pytest.raises(ValueError):
        divider.pwl([2e-9, 1e-9], VDDD)


def judged(counts):
    """judge_windows on two windows of a 1 GHz clk4, with the given (read, after clear) values."""
    t = np.arange(0, 40e-9, STEP)
    plan = divider.schedule([(2.3e-9, 7.0e-9), (16.4e-9, 4.0e-9)], 40e-9)
    changes = [when for w in plan for when in (w["start"], w["end"])]
    data = {"time": t, "clk4": square(t, 1e-9), "cnt_en": step_line(t, changes)}
    values = []
    for window, (read, cleared) in zip(plan, counts):
        values += [(window["end"] + 1e-9, read, 0), (window["clear"] + 0.1e-9, cleared, 0)]
    data.update(counter_outputs(t, values))
    return divider.judge_windows(data, plan, VDDD, tag="test")


def test_judge_windows_passes_right_counts():
    assert judged([(7, 0), (4, 0)]) == 0
    assert judged([(8, 0), (3, 0)]) == 0


def test_judge_windows_counts_each_miss():
    assert judged([(9, 0), (4, 0)]) == 1
    assert judged([(7, 0), (4, 1)]) == 1
    assert judged([(14, 0), (2, 3)]) == 3


def test_judge_windows_needs_the_planned_windows():
    t = np.arange(0, 40e-9, STEP)
    plan = divider.schedule([(2.3e-9, 7.0e-9), (16.4e-9, 4.0e-9)], 40e-9)
    data = {"time": t, "clk4": square(t, 1e-9), "cnt_en": step_line(t, [2.3e-9, 9.3e-9])}
    data.update(counter_outputs(t, []))
    with pytest.raises(measure.MeasureError):
        divider.judge_windows(data, plan, VDDD)


def test_average_of_a_known_signal():
    t = np.arange(0, 10e-9, STEP)
    assert divider.average(t, square(t, 1e-9), 2e-9, 6e-9) == pytest.approx(VDDD / 2, rel=0.01)
    with pytest.raises(measure.MeasureError):
        divider.average(t, square(t, 1e-9), 20e-9, 30e-9)


def test_count_lines_clear_before_the_first_window():
    plan = divider.schedule([(2e-9, 3e-9)], 20e-9)
    text = divider.count_lines(plan, VDDD)
    clear = text.splitlines()[2]
    assert clear.startswith("Vclr clr_src 0 pwl(0 0 1e-10 0 1.5e-10 1.2 6e-10 1.2 6.5e-10 0")
    assert "pwl(0 0 1e-10" not in divider.count_lines(plan, VDDD, clear_first=False)
    with pytest.raises(ValueError):
        divider.count_lines(divider.schedule([(0.5e-9, 3e-9)], 20e-9), VDDD)


class Threshold:
    """A divider that divides correctly up to a frequency, with every frequency asked for recorded."""

    def __init__(self, top):
        self.top = top
        self.asked = []

    def __call__(self, frequency):
        self.asked.append(frequency)
        return frequency <= self.top


def bisection(passes, low=divider.FMAX_LOW, high=divider.FMAX_HIGH, steps=divider.FMAX_STEPS):
    if passes(high):
        return high
    bottom = low
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return 0.0 if low == bottom and not passes(bottom) else low


def test_top_frequency_of_a_known_threshold():
    divider_at = Threshold(9.3e9)
    assert divider.top_frequency(divider_at) == pytest.approx(9.25e9)
    assert divider_at.asked[:3] == [12e9, 8e9, 10e9]
    assert divider.FMAX_LOW not in divider_at.asked
    assert len(divider_at.asked) == 1 + divider.FMAX_STEPS


def test_top_frequency_from_its_answer_takes_two_runs():
    divider_at = Threshold(9.3e9)
    assert divider.top_frequency(divider_at, 9.25e9) == pytest.approx(9.25e9)
    assert divider_at.asked == [9.25e9, 9.375e9]


@pytest.mark.parametrize("start", [None, 4e9, 6.3e9, 9.25e9, 9.4e9, 12e9, 20e9])
def test_top_frequency_matches_a_bisection(start):
    for top in np.linspace(3e9, 13e9, 81):
        searched, bisected = Threshold(top), Threshold(top)
        assert divider.top_frequency(searched, start) == bisection(bisected)
        if start is None:
            assert searched.asked == bisected.asked


@pytest.mark.parametrize("start", [None, 9e9])
def test_top_frequency_at_the_ends_of_the_range(start):
    assert divider.top_frequency(Threshold(20e9), start) == divider.FMAX_HIGH
    low_only = Threshold(4.05e9)
    assert divider.top_frequency(low_only, start) == divider.FMAX_LOW
    assert divider.FMAX_LOW in low_only.asked
    assert divider.top_frequency(Threshold(1e9), start) == 0.0


BANDGAP = """\
.subckt bandgap vdda vddd gnd en tc0 tc1 tc2 tc3 tc4 i_cdac i_idac i_prop i_ring i_div i_c2c i_pd i_ob
.nodeset v(vg)=1.59
XM1 n1 vg vdda vdda sg13_hv_pmos w=20u l=2u ng=2
XMb4 vcas vcas vdda vdda sg13_hv_pmos w=2u l=2u
XRf vg vgf gnd rhigh w=0.5u l=735u
XMo1 no1 vgf vdda vdda sg13_hv_pmos w=20u l=2u ng=2 ; unit mirror
XMo1c i_cdac vcas no1 vdda sg13_hv_pmos w=10u l=0.5u
XMo5 no5 vgf vdda vdda sg13_hv_pmos w=20u l=2u ng=2
XMo5c i_div vcas no5 vdda sg13_hv_pmos w=10u
+ l=0.5u
XMo6 no6 vgf vdda vdda sg13_hv_pmos w=20u l=2u ng=2
XMo6c i_c2c vcas no6 vdda sg13_hv_pmos w=10u l=0.5u
Cw_vgf vgf gnd 30f
{extra}
.ends
"""


def test_bias_stage_copies_only_the_chain_outputs():
    text = divider.bias_stage(BANDGAP.format(extra="Cw_div i_div gnd 4f"))
    lines = text.splitlines()
    assert lines[0] == ".subckt bias_stage vdda gnd vgf vcas i_div i_c2c"
    assert [line.split()[0] for line in lines[1:-1]] == ["XMo5", "XMo5c", "XMo6", "XMo6c", "Cw_div"]
    assert "XMo5c i_div vcas no5 vdda sg13_hv_pmos w=10u l=0.5u" in lines
    assert lines[-1] == ".ends bias_stage"


def test_bias_stage_rejects_a_row_to_another_net():
    with pytest.raises(divider.FixtureError):
        divider.bias_stage(BANDGAP.format(extra="Cc_div i_div i_cdac 1f"))
    with pytest.raises(divider.FixtureError):
        divider.bias_stage(BANDGAP.replace("XMo6c i_c2c", "XMo6c i_pd").format(extra=""))


def test_stop_time_holds_the_periods_checked():
    for frequency in (3.2e9, 9.875e9, 12e9):
        clk4 = 4 / frequency
        stop = divider.stop_time(frequency, 8)
        assert stop == pytest.approx(divider.RELEASE + (4 + divider.PERIODS * 8) * clk4 + 1e-9)
        assert divider.stop_time(frequency, 8, divider.PERIODS + 1) == pytest.approx(stop + 8 * clk4)
