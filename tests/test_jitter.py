import math

import numpy as np
import pytest

from chetrim import jitter, measure

PERIOD = 312.5e-12


def kicked_edges(isf, kicks=24, spacing=10, start=1e-9, drift=0.0):
    """Rising edges of a ring whose kick k, at phase k/kicks, moves later edges by isf(phase).

    drift lengthens every period by that share of a period per cycle.
    """
    times = [start + (k + 1) * spacing * PERIOD + (k / kicks) * PERIOD + 1e-12 for k in range(kicks)]
    count = int((kicks + 2) * spacing)
    steps = PERIOD * (1 + drift * np.arange(count))
    edges = start + np.concatenate(([0.0], np.cumsum(steps[:-1])))
    for when, phase in zip(times, np.arange(kicks) / kicks):
        edges[edges > when] += isf(phase)
    return edges, np.array(times)


def known_isf(phase):
    return 0.8e-12 * np.sin(2 * np.pi * phase) + 0.1e-12


def test_kick_shifts_and_phases_recover_a_known_isf():
    edges, kicks = kicked_edges(known_isf)
    shifts = jitter.kick_shifts(edges, kicks, PERIOD)
    phases = jitter.kick_phases(edges, kicks, PERIOD)
    moved = np.concatenate(([0.0], np.cumsum(known_isf(np.arange(23) / 24))))
    assert phases == pytest.approx(np.arange(24) / 24 + (1e-12 - moved) / PERIOD, abs=1e-6)
    assert shifts == pytest.approx(known_isf(np.arange(24) / 24), abs=1e-15)
    assert np.mean(shifts) == pytest.approx(0.1e-12, rel=1e-3)


def test_kick_shifts_keep_the_sign():
    edges, kicks = kicked_edges(lambda phase: -0.5e-12)
    assert np.all(jitter.kick_shifts(edges, kicks, PERIOD) < 0)


def test_kick_shifts_fail_on_garbled_or_short_trains():
    edges, kicks = kicked_edges(known_isf)
    garbled = edges.copy()
    garbled[40] = np.nan
    with pytest.raises(measure.MeasureError):
        jitter.kick_shifts(garbled, kicks, PERIOD)
    with pytest.raises(measure.MeasureError):
        jitter.kick_shifts(edges[:30], kicks, PERIOD)
    with pytest.raises(measure.MeasureError):
        jitter.kick_phases(edges[50:], kicks, PERIOD)


def test_periodic_interp_wraps():
    assert jitter.periodic_interp([0.95, 0.0], [0.1, 0.9], [1.0, 3.0]) == pytest.approx([2.5, 2.0])


def test_loop_bandwidth_of_a_first_order_loop():
    gain = 0.25
    f = np.geomspace(1e4, jitter.F_REF / 2, 20000)
    error, closed = jitter.loop_error_transfer(f, gain / 2.0, 2.0, 0.0, 0.0)
    w = math.acos((1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain)))
    assert jitter.bandwidth(f, closed) == pytest.approx(w / (2 * math.pi) * jitter.F_REF, rel=1e-3)
    assert error[0] < 1e-2 and closed[0] == pytest.approx(1, abs=1e-3)


def test_loop_error_grows_with_delay():
    f = np.array([2e6])
    early, _ = jitter.loop_error_transfer(f, 0.1, 2.0, 0.05, 0.0)
    late, _ = jitter.loop_error_transfer(f, 0.1, 2.0, 0.05, 0.9)
    assert late[0] > early[0]


def test_integrated_rms_of_flat_spectrum():
    f = np.linspace(1e4, 5e7, 1001)
    assert jitter.integrated_rms(f, np.full_like(f, 1e-30)) == pytest.approx(math.sqrt(1e-30 * (5e7 - 1e4)))
    with pytest.raises(measure.MeasureError):
        jitter.integrated_rms(f, np.full_like(f, -1e-30))


