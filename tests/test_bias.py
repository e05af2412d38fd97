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
    return "".join(f"row {k}\ncurrent = {c:.9e}\nring = {r:.9e}\n" for k, (c, r) in enumerate(zip(currents, rings)))


def test_held_points_keep_their_order_and_digits(log, tmp_path):
    log["text"] = rows([-1.234567891e-6, -3e-6], [1e-5, 1e-5])
    found = bias.solved(settings(tmp_path), [], "coarse", [0, 1], ["a", "b"], 10.0, "", "held")
    assert found == {"a": pytest.approx(-1.234567891e-6, rel=1e-9), "b": pytest.approx(-3e-6)}


def test_a_point_off_the_unit_current_fails(log, tmp_path):
    log["text"] = rows([-1e-6, -3e-6], [1e-5, 1.01e-5])
    with pytest.raises(spice.SimulationError, match="bandgap"):
        bias.solved(settings(tmp_path), [], "coarse", [0, 1], ["a", "b"], 10.0, "", "held")


FIRST = rows([-1e-6], [1e-5])


@pytest.mark.parametrize("text", [FIRST, FIRST + "row 1\ncurrent = nan\nring = 1e-05\n",
                                  FIRST + "row 1\ncurrent = x\nring = 1e-05\n", FIRST + "row 1\nring = 1e-05\n",
                                  "row 0 -1e-06 1e-05\nrow 1 -3e-06 1e-05\n", ""])
def test_a_missing_or_garbled_point_fails(log, tmp_path, text):
    log["text"] = text
    with pytest.raises(spice.SimulationError):
        bias.solved(settings(tmp_path), [], "coarse", [0, 1], ["a", "b"], 10.0, "", "held")


def test_integral_levels_follow_the_segments():
    assert bias.integral_levels(0) == [0] * 15
    assert bias.integral_levels(bias.INTEGRAL_TOP) == [1] * 15
    levels = bias.integral_levels(0x2A5)
    assert levels[:7] == [1, 1, 0, 0, 0, 0, 0]
    assert levels[7:] == [1, 0, 1, 0, 0, 1, 0, 1]
    assert np.sum(bias.integral_levels(256)) == 1


@pytest.fixture
def text_only(monkeypatch):
    monkeypatch.setattr(spice, "includes", lambda *args, **kwargs: "* includes")


def test_held_points_read_each_initial_point_in_order(text_only, tmp_path):
    hold = [".ic v(xbandgap.vg)=1.49"]
    text = bias.deck(settings(tmp_path), hold, "integral", [[0] * 15] * 3, "deck", "", "held")
    assert hold[0] in text
    assert text.count("tran 1p 2p") == 3
    assert " op\n" not in text and "\nop\n" not in text
    echoes = [line for line in text.splitlines() if line.startswith("echo")]
    assert echoes == [f'echo "row {k}"' for k in range(3)]
    assert text.count("print current ring") == 3 and "set numdgt=10" in text
    assert text.index("alter Vsel dc=2") < text.index('"row 2')


def test_the_unit_current_is_a_held_point(text_only, tmp_path):
    text = bias.deck(settings(tmp_path), [".ic v(xbandgap.vg)=1.49"])
    assert ".ic v(xbandgap.vg)=1.49" in text and "tran 1p 2p" in text
    assert 'echo "unit_current $&ring"' in text and "Vsel" not in text


def test_sweep_steps_sel_over_every_row(text_only, tmp_path):
    text = bias.deck(settings(tmp_path), [], "coarse", [[0] * 30] * 32, "deck", "", "sweep")
    assert "dc Vsel 0 31 1" in text and "tran" not in text


def test_an_unknown_method_fails(text_only, tmp_path):
    with pytest.raises(ValueError):
        bias.deck(settings(tmp_path), [], "coarse", [[0] * 30], "deck", "", "fresh")


def test_held_points_get_the_holds_after_a_failed_sweep(monkeypatch, tmp_path, capsys):
    used = []

    def solved(settings, start, dac, table, tags, unit_ua, options, method):
        used.append((method, start))
        if method == "sweep":
            raise spice.SimulationError("bandgap off")
        return {"a": 1.0}

    monkeypatch.setattr(bias, "solved", solved)
    starts = {"sweep": [".nodeset v(x)=1"], "held": [".ic v(x)=1"]}
    assert bias.swept(settings(tmp_path), starts, "prop", [0], ["a"], 10.0) == {"a": 1.0}
    assert used == [("sweep", starts["sweep"]), ("held", starts["held"])]
    assert "held points" in capsys.readouterr().out


def test_the_integral_dac_is_only_held_and_its_failure_stands(monkeypatch, tmp_path):
    used = []

    def solved(settings, start, dac, table, tags, unit_ua, options, method):
        used.append(method)
        raise spice.SimulationError("no value")

    monkeypatch.setattr(bias, "solved", solved)
    with pytest.raises(spice.SimulationError):
        bias.swept(settings(tmp_path), {"sweep": [], "held": []}, "integral", [0], ["a"], 10.0)
    assert used == ["held"]
