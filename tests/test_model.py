import importlib.util
import math
import types
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from chetrim import model_bench
from chetrim.model import (
    INTEGRAL_MID,
    LOCK_WINDOW,
    PROP_MEAN_PGAIN,
    Corner,
    LoopParams,
    Plant,
    Rung,
    dither_pp_ps,
    lock_preset,
    lock_cycles,
    nominal_corner,
    scaled_pgain,
    simulate,
    worst_lock,
    worst_lock_over,
)

OPEN_LOOP = dict(ladder=(Rung(0, 0, 1),), tracking_base=0, tracking_step=0)


def test_zero_gain_loop_holds_its_phase():
    run = simulate(LoopParams(**OPEN_LOOP), start_phase_ps=37.0, integral_offset_lsb=0, cycles=20)
    assert np.allclose(run.phase_ps, 37.0, atol=1e-9)
    assert np.all(run.code == 512)


@pytest.mark.parametrize("m, df_hz, ramp_ps", [(8, 3.2e6, -10.0), (5, -2.0e6, 10.0), (6, 1.2e6, -5.0)])
def test_frequency_error_gives_phase_ramp(m, df_hz, ramp_ps):
    # df/f * 10 ns a cycle, and a fast DCO pulls fb ahead of ref
    run = simulate(LoopParams(m=m, band_error_hz=df_hz, **OPEN_LOOP), 0.0, 0, 12)
    assert np.allclose(np.diff(run.phase_ps), ramp_ps, rtol=1e-9)


def test_integral_lsb_sets_the_ramp():
    params = LoopParams(**OPEN_LOOP)
    run = simulate(params, 0.0, 8, 6)
    lsb_hz = 12.9e6 * 48 / 1024
    assert params.integral_step_hz == pytest.approx(lsb_hz)
    assert np.allclose(np.diff(run.phase_ps), -8 * lsb_hz / 3.2e9 * 1e4, rtol=1e-9)


def test_proportional_step_is_half_of_pgain_current_each_way():
    params = LoopParams(ladder=(Rung(200, 0, 50),), prop_delay_ns=0.0)
    up = simulate(params, 0.0, 0, 5, bb_stuck=1)
    down = simulate(params, 0.0, 0, 5, bb_stuck=0)
    step_ps = 200 * 0.027 * 12.9e6 / 2 / 3.2e9 * 1e4
    assert np.allclose(np.diff(up.phase_ps), -step_ps, rtol=1e-9)
    assert np.allclose(np.diff(down.phase_ps), step_ps, rtol=1e-9)


def test_proportional_delay_is_charged_to_the_first_cycle():
    params = LoopParams(ladder=(Rung(200, 0, 50),), prop_delay_ns=0.5)
    run = simulate(params, 0.0, 0, 3, bb_stuck=1)
    step_ps = 200 * 0.027 * 12.9e6 / 2 / 3.2e9 * 1e4
    assert np.diff(run.phase_ps)[0] == pytest.approx(-step_ps * 0.95)
    assert np.diff(run.phase_ps)[1] == pytest.approx(-step_ps)


def test_integral_acts_one_cycle_after_the_detector():
    params = LoopParams(ladder=(Rung(0, 64, 50),))
    up = simulate(params, 0.0, 0, 4, bb_stuck=1)
    down = simulate(params, 0.0, 0, 4, bb_stuck=0)
    assert list(up.code) == [512, 520, 528, 536]
    assert list(down.code) == [512, 504, 496, 488]


def test_integral_saturates_at_the_rails():
    params = LoopParams(ladder=(Rung(0, 64, 255),))
    run = simulate(params, 0.0, 0, 200, bb_stuck=1)
    assert run.code.max() == 1023
    assert run.loss[-1]


def test_gear_ladder_timing():
    params = LoopParams(m=8)
    run = simulate(params, 0.0, 0, 30)
    assert list(run.gear[:24]) == [0] * 3 + [1] * 12 + [2] * 7 + [3] * 2
    assert list(run.pgain[:24]) == [160] * 3 + [32] * 12 + [11] * 7 + [4] * 2


