import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import closed_loop, spice  # noqa: E402
from chetrim.model import nominal_corner  # noqa: E402


@pytest.fixture
def deck(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "includes", lambda *args, **kwargs: "* includes")
    settings = {"vdd": 2.5, "vddd": 1.2, "dir": tmp_path}
    start = {"xcore.xring.stage1_p": 1.0, "xcore.sum": 1.3}
    return closed_loop.loop_deck(settings, 156, 1000, closed_loop.Timing(0.5e-9), 20e-9, 6.25e-12, start, [], [],
                                 "test")


def bridge_lines(deck, name):
    line = next(row for row in deck.splitlines() if row.startswith(name + " "))
    return re.findall(r"\[([^\]]*)\]", line)[1].split()


def test_reset_falls_just_after_the_operating_point(deck):
    line = next(row for row in deck.splitlines() if row.startswith("Vrst "))
    values = re.search(r"pwl\(([^)]*)\)", line).group(1).split()
    assert values[:4] == ["0", "1.2", "1p", "0"]


def test_straps_are_static(deck):
    assert "pwl" not in next(row for row in deck.splitlines() if row.startswith("Vstrap_preset "))


def test_enable_and_trim_lines_take_the_fast_bridge(deck):
    assert bridge_lines(deck, "Adac_static") == closed_loop.STATIC_LINES
    for name in ("Adac_high", "Adac_low"):
        assert not set(bridge_lines(deck, name)) & set(closed_loop.STATIC_LINES)
    model = next(row for row in deck.splitlines() if row.startswith(".model dac_static "))
    assert "t_rise=1p" in model


def test_budget_stops_a_long_run(capsys):
    closed_loop.within_budget(20.0, 50)
    closed_loop.within_budget(36.0, 50)
    with pytest.raises(closed_loop.LoopError, match="single run"):
        closed_loop.within_budget(36.1, 50)
    assert "projected_cpu_s" in capsys.readouterr().out


def test_clock_counts_find_a_missing_edge():
    import numpy as np
    period, m = 10e-9, closed_loop.M
    t = np.linspace(0, 3 * period, 30001)
    clk = (np.sin(2 * np.pi * m / period * t - 0.3) > 0).astype(float) * 1.2
    edges = [1e-9, 1e-9 + period]
    assert closed_loop.clock_counts({"time": t, "clk4": clk}, edges, 1.2) == [m, m]
    clk[(t > 1e-9 + period * 1.3) & (t < 1e-9 + period * 1.3 + period / m)] = 1.2
    assert closed_loop.clock_counts({"time": t, "clk4": clk}, edges, 1.2) == [m, m - 1]


def test_wrong_corrections_follow_the_decision():
    rows = [{"phase_error_ps": p, "bb": b} for p, b in ((10.0, 1), (7.0, 0), (9.0, 1), (6.0, 1))]
    assert closed_loop.wrong_corrections(rows) == 0
    rows[1]["bb"] = 1
    assert closed_loop.wrong_corrections(rows) == 1
    rows[0]["bb"] = 0
    assert closed_loop.wrong_corrections(rows) == 2


def open_loop_of(points, lock_code=1000.0):
    runs = {code: closed_loop.OpenRun(f, v, 0.9 + code * 1e-6) for code, f, v in points}
    return closed_loop.OpenLoop(150, lock_code, 0.3e6, runs)


def test_oscillator_fit_is_the_line_through_the_runs():
    points = [(950, 3.2e9 - 15e6, 0.70 - 50e-5), (1000, 3.2e9, 0.70), (1048, 3.2e9 + 14.4e6, 0.70 + 48e-5),
              (1500, 3.5e9, 0.9)]
    fit = closed_loop.oscillator_fit(open_loop_of(points))
    assert fit.points == 3
    assert fit.lock_v == pytest.approx(0.70, abs=1e-5)
    assert fit.hz_per_volt == pytest.approx(30e9, rel=0.02)
    assert fit.volt_per_lsb == pytest.approx(1e-5, rel=0.02)
    assert fit.tail_v == pytest.approx(0.901, abs=1e-6)


def test_oscillator_fit_refuses_a_falling_or_lone_ring():
    with pytest.raises(closed_loop.LoopError):
        closed_loop.oscillator_fit(open_loop_of([(1000, 3.2e9, 0.70)]))
    with pytest.raises(closed_loop.LoopError):
        closed_loop.oscillator_fit(open_loop_of([(950, 3.21e9, 0.69), (1048, 3.19e9, 0.71)]))


