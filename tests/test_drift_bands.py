import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import drift  # noqa: E402
import drift_bands  # noqa: E402
import drift_bands_table  # noqa: E402
from chetrim import measure  # noqa: E402


def linear_ring(hz_per_unit=13e6, floor=100):
    calls = []

    def frequency(tm):
        calls.append(tm)
        return hz_per_unit * (floor + tm)

    return frequency, calls


def test_band_tm_of_a_linear_ring():
    frequency, calls = linear_ring()
    tm, found = drift_bands.band_tm(frequency, 3.2e9)
    assert tm == 146
    assert calls == [64, 192, 146]
    assert found[146] == pytest.approx(3.198e9)
    frequency, _ = linear_ring()
    assert drift_bands.band_tm(frequency, 2.0e9)[0] == 54


def test_band_tm_moves_with_the_ring_gain():
    slow, _ = linear_ring(hz_per_unit=10.5e6)
    fast, _ = linear_ring(hz_per_unit=16.0e6)
    assert drift_bands.band_tm(slow, 3.2e9)[0] == 205
    assert drift_bands.band_tm(fast, 3.2e9)[0] == 100
    assert drift_bands.band_tm(fast, 2.0e9)[0] == 25


def test_band_tm_picks_the_nearest_code_from_either_side():
    frequency, _ = linear_ring()
    assert drift_bands.band_tm(frequency, 13e6 * 246.4)[0] == 146
    assert drift_bands.band_tm(frequency, 13e6 * 246.6)[0] == 147
    assert drift_bands.band_tm(frequency, 13e6 * 246.4, probes=(192, 64))[0] == 146


def test_band_tm_follows_a_bent_curve():
    def bent(tm):
        return 13e6 * (100 + tm) * (1 - 0.001 * (tm - 128)) if tm > 128 else 13e6 * (100 + tm)

    tm, _ = drift_bands.band_tm(bent, 3.2e9)
    codes = np.arange(256)
    assert tm == codes[np.argmin([abs(bent(c) - 3.2e9) for c in codes])]


def test_crossing_known_answer():
    assert drift_bands.crossing({0: 1e9, 100: 3e9}, 2e9) == pytest.approx(50.0)
    assert drift_bands.crossing({0: 1e9, 100: 3e9, 60: 2.4e9}, 2.2e9) == pytest.approx(1.2 / 1.4 * 60)
    assert drift_bands.crossing({0: 1e9, 100: 3e9, 60: 2.4e9}, 2.7e9) == pytest.approx(80.0)
    assert drift_bands.crossing({0: 1e9, 100: 3e9}, 4e9) == pytest.approx(150.0)
    assert drift_bands.crossing({50: 2e9, 100: 3e9}, 1e9) == pytest.approx(0.0)


@pytest.mark.parametrize("found", [
    {64: 2e9},
    {64: 2e9, 192: np.nan},
    {64: 0.0, 192: 3e9},
    {64: 3e9, 192: 2e9},
    {64: 2e9, 192: 2e9},
])
def test_crossing_refuses_missing_or_falling_runs(found):
    with pytest.raises(measure.MeasureError):
        drift_bands.crossing(found, 2.5e9)


def test_band_tm_refuses_a_band_out_of_reach():
    frequency, _ = linear_ring()
    with pytest.raises(measure.MeasureError):
        drift_bands.band_tm(frequency, 6.0e9)
    with pytest.raises(measure.MeasureError):
        drift_bands.band_tm(frequency, 1.0e9)


def test_band_tm_refuses_a_ring_that_does_not_settle():
    def jumpy(tm):
        return 13e6 * (100 + tm) * (1 + 0.05 * np.sin(tm))

    with pytest.raises(measure.MeasureError):
        drift_bands.band_tm(jumpy, 3.2e9, rounds=0)


def test_band_names():
    assert drift_bands.band_name(2.0e9) == "2p0ghz"
    assert drift_bands.band_name(3.2e9) == "3p2ghz"


HEADER = "corner,band_ghz,tm,f27_tc_mid_ghz,best_tc,f27_best_ghz,drift_pct,other_tc,other_drift_pct\n"


def write_runs(folder, corners=drift_bands_table.CORNERS, rows=None):
    for corner in corners:
        path = folder / corner / "drift_bands.csv"
        path.parent.mkdir(parents=True)
        path.write_text(HEADER + (rows or (
            f"{corner},2.0,55,2.0010,12,1.9500,0.210,10,0.650\n"
            f"{corner},3.2,150,3.1990,10,3.1500,0.180,12,0.700\n")))