def test_tracking_pgain_scales_with_m():
    assert [scaled_pgain(3, m) for m in (5, 6, 7, 8)] == [2, 2, 3, 3]
    assert [scaled_pgain(4, m) for m in (5, 6, 7, 8)] == [3, 3, 4, 4]
    assert [LoopParams(m=m).gains(3)[0] for m in (5, 6, 7, 8)] == [3, 3, 4, 4]


def test_lock_from_the_loop_start_within_40_cycles():
    run = simulate(LoopParams(m=8), start_phase_ps=200.0, integral_offset_lsb=-8, cycles=64)
    cycles = lock_cycles(run)
    assert cycles is not None and cycles <= 40
    assert np.all(run.lock[cycles:])
    assert dither_pp_ps(run) < 10.0


def test_lock_needs_the_full_window():
    run = simulate(LoopParams(m=8), 200.0, -8, 64)
    assert lock_cycles(run) >= sum(r.cycles for r in LoopParams().ladder) + LOCK_WINDOW


@pytest.mark.parametrize("stuck", [0, 1])
def test_one_sided_detector_never_locks(stuck):
    run = simulate(LoopParams(), 0.0, 0, 120, bb_stuck=stuck)
    assert lock_cycles(run) is None
    assert run.loss[40]
    with pytest.raises(ValueError):
        dither_pp_ps(run)


def test_batch_matches_single_runs():
    params = LoopParams(m=8, kdco_hz_per_unit=11.0e6)
    worst, (phase, offset) = worst_lock(params, [-150.0, 0.0, 120.0], [-5, 3], cycles=300)
    singles = {(p, o): lock_cycles(simulate(params, p, o, 300)) for p in (-150.0, 0.0, 120.0) for o in (-5, 3)}
    assert None not in singles.values() and len(set(singles.values())) > 1
    assert worst == max(singles.values())
    assert singles[(phase, offset)] == worst


@pytest.mark.parametrize(
    "bad",
    [
        dict(kdco_hz_per_unit=-12.9e6),
        dict(kdco_hz_per_unit=0.0),
        dict(kdco_hz_per_unit=float("nan")),
        dict(m=4),
        dict(m=9),
        dict(m=7.5),
        dict(integral_lsb_units=-1.0),
        dict(prop_delay_ns=12.0),
        dict(ladder=()),
        dict(ladder=(Rung(300, 8, 4),)),
        dict(ladder=(Rung(20, 8, 0),)),
    ],
)
def test_garbled_parameters_raise(bad):
    with pytest.raises(ValueError):
        LoopParams(**bad)


@pytest.mark.parametrize("args", [(0.0, 0, 0), (float("nan"), 0, 10), (0.0, 600, 10), (0.0, 2.5, 10)])
def test_garbled_starts_raise(args):
    with pytest.raises(ValueError):
        simulate(LoopParams(), *args)


def test_table_has_the_loop_csv_columns():
    rows = simulate(LoopParams(), 200.0, -8, 30).table()
    assert len(rows) == 30
    assert {"cycle", "phase_error_ps", "integral_code", "gear", "lock"} <= set(rows[0])
    assert rows[0]["phase_error_ps"] == 200.0 and rows[0]["integral_code"] == 504


def test_worst_lock_over_names_the_failing_setting():
    stuck_tracking = LoopParams(tracking_base=0, tracking_step=0)
    worst, where = worst_lock_over(stuck_tracking, [150.0], [4], ms=(8,), k_scales=(1.0,), cycles=80)
    assert worst is None and where == (8, 1.0, 150.0, 4)
    params = LoopParams(ladder=(Rung(160, 0, 3), Rung(32, 12, 12), Rung(11, 4, 7)), tracking_base=4)
    worst, where = worst_lock_over(params, [-200.0, 200.0], [-8, 8], ms=(7, 8), k_scales=(0.7, 1.3), cycles=80)
    assert worst is not None and worst <= 40 and where[0] in (7, 8)