RING_TEXT = """* ring
.subckt ring vdda gnd sum iref div_p div_n out_p out_n
XMS sum sum vdda vdda sg13_hv_pmos w=120u l=1u ; summing input
XMR ref_top sum vdda vdda sg13_hv_pmos w=60u l=1u
XMK ref_top ref_top tail_ref gnd sg13_hv_nmos w=80u l=0.5u
XMN tail_ref tail_ref gnd gnd sg13_lv_nmos w=16u l=2u
XMT1 tail1 tail_ref gnd gnd sg13_lv_nmos w=64u l=2u
XMT2 tail2 tail_ref gnd gnd sg13_lv_nmos w=64u l=2u
XMT3 tail3 tail_ref gnd gnd sg13_lv_nmos w=64u l=2u
XQ1A stage1_n stage3_n tail1 gnd npn13G2 Nx=2
XC1 stage1_p stage1_n cap_cmim w=5u l=5u
Cw1p stage1_p gnd 3f
XQDA div_n stage3_p bufD_tail gnd npn13G2 Nx=1
.ends ring
"""


def test_ring_core_keeps_the_bias_and_holds_the_tails(monkeypatch, tmp_path):
    ring = tmp_path / "ring.sp"
    ring.write_text(RING_TEXT)
    monkeypatch.setattr(closed_loop, "RING", ring)
    core = closed_loop.ring_core()
    names = [row.split()[0] for row in core.splitlines()[1:-1]]
    assert names == ["XMS", "XMR", "XMK", "XMN", "XMT1", "XMT2", "XMT3"]
    assert "XMT2 tail_hold tail_ref gnd gnd" in core
    ring.write_text(RING_TEXT.replace("XMT3 tail3", "XMT9 tail3"))
    with pytest.raises(closed_loop.LoopError, match="xmt3"):
        closed_loop.ring_core()


def test_settling_top_replaces_ring_and_dividers(monkeypatch, tmp_path):
    ring = tmp_path / "ring.sp"
    ring.write_text(RING_TEXT)
    monkeypatch.setattr(closed_loop, "RING", ring)
    fit = closed_loop.OscillatorFit(0.7, 30e9, 1e-5, 0.9, 3)
    path = closed_loop.settling_top(tmp_path, fit, 1.2, 40e-9, 1e-9)
    text = path.read_text()
    for gone in ("Xdiv4 ", "Xc2c ", "Xdivm ", "Xoutbuf ", " ring\n"):
        assert gone not in text
    assert "Xring vdda gnd sum i_ring tail_ref tail_hold ring_core" in text
    counted = sum(1 << i for i in range(11) if f"Vcnt{i} cnt{i} gnd 1.2" in text)
    assert counted == 64 * closed_loop.M
    top = tmp_path / "top.sp"
    top.write_text(closed_loop.TOP.read_text().replace("Xdivm ", "Xdivider "))
    monkeypatch.setattr(closed_loop, "TOP", top)
    with pytest.raises(closed_loop.LoopError):
        closed_loop.settling_top(tmp_path, fit, 1.2, 40e-9, 1e-9)



def test_track_mode_presets_hold_the_tracking_pgain():
    lines = closed_loop.preset_outputs(156, 1000, track=1)
    pgain = sum(lines[f"l_pg{i}"] << i for i in range(8))
    assert pgain == closed_loop.TRACK_PGAIN == 4
    assert all(closed_loop.preset_outputs(156, 1000)[f"l_pg{i}"] == 0 for i in range(8))


def test_track_mode_deck_drives_the_pgain_lines_high_from_the_operating_point(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "includes", lambda *args, **kwargs: "* includes")
    settings = {"vdd": 2.5, "vddd": 1.2, "dir": tmp_path}
    start = {"xcore.xring.stage1_p": 1.0}
    deck = closed_loop.loop_deck(settings, 156, 1000, closed_loop.Timing(0.5e-9), 20e-9, 6.25e-12, start, [], [],
                                 "test", track=1)
    assert "l_pg2" in bridge_lines(deck, "Adac_high")
    assert "l_pg0" in bridge_lines(deck, "Adac_low")


