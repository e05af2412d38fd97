import pytest

from chetrim.model import Plant, nominal_corner
from chetrim.sequencer import (
    CLOSE, FAIL, LADDER, START, TRACK, Sequencer, preset_from_search, round_third, tracking_pgain,
)

PLANT_INPUTS = ("tm", "code", "pgain", "m", "div_rst_n", "cnt_en", "cnt_clr")


def close_loop(sequencer, plant, cycles, until=None):
    out = sequencer.outputs()
    trace = []
    for _ in range(cycles):
        result = plant.cycle(**{key: out[key] for key in PLANT_INPUTS})
        out = sequencer.cycle(bb=result["bb"], count=result["count"], overflow=result["overflow"])
        trace.append((out, result))
        if until is not None and until(out):
            break
    return trace


def test_correction_of_four_counts_slow():
    # 34 counts over 64 TM units in 16 cycles is 4.25 counts a unit in 128 cycles,
    # so 4 counts short is 0.941 units up: TM 101 and 2.7 LSB below mid-scale
    assert preset_from_search(100, 4, 34, 10) == (101, 1021)


def test_correction_of_four_counts_fast():
    assert preset_from_search(100, -4, 34, 10) == (99, 1027)


def test_no_error_keeps_the_search_result():
    assert preset_from_search(77, 0, 20, 10) == (77, 1024)


def test_steeper_slope_gives_a_smaller_correction():
    assert preset_from_search(100, 4, 68, 10) == (100, 1044)


def test_correction_beyond_the_top_band_fails():
    assert preset_from_search(255, 200, 34, 10) is None
    assert preset_from_search(0, -200, 34, 10) is None


def test_integral_range_edges():
    # with a slope of one count and no shift the correction is the error in thirds of an LSB
    assert preset_from_search(255, 3070, 1, 0) == (255, 2047)
    assert preset_from_search(255, 3071, 1, 0) is None
    assert preset_from_search(0, -3073, 1, 0) == (0, 0)
    assert preset_from_search(0, -3074, 1, 0) is None


def test_round_third_is_exact():
    for value in range(-4096, 4097):
        exact = (2 * value + 3) // 6
        assert round_third(value) == exact, value


def test_tracking_pgain_scales_with_m():
    assert [tracking_pgain(4, code) for code in range(4)] == [3, 3, 4, 4]
    assert [tracking_pgain(8, code) for code in range(4)] == [5, 6, 7, 8]


def test_cold_start_locks_at_the_target():
    corner = nominal_corner("tt")
    sequencer = Sequencer({"m": 3})
    plant = Plant(corner, 8, ref_phase_s=2e-9, div4_phase=0.4)
    trace = close_loop(sequencer, plant, 1500, until=lambda out: out["lock"] or out["fail"])
    out, _ = trace[-1]
    assert out["lock"] == 1 and out["fail"] == 0
    assert plant.time < 10e-6
    assert abs(corner.band_hz(out["tm_found"]) - 3.2e9) < 0.6 * 13.6e6
    trace = close_loop(sequencer, plant, 64)
    mean = sum(result["f_hz"] for _, result in trace) / len(trace)
    assert abs(mean / 3.2e9 - 1) < 5e-4


def test_reference_below_every_band_fails():
    sequencer = Sequencer({"m": 3})
    plant = Plant(nominal_corner("tt"), 8, f_ref_hz=16e6)
    trace = close_loop(sequencer, plant, 3000, until=lambda out: out["fail"])
    assert trace[-1][0]["fail"] == 1
    assert not any(out["lock"] for out, _ in trace)
    assert trace[-1][0]["code"] == 1024 and trace[-1][0]["div_rst_n"] == 0


def test_overflow_reads_as_too_fast():
    sequencer = Sequencer({"m": 3, "bias_wait": 0})
    states = []
    for _ in range(600):
        out = sequencer.cycle(bb=0, count=0, overflow=1)
        states.append(out["state"])
        if out["state"] == FAIL:
            break
    assert out["fail"] == 1 and out["tm"] == 0