def flat_corner(f_hz, **changes):
    """A DCO at f_hz at every TM, with no switch offset, delay or start-up."""
    base = dict(tm_codes=(0, 255), tm_freq_hz=(f_hz, f_hz), always_on_codes=0.0, prop_mean_hz=0.0,
                detector_offset_ps=0.0, detector_hysteresis_ps=0.0, prop_delay_ns=0.0, integral_delay_ns=0.0,
                bias_start_us=0.0, coarse_settle_ns=0.0)
    base.update(changes)
    return replace(nominal_corner("tt"), **base)


def hold(plant, cycles, **outputs):
    logic = dict(tm=100, code=INTEGRAL_MID, pgain=0, m=plant.ratio, div_rst_n=1, cnt_en=0, cnt_clr=0)
    logic.update(outputs)
    return [plant.cycle(**logic) for _ in range(cycles)]


@pytest.mark.parametrize("name, low, high", [("tt", 1.004e9, 5.104e9), ("slow", 0.785e9, 3.638e9),
                                             ("fast", 1.30e9, 6.938e9)])
def test_nominal_corner_spans_the_measured_range(name, low, high):
    corner = nominal_corner(name)
    bottom = corner.band_hz(0) - INTEGRAL_MID * corner.integral_step_hz
    top = corner.band_hz(255) + (INTEGRAL_MID - 1) * corner.integral_step_hz
    assert bottom == pytest.approx(low, rel=0.01)
    assert top == pytest.approx(high, rel=0.01)
    gain = {"tt": 13.36e6, "slow": 9.33e6, "fast": 18.4e6}[name]
    assert corner.integral_step_hz == pytest.approx(gain * 48 / 2048)
    assert corner.pgain_step_hz == pytest.approx(gain * 0.027)


@pytest.mark.parametrize("m, df_hz, ramp_ps", [(8, 3.2e6, -10.0), (5, -2.0e6, 10.0), (6, 1.2e6, -5.0)])
def test_free_running_dco_gives_its_phase_slope(m, df_hz, ramp_ps):
    plant = Plant(flat_corner(4 * m * 100e6 + df_hz), m, div4_phase=0.5)
    phases = [r["phase_ps"] for r in hold(plant, 12, m=m)]
    assert np.allclose(np.diff(phases), ramp_ps, atol=1e-6)


@pytest.mark.parametrize("f_hz, window, expected", [(3.2e9, 16, 128), (2.0e9, 64, 320), (2.4e9, 128, 768)])
def test_counter_counts_divide_by_4_edges(f_hz, window, expected):
    plant = Plant(flat_corner(f_hz), 8, div4_phase=0.5)
    hold(plant, 1, cnt_clr=1)
    result = hold(plant, window, cnt_en=1)[-1]
    assert result["count"] == expected and result["overflow"] == 0
    assert hold(plant, 3, cnt_en=0)[-1]["count"] == expected
    assert hold(plant, 1, cnt_clr=1)[-1]["count"] == 0


def test_counter_runs_while_the_divider_is_in_reset():
    plant = Plant(flat_corner(3.2e9), 8, div4_phase=0.5)
    result = hold(plant, 16, div_rst_n=0, cnt_en=1)[-1]
    assert result["count"] == 128 and math.isnan(result["phase_ps"]) and result["bb"] == 1


def test_overflow_past_2047_is_sticky_until_cleared():
    plant = Plant(flat_corner(6.4e9), 8, div4_phase=0.5)
    hold(plant, 1, cnt_clr=1)
    result = hold(plant, 130, cnt_en=1)[-1]
    assert result["count"] == 16 * 130 - 2048 and result["overflow"] == 1
    assert hold(plant, 2, cnt_en=0)[-1]["overflow"] == 1
    result = hold(plant, 1, cnt_clr=1)[-1]
    assert result["count"] == 0 and result["overflow"] == 0


@pytest.mark.parametrize("df_hz, bb", [(-3.2e6, 1), (3.2e6, 0)])
def test_detector_reads_late_fb_as_1(df_hz, bb):
    # a slow dco lets fb fall behind the reference
    plant = Plant(flat_corner(3.2e9 + df_hz), 8, div4_phase=0.0)
    hold(plant, 30)
    assert [r["bb"] for r in hold(plant, 20)] == [bb] * 20


