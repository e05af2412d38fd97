import math
import re
from concurrent.futures import Future
from pathlib import Path

import numpy as np
import pytest

from chetrim import characterise, measure, spice


def first_order(t, event, delay, tau, initial, final):
    after = np.clip(t - event - delay, 0, None)
    return initial + (final - initial) * (1 - np.exp(-after / tau))


T = np.arange(0, 40e-9, 5e-12)


@pytest.mark.parametrize("initial, final", [(1e-6, 1.3e-6), (1.3e-6, 1e-6)])
def test_step_response_delay_of_known_first_order_step(initial, final):
    y = first_order(T, 10e-9, 0.3e-9, 0.2e-9, initial, final)
    delay, overshoot, settle = characterise.step_response(T, y, 10e-9, 40e-9, 2e-9, 0.07 * 0.3e-6)
    assert delay == pytest.approx(0.3e-9 + 0.2e-9 * math.log(2), abs=10e-12)
    assert overshoot == pytest.approx(0.0, abs=1e-6)
    assert settle == pytest.approx(0.3e-9 + 0.2e-9 * math.log(1 / 0.07), abs=10e-12)


def test_step_response_overshoot_and_early_kick():
    y = first_order(T, 10e-9, 0.5e-9, 1e-12, 0.0, 1.0)
    ring = np.where(T > 10.6e-9, 0.2 * np.exp(-(T - 10.6e-9) / 1e-9), 0.0)
    kick = np.where((T > 10.05e-9) & (T < 10.1e-9), 0.8, 0.0)
    delay, overshoot, settle = characterise.step_response(T, y + ring + kick, 10e-9, 40e-9, 2e-9, 0.07)
    assert delay == pytest.approx(0.5e-9, abs=10e-12)
    assert overshoot == pytest.approx(0.2, rel=0.02)
    assert settle == pytest.approx(0.6e-9 + 1e-9 * math.log(0.2 / 0.07), abs=10e-12)