def test_group_of_device_paths():
    assert jitter.group_of("q.xring.xq1a.qnpn13g2") == "ring_stages"
    assert jitter.group_of("n.xring.xmt2.nsg13_lv_nmos") == "tail_mirror"
    assert jitter.group_of("n.xintegral.xmt0s.nsg13_lv_nmos") == "dacs"
    assert jitter.group_of("q.xbandgap.xq1.qnpn13g2") == "bias"
    assert jitter.group_of("n.xmi_div.nsg13_lv_nmos") is None
    assert jitter.group_of("r3") is None


def test_grouped_noise_adds_power_of_whole_devices_only():
    f = np.array([1e3, 1e6])
    vectors = {
        "frequency": f,
        "onoise_spectrum": np.array([9.0, 9.0]),
        "onoise_q.xring.xq1a.qnpn13g2": np.array([3e-12, 1e-12]),
        "onoise_q.xring.xq1a.qnpn13g2_ic": np.array([2e-12, 1e-12]),
        "onoise_r.xring.xru1a.rrhigh": np.array([4e-12, 4e-12]),
        "onoise_n.xring.xmt1.nsg13_lv_nmos": np.array([1e-12, 1e-12]),
        "onoise_n.xprop.xmpu.nsg13_hv_nmos": np.array([np.nan, 1e-12]),
    }
    freq, psd, dropped = jitter.grouped_noise(vectors)
    assert psd["ring_stages"] == pytest.approx([25e-24, 17e-24])
    assert psd["tail_mirror"] == pytest.approx([1e-24, 1e-24])
    assert dropped == 1
    with pytest.raises(jitter.spice.SimulationError):
        jitter.grouped_noise({"frequency": f, "onoise_spectrum": f})


def test_read_raw_and_its_failures(tmp_path):
    text = """Title: t
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 2
Variables:
	0	frequency	frequency
	1	onoise_r1	voltage
Values:
 0	1.0e3
	2.0e-9

 1	1.0e4
	1.0e-9

"""
    path = tmp_path / "n.raw"
    path.write_text(text)
    data = jitter.read_raw(path)
    assert data["frequency"] == pytest.approx([1e3, 1e4])
    assert data["onoise_r1"] == pytest.approx([2e-9, 1e-9])
    path.write_text(text.replace("\t1.0e-9\n", ""))
    with pytest.raises(jitter.spice.SimulationError):
        jitter.read_raw(path)
    with pytest.raises(jitter.spice.SimulationError):
        jitter.read_raw(tmp_path / "missing.raw")


def test_kick_shifts_stay_whole_past_half_a_period():
    edges, kicks = kicked_edges(lambda phase: 40e-12)
    assert jitter.kick_shifts(edges, kicks, PERIOD) == pytest.approx(np.full(24, 40e-12), abs=1e-15)


def test_kick_shifts_follow_a_drifting_period():
    edges, kicks = kicked_edges(known_isf, drift=2e-5)
    shifts = jitter.kick_shifts(edges, kicks, PERIOD)
    assert shifts == pytest.approx(known_isf(np.arange(24) / 24), abs=0.02e-12)


def test_detector_gain_for_a_dither():
    assert jitter.detector_gain(10.0) == pytest.approx(2 / (math.pi * 5.0))
    assert jitter.detector_gain(5.0) == pytest.approx(2 * jitter.detector_gain(10.0))
    with pytest.raises(measure.MeasureError):
        jitter.detector_gain(0.0)
    with pytest.raises(measure.MeasureError):
        jitter.detector_gain(float("nan"))


def test_gain_for_bandwidth_finds_the_target():
    gain = jitter.gain_for_bandwidth(4e6, 3.0, 0.1, 0.1)
    f = np.geomspace(1e4, jitter.F_REF / 2, 2000)
    closed = jitter.loop_error_transfer(f, gain, 3.0, 0.1, 0.1)[1]
    assert jitter.bandwidth(f, closed) == pytest.approx(4e6, rel=0.01)