def test_detector_offset_and_hysteresis_set_the_flip_points():
    # phase ramps of 1 ps a cycle from 19 ps either side of the offset
    corner = flat_corner(3.2e9 - 0.32e6, detector_offset_ps=5.0, detector_hysteresis_ps=4.0)
    plant = Plant(corner, 8)
    plant.jump_reference(20e-12)
    rising = hold(plant, 40)
    assert rising[0]["phase_ps"] == pytest.approx(-19.0, abs=0.01) and rising[0]["bb"] == 0
    flip = next(r for r in rising if r["bb"] == 1)
    assert 7.0 < flip["phase_ps"] <= 8.0
    plant = Plant(replace(corner, tm_freq_hz=(3.2e9 + 0.32e6,) * 2), 8)
    plant.jump_reference(-20e-12)
    falling = hold(plant, 40)
    assert falling[0]["phase_ps"] == pytest.approx(19.0, abs=0.01) and falling[0]["bb"] == 1
    flip = next(r for r in falling if r["bb"] == 0)
    assert 2.0 <= flip["phase_ps"] < 3.0


def test_divider_holds_in_reset_and_releases_on_a_reference_edge():
    plant = Plant(flat_corner(3.2e9), 8, div4_phase=0.25)
    hold(plant, 5, div_rst_n=0)
    first = hold(plant, 3)
    # released at a divide-by-4 position of x.25, the M-th edge is 0.25 clk4 periods early
    assert [r["phase_ps"] for r in first] == pytest.approx([-0.25 / 8 * 10e3] * 3)


def test_reference_jump_moves_the_phase():
    plant = Plant(flat_corner(3.2e9), 8, div4_phase=0.5)
    before = hold(plant, 3)[-1]["phase_ps"]
    plant.jump_reference(2e-9)
    assert hold(plant, 1)[0]["phase_ps"] == pytest.approx(before - 2000.0)


def test_reference_frequency_change_sets_the_count():
    plant = Plant(flat_corner(3.2e9), 8, div4_phase=0.5)
    plant.set_reference(50e6)
    hold(plant, 1, cnt_clr=1)
    assert hold(plant, 16, cnt_en=1)[-1]["count"] == 256


def test_proportional_step_and_its_delay():
    corner = flat_corner(3.2e9, always_on_codes=1.0, prop_delay_ns=2.0)
    step_hz = 99 * corner.pgain_step_hz / 2
    plant = Plant(corner, 8, div4_phase=0.5)
    hold(plant, 3, div_rst_n=0)
    # fb is held low, so bb reads 1 and the switch speeds the dco up
    first, second = (r["f_hz"] for r in hold(plant, 2, pgain=98, div_rst_n=0))
    assert first == pytest.approx(3.2e9 + step_hz) and second == first
    plant = Plant(corner, 8, div4_phase=0.5)
    hold(plant, 1, div_rst_n=0, cnt_clr=1)
    count = hold(plant, 100, pgain=98, div_rst_n=0, cnt_en=1)[-1]["count"]
    # 2 ns of the first cycle still at the old step
    assert count == math.floor((3.2e9 * 1e-6 + step_hz * (1e-6 - 2e-9)) / 4)


def test_switch_mean_scales_with_the_steered_current():
    corner = flat_corner(3.2e9, always_on_codes=1.0, prop_mean_hz=50e3)
    plant = Plant(corner, 8, div4_phase=0.5)
    high = hold(plant, 2, pgain=2 * PROP_MEAN_PGAIN + 1, div_rst_n=0)[-1]["f_hz"]
    step_hz = (2 * PROP_MEAN_PGAIN + 2) * corner.pgain_step_hz / 2
    assert high - 3.2e9 - step_hz == pytest.approx(100e3)


def test_integral_code_and_its_delay():
    corner = flat_corner(3.2e9, integral_delay_ns=5.0)
    plant = Plant(corner, 8, div4_phase=0.5)
    hold(plant, 1, cnt_clr=1)
    count = hold(plant, 100, code=INTEGRAL_MID + 400, cnt_en=1)[-1]["count"]
    step_hz = 400 * corner.integral_step_hz
    assert count == math.floor((3.2e9 * 1e-6 + step_hz * (1e-6 - 5e-9)) / 4)
    assert hold(plant, 1, code=INTEGRAL_MID - 1)[0]["f_hz"] == pytest.approx(3.2e9 - corner.integral_step_hz)


