import numpy as np
import pytest

from chetrim.model import (
    LOCK_WINDOW,
    LoopParams,
    Rung,
    dither_pp_ps,
    lock_cycles,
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
