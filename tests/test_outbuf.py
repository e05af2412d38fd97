import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import outbuf  # noqa: E402
from chetrim import measure  # noqa: E402


def growing_sine(freq, amplitudes, step=1e-12):
    """A sine whose amplitude steps at every rising zero crossing; the last period is not whole."""
    period = 1 / freq
    t = np.arange(0.0, period * len(amplitudes), step)
    index = np.minimum((t / period).astype(int), len(amplitudes) - 1)
    return t, np.asarray(amplitudes)[index] * np.sin(2 * np.pi * freq * t)


def test_bulk_leaves_the_trim_positive_up_to_a_sample_15_percent_fast():
    for units in (150.0, 252.0, 361.0):
        copies = outbuf.bulk_copies(units)
        assert outbuf.trim_amps(units, copies) > 0
        assert outbuf.trim_amps(0.86 * units, copies) > 0


def test_trim_brings_the_bulk_up_to_units():
    assert outbuf.trim_amps(252.5, 40) == pytest.approx(52.5 * outbuf.UNIT_AMPS)
    assert outbuf.trim_amps(200.0, 40) == pytest.approx(0.0, abs=1e-15)


def test_next_units_scales_one_run_in_proportion_above_the_offset():
    offset = outbuf.OFFSET_UNITS
    assert outbuf.next_units([(offset + 200.0, 2.56e9)], 3.2e9) == pytest.approx(offset + 250.0)
    assert outbuf.next_units([(offset + 300.0, 3.84e9)], 3.2e9) == pytest.approx(offset + 250.0)


def test_next_units_moves_one_run_by_the_gain():
    assert outbuf.next_units([(250.0, 3.064e9)], 3.2e9, gain=13.6e6) == pytest.approx(260.0)
    assert outbuf.next_units([(250.0, 3.327e9)], 3.2e9, gain=12.7e6) == pytest.approx(240.0)


def test_next_units_secant_ignores_the_gain():
    runs = [(200.0, 2.46e9), (260.0, 3.228e9)]
    assert outbuf.next_units(runs, 3.2e9, gain=1e6) == pytest.approx(outbuf.next_units(runs, 3.2e9))


def test_next_units_secant_in_both_orders():
    # f = 12.8 MHz per unit minus 0.1 GHz
    runs = [(200.0, 2.46e9), (260.0, 3.228e9), (150.0, 1.82e9)]
    expected = (3.2e9 + 0.1e9) / 12.8e6
    assert outbuf.next_units(runs, 3.2e9) == pytest.approx(expected)
    assert outbuf.next_units(runs[::-1], 3.2e9) == pytest.approx(expected)


def test_next_units_uses_the_two_runs_closest_to_the_target():
    # a bent curve: the far run would pull a three-point fit away
    runs = [(100.0, 0.5e9), (249.0, 3.19e9), (251.0, 3.21e9)]
    assert outbuf.next_units(runs, 3.2e9) == pytest.approx(250.0)
    assert outbuf.next_units(runs[::-1], 3.2e9) == pytest.approx(250.0)


def test_next_units_rejects_bad_runs():
    with pytest.raises(measure.MeasureError):
        outbuf.next_units([], 3.2e9)
    with pytest.raises(measure.MeasureError):
        outbuf.next_units([(250.0, 0.0)], 3.2e9)
    with pytest.raises(measure.MeasureError):
        outbuf.next_units([(250.0, 3.1e9), (250.0, 3.1e9)], 3.2e9)


def test_smallest_swing_of_a_known_sine():
    t, v = growing_sine(3.2e9, [0.2] * 6)
    assert outbuf.smallest_swing(t, v, 0.0) == pytest.approx(0.4, rel=1e-3)


def test_smallest_swing_picks_the_smallest_period_in_both_orders():
    t, v = growing_sine(3.2e9, [0.15, 0.2, 0.25, 0.3, 0.35])
    assert outbuf.smallest_swing(t, v, -1.0) == pytest.approx(0.3, rel=1e-3)
    t, v = growing_sine(3.2e9, [0.35, 0.3, 0.25, 0.2, 0.15])
    assert outbuf.smallest_swing(t, v, -1.0) == pytest.approx(0.4, rel=1e-3)


def test_smallest_swing_ignores_periods_before_the_start():
    t, v = growing_sine(3.2e9, [0.05, 0.05, 0.2, 0.2, 0.2, 0.2])
    assert outbuf.smallest_swing(t, v, 1.5 / 3.2e9) == pytest.approx(0.4, rel=1e-3)


def test_smallest_swing_rejects_short_or_garbled_waveforms():
    t, v = growing_sine(3.2e9, [0.2, 0.2])
    with pytest.raises(measure.MeasureError):
        outbuf.smallest_swing(t, v, 0.0)
    t, v = growing_sine(3.2e9, [0.2] * 6)
    v[len(v) // 2] = np.nan
    with pytest.raises(measure.MeasureError):
        outbuf.smallest_swing(t, v, 0.0)


def test_nominal_units_cover_every_tc_run():
    for table in outbuf.NOMINAL_UNITS.values():
        assert set(table) == {outbuf.TC_MID, *outbuf.TC_EXTREMES}
        assert all(100 < units < 500 for units in table.values())


def test_early_drift_for_every_sampled_corner():
    assert set(outbuf.EARLY_DRIFT) == set(outbuf.NOMINAL_UNITS)
    assert all(1.0 < drift < 1.01 for drift in outbuf.EARLY_DRIFT.values())
    assert outbuf.SEARCH_SETTLE < outbuf.SAMPLE_SETTLE
