import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import drift  # noqa: E402
from chetrim import measure, startup  # noqa: E402

TEMPS = (-40.0, -10.0, 27.0, 55.0, 85.0, 110.0)


def test_drift_of_known_curve():
    freqs = 3.0e9 * (1 + np.array([0.012, 0.005, 0.0, -0.003, -0.008, -0.015]))
    assert drift.drift_percent(TEMPS, freqs) == pytest.approx(1.5, rel=1e-9)


def test_drift_takes_the_largest_magnitude_either_sign():
    rising = 3.0e9 * (1 + np.array([-0.015, 0.0, 0.0, 0.0, 0.0, 0.01]))
    falling = 3.0e9 * (1 + np.array([0.01, 0.0, 0.0, 0.0, 0.0, -0.015]))
    assert drift.drift_percent(TEMPS, rising) == pytest.approx(1.5)
    assert drift.drift_percent(TEMPS, falling) == pytest.approx(1.5)


def test_drift_is_referred_to_27_c_wherever_it_stands():
    temps = (110.0, 27.0, -40.0)
    freqs = (2.97e9, 3.0e9, 3.06e9)
    assert drift.drift_percent(temps, freqs) == pytest.approx(2.0)
    assert drift.drift_percent(temps[::-1], freqs[::-1]) == pytest.approx(2.0)


@pytest.mark.parametrize("temps, freqs", [
    ((-40.0, 110.0), (3e9, 3e9)),
    (TEMPS, (3e9,) * 5),
    (TEMPS, (3e9, 3e9, np.nan, 3e9, 3e9, 3e9)),
    (TEMPS, (3e9, 3e9, 3e9, 0.0, 3e9, 3e9)),
    ((27.0, 27.0, 110.0), (3e9, 3e9, 3e9)),
])
def test_drift_refuses_missing_or_garbled_runs(temps, freqs):
    with pytest.raises(measure.MeasureError):
        drift.drift_percent(temps, freqs)


def test_slope_sign_and_size():
    assert drift.slope_ppm(0.99, 1.0, 1.0125) == pytest.approx(150.0)
    assert drift.slope_ppm(1.0125, 1.0, 0.99) == pytest.approx(-150.0)
    assert drift.slope_ppm(9.9e-6, 10e-6, 10.2e-6) == pytest.approx(200.0)


def test_slope_refuses_missing_current():
    with pytest.raises(measure.MeasureError):
        drift.slope_ppm(np.nan, 1.0, 1.0)
    with pytest.raises(measure.MeasureError):
        drift.slope_ppm(1.0, 0.0, 1.0)


def ends_of(codes, null=10.0):
    return {code: (-0.004 * (code - null), 0.005 * (code - null)) for code in codes}


def test_best_code_interpolates_between_codes():
    assert drift.best_code(ends_of((8, 24))) == 10
    assert drift.best_code(ends_of((24, 8))) == 10
    assert drift.best_code(ends_of((8, 24), null=19.4)) == 19


def test_best_code_extrapolates_and_stays_in_range():
    assert drift.best_code(ends_of((8, 24), null=4.0)) == 4
    assert drift.best_code(ends_of((8, 24), null=40.0)) == 31
    assert drift.best_code(ends_of((8, 24), null=-6.0)) == 0


def test_best_code_uses_the_nearest_codes():
    ends = ends_of((8, 24))
    ends[12] = (-0.004 * 4 + 0.01, 0.005 * 4 + 0.01)
    assert drift.best_code(ends) != 10


def test_best_code_refuses_garbled_ends():
    with pytest.raises(measure.MeasureError):
        drift.best_code({8: (0.01, -0.01)})
    with pytest.raises(measure.MeasureError):
        drift.best_code({8: (0.01, np.nan), 24: (-0.01, 0.01)})
    with pytest.raises((measure.MeasureError, ValueError)):
        drift.best_code({8: (0.01,), 24: (-0.01, 0.01, 0.0)})


def test_temperature_names():
    assert drift.temperature_name(-40.0) == "m40"
    assert drift.temperature_name(110.0) == "110"


def test_temperature_path_steps_from_room():
    assert startup.temperature_path(27.0, 27.0) == []
    path = startup.temperature_path(27.0, -40.0)
    assert path[-1] == -40.0 and len(path) == 7
    assert max(abs(np.diff([27.0] + path))) <= startup.TEMP_STEP
    assert startup.temperature_path(27.0, 110.0)[-1] == 110.0


class FakeRuns:
    def __init__(self, null):
        self.null = null
        self.points = []

    def measure(self, points):
        self.points += [p for p in points if p not in self.points]

    def ends(self, tc):
        return -0.004 * (tc - self.null), 0.005 * (tc - self.null)


def test_trim_stops_when_the_first_codes_pick_one_of_their_own():
    runs = FakeRuns(null=10.2)
    assert drift.trim(runs, (8, 10)) == (10, [8, 10])
    assert len(runs.points) == 2 * len(drift.SEARCH_TEMPS)


def test_trim_from_the_default_codes_runs_the_code_it_picks():
    runs = FakeRuns(null=10.2)
    assert drift.trim(runs) == (10, [8, 24, 10])
    assert len(runs.points) == 3 * len(drift.SEARCH_TEMPS)


def test_corner_first_codes_are_pairs_in_range():
    for codes in drift.CORNER_FIRST_CODES.values():
        assert len(set(codes)) == 2 and all(0 <= code <= drift.TC_MAX for code in codes)
