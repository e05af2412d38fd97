import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dac  # noqa: E402
from chetrim import measure, spice  # noqa: E402


def step(t, edge, before, after, tau):
    return np.where(t < edge, before, after + (before - after) * np.exp(-np.maximum(t - edge, 0) / tau))


def test_integral_levels_thermometer_and_binary():
    levels = dac.integral_levels(0x2A5)
    assert [levels[f"it{k}"] for k in range(7)] == [1, 1, 0, 0, 0, 0, 0]
    assert [levels[f"ib{k}"] for k in range(8)] == [1, 0, 1, 0, 0, 1, 0, 1]
    assert sum(levels.values()) == 2 + 4
    assert all(dac.integral_levels(2047)[f"it{k}"] for k in range(7))
    with pytest.raises(ValueError):
        dac.integral_levels(2048)


def test_coarse_levels():
    levels = dac.coarse_levels(0x37)
    assert sum(levels[f"tmc{k}"] for k in range(15)) == 3
    assert sum(levels[f"tmf{k}"] for k in range(15)) == 7
    assert levels["tmc2"] == 1 and levels["tmc3"] == 0
    with pytest.raises(ValueError):
        dac.coarse_levels(-1)


def test_window_mean_of_a_ramp_and_a_square():
    t = np.linspace(0, 10e-9, 1001)
    assert dac.window_mean(t, t * 1e9, 2e-9, 4e-9) == pytest.approx(3.0)
    square = np.where((t % 2e-9) < 1e-9, 3.0, 1.0)
    assert dac.window_mean(t, square, 0.0, 8e-9) == pytest.approx(2.0, abs=0.01)


def test_window_mean_outside_the_run_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        dac.window_mean(t, t, 5e-9, 12e-9)
    with pytest.raises(measure.MeasureError):
        dac.window_mean(t, t, 5e-9, 4e-9)
    with pytest.raises(measure.MeasureError):
        dac.window_mean(t, np.full_like(t, np.nan), 1e-9, 2e-9)


def test_settle_time_of_known_exponential():
    t = np.linspace(0, 20e-9, 20001)
    wave = step(t, 5e-9, 0.0, 1.0, 0.5e-9)
    seconds = dac.settle_time(t, wave, 5e-9, 20e-9, 1.0, 0.01)
    assert seconds == pytest.approx(0.5e-9 * np.log(100), rel=0.01)
    # a step down settles in the same time, and a slower tail takes longer
    down = step(t, 5e-9, 1.0, 0.0, 0.5e-9)
    assert dac.settle_time(t, down, 5e-9, 20e-9, 0.0, 0.01) == pytest.approx(seconds, rel=0.01)
    slow = step(t, 5e-9, 0.0, 1.0, 1.0e-9)
    assert dac.settle_time(t, slow, 5e-9, 20e-9, 1.0, 0.01) == pytest.approx(2 * seconds, rel=0.01)


def test_settle_time_catches_a_late_glitch():
    t = np.linspace(0, 20e-9, 2001)
    wave = np.where((t > 9e-9) & (t < 9.5e-9), 1.2, 1.0)
    assert dac.settle_time(t, wave, 5e-9, 20e-9, 1.0, 0.05) == pytest.approx(4.5e-9, abs=0.02e-9)


def test_settle_time_that_never_settles_fails():
    t = np.linspace(0, 20e-9, 201)
    with pytest.raises(measure.MeasureError):
        dac.settle_time(t, np.ones_like(t), 5e-9, 20e-9, 2.0, 0.1)
    with pytest.raises(measure.MeasureError):
        dac.settle_time(t, np.ones_like(t), 5e-9, 30e-9, 1.0, 0.1)


def test_linearity_of_a_dac_with_one_bad_carry():
    lsb = 50e-9
    codes = (0, 511, 512, 1000, 2047)
    currents = {code: lsb * code for code in codes}
    currents[512] += 0.5 * lsb
    found_lsb, dnl, inl = dac.linearity(currents)
    assert found_lsb == pytest.approx(lsb)
    assert dnl == pytest.approx(0.5)
    assert inl == pytest.approx(0.5)
    currents[512] -= 1.0 * lsb
    _, dnl, inl = dac.linearity(currents)
    assert dnl == pytest.approx(-0.5)
    assert inl == pytest.approx(-0.5)