def test_coarse_change_waits_for_the_dac():
    corner = replace(nominal_corner("tt"), bias_start_us=0.0, coarse_settle_ns=25.0, always_on_codes=0.0,
                     prop_mean_hz=0.0)
    plant = Plant(corner, 8)
    hold(plant, 4, tm=10, div_rst_n=0)
    f = [r["f_hz"] for r in hold(plant, 4, tm=200, div_rst_n=0)]
    assert f[:2] == pytest.approx([corner.band_hz(10)] * 2)
    assert f[2:] == pytest.approx([corner.band_hz(200)] * 2)


def test_bias_start_up_slows_the_first_counts():
    plant = Plant(replace(flat_corner(3.2e9), bias_start_us=1.0), 8, div4_phase=0.5)
    hold(plant, 1, cnt_clr=1)
    early = hold(plant, 16, cnt_en=1)[-1]["count"]
    hold(plant, 100)
    hold(plant, 1, cnt_clr=1)
    late = hold(plant, 16, cnt_en=1)[-1]["count"]
    assert early < 0.5 * late and late == 128


@pytest.mark.parametrize("bad", [dict(tm=256), dict(tm=-1), dict(code=2048), dict(code=12.0), dict(pgain=256),
                                 dict(m=4), dict(m=9), dict(m=2), dict(div_rst_n=2), dict(cnt_en=True),
                                 dict(cnt_clr=None), dict(tm=float("nan"))])
def test_garbled_logic_outputs_raise(bad):
    plant = Plant(nominal_corner("tt"), 8)
    with pytest.raises(ValueError):
        hold(plant, 1, **bad)


def test_missing_logic_output_raises():
    plant = Plant(nominal_corner("tt"), 8)
    with pytest.raises(TypeError):
        plant.cycle(tm=1, code=1, pgain=1, m=8, div_rst_n=1, cnt_en=0)


@pytest.mark.parametrize("bad", [dict(tm_codes=(0, 128), tm_freq_hz=(1e9, 2e9)), dict(tm_codes=(0, 255, 128),
                                 tm_freq_hz=(1e9, 2e9, 3e9)), dict(tm_codes=(0, 255), tm_freq_hz=(1e9,)),
                                 dict(tm_codes=(0, 255), tm_freq_hz=(1e9, float("nan"))),
                                 dict(integral_step_hz=0.0), dict(pgain_step_hz=-1.0), dict(prop_delay_ns=-0.1),
                                 dict(detector_offset_ps=float("inf")), dict(bias_start_us=float("nan"))])
def test_garbled_corner_raises(bad):
    with pytest.raises(ValueError):
        replace(nominal_corner("tt"), **bad)


@pytest.mark.parametrize("args", [dict(m=4), dict(ref_phase_s=10e-9), dict(div4_phase=1.0), dict(f_ref_hz=0.0),
                                  dict(div4_phase=float("nan"))])
def test_garbled_plant_settings_raise(args):
    settings = dict(corner=nominal_corner("tt"), m=8)
    settings.update(args)
    with pytest.raises(ValueError):
        Plant(**settings)


def test_unknown_corner_raises():
    with pytest.raises(ValueError):
        nominal_corner("typical")
    with pytest.raises(ValueError):
        Plant(nominal_corner("tt"), 8).jump_reference(6e-9)


class FixedLogic:
    """Logic stand-in: presets held, the divider released at cycle 2, lock raised at cycle `lock_at`."""

    def __init__(self, registers):
        self.registers = registers
        self.cycles = 0

    def cycle(self, *, bb, count, overflow):
        self.cycles += 1
        return dict(tm=100, code=INTEGRAL_MID, pgain=0, m=self.registers["m"], div_rst_n=int(self.cycles > 2),
                    cnt_en=0, cnt_clr=0, lock=int(self.cycles > self.registers["lock_at"]), fail=0)


