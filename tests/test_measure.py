import numpy as np
import pytest

from chetrim import measure


def square(freq, duty, t_stop, step=1e-12, delay=0.0, low=0.0, high=1.0):
    t = np.arange(0.0, t_stop, step)
    phase = ((t - delay) * freq) % 1.0
    return t, np.where(phase < duty, high, low)


def sine(freq, t_stop, step=1e-12, amplitude=0.2, offset=1.5):
    t = np.arange(0.0, t_stop, step)
    return t, offset + amplitude * np.sin(2 * np.pi * freq * t)


def test_crossings_rise_and_fall_are_not_swapped():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.5])
    assert measure.crossings(t, v, 0.5, "both") == pytest.approx([0.5, 2.5])


def test_frequency_of_known_sine():
    t, v = sine(3.2e9, 10e-9)
    assert measure.frequency(t, v, 1.5) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_catches_factor_of_two():
    t, v = sine(1.6e9, 10e-9)
    f = measure.frequency(t, v, 1.5)
    assert abs(f - 3.2e9) / 3.2e9 > 0.4


def test_frequency_needs_edges():
    t, v = sine(0.1e9, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, v, 1.5)


def test_duty_of_known_square_both_ways():
    t, v = square(1e9, 0.40, 12e-9)
    assert measure.duty_cycle(t, v - 0.5) == pytest.approx(40.0, abs=0.2)
    assert measure.duty_cycle(t, 0.5 - v) == pytest.approx(60.0, abs=0.2)


def test_duty_rejects_garbled_waveform():
    t, v = square(1e9, 0.5, 12e-9)
    v[len(v) // 2] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(t, v - 0.5)


def test_tie_of_shifted_edge():
    period = 312.5e-12
    edges = np.arange(20) * period
    edges[10] += 3e-12
    tie = measure.tie(edges, period)
    assert tie[10] - np.median(tie) == pytest.approx(3e-12, abs=1e-15)
    assert measure.peak_to_peak(np.arange(20), tie) == pytest.approx(3e-12, abs=1e-15)


def test_tie_needs_three_edges():
    with pytest.raises(measure.MeasureError):
        measure.tie([0.0, 1.0])


def test_worst_in_both_orders():
    assert measure.worst([1.2, 1.5]) == 1.5
    assert measure.worst([1.5, 1.2]) == 1.5
    assert measure.worst([3.0, -4.0], key=min) == -4.0
    assert measure.worst([-4.0, 3.0], key=min) == -4.0


def test_worst_refuses_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")])


def test_lock_figures():
    assert measure.lock_figures([0, 0, 1, 1, 1]) == (2, 0)
    assert measure.lock_figures([0, 1, 0, 1, 1, 0]) == (1, 2)
    assert measure.lock_figures([0, 0, 0]) == (None, 0)


def test_lock_figures_refuse_garbage():
    with pytest.raises(measure.MeasureError):
        measure.lock_figures([])
    with pytest.raises(measure.MeasureError):
        measure.lock_figures([0, 2, 1])


def test_phase_errors_sign():
    period = 10e-9
    ref = np.array([10e-9, 20e-9, 30e-9])
    late = ref + 200e-12
    early = ref - 150e-12
    assert measure.phase_errors(ref, late, period) == pytest.approx([200e-12] * 3)
    assert measure.phase_errors(ref, early, period) == pytest.approx([-150e-12] * 3)


def test_phase_errors_missing_edge():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([10e-9, 20e-9], [10e-9], 10e-9)


def test_average_power_known_load():
    t = np.linspace(0, 10e-9, 101)
    i_a = np.full_like(t, -4e-3)  # 4 mA drawn from 2.5 V
    i_d = np.full_like(t, -1e-3)  # 1 mA drawn from 1.2 V
    p = measure.average_power(t, [(2.5, i_a), (1.2, i_d)], 0.0)
    assert p == pytest.approx(11.2e-3)
    p_late = measure.average_power(t, [(2.5, np.where(t > 5e-9, -8e-3, -4e-3))], 6e-9)
    assert p_late == pytest.approx(20e-3)


def test_average_power_needs_window():
    t = np.linspace(0, 1e-9, 5)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, [(2.5, -np.ones(5))], 2e-9)


def test_detector_runs():
    assert measure.detector_runs([1, 1, 0, 0, 0, 1]) == [1, 2, 1, 2, 3, 1]
    with pytest.raises(measure.MeasureError):
        measure.detector_runs([0, 1, 2])


def alternating(cycles):
    return [n % 2 for n in range(cycles)]


def test_lock_drops_sees_a_wander_that_the_flag_hides():
    # the phase walks out to 60 ps and back after lock while the flag stays up
    phase = [200, 110, 20, -5, 4, -3, 3, -2, 2] + [2, 20, 45, 60, 40, 15] + [2, -2] * 5
    bb = [1] * 3 + alternating(6) + [1] * 6 + alternating(10)
    flags = [0] * 5 + [1] * (len(phase) - 5)
    assert measure.lock_figures(flags) == (5, 0)
    assert measure.lock_drops(phase, bb, 5, 30.0, 3) == 1