def test_empty_count_reads_as_too_slow():
    sequencer = Sequencer({"m": 3, "bias_wait": 0})
    for _ in range(600):
        out = sequencer.cycle(bb=0, count=0, overflow=0)
        if out["state"] == FAIL:
            break
    assert out["fail"] == 1 and out["tm"] == 255


def test_preset_mode_closes_at_the_third_edge():
    sequencer = Sequencer({"preset_mode": 1, "tm_preset": 153, "int_preset": 998})
    first = sequencer.outputs()
    assert (first["tm"], first["code"], first["en"], first["div_rst_n"]) == (153, 998, 1, 0)
    states = [sequencer.cycle(bb=1, count=0, overflow=0)["state"] for _ in range(3)]
    assert states == [CLOSE, CLOSE, LADDER]


def test_rungs_end_on_reversals():
    sequencer = Sequencer({"preset_mode": 1})
    gears = [sequencer.cycle(bb=n % 2, count=512, overflow=0)["gear"] for n in range(16)]
    # three edges to close, one blank, then updates from the decision before
    assert gears[3:15] == [0, 0, 1, 1, 1, 1, 1, 1, 2, 2, 3, 3]


def test_write_to_m_restarts_and_clears_lock():
    sequencer = Sequencer({"preset_mode": 1})
    for n in range(30):
        out = sequencer.cycle(bb=n % 2, count=512, overflow=0)
    assert out["lock"] == 1 and out["state"] == TRACK
    sequencer.write("m", 1)
    out = sequencer.cycle(bb=0, count=512, overflow=0)
    assert out["lock"] == 0 and out["state"] == START and out["m"] == 6


def test_unknown_register_fails():
    with pytest.raises(ValueError):
        Sequencer({"gain": 3})


def test_register_out_of_range_fails():
    with pytest.raises(ValueError):
        Sequencer({"m": 4})
    with pytest.raises(ValueError):
        Sequencer().write("rung0_pgain", 256)
    with pytest.raises(ValueError):
        Sequencer().write("start", 0)


@pytest.mark.parametrize("inputs", [
    {"bb": 2, "count": 0, "overflow": 0},
    {"bb": 0, "count": 2048, "overflow": 0},
    {"bb": 0, "count": -1, "overflow": 0},
    {"bb": 0, "count": None, "overflow": 0},
    {"bb": 0, "count": 12.5, "overflow": 0},
    {"bb": True, "count": 0, "overflow": 0},
])
def test_garbled_plant_result_fails(inputs):
    with pytest.raises(ValueError):
        Sequencer().cycle(**inputs)


def track_sequencer(**registers):
    return Sequencer({"preset_mode": 1, "track_mode": 1, "tm_preset": 153, "int_preset": 998, **registers})


def test_track_mode_closes_straight_into_tracking():
    sequencer = track_sequencer()
    outs = [sequencer.cycle(bb=1, count=512, overflow=0) for _ in range(3)]
    assert [out["state"] for out in outs] == [CLOSE, CLOSE, TRACK]
    last = outs[-1]
    assert (last["gear"], last["pgain"], last["div_rst_n"], last["lock"]) == (3, 4, 1, 0)
    assert (last["tm"], last["code"]) == (153, 998)
    assert sequencer.armed


def test_track_mode_holds_the_tracking_pgain_from_reset():
    for m_code, pgain in ((3, 4), (0, 3)):
        sequencer = track_sequencer(m=m_code)
        outs = [sequencer.outputs()] + [sequencer.cycle(bb=n % 2, count=512, overflow=0) for n in range(6)]
        assert [out["state"] for out in outs[:4]] == [START, CLOSE, CLOSE, TRACK]
        assert [out["pgain"] for out in outs] == [pgain] * len(outs)