def test_step_response_fails_without_step_or_settling_or_with_garbage():
    flat = np.full_like(T, 1e-6)
    with pytest.raises(measure.MeasureError):
        characterise.step_response(T, flat, 10e-9, 40e-9, 2e-9, 1e-9)
    slow = first_order(T, 10e-9, 0.0, 10e-9, 0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        characterise.step_response(T, slow, 10e-9, 40e-9, 2e-9, 0.01)
    garbled = first_order(T, 10e-9, 0.3e-9, 0.2e-9, 0.0, 1.0)
    garbled[100] = np.nan
    with pytest.raises(measure.MeasureError):
        characterise.step_response(T, garbled, 10e-9, 40e-9, 2e-9, 0.07)


def test_start_time_of_exponential_approach():
    t = np.arange(0, 3e-6, 1e-9)
    y = 10e-6 * (1 - np.exp(-np.clip(t - 200e-9, 0, None) / 100e-9))
    assert characterise.start_time(t, y, 90e-9, 0.01) == pytest.approx(110e-9 + 100e-9 * math.log(100), abs=2e-9)


def test_start_time_fails_when_not_settled():
    t = np.arange(0, 3e-6, 1e-9)
    y = 10e-6 * (1 - np.exp(-t / 2e-6))
    with pytest.raises(measure.MeasureError):
        characterise.start_time(t, y, 90e-9, 0.01)


def bias_runs(monkeypatch, tmp_path, unit):
    """Fake bias start-up runs whose unit current follows unit(t) up to each run's stop."""
    stops = []

    def run(deck, work, name):
        stop = float(re.search(r"^tran \S+ (\S+) ", deck, re.MULTILINE).group(1))
        stops.append(stop)
        t = np.arange(0, stop + 1e-9, 2e-9)
        np.savetxt(Path(work) / "bias_start.txt", np.column_stack([t, unit(t)]))
        return ""

    monkeypatch.setattr(spice, "includes", lambda *args, **kwargs: "* includes")
    monkeypatch.setattr(spice, "run", run)
    return dict(vdd=2.5, vddd=1.2, dir=tmp_path), stops


def rising_at(start, tau=100e-9, final=10e-6, leak=1e-12):
    return lambda t: leak + final * (1 - np.exp(-np.clip(t - start, 0, None) / tau))


def test_bias_start_on_time_takes_one_run(monkeypatch, tmp_path):
    settings, stops = bias_runs(monkeypatch, tmp_path, rising_at(300e-9))
    assert characterise.bias_start(settings) == pytest.approx(210e-9 + 100e-9 * math.log(100), abs=3e-9)
    assert stops == [characterise.START_STOP]


def test_late_bias_start_is_timed_in_the_longer_run(monkeypatch, tmp_path):
    # a leak that looks settled at the first stop must not pass for a started bias
    settings, stops = bias_runs(monkeypatch, tmp_path, rising_at(5e-6))
    assert characterise.bias_start(settings) == pytest.approx(4.91e-6 + 100e-9 * math.log(100), abs=3e-9)
    assert stops == [characterise.START_STOP, characterise.LATE_STOP]


def test_bias_start_just_short_of_the_first_stop_is_run_again(monkeypatch, tmp_path):
    settings, stops = bias_runs(monkeypatch, tmp_path, rising_at(2.5e-6, tau=200e-9))
    assert characterise.bias_start(settings) == pytest.approx(2.41e-6 + 200e-9 * math.log(100), abs=3e-9)
    assert stops == [characterise.START_STOP, characterise.LATE_STOP]


@pytest.mark.parametrize("unit", [lambda t: np.full_like(t, 1e-12), rising_at(29.5e-6), rising_at(1e-6, final=3e-6)])
def test_bias_that_never_starts_fails(monkeypatch, tmp_path, unit):
    settings, _ = bias_runs(monkeypatch, tmp_path, unit)
    with pytest.raises(characterise.CharacteriseError):
        characterise.bias_start(settings)


@pytest.mark.parametrize("bias_start, power_up", [(0.5e-6, 2e-6), (0.9e-6, 2e-6), (4e-6, 8e-6)])
def test_detector_power_up_outlasts_the_bias_start(monkeypatch, bias_start, power_up):
    started = Future()
    started.set_result(bias_start)
    monkeypatch.setattr(characterise.detector, "starting_point", lambda settings, length: length)
    assert characterise.detector_starting_point({}, started) == pytest.approx(power_up)


def test_garbled_bias_run_fails(monkeypatch, tmp_path):
    settings, _ = bias_runs(monkeypatch, tmp_path, lambda t: np.where(t > 1e-6, np.nan, 1e-5))
    with pytest.raises(measure.MeasureError):
        characterise.bias_start(settings)


def cubic_ring(units):
    units = np.asarray(units, float)
    return 1.28e9 + 11.9e6 * units + 6e3 * units**2 + 4.0 * units**3


def test_tuning_fit_recovers_a_cubic_and_its_slope():
    codes = np.array([0, 96, 192, 255])
    fit = characterise.tuning_fit(codes, cubic_ring(characterise.tm_units(codes)))
    assert characterise.tuning_at(fit, [5, 150, 250]) == pytest.approx(cubic_ring([5, 150, 250]), rel=1e-9)
    # TM 154 is unit 154, where the slope is 11.9 + 2*0.006*154 + 3*4e-6*154**2 MHz per unit
    assert characterise.tuning_slope(fit, 154) == pytest.approx(11.9e6 + 12e3 * 154 + 12.0 * 154**2, rel=1e-6)


def test_tm_units_follow_the_coarse_and_fine_lines():
    assert list(characterise.tm_units([0, 15, 16, 255])) == [0, 15, 16, 255]


def test_tuning_fit_needs_four_ascending_positive_codes():
    with pytest.raises(measure.MeasureError):
        characterise.tuning_fit([0, 128, 255], [1e9, 3e9, 5e9])
    with pytest.raises(measure.MeasureError):
        characterise.tuning_fit([0, 192, 96, 255], [1e9, 3e9, 2e9, 5e9])
    with pytest.raises(measure.MeasureError):
        characterise.tuning_fit([0, 96, 192, 255], [1e9, np.nan, 3e9, 5e9])


def test_coarse_pair_stays_inside_the_range():
    assert characterise.coarse_pair(154) == (144, 160)
    assert characterise.coarse_pair(250) == (224, 240)
    assert characterise.coarse_pair(3) == (0, 16)


def test_crossing_code():
    codes = [0, 128, 255]
    assert characterise.crossing_code(codes, [1e9, 3e9, 5e9], 3.2e9) == 141
    with pytest.raises(measure.MeasureError):
        characterise.crossing_code(codes, [1e9, 3e9, 5e9], 6e9)
    with pytest.raises(measure.MeasureError):
        characterise.crossing_code(codes, [5e9, 3e9, 1e9], 3.2e9)


def switch_rows(per_code, always_on, mean=0.0):
    rows = {}
    for gain in characterise.PGAIN_CODES:
        steered = (gain + always_on) * per_code
        rows[gain, "up"] = mean + steered / 2
        rows[gain, "down"] = mean - steered / 2
    return rows


def test_switch_figures_known_step_and_always_on_code():
    per_code, always_on = characterise.switch_figures(switch_rows(54e-9, 1.0, mean=3e-9))
    assert per_code == pytest.approx(54e-9)
    assert always_on == pytest.approx(1.0)


def test_switch_figures_fail_on_swapped_states_and_missing_rows():
    rows = switch_rows(54e-9, 1.0)
    swapped = {(g, "up" if s == "down" else "down"): v for (g, s), v in rows.items()}
    with pytest.raises(measure.MeasureError):
        characterise.switch_figures(swapped)
    del rows[255, "down"]
    with pytest.raises(measure.MeasureError):
        characterise.switch_figures(rows)


def test_window_mean_and_its_bounds():
    t = np.linspace(0, 1, 101)
    assert characterise.window_mean(t, t, 0.2, 0.6) == pytest.approx(0.4)
    with pytest.raises(measure.MeasureError):
        characterise.window_mean(t, t, 0.5, 1.5)


CELLS = {"integral_dac": (["vdda", "vddd", "gnd", "iref", "sum"] + [f"it{i}" for i in range(7)]
                          + [f"ib{i}" for i in range(8)], [])}


def test_integral_levels_across_the_carry():
    below = characterise.integral_levels(CELLS, 1023)
    above = characterise.integral_levels(CELLS, 1024)
    assert [below[f"it{i}"] for i in range(7)] == [1, 1, 1, 0, 0, 0, 0]
    assert all(below[f"ib{i}"] for i in range(8))
    assert [above[f"it{i}"] for i in range(7)] == [1, 1, 1, 1, 0, 0, 0]
    assert not any(above[f"ib{i}"] for i in range(8))
    assert characterise.integral_levels(CELLS, 1025)["ib0"] == 1


def test_integral_levels_refuse_a_ten_bit_dac():
    cells = {"integral_dac": (CELLS["integral_dac"][0][:-1], [])}
    with pytest.raises(characterise.netlist.NetlistError):
        characterise.integral_levels(cells, 1024)


def test_driven_lines_drive_only_the_lines_that_change():
    nets, text = characterise.driven_lines(((0.0, 127), (10e-9, 128)), characterise.coarse_levels, 1.2)
    assert nets["tmc0"] == "vddd" and nets["tmc8"] == "0"
    assert nets["tmc7"] == "tmc7" and nets["tmf0"] == "tmf0"
    assert "Vsrc_tmc7 src_tmc7 0 pwl(0 0 1e-08 0 1.01e-08 1.2)" in text
    assert "Vsrc_tmf0 src_tmf0 0 pwl(0 1.2 1e-08 1.2 1.01e-08 0)" in text


def test_charge_delay_of_known_first_order_step():
    y = first_order(T, 10e-9, 0.3e-9, 0.2e-9, 1e-6, 1.3e-6)
    assert characterise.charge_delay(T, y, 10e-9, 30e-9, 1e-6, 1.3e-6) == pytest.approx(0.5e-9, abs=5e-12)
    down = first_order(T, 10e-9, 0.3e-9, 0.2e-9, 1.3e-6, 1e-6)
    assert characterise.charge_delay(T, down, 10e-9, 30e-9, 1.3e-6, 1e-6) == pytest.approx(0.5e-9, abs=5e-12)
    with pytest.raises(measure.MeasureError):
        characterise.charge_delay(T, y, 10e-9, 30e-9, 1e-6, 1e-6)


def test_settle_time_needs_no_step_but_a_settled_end():
    y = 1e-6 + 0.3e-6 * np.exp(-np.clip(T - 10e-9, 0, None) / 1e-9) * (T > 10e-9)
    assert characterise.settle_time(T, y, 10e-9, 40e-9, 2e-9, 0.03e-6) == pytest.approx(
        1e-9 * math.log(10), abs=10e-12)
    ramp = 1e-6 + 1e-15 * T / 1e-9 * 1e6
    with pytest.raises(measure.MeasureError):
        characterise.settle_time(T, ramp, 10e-9, 40e-9, 2e-9, 0.5e-9)


def chirp(t, period, growth):
    """A sine whose period grows linearly by growth (relative) over the run."""
    periods = period * (1 + growth * t / t[-1])
    return np.sin(2 * np.pi * np.cumsum(np.gradient(t) / periods))


def test_period_drift_sign_and_size():
    t = np.arange(0, 20e-9, 0.5e-12)
    # the half means lie about half the run apart
    assert characterise.period_drift(t, chirp(t, 780e-12, 0.01)) == pytest.approx(0.005, rel=0.15)
    assert characterise.period_drift(t, chirp(t, 780e-12, -0.01)) == pytest.approx(-0.005, rel=0.15)
    assert characterise.period_drift(t, chirp(t, 780e-12, 0.0)) == pytest.approx(0.0, abs=1e-5)


def test_period_drift_needs_enough_edges():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        characterise.period_drift(t, np.sin(2 * np.pi * t / 780e-12))


def test_held_start_holds_only_the_bandgap():
    start = ".nodeset v(xbandgap.amp)=0.92\n.nodeset v(sum)=1.4\n.nodeset v(xbbpd.vcas)=1.9"
    lines = characterise.held_start(start).splitlines()
    assert lines == [".ic v(xbandgap.amp)=0.92", ".nodeset v(sum)=1.4", ".nodeset v(xbbpd.vcas)=1.9"]
    with pytest.raises(spice.SimulationError):
        characterise.held_start(".nodeset v(sum)=1.4")


def test_in_band_curve_carries_the_band_by_its_unit():
    band = characterise.InBand(tm=155, mid_hz=3.198e9, integral_step_hz=0.32e6, sum_volts=1.33)
    codes, freqs = characterise.in_band_curve(band, 47.5e-9, 1960e-9)
    assert codes == (0, 155, 255)
    unit = 0.32e6 * 1960 / 47.5
    assert freqs[1] == pytest.approx(3.198e9)
    assert freqs[0] == pytest.approx(3.198e9 - 155 * unit)
    assert freqs[2] == pytest.approx(3.198e9 + 100 * unit)


def test_in_band_curve_refuses_a_band_carried_below_zero():
    band = characterise.InBand(tm=200, mid_hz=1.0e9, integral_step_hz=0.32e6, sum_volts=1.33)
    with pytest.raises(characterise.CharacteriseError):
        characterise.in_band_curve(band, 47.5e-9, 1960e-9)
