import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import outbuf  # noqa: E402
from chetrim import ring  # noqa: E402
from chetrim import measure  # noqa: E402


def growing_sine(freq, amplitudes, step=1e-12):
    """A sine whose amplitude steps at every rising zero crossing; the last period is not whole."""
    period = 1 / freq
    t = np.arange(0.0, period * len(amplitudes), step)
    index = np.minimum((t / period).astype(int), len(amplitudes) - 1)
    return t, np.asarray(amplitudes)[index] * np.sin(2 * np.pi * freq * t)


def test_codes_for_returns_the_codes_of_a_known_current():
    assert outbuf.codes_for(ring.units(155, 1039)) == (155, 1039)
    assert outbuf.codes_for(ring.units(131, 1024)) == (131, 1024)


def test_codes_for_keeps_the_integral_code_near_mid_scale():
    tm, integral = outbuf.codes_for(ring.FLOOR_UNITS + 100.0)
    assert abs(integral - ring.INTEGRAL_STEPS // 2) <= ring.INTEGRAL_STEPS // 2 * 0.05
    assert ring.units(tm, integral) == pytest.approx(ring.FLOOR_UNITS + 100.0, abs=0.02)


def test_codes_for_clips_at_both_ends():
    assert outbuf.codes_for(1e4) == (255, ring.INTEGRAL_TOP)
    assert outbuf.codes_for(0.0) == (0, 0)


def test_next_units_scales_one_run_in_proportion_above_the_offset():
    offset = outbuf.OFFSET_UNITS
    assert outbuf.next_units([(offset + 200.0, 2.56e9)], 3.2e9) == pytest.approx(offset + 250.0)
    assert outbuf.next_units([(offset + 300.0, 3.84e9)], 3.2e9) == pytest.approx(offset + 250.0)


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


def test_nominal_codes_are_codes():
    for table in outbuf.NOMINAL_CODES.values():
        assert outbuf.TC_MID in table
        for tc, (tm, integral) in table.items():
            assert tc in (outbuf.TC_MID,) + outbuf.TC_EXTREMES
            assert 0 <= tm <= 255
            assert 0 <= integral <= ring.INTEGRAL_TOP


def test_nominal_codes_come_back_from_their_current():
    # a known run sets its codes from the current of the tabulated ones
    for table in outbuf.NOMINAL_CODES.values():
        for codes in table.values():
            assert outbuf.codes_for(ring.units(*codes)) == codes