def test_lock_drops_counts_each_stretch():
    phase = [0.0] * 30
    bb = alternating(8) + [1] * 5 + alternating(8) + [0] * 4 + [1 - b for b in alternating(5)]
    assert measure.lock_drops(phase, bb, 0, 30.0, 3) == 2
    assert measure.lock_drops(phase, bb, 0, 30.0, 4) == 1
    phase[25] = -31.0
    assert measure.lock_drops(phase, bb, 0, 30.0, 4) == 2


def test_lock_drops_before_lock_do_not_count():
    phase = [300.0, 200.0, 100.0] + [1.0, -1.0] * 10
    bb = [1, 1, 1, 1] + alternating(19)
    assert measure.lock_drops(phase, bb, 4, 30.0, 3) == 0
    assert measure.lock_drops(phase, bb, 0, 30.0, 3) == 1


def test_lock_drops_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.lock_drops([1.0, 2.0], [0], 0, 30.0, 3)
    with pytest.raises(measure.MeasureError):
        measure.lock_drops([1.0, float("nan")], [0, 1], 0, 30.0, 3)
    with pytest.raises(measure.MeasureError):
        measure.lock_drops([1.0, 2.0], [0, 1], None, 30.0, 3)
    with pytest.raises(measure.MeasureError):
        measure.lock_drops([1.0, 2.0], [0, 1], 2, 30.0, 3)


def test_peak_error_is_the_overshoot():
    assert measure.peak_error([200, 110, 20, -70, -30, 10, -5]) == (-70, 3)
    assert measure.peak_error([-200, -110, -20, 70, 30, -10, 5]) == (70, 3)
    # a later, larger excursion wins over the first overshoot
    assert measure.peak_error([200, 20, -40, 10, 55, 3]) == (55, 4)


def test_peak_error_refuses_runs_without_a_crossing():
    with pytest.raises(measure.MeasureError):
        measure.peak_error([200, 150, 100, 50])
    with pytest.raises(measure.MeasureError):
        measure.peak_error([0.0, 1.0, -1.0])
    with pytest.raises(measure.MeasureError):
        measure.peak_error([200.0])


def test_settling_cycle_known_answer():
    phase = [200, 110, 20, -70, -30, 10, -5, 4] + [3, -3] * 6
    assert measure.settling_cycle(phase, 6.0, tail=8) == 6
    assert measure.settling_cycle(phase, 12.0, tail=8) == 5
    # measured from the final value, so a static offset changes nothing
    assert measure.settling_cycle([p + 7 for p in phase], 6.0, tail=8) == 6


def test_settling_cycle_unsettled_and_garbled():
    assert measure.settling_cycle([200, 100] + [50, -50] * 6, 6.0, tail=4) is None
    with pytest.raises(measure.MeasureError):
        measure.settling_cycle([1.0, 2.0], 6.0, tail=8)
    with pytest.raises(measure.MeasureError):
        measure.settling_cycle([1.0] * 12, 0.0, tail=8)
    with pytest.raises(measure.MeasureError):
        measure.settling_cycle([1.0] * 11 + [float("nan")], 6.0, tail=8)


def test_percent_difference_both_orders():
    assert measure.percent_difference(12.0, 10.0) == pytest.approx(20.0)
    assert measure.percent_difference(10.0, 12.0) == pytest.approx(100 * 2 / 12)
    with pytest.raises(measure.MeasureError):
        measure.percent_difference(1.0, 0.0)


def test_segmented_code_known_answers():
    assert measure.segmented_code([1, 1, 1, 1, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0, 0], 256) == 1024
    assert measure.segmented_code([1, 1, 1, 1, 0, 0, 0], [1, 0, 0, 0, 0, 0, 0, 1], 256) == 1024 + 129
    assert measure.segmented_code([0] * 7, [1] * 8, 256) == 255
    assert measure.segmented_code([1] * 7, [1] * 8, 256) == 2047


def test_segmented_code_refuses_bad_lines():
    with pytest.raises(measure.MeasureError):
        measure.segmented_code([1, 0, 1, 0, 0, 0, 0], [0] * 8, 256)
    with pytest.raises(measure.MeasureError):
        measure.segmented_code([1, 0, 0, 0, 0, 0, 0], [0] * 7, 256)
    with pytest.raises(measure.MeasureError):
        measure.segmented_code([2, 0, 0, 0, 0, 0, 0], [0] * 8, 256)