def test_table_lists_each_band_and_corner(tmp_path, capsys):
    write_runs(tmp_path)
    assert drift_bands_table.main([str(tmp_path), str(tmp_path / "table.md")]) == 0
    lines = (tmp_path / "table.md").read_text().splitlines()
    assert len(lines) == 2 + 6
    assert lines[2] == "| 2.0 GHz | tt | 55 | 12 | 0.21% | 10 | 0.65% |"
    assert lines[-1] == "| 3.2 GHz | fast | 150 | 10 | 0.18% | 12 | 0.70% |"
    assert capsys.readouterr().out.splitlines() == lines


def test_table_fails_without_a_corner(tmp_path):
    write_runs(tmp_path, corners=("tt", "slow"))
    assert drift_bands_table.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("rows", [
    "tt,2.0,55,2.0010,12,1.9500,0.210,10,0.650\n",
    "tt,2.0,55,2.0010,12,1.9500,0.210,10,0.650\ntt,3.2,150,3.1990,10,3.1500,,12,0.700\n",
    "tt,2.0,55,2.0010,12,1.9500,0.210,10,0.650\ntt,3.2,150,3.1990,ten,3.1500,0.180,12,0.700\n",
    "tt,2.0,55,2.0010,12,1.9500,0.210,10,0.650\nslow,3.2,150,3.1990,10,3.1500,0.180,12,0.700\n",
])
def test_table_refuses_a_garbled_run(tmp_path, rows):
    write_runs(tmp_path, corners=("tt",), rows=rows)
    with pytest.raises(ValueError):
        drift_bands_table.read(tmp_path / "tt" / "drift_bands.csv", "tt")


def test_table_refuses_a_missing_column(tmp_path):
    path = tmp_path / "drift_bands.csv"
    path.write_text("corner,band_ghz,tm\ntt,2.0,55\n")
    with pytest.raises(ValueError):
        drift_bands_table.read(path, "tt")


def shifted_ring(tm, code, temp=27.0):
    """A ring whose 27 C frequency moves 0.7% a TC code and whose null code moves with TM."""
    null = 4 + tm / 10
    return 13e6 * (100 + tm) * (1 + 0.007 * (code - 16)) * (1 + 4e-6 * (code - null) * (temp - 27))


def nearest_tm(code, target):
    return min(range(256), key=lambda tm: abs(shifted_ring(tm, code) - target))


def test_code_tm_follows_the_code_shift():
    reference = {tm: shifted_ring(tm, 16) for tm in (64, 146, 192)}
    for code in (0, 8, 24, 31):
        tm, _ = drift_bands.code_tm(lambda t: shifted_ring(t, code), 3.2e9, reference, 146)
        assert tm == nearest_tm(code, 3.2e9)
    assert nearest_tm(0, 3.2e9) > 146 > nearest_tm(31, 3.2e9)


def test_code_tm_refuses_a_missing_start_or_run():
    reference = {tm: shifted_ring(tm, 16) for tm in (64, 146, 192)}
    with pytest.raises(measure.MeasureError):
        drift_bands.code_tm(lambda t: shifted_ring(t, 8), 3.2e9, reference, 150)
    with pytest.raises(measure.MeasureError):
        drift_bands.code_tm(lambda t: np.nan, 3.2e9, reference, 146)


@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    monkeypatch.setattr(drift.Runs, "frequency", lambda self, tc, temp: shifted_ring(self.tm, tc, temp))
    runs = {}

    def runs_at(tm):
        return runs.setdefault(tm, drift.Runs({"dir": tmp_path}, tm))

    def room_frequency(tm, code):
        runs_at(tm).measure([(code, drift.ROOM)])
        return runs_at(tm).freq[code, drift.ROOM]

    return runs_at, room_frequency


def own_drift(code, target):
    tm = nearest_tm(code, target)
    return max(abs(shifted_ring(tm, code, temp) / shifted_ring(tm, code) - 1) for temp in drift.TEMPS)


@pytest.mark.parametrize("target", [2.0e9, 3.2e9])
def test_band_finds_the_best_code_at_each_codes_own_tm(fake_runs, target):
    band = drift_bands.Band(target, *fake_runs)
    best, _ = drift.trim(band)
    assert best == min(range(32), key=lambda code: own_drift(code, target))
    assert band.tm_of(best) == nearest_tm(best, target)
    assert band.drift(best) == pytest.approx(100 * own_drift(best, target))


def test_bands_differ_in_their_best_code(fake_runs):
    low, _ = drift.trim(drift_bands.Band(2.0e9, *fake_runs))
    high, _ = drift.trim(drift_bands.Band(3.2e9, *fake_runs))
    assert (low, high) == (10, 18)
