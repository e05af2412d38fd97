import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import closed_loop, spice  # noqa: E402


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


def test_budget_stops_a_long_run(monkeypatch, capsys):
    monkeypatch.setattr(closed_loop, "cpu_seconds", lambda: 400.0)
    closed_loop.within_budget(100.0, 20.0, 50)
    with pytest.raises(closed_loop.LoopError, match="two-run form"):
        closed_loop.within_budget(100.0, 40.0, 50)
    with pytest.raises(closed_loop.LoopError):
        closed_loop.within_budget(0.0, 29.0, 50)
    assert "projected_cpu_s" in capsys.readouterr().out