def test_linearity_picks_the_worst_in_either_order():
    lsb = 50e-9
    first = {0: 0.0, 10: 10.0 * lsb, 11: 11.6 * lsb, 20: 20.0 * lsb, 21: 20.8 * lsb, 2047: 2047 * lsb}
    second = {0: 0.0, 10: 10.0 * lsb, 11: 10.8 * lsb, 20: 20.0 * lsb, 21: 21.6 * lsb, 2047: 2047 * lsb}
    for currents in (first, second):
        _, dnl, inl = dac.linearity(currents)
        assert dnl == pytest.approx(0.6)
        assert inl == pytest.approx(0.6)
    third = {0: 0.0, 10: 10.0 * lsb, 11: 10.3 * lsb, 20: 20.0 * lsb, 21: 21.2 * lsb, 2047: 2047 * lsb}
    assert dac.linearity(third)[1] == pytest.approx(-0.7)


def test_linearity_needs_end_points_and_rising_current():
    with pytest.raises(measure.MeasureError):
        dac.linearity({0: 0.0, 1: 1.0})
    with pytest.raises(measure.MeasureError):
        dac.linearity({0: 1.0, 1: 0.5, 2047: 0.0})


def test_pwl_changes_only_at_steps():
    rows = dac.schedule([(10e-9, 0, 0), (10e-9, 1, 0), (10e-9, 1, 0), (10e-9, 0, 0)])
    text = dac.pwl(rows, dac.line_levels, "ib0", 1.2)
    assert text == "pwl(0 0 10000p 0 10050p 1.2 30000p 1.2 30050p 0)"
    assert dac.pwl(rows, dac.line_levels, "ib1", 1.2) == "pwl(0 0)"


def test_plan_probes_alternation_and_one_code_steps():
    plan = dac.Plan()
    plan.pair(511, 512)
    kinds = [probe[0] for probe in plan.probes]
    assert kinds.count("alternate") == 1
    settles = [probe[1:3] for probe in plan.probes if probe[0] == "settle"]
    assert settles == [(511, 512), (512, 511)]
    rows = dac.schedule(plan.steps)
    alternate = next(probe for probe in plan.probes if probe[0] == "alternate")
    assert rows[alternate[4]][1] - rows[alternate[3]][0] == pytest.approx(2 * 2 * dac.HALF_PERIOD)
    assert {rows[row][2] for row in range(alternate[3], alternate[4] + 1)} == {511, 512}


def test_ring_input_copies_the_devices(tmp_path):
    block = tmp_path / "ring.sp"
    block.write_text("XMS sum sum vdda vdda p w=1u ; note\nXMR a sum vdda vdda p\nXMK a a b gnd n\nXMN b b gnd gnd n\n")
    text = dac.ring_input(block)
    assert "XMN b b 0 0 n" in text and "note" not in text
    block.write_text("XMS sum sum vdda vdda p\n")
    with pytest.raises(spice.SimulationError):
        dac.ring_input(block)


def test_coarse_held_merges_cells_of_one_level():
    merged, counts = dac.coarse_held((spice.ROOT / "blocks/coarse_dac.sp").read_text(), 153)
    assert counts == {"tmc0": 9, "tmc9": 6, "tmf0": 9, "tmf9": 6}
    rows = [line.split() for line in merged.splitlines()]
    assert rows[0][:2] == [".subckt", dac.COARSE_HELD]
    cells = {words[0] for words in rows if dac.COARSE_CELL.match(words[0].lower())}
    assert {name[:-1] for name in cells} == {"XMc0", "XMc9", "XMf0", "XMf9"}
    sinks = {words[0]: words for words in rows if words[0] in ("XMc0s", "XMc9s", "XMf0a", "XMf9a")}
    assert "m=144" in sinks["XMc0s"] and "m=96" in sinks["XMc9s"]
    assert "m=9" in sinks["XMf0a"] and "m=6" in sinks["XMf9a"]
    assert any(words[0] == "XMfs" for words in rows)


def test_coarse_held_leaves_unlike_cells_alone():
    text = (spice.ROOT / "blocks/coarse_dac.sp").read_text()
    drawn = text.replace("XMc3a sum tmc3 nkc3 gnd sg13_hv_nmos w=32u", "XMc3a sum tmc3 nkc3 gnd sg13_hv_nmos w=31u")
    assert drawn != text
    assert dac.coarse_held(drawn, 153) is None


def test_line_drive_of_merged_cells_scales_the_buffer():
    text = dac.line_drive("tmc0", "pwl(0 1.2)", 9)
    rows = [line.split() for line in text.splitlines()]
    assert rows[0] == ["Vtmc0", "tmc0_src", "0", "pwl(0", "1.2)"]
    assert "m=9" in rows[1]
    assert len(rows) == 11 and all(words[1:] == ["tmc0", "tmc0_in", "vddd", "0", "sg13g2_buf_1"] for words in rows[2:])
    assert dac.line_drive("it0", "0").endswith("Xbuf_it0 it0 it0_in vddd 0 sg13g2_buf_1")