def test_windows_give_peak_to_peak_by_start():
    phases = [0.0, 4.0, -2.0, 1.0, 6.0, 0.0]
    assert model_bench.windows(phases, 3) == [6.0, 6.0, 8.0, 6.0]
    assert model_bench.windows(phases[::-1], 3) == [6.0, 8.0, 6.0, 6.0]
    with pytest.raises(ValueError):
        model_bench.windows(phases[:2], 3)
    with pytest.raises(ValueError):
        model_bench.windows([0.0, math.nan, 1.0], 2)


def test_worst_case_takes_the_largest_in_either_order():
    cases = [dict(name="a", value=3.0), dict(name="b", value=7.5)]
    assert model_bench.worst_case(cases, "value")["name"] == "b"
    assert model_bench.worst_case(cases[::-1], "value")["name"] == "b"
    assert model_bench.worst_case(cases + [dict(name="c", value=None)], "value")["name"] == "c"
    assert model_bench.worst_case([dict(name="d", value=math.inf)] + cases, "value")["name"] == "d"
    with pytest.raises(ValueError):
        model_bench.worst_case([], "value")


@pytest.mark.parametrize("target_ps", [-200.0, 200.0, 0.0])
def test_closing_jump_sets_the_first_phase(target_ps):
    corner = flat_corner(3.2e9 + 5e6)
    run = model_bench.run(corner, 8, dict(m=8, lock_at=10**6), 6, logic=FixedLogic, div4_phase=0.4,
                          start_phase_ps=target_ps)
    assert run.release_cycle == 2
    assert run.phases[2] == pytest.approx(target_ps, abs=0.01)
    assert run.phases[3] - run.phases[2] == pytest.approx(-5e6 / 3.2e9 * 1e4, rel=1e-3)


def test_lock_counts_from_the_release_and_must_hold():
    corner = flat_corner(3.2e9)
    run = model_bench.run(corner, 8, dict(m=8, lock_at=20), 200, logic=FixedLogic, start_phase_ps=10.0)
    assert run.lock_cycle == 20 and run.cycles_to_lock == 18 and run.locked
    assert len(run.phases) == 20 + model_bench.CONFIRM_CYCLES
    drifting = flat_corner(3.2e9 + 3.2e6)
    run = model_bench.run(drifting, 8, dict(m=8, lock_at=20), 200, logic=FixedLogic, start_phase_ps=10.0)
    assert run.lock_cycle == 20 and not run.held and run.cycles_to_lock is None


def test_lock_preset_finds_the_code_at_the_target():
    corner = nominal_corner("tt")
    tm, code = lock_preset(corner, 8)
    assert corner.band_hz(tm) + (code - INTEGRAL_MID) * corner.integral_step_hz == pytest.approx(3.2e9)
    assert abs(code - INTEGRAL_MID) <= 48 / 2 * 2048 / 48 / 2 + 1
    low, high = model_bench.band_below(corner, 3.2e9)
    assert corner.band_hz(low) <= 3.2e9 < corner.band_hz(high) and high == low + 1