def test_preset_mode_alone_closes_with_pgain_off():
    sequencer = Sequencer({"preset_mode": 1, "tm_preset": 153, "int_preset": 998})
    outs = [sequencer.outputs()] + [sequencer.cycle(bb=1, count=512, overflow=0) for _ in range(3)]
    assert [out["state"] for out in outs] == [START, CLOSE, CLOSE, LADDER]
    assert [out["pgain"] for out in outs] == [0, 0, 0, 160]


def test_track_mode_restart_holds_the_tracking_pgain():
    sequencer = track_sequencer()
    for n in range(20):
        sequencer.cycle(bb=n % 2, count=512, overflow=0)
    sequencer.write("tm_preset", 150)
    outs = [sequencer.cycle(bb=n % 2, count=512, overflow=0) for n in range(4)]
    assert [out["state"] for out in outs] == [START, CLOSE, CLOSE, TRACK]
    assert [out["pgain"] for out in outs] == [4] * 4


def test_track_mode_loss_closes_with_pgain_off():
    sequencer = track_sequencer()
    outs = [sequencer.cycle(bb=1, count=512, overflow=0) for _ in range(40)]
    closing = [out["pgain"] for out in outs[36:38]]
    assert [out["state"] for out in outs[36:39]] == [CLOSE, CLOSE, LADDER]
    assert closing == [0, 0] and outs[38]["pgain"] == 160


def test_track_mode_locks_after_the_window():
    sequencer = track_sequencer()
    locks = [sequencer.cycle(bb=n % 2, count=512, overflow=0)["lock"] for n in range(16)]
    # three edges to close, one blank, then eight updates with short runs
    assert locks.index(1) == 11 and all(locks[11:])


def test_track_strap_alone_changes_nothing():
    corner = nominal_corner("tt")
    traces = []
    for track in (0, 1):
        sequencer = Sequencer({"m": 3, "track_mode": track})
        plant = Plant(corner, 8, ref_phase_s=2e-9, div4_phase=0.4)
        traces.append([out for out, _ in close_loop(sequencer, plant, 1200)])
    assert any(out["state"] == LADDER for out in traces[0])
    assert traces[0] == traces[1]


def test_track_mode_loss_closes_through_the_ladder():
    sequencer = track_sequencer()
    states = []
    for _ in range(50):
        out = sequencer.cycle(bb=1, count=512, overflow=0)
        states.append(out["state"])
    # armed at the release, so the 32nd one-sided update (edge 36) is a loss
    # before any lock, acted on at the next edge
    assert states[:3] == [CLOSE, CLOSE, TRACK]
    first_close = states.index(CLOSE, 3)
    assert first_close == 36
    assert states[first_close:first_close + 3] == [CLOSE, CLOSE, LADDER]
    assert out["loss_count"] == 1 and out["lock"] == 0


def test_track_mode_times_out_into_the_failure_flag():
    # runs of four neither lock nor lose lock, so only the timeout ends each closing
    sequencer = track_sequencer()
    outs = [sequencer.cycle(bb=(n // 4) % 2, count=512, overflow=0) for n in range(600)]
    assert not any(out["lock"] for out in outs)
    assert outs[-1]["fail"] == 1 and outs[-1]["state"] == FAIL
    assert outs[-1]["loss_count"] == 0
    first_close = [out["state"] for out in outs].index(CLOSE, 3)
    assert 92 <= first_close <= 100


def test_only_a_changed_track_bit_restarts():
    sequencer = track_sequencer()
    for n in range(20):
        out = sequencer.cycle(bb=n % 2, count=512, overflow=0)
    assert out["lock"] == 1
    sequencer.write("track_mode", 1)
    out = sequencer.cycle(bb=0, count=512, overflow=0)
    assert out["lock"] == 1 and out["state"] == TRACK
    sequencer.write("track_mode", 0)
    out = sequencer.cycle(bb=1, count=512, overflow=0)
    assert out["lock"] == 0 and out["state"] == START
    states = [sequencer.cycle(bb=n % 2, count=512, overflow=0)["state"] for n in range(3)]
    assert states == [CLOSE, CLOSE, LADDER]
