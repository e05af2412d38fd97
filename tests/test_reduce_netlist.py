import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import reduce_netlist  # noqa: E402

EXTRACTED = """.subckt cell vdda gnd a y
X0 y a gnd gnd sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=8u pre_layout=0
X1 gnd a y gnd sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=0.5u l=8u pre_layout=0
X2 y a gnd gnd sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X3 y a vdda gnd npn13G2 Nx=1
Cw0 y gnd 1e-15
.ends cell"""


def test_parallel_fingers_become_one_multiplied_device():
    lines = reduce_netlist.reduce_lines(EXTRACTED.splitlines())
    mos = [line for line in lines if "l=8u" in line]
    assert len(mos) == 1
    assert mos[0].startswith("X0 y a gnd gnd sg13_lv_nmos w=0.5u l=8u")
    assert "m=2" in mos[0]


def test_each_terminal_keeps_its_junction():
    (merged,) = [line for line in reduce_netlist.reduce_lines(EXTRACTED.splitlines()) if "l=8u" in line]
    params = dict(word.split("=") for word in merged.split() if "=" in word)
    # y collects 0.1p and 0.1p over two fingers, gnd 0.2p and 0.2p
    assert float(params["ad"]) == pytest.approx(0.1e-12)
    assert float(params["as"]) == pytest.approx(0.2e-12)


def test_other_lengths_bipolars_and_capacitors_pass_unchanged():
    lines = reduce_netlist.reduce_lines(EXTRACTED.splitlines())
    assert any("l=0.13u" in line and "m=1" in line for line in lines)
    assert "X3 y a vdda gnd npn13G2 Nx=1" in lines
    assert "Cw0 y gnd 1e-15" in lines


def test_multiplied_input_is_refused():
    with pytest.raises(reduce_netlist.ReduceError):
        reduce_netlist.reduce_lines(["X0 y a gnd gnd sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u m=2"])