def load_pll():
    path = Path(__file__).resolve().parent.parent / "benches" / "pll.py"
    spec = importlib.util.spec_from_file_location("pll_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_pll_falls_back_to_nominal_figures_and_says_so(monkeypatch, capsys):
    pll = load_pll()
    monkeypatch.setattr(pll.importlib.util, "find_spec", lambda name: None)
    corner, integral_lsb_a = pll.characterised_corner({"name": "slow"})
    assert corner == nominal_corner("slow") and integral_lsb_a is None
    assert "characterised = 0" in capsys.readouterr().out


def test_pll_rejects_a_characterisation_that_is_not_a_corner(monkeypatch):
    pll = load_pll()
    fake = types.SimpleNamespace(characterise=lambda settings, tuned=None, band=None: ({"name": "tt"}, {"integral_lsb_na": 46e-9}))
    monkeypatch.setattr(pll.importlib.util, "find_spec", lambda name: object())
    monkeypatch.setattr(pll.importlib, "import_module", lambda name: fake)
    with pytest.raises(pll.spice.SimulationError):
        pll.characterised_corner({"name": "tt"})


def test_pll_passes_the_characterised_integral_lsb(monkeypatch):
    pll = load_pll()
    found = (nominal_corner("tt"), {"integral_lsb_na": 46e-9})
    fake = types.SimpleNamespace(characterise=lambda settings, tuned=None, band=None: found)
    monkeypatch.setattr(pll.importlib.util, "find_spec", lambda name: object())
    monkeypatch.setattr(pll.importlib, "import_module", lambda name: fake)
    assert pll.characterised_corner({"name": "tt"}) == (nominal_corner("tt"), 46e-9)


def test_jitter_starts_from_the_tuning_and_prints_after_the_model(monkeypatch, capsys):
    import io
    import sys

    from chetrim import spice

    out = io.StringIO()
    monkeypatch.setattr(sys, "stdout", spice.WholeLines(out))
    calls = []

    def estimate(settings, corner, hold, tuning):
        calls.append((hold, tuning))
        print("jitter: kicked")
        assert corner.result() == "corner"
        return {"jitter_rms_ps": 6.0, "jitter_losses": 0}

    def characterised(tuned):
        tuned(["hold"], (0, 255), (1e9, 5e9), 3e5)
        return "corner"

    monkeypatch.setattr(model_bench.jitter, "estimate", estimate)
    monkeypatch.setattr(model_bench, "model_figures", lambda settings, corner, logic: print("coldstart_us = 6"))
    model_bench.main({"name": "tt"}, characterised)
    assert calls == [(["hold"], ((0, 255), (1e9, 5e9), 3e5))]
    assert out.getvalue().splitlines() == ["coldstart_us = 6", "jitter: kicked", "jitter_rms_ps = 6",
                                           "jitter_losses = 0"]


def test_jitter_is_left_out_away_from_tt(monkeypatch):
    monkeypatch.setattr(model_bench.jitter, "estimate", lambda *args: pytest.fail("estimate at slow"))
    monkeypatch.setattr(model_bench, "model_figures", lambda settings, corner, logic: None)
    seen = []
    model_bench.main({"name": "slow"}, lambda tuned: seen.append(tuned) or "corner")
    assert seen == [None]


@pytest.mark.parametrize("argv", [["pll.py"], ["pll.py", "jitter"], ["pll.py", "model", "tt"]])
def test_pll_rejects_unknown_parts(argv):
    assert load_pll().main(argv) == 2


def test_pll_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert load_pll().main(["pll.py", "model"]) == 1


def test_preset_codes_act_from_time_zero():
    corner = replace(nominal_corner("tt"), bias_start_us=0.0, coarse_settle_ns=30.0, integral_delay_ns=2.0)
    plant = Plant(corner, 8)
    plant.preset(150, INTEGRAL_MID + 40)
    expected = corner.band_hz(150) + 40 * corner.integral_step_hz
    assert plant.frequency() == pytest.approx(expected)
    first = hold(plant, 1, tm=150, code=INTEGRAL_MID + 40, div_rst_n=0)[0]
    assert first["f_hz"] == pytest.approx(expected + (1 + 0) * corner.pgain_step_hz / 2 + corner.prop_mean_hz / 5,
                                          rel=1e-9)
    with pytest.raises(ValueError):
        plant.preset(150, INTEGRAL_MID)


def test_dco_advance_moves_the_divided_edge_earlier():
    corner = replace(nominal_corner("tt"), bias_start_us=0.0)
    quiet, noisy = Plant(corner, 8), Plant(corner, 8)
    logic = dict(tm=100, code=INTEGRAL_MID, pgain=0, m=8, div_rst_n=1, cnt_en=0, cnt_clr=0)
    for plant in (quiet, noisy):
        plant.cycle(**logic)
    base = quiet.cycle(**logic)
    moved = noisy.cycle(**logic, advance_s=12e-12)
    # the phase is read in output time at 3.2 GHz, and the DCO runs slower at TM 100
    assert moved["phase_ps"] == pytest.approx(base["phase_ps"] - 12.0 * base["f_hz"] / 3.2e9, abs=1e-6)
    with pytest.raises(ValueError):
        noisy.cycle(**logic, advance_s=float("nan"))