@pytest.mark.parametrize("decision, plus, minus, bb, force", [
    (1, "2.45", "2.05", "1.2", "Ilatch xcore.bb_n xcore.bb_p 1e-05"),
    (0, "2.05", "2.45", "0", "Ilatch xcore.bb_p xcore.bb_n 1e-05"),
])
def test_latch_lines_follow_the_decision(decision, plus, minus, bb, force):
    nodeset, current = closed_loop.latch_lines({"vdd": 2.5, "vddd": 1.2}, decision).splitlines()
    assert f"v(xcore.bb_p)={plus}" in nodeset and f"v(xcore.bb_n)={minus}" in nodeset and f"v(bb)={bb}" in nodeset
    # the source draws its current from the first node, which falls
    assert current == force


def test_latch_state_reads_the_side_and_refuses_a_balanced_latch():
    assert closed_loop.latch_state({"xcore.bb_p": 2.45, "xcore.bb_n": 2.05}) == 1
    assert closed_loop.latch_state({"xcore.bb_p": 2.05, "xcore.bb_n": 2.45}) == 0
    assert closed_loop.latch_state({"xcore.bb_p": 2.25, "xcore.bb_n": 2.2}) is None


def probe_of(rises, falls, fb_high=False):
    return closed_loop.Probe(3, 0.1e-9, np.array(rises), np.array(falls), fb_high, 3.2e9, 1.0)


def test_first_decision_reads_fb_at_the_first_edge():
    timing = closed_loop.Timing(5e-9)
    # sample at 5 + 0.1 + 0.5 ns
    assert closed_loop.first_decision(probe_of([3e-9], [4e-9]), timing, 0.5e-9) == 1
    assert closed_loop.first_decision(probe_of([5.4e-9], [4e-9]), timing, 0.5e-9) == 0
    assert closed_loop.first_decision(probe_of([5.7e-9], [8e-9]), timing, 0.5e-9) == 1
    assert closed_loop.first_decision(probe_of([9e-9], [9.5e-9], fb_high=True), timing, 0.5e-9) == 0
    # scaled edges: 5.4 ns moves past the sample
    assert closed_loop.first_decision(probe_of([5.4e-9], [4e-9]), timing, 0.5e-9, scale=1.1) == 1


def test_proportional_share_is_signed_by_the_decision():
    t = np.linspace(0, 10e-9, 1001)
    bb = np.where(t < 7.5e-9, 1.2, 0.0)
    lines = [np.zeros_like(t), np.zeros_like(t), np.full_like(t, 1.2)] + [np.zeros_like(t)] * 5
    share = closed_loop.proportional_share(t, bb, lines, 1.2, 1.5)
    assert share == pytest.approx(5.5 * 0.75 - 5.5 * 0.25, abs=0.02)


def test_acting_edges_follow_the_divider_release_line():
    t = np.linspace(0, 40e-9, 4001)
    run = {"time": t, "div_rst_logic": np.where(t > 22e-9, 1.2, 0.0)}
    assert closed_loop.acting_edges(run, np.array([1e-9, 11e-9, 21e-9, 31e-9]), 1.2) == [2, 3]


def lock_rows(codes, bb, pgain, phases):
    return [{"integral_code": c, "bb": b, "pgain": pgain, "phase_error_ps": p}
            for c, b, p in zip(codes, bb, phases)]


def test_lock_point_takes_the_proportional_share_and_the_drift():
    corner = model_corner_of(integral=0.3e6, pgain=0.36e6, always_on=1.0)
    rows = lock_rows([1000] * 5, [1, 1, 1, 1, 0], 4, [0.0] * 5)
    # four cycles up at (4 + 1) codes of 0.18 MHz each, 0.9 MHz over 0.3 MHz per LSB
    assert closed_loop.lock_point_reached(rows, corner) == pytest.approx(1003.0)
    rows = lock_rows([1000] * 5, [1, 0, 1, 0, 1], 4, [0.0, 1.0, 2.0, 3.0, 4.0])
    # fb 1 ps later each cycle is a ring 0.32 MHz slow
    assert closed_loop.lock_point_reached(rows, corner) == pytest.approx(1000 + 0.32 / 0.3)
    with pytest.raises(closed_loop.LoopError):
        closed_loop.lock_point_reached(rows[:1], corner)


def model_corner_of(integral, pgain, always_on):
    return replace(nominal_corner("tt"), integral_step_hz=integral, pgain_step_hz=pgain, always_on_codes=always_on)
