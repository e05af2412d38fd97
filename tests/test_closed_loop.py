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


def test_projection_prints_and_never_stops_a_run(capsys):
    closed_loop.projection(20.0, 50)
    assert "over the" not in capsys.readouterr().out
    closed_loop.projection(36.1, 50)
    out = capsys.readouterr().out
    assert "projected_cpu_s" in out and "set by count" in out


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
    runs = {code: closed_loop.OpenRun(f, v, 0.9 + code * 1e-6, 1.33) for code, f, v in points}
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
    edge = closed_loop.FbEdge(120e-12, 60e-12, 50e-12, 8e-12)
    path = closed_loop.settling_top(tmp_path, fit, edge, 1.2, 40e-9, 1e-9)
    text = path.read_text()
    for gone in ("Xdiv4 ", "Xc2c ", "Xdivm ", "Xoutbuf ", " ring\n", "fb_stage"):
        assert gone not in text
    assert "Xring vdda gnd sum i_ring tail_ref tail_hold ring_core" in text
    counted = sum(1 << i for i in range(11) if f"Vcnt{i} cnt{i} gnd 1.2" in text)
    assert counted == 64 * closed_loop.M
    fb = next(row for row in text.splitlines() if row.startswith("Bfb fb gnd"))
    assert "v(cycles)-0.012)" in fb and f"/{edge.width:.6g}" in fb
    assert text.count("Cw_fb ") == 1  # the top's wire
    top = tmp_path / "top.sp"
    top.write_text(closed_loop.TOP.read_text().replace("Xdivm ", "Xdivider "))
    monkeypatch.setattr(closed_loop, "TOP", top)
    with pytest.raises(closed_loop.LoopError):
        closed_loop.settling_top(tmp_path, fit, edge, 1.2, 40e-9, 1e-9)


def test_fitted_fb_edge_width_gives_its_rise_time():
    edge = closed_loop.FbEdge(0.0, 93e-12, 80e-12, 0.0)
    x = np.linspace(-0.02, 0.02, 40001)
    v = 0.5 * (1 + np.tanh(np.sin(2 * np.pi * x) / edge.width))
    t = x * closed_loop.PERIOD
    rise = np.interp(0.8, v, t) - np.interp(0.2, v, t)
    assert abs(rise - 93e-12) < 0.5e-12


def test_detector_input_rows_are_the_two_buffers():
    from chetrim import detector
    text = (closed_loop.ROOT / "blocks/bbpd.sp").read_text()
    rows = detector.input_rows(text)
    assert rows.startswith(".subckt bbpd_inputs vddd gnd ref fb")
    names = [row.split()[0].lower() for row in rows.splitlines()[1:-1]]
    assert set(detector.INPUT_NEEDED) <= set(names) and "cw_fb_b" in names
    with pytest.raises(detector.FixtureError):
        detector.input_rows(text.replace("XMFb2 fb_i", "XMFb2 fb_x"))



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


@pytest.mark.parametrize("decision, plus, minus", [(1, "2.45", "2.05"), (0, "2.05", "2.45")])
def test_latch_is_held_by_initial_conditions(decision, plus, minus):
    line = closed_loop.latch_lines({"vdd": 2.5, "vddd": 1.2}, decision)
    assert line.startswith(".ic ") and "nodeset" not in line and "Blatch" not in line
    assert f"v(xcore.bb_p)={plus}" in line and f"v(xcore.bb_n)={minus}" in line


def test_operating_point_is_a_transient_initial_point_with_the_latch_held(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "includes", lambda *args, **kwargs: "* includes")
    deck = closed_loop.operating_point_deck({"vdd": 2.5, "vddd": 1.2, "dir": tmp_path}, 156, 1000, "top.sp",
                                            track=1, decision=0)
    assert "\nop\n" not in deck and "tran 1e-13 1e-13" in deck and "write op.raw" in deck
    assert ".ic v(xcore.bb_p)=2.05 v(xcore.bb_n)=2.45" in deck
    # the reference stays low and the logic in reset through the solution
    assert "Vrst rst_n 0 pwl(0 1.2 1p 0)" in deck