def test_window_tie_pp_known_wander():
    period = 312.5e-12
    n = np.arange(700)
    wander = 4e-12 * np.sin(2 * np.pi * n / 320)
    edges = 1e-9 + n * period + wander
    start, stop = edges[100] - period / 2, edges[100] - period / 2 + 512 * period
    inside = (n >= 100) & (n < 612)
    expected = wander[inside[: n.size]].max() - wander[inside[: n.size]].min()
    assert measure.window_tie_pp(edges, start, stop, period) == pytest.approx(expected, rel=0.05)
    # a clock at twice the period is no clock of this window
    with pytest.raises(measure.MeasureError):
        measure.window_tie_pp(edges[::2], start, stop, period)


def test_window_tie_pp_catches_a_missing_edge():
    period = 312.5e-12
    edges = np.arange(100) * period
    edges = np.delete(edges, 50)
    with pytest.raises(measure.MeasureError):
        measure.window_tie_pp(edges, -period / 2, 99.5 * period, period)
    with pytest.raises(measure.MeasureError):
        measure.window_tie_pp(edges, 0.0, 0.0, period)


def test_window_mean_of_a_ramp_and_a_step():
    t = np.linspace(0, 10e-9, 101)
    assert measure.window_mean(t, t * 1e9, 2e-9, 6e-9) == pytest.approx(4.0)
    step = np.where(t < 4.95e-9, 0.0, 2.0)
    # a 0.1 ns ramp from 4.9 ns, then 2 from 5 ns to the end
    assert measure.window_mean(t, step, 3.95e-9, 7.95e-9) == pytest.approx((0.1 + 2 * 2.95) / 4)


@pytest.mark.parametrize("start, stop", [(6e-9, 2e-9), (-1e-9, 2e-9), (2e-9, 11e-9)])
def test_window_mean_refuses_a_window_off_the_run(start, stop):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, t, start, stop)


def test_window_mean_refuses_a_garbled_value():
    t = np.linspace(0, 10e-9, 101)
    values = np.ones_like(t)
    values[50] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, values, 1e-9, 9e-9)


def test_start_difference_matches_bb_and_code():
    currents = [210e-9, 150e-9, 200e-9, 100e-9, 204e-9, 196e-9]
    bb = [1, 0, 1, 1, 1, 1]
    codes = [1000, 1000, 1000, 1000, 1001, 1000]
    difference, matching = measure.start_difference(currents, bb, codes, 4)
    # of the last four cycles, 4 holds another code
    assert matching == [2, 3, 5]
    assert difference == pytest.approx(210e-9 - (200e-9 + 100e-9 + 196e-9) / 3)


def test_start_difference_keeps_its_sign():
    late = measure.start_difference([100e-9, 140e-9, 140e-9], [0, 0, 0], [5, 5, 5], 2)[0]
    early = measure.start_difference([180e-9, 140e-9, 140e-9], [0, 0, 0], [5, 5, 5], 2)[0]
    assert late == pytest.approx(-40e-9) and early == pytest.approx(40e-9)


def test_start_difference_without_a_matching_cycle_is_none():
    assert measure.start_difference([1e-7, 2e-7, 3e-7], [1, 0, 0], [5, 5, 5], 2) == (None, [])


@pytest.mark.parametrize("currents, bb, codes, tail", [
    ([1e-7, 2e-7], [1, 0, 1], [5, 5], 1),
    ([1e-7, float("nan")], [1, 1], [5, 5], 1),
    ([1e-7, 2e-7], [1, 2], [5, 5], 1),
    ([1e-7, 2e-7], [1, 1], [5, 5], 2),
    ([1e-7], [1], [5], 1),
])
def test_start_difference_refuses_garbled_input(currents, bb, codes, tail):
    with pytest.raises(measure.MeasureError):
        measure.start_difference(currents, bb, codes, tail)


def test_corrected_start_difference_takes_out_the_code_distance():
    lsb = 47.5e-9
    currents = [1e-3, 1e-3 + 2 * lsb + 3e-9, 1e-3 - 40e-9, 1e-3 + 2 * lsb + 3e-9]
    bb, codes = [1, 1, 0, 1], [1162, 1164, 1163, 1164]
    difference, matching = measure.start_difference_corrected(currents, bb, codes, 3, lsb)
    assert matching == [1, 3]
    assert difference == pytest.approx(-3e-9, abs=1e-12)
    # the sign of the code correction matters: a swapped one gives about 2 LSB
    assert abs(difference) < lsb / 4


def test_corrected_start_difference_without_a_matching_side_or_with_bad_input():
    assert measure.start_difference_corrected([1.0, 2.0, 3.0], [1, 0, 0], [5, 5, 5], 2, 1e-8) == (None, [])
    with pytest.raises(measure.MeasureError):
        measure.start_difference_corrected([1.0, 2.0], [1, 1], [5, 5], 1, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.start_difference_corrected([1.0, float("nan")], [1, 1], [5, 5], 1, 1e-8)
