import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import spice, startup  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOLUTION = {"vg": 1.4915, "vcas": 1.1, "na": 0.6008, "nb": 0.6008, "xq1.s1": 8.7e-9,
            "no1": 2.01, "no4": 2.02, "no8": 2.03}


def test_output_sources_are_the_bandgap_output_mirror_drains():
    text = (ROOT / "blocks" / "bandgap.sp").read_text()
    mirrors = re.findall(r"^XMo(\d+) (\S+) vgf vdda vdda", text, re.MULTILINE)
    cascodes = dict(re.findall(r"^XMo\d+c (\S+) vcas (\S+) vdda", text, re.MULTILINE))
    assert sorted(drain for _, drain in mirrors) == sorted(startup.OUTPUT_SOURCES)
    assert sorted(cascodes) == sorted(startup.OUTPUTS)
    assert sorted(cascodes.values()) == sorted(startup.OUTPUT_SOURCES)


def test_core_keeps_every_node_but_the_output_sources():
    core = startup.core_nodes(SOLUTION)
    assert set(core) == {"vg", "vcas", "na", "nb", "xq1.s1"}
    assert core["vg"] == SOLUTION["vg"]


def test_core_hold_lines(monkeypatch, tmp_path):
    monkeypatch.setattr(startup, "bandgap_point", lambda *args, **kwargs: (SOLUTION, {}))
    lines = startup.bandgap_core_ic({}, tmp_path, instance="xbg")
    assert ".ic v(xbg.vg)=1.4915" in lines
    assert ".ic v(xbg.xq1.s1)=8.7e-09" in lines
    assert len(lines) == 5 and not any("no" in line.split("(")[1][:6] for line in lines)


def test_a_failed_bandgap_solution_stops_the_hold(monkeypatch, tmp_path):
    def failed(*args, **kwargs):
        raise spice.SimulationError("no solution")

    monkeypatch.setattr(startup, "bandgap_point", failed)
    with pytest.raises(spice.SimulationError):
        startup.bandgap_core_ic({}, tmp_path)


@pytest.mark.parametrize("bad", ["xbandgap.vg = nan(ind)", "xbandgap.vg = -nan", "xbandgap.vg = inf"])
def test_a_short_or_garbled_operating_point_fails(tmp_path, bad):
    rows = [f"xbandgap.n{k} = {k / 10:.3e}" for k in range(25)]
    good = tmp_path / "good.txt"
    good.write_text("\n".join(rows) + "\n")
    assert startup.read_op(good)["xbandgap.n3"] == pytest.approx(0.3)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(rows[:5]) + "\n")
    with pytest.raises(spice.SimulationError):
        startup.read_op(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(rows + [bad]) + "\n")
    with pytest.raises(spice.SimulationError):
        startup.read_op(garbled)


def fake_solve(failing):
    calls = []

    def solve(settings, work, outputs, tc, temp, name, guess=None, power_up=startup.POWER_UP):
        calls.append((name, power_up))
        if power_up in failing:
            raise spice.SimulationError(f"{name}: the start-up circuit is still on at the operating point")
        return {"vg": 1.59 if power_up == startup.POWER_UP else 1.60}, {}

    return solve, calls


def test_first_guess_takes_the_short_transient_when_it_serves(monkeypatch, tmp_path):
    solve, calls = fake_solve(failing=())
    monkeypatch.setattr(startup, "solve", solve)
    assert startup.first_guess({}, tmp_path, {}, 16) == {"vg": 1.59}
    assert calls == [("bandgap_op_tc16_27c_start", startup.POWER_UP)]


def test_a_late_start_up_gets_the_longer_transient(monkeypatch, tmp_path):
    solve, calls = fake_solve(failing=(startup.POWER_UP,))
    monkeypatch.setattr(startup, "solve", solve)
    assert startup.first_guess({}, tmp_path, {}, 16) == {"vg": 1.60}
    assert [power_up for _, power_up in calls] == [startup.POWER_UP, startup.LATE_POWER_UP]
    assert calls[1][0] != calls[0][0]


def test_a_bandgap_that_never_starts_fails(monkeypatch, tmp_path):
    solve, _ = fake_solve(failing=(startup.POWER_UP, startup.LATE_POWER_UP))
    monkeypatch.setattr(startup, "solve", solve)
    with pytest.raises(spice.SimulationError):
        startup.first_guess({}, tmp_path, {}, 16)