def raw_file(path, rows, names=("time", "v(a)", "v(xcore.b)", "i(vdda)"), kinds=None):
    kinds = kinds or ["time", "voltage", "voltage", "current"]
    lines = ["Title: test", "Plotname: Transient Analysis", f"No. Variables: {len(names)}", "No. Points: 2",
             "Variables:"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_initial_point_reads_the_first_point_only(tmp_path):
    path = tmp_path / "op.raw"
    raw_file(path, [(0.0, 1.5, 0.25, 1e-3), (1e-13, 9.0, 9.0, 9.0)])
    with pytest.raises(spice.SimulationError, match="only 2 node voltages"):
        closed_loop.initial_point(path)
    names = ["time"] + [f"v(n{k})" for k in range(24)]
    raw_file(path, [[0.0] + [0.1 * k for k in range(24)], [1e-13] + [5.0] * 24], names,
             ["time"] + ["voltage"] * 24)
    point = closed_loop.initial_point(path)
    assert point["n3"] == pytest.approx(0.3) and point["n23"] == pytest.approx(2.3) and "time" not in point


def test_initial_point_refuses_a_garbled_or_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        closed_loop.initial_point(tmp_path / "none.raw")
    (tmp_path / "bad.raw").write_text("Title: x\nValues:\n")
    with pytest.raises(spice.SimulationError):
        closed_loop.initial_point(tmp_path / "bad.raw")


def test_high_lines_are_held_from_the_operating_point(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "includes", lambda *args, **kwargs: "* includes")
    settings = {"vdd": 2.5, "vddd": 1.2, "dir": tmp_path}
    deck = closed_loop.loop_deck(settings, 156, 1000, closed_loop.Timing(0.5e-9), 20e-9, 6.25e-12,
                                 {"xcore.xring.stage1_p": 1.0}, [], [], "test", track=1)
    presets = closed_loop.preset_outputs(156, 1000, track=1)
    high = bridge_inputs(deck, "Adac_high")
    low = bridge_inputs(deck, "Adac_low")
    static = bridge_inputs(deck, "Adac_static")
    assert all(name.endswith("_held") for name in high)
    assert not any(name.endswith("_held") for name in low)
    assert static == [f"d_{n}_held" if presets[n] else f"d_{n}" for n in closed_loop.STATIC_LINES]
    for name in high + [n for n in static if n.endswith("_held")]:
        assert f"Ahold_{name[2:-5]} [{name[:-5]} d_hold] {name} line_hold" in deck
    hold = next(row for row in deck.splitlines() if row.startswith("Vhold "))
    assert hold.startswith("Vhold hold 0 pwl(0 1.2 3e-10 1.2")


def bridge_inputs(deck, name):
    line = next(row for row in deck.splitlines() if row.startswith(name + " "))
    return re.findall(r"\[([^\]]*)\]", line)[0].split()


def test_latch_state_reads_the_side_and_refuses_a_balanced_latch():
    assert closed_loop.latch_state({"xcore.bb_p": 2.45, "xcore.bb_n": 2.05}) == 1
    assert closed_loop.latch_state({"xcore.bb_p": 2.05, "xcore.bb_n": 2.45}) == 0
    assert closed_loop.latch_state({"xcore.bb_p": 2.25, "xcore.bb_n": 2.2}) is None


def probe_of(edges, lag=50e-12, code=1100, f=3.2e9, earliest=25e-9):
    return closed_loop.Probe(code, 1, np.array(edges), lag, f, f, 1.0, {}, earliest)


def test_start_is_placed_on_the_first_divided_edge_after_the_ring_settles():
    found = probe_of([7.1e-9, 17.1e-9, 27.1e-9, 35.5e-9])
    timing, first = closed_loop.place_start(found, found.fb_edges, 2e-12)
    assert first == pytest.approx(27.1e-9 - 2e-12)
    assert timing.ref_delay == pytest.approx(first - 50e-12)
    assert timing.reset_release == pytest.approx(timing.ref_delay - closed_loop.RESET_LEAD)
    # fb early (negative phase) moves the reference after the edge
    timing, first = closed_loop.place_start(found, found.fb_edges, -3e-12)
    assert first == pytest.approx(27.103e-9)
    with pytest.raises(closed_loop.LoopError, match="no divided edge"):
        closed_loop.place_start(found, np.array([7.1e-9, 17.1e-9]), 0.0)


def test_scaled_edges_follow_the_divider_from_its_release():
    release = closed_loop.DIVIDER_RELEASE
    edges = closed_loop.scaled_edges([release + 10e-9, release + 30e-9], 1.001)
    assert edges == pytest.approx([release + 10e-9 / 1.001, release + 30e-9 / 1.001], abs=1e-18)
    # a faster ring brings the edges earlier
    assert closed_loop.scaled_edges([30e-9], 1.01)[0] < 30e-9 < closed_loop.scaled_edges([30e-9], 0.99)[0]


def test_start_phase_is_half_a_tracking_step_on_the_held_side():
    corner = replace(nominal_corner("tt"), detector_offset_ps=-4.0)
    half = closed_loop.tracking_step_ps(corner, closed_loop.TRACK_PGAIN) / 2
    assert 0.5 < half < 3
    assert closed_loop.start_phase(corner, 1) == pytest.approx((-4.0 + half) * 1e-12)
    assert closed_loop.start_phase(corner, 0) == pytest.approx((-4.0 - half) * 1e-12)


def test_probe_holds_the_logic_in_reset_with_one_late_reference_edge(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "includes", lambda *args, **kwargs: "* includes")
    edge = closed_loop.probe_edge(closed_loop.ring_settle({"name": "tt"}))
    timing = closed_loop.Timing(edge, held=True)
    assert timing.reset_release is None
    deck = closed_loop.loop_deck({"vdd": 2.5, "vddd": 1.2, "dir": tmp_path}, 156, 1000, timing,
                                 edge + 1e-9, 6.25e-12, {"xcore.xring.stage1_p": 1.0}, [], [], "probe")
    assert "Vrst rst_n 0 pwl(0 1.2 1p 0)" in deck
    source = next(row for row in deck.splitlines() if row.startswith("Vrefsrc "))
    assert f"pulse(0 1.2 {edge:.9g} " in source


def test_slow_waits_longest_for_the_ring_to_settle():
    settle = {name: closed_loop.ring_settle({"name": name}) for name in ("tt", "slow", "fast", "other")}
    assert settle["slow"] > settle["tt"] and settle["slow"] > settle["fast"]
    assert settle["other"] == settle["slow"]
    # every divided edge that can place a run comes before the probe's reference edge
    assert closed_loop.probe_edge(settle["slow"]) >= settle["slow"] + closed_loop.FIRST_EDGE_LEAD + closed_loop.PERIOD


def test_lines_that_move_before_the_first_edge_are_named():
    t = np.linspace(0, 30e-9, 301)
    levels = closed_loop.preset_outputs(156, 1000, track=1)
    run = {"time": t}
    for name in closed_loop.INTEGRAL_LINES + [f"l_pg{i}" for i in range(8)]:
        run[name] = np.full_like(t, 1.2 * levels[name])
    assert closed_loop.held_lines(run, levels, 25e-9, 1.2) == []
    high = next(name for name in closed_loop.INTEGRAL_LINES if levels[name])
    run[high] = np.where(t < 0.1e-9, 0.0, 1.2)
    low = next(name for name in closed_loop.INTEGRAL_LINES if not levels[name])
    run[low] = np.where(t > 26e-9, 1.2, 0.0)
    assert closed_loop.held_lines(run, levels, 25e-9, 1.2) == [high]
    assert set(closed_loop.held_lines(run, levels, 27e-9, 1.2)) == {high, low}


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


def test_wide_slope_fits_every_run_and_not_a_one_code_step():
    # 0.33 MHz a code, with a DNL of +0.03 MHz on the step from 1032 to 1033
    freqs = {code: 3.18e9 + 0.33e6 * (code - 984) for code in (984, 1024, 1032, 1080)}
    freqs[1033] = freqs[1032] + 0.36e6
    assert closed_loop.wide_slope(freqs, 0.36e6) == pytest.approx(0.33e6, rel=0.01)
    assert closed_loop.wide_slope({1032: 3.2e9, 1033: 3.20036e9}, 0.36e6) == 0.36e6
    with pytest.raises(closed_loop.LoopError):
        closed_loop.wide_slope({984: 3.2e9, 1080: 3.1e9}, 0.33e6)


def test_widened_adds_the_two_side_runs_and_fits_them_all(monkeypatch):
    def run(settings, ring, hold, tm, code):
        return closed_loop.OpenRun(3.2e9 + 0.33e6 * (code - 1032), 0.63, 0.4, 1.33)

    monkeypatch.setattr(closed_loop, "open_loop_run", run)
    runs = {code: run(None, None, None, 152, code) for code in (1024, 1032)}
    runs[1033] = closed_loop.OpenRun(runs[1032].f_hz + 0.36e6, 0.63, 0.4, 1.33)
    secant = closed_loop.OpenLoop(152, 1032.4, 0.36e6, runs)
    wide = closed_loop.widened({}, secant, [], 48)
    assert sorted(wide.runs) == [984, 1024, 1032, 1033, 1080]
    assert wide.slope == pytest.approx(0.33e6, rel=0.01)
    assert (wide.tm, wide.lock_code) == (152, 1032.4)


def test_reset_release_keeps_off_both_reference_edges():
    timing = closed_loop.Timing(5.8590722e-09)
    into_cycle = (timing.reset_release - timing.ref_delay) % timing.period
    for edge in (0.0, timing.period / 2):
        assert abs(into_cycle - edge) > 1e-9
    # a run in lock leaves reset with the reference still low, clear of its first edge
    timing = closed_loop.Timing(27e-9, release=27e-9 - closed_loop.RESET_LEAD)
    assert timing.reset_release < timing.ref_delay - 1e-9


def test_time_step_failure_is_retried_with_gear(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "includes", lambda *args, **kwargs: "* includes")
    settings = {"vdd": 2.5, "vddd": 1.2, "dir": tmp_path}
    decks = []

    def run(deck, workdir, name):
        decks.append(deck)
        if len(decks) == 1:
            (Path(workdir) / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2.08e-08\n")
            raise spice.SimulationError("doAnalyses:")
        raise RuntimeError("stop after the retry")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(RuntimeError, match="after the retry"):
        closed_loop.closed_run(settings, 156, 1000, closed_loop.Timing(0.5e-9), 20e-9, 2, 6.25e-12,
                               {"xcore.xring.stage1_p": 1.0}, [], [], "test")
    assert ".option method=gear" not in decks[0] and ".option method=gear" in decks[1]
    assert (tmp_path / "test_trap.log").is_file()


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "includes", lambda *args, **kwargs: "* includes")
    settings = {"vdd": 2.5, "vddd": 1.2, "dir": tmp_path}

    def run(deck, workdir, name):
        (Path(workdir) / f"{name}.log").write_text("Error: no such vector\n")
        raise spice.SimulationError("Error:")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        closed_loop.closed_run(settings, 156, 1000, closed_loop.Timing(0.5e-9), 20e-9, 2, 6.25e-12,
                               {"xcore.xring.stage1_p": 1.0}, [], [], "test")


def test_in_band_takes_the_band_from_the_chain():
    runs = {1000: closed_loop.OpenRun(3.19e9, 0.63, 0.4, 1.30), 1040: closed_loop.OpenRun(3.203e9, 0.63, 0.4, 1.34)}
    band = closed_loop.in_band(closed_loop.OpenLoop(155, 1030.0, 0.325e6, runs))
    assert band.tm == 155
    assert band.mid_hz == pytest.approx(closed_loop.TARGET_HZ - 6 * 0.325e6)
    assert band.integral_step_hz == 0.325e6
    assert band.sum_volts == pytest.approx(1.33)


def test_publish_band_passes_a_failed_chain_on():
    from concurrent.futures import Future
    wide, band = Future(), Future()
    closed_loop.publish_band(band, wide)
    wide.set_exception(closed_loop.LoopError("chain"))
    with pytest.raises(closed_loop.LoopError):
        band.result(timeout=1)


def test_predicted_run_takes_the_code_where_the_loop_ran_against_the_chain(monkeypatch):
    from concurrent.futures import Future
    made = []
    monkeypatch.setattr(closed_loop, "open_loop_run", lambda settings, ring, hold, tm, code: made.append((tm, code))
                        or closed_loop.OpenRun(3.2e9, 0.63, 0.4, 1.33))
    wide = Future()
    wide.set_result(closed_loop.OpenLoop(155, 1029.29, 0.3229e6, {}))
    secant = closed_loop.OpenLoop(155, 1029.29, 0.3187e6, {})
    code, _ = closed_loop.predicted_run({"name": "tt"}, secant, [], wide)
    # the loop ran 0.102% slow against the chain at tt, about ten codes
    assert code == 1039 and made == [(155, 1039)]
