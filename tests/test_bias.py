import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import bias  # noqa: E402
from chetrim import spice  # noqa: E402


def settings(tmp_path):
    return {"dir": tmp_path, "vdd": 2.5, "vddd": 1.2, "header": tmp_path / "h", "netlist": tmp_path / "n"}


@pytest.fixture
def log(monkeypatch):
    """Make spice.run return a given log text without running ngspice."""
    box = {}
    monkeypatch.setattr(bias, "deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "run", lambda deck, work, name: box["text"])
    return box


def test_unit_current_reads_the_echo(log, tmp_path):
    log["text"] = "noise\nunit_current 1.006e-05\n"
    assert bias.unit_current(settings(tmp_path), []) == pytest.approx(10.06)


@pytest.mark.parametrize("text", ["", "unit_current nan\n", "unit_current -1e-05\n",
                                  "unit_current 1e-05\nunit_current 2e-05\n", "unit_current x\n"])
def test_unit_current_fails_without_one_positive_value(log, tmp_path, text):
    log["text"] = text
    with pytest.raises(spice.SimulationError):
        bias.unit_current(settings(tmp_path), [])


def rows(currents, rings):
    return "".join(f"row {k} {c:.6e} {r:.6e}\n" for k, (c, r) in enumerate(zip(currents, rings)))


def test_fresh_points_keep_their_order(log, tmp_path):
    log["text"] = rows([-1e-6, -3e-6], [1e-5, 1e-5])
    found = bias.solved(settings(tmp_path), [], "coarse", [0, 1], ["a", "b"], 10.0, "", "fresh")
    assert found == {"a": pytest.approx(-1e-6), "b": pytest.approx(-3e-6)}


def test_a_point_off_the_unit_current_fails(log, tmp_path):
    log["text"] = rows([-1e-6, -3e-6], [1e-5, 1.01e-5])
    with pytest.raises(spice.SimulationError, match="bandgap"):
        bias.solved(settings(tmp_path), [], "coarse", [0, 1], ["a", "b"], 10.0, "", "fresh")


@pytest.mark.parametrize("text", [rows([-1e-6], [1e-5]), "row 0 -1e-06 1e-05\nrow 1 nan 1e-05\n",
                                  "row 0 -1e-06 1e-05\nrow 1 x 1e-05\n", ""])
def test_a_missing_or_garbled_point_fails(log, tmp_path, text):
    log["text"] = text
    with pytest.raises(spice.SimulationError):
        bias.solved(settings(tmp_path), [], "coarse", [0, 1], ["a", "b"], 10.0, "", "fresh")


def test_integral_levels_follow_the_segments():
    assert bias.integral_levels(0) == [0] * 15
    assert bias.integral_levels(bias.INTEGRAL_TOP) == [1] * 15
    levels = bias.integral_levels(0x2A5)
    assert levels[:7] == [1, 1, 0, 0, 0, 0, 0]
    assert levels[7:] == [1, 0, 1, 0, 0, 1, 0, 1]
    assert np.sum(bias.integral_levels(256)) == 1
