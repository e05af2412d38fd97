import pytest

from chetrim import detector

DRAWN = """.subckt prop_switch vdda gnd iref sum bb_p bb_n
X1 lsp bb_p vdda gnd sg13_hv_nmos w=2u l=0.5u m=5
X2 vdda bb_n lsn gnd sg13_hv_nmos w=2u l=0.5u m=5
X3 sum lsp ntail gnd sg13_hv_nmos w=2u l=0.45u m=2
Cw0 bb_n bb_p 1e-17
Cw1 bb_p ntail 2e-16
.ends prop_switch"""


def test_drawn_followers_and_their_wiring_are_kept():
    rows = detector.follower_rows(DRAWN)
    assert rows[:2] == ["X1 lsp bb_p vdda 0 sg13_hv_nmos w=2u l=0.5u m=5", "X2 vdda bb_n lsn 0 sg13_hv_nmos w=2u l=0.5u m=5"]
    # a net that the fixture leaves out is taken to ground
    assert rows[2:] == ["Cw0 bb_n bb_p 1e-17", "Cw1 bb_p 0 2e-16"]


def test_other_load_on_the_detector_is_refused():
    text = DRAWN.replace("X3 sum lsp ntail", "X3 sum bb_p ntail")
    with pytest.raises(detector.FixtureError):
        detector.follower_rows(text)
