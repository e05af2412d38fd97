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


def test_gain_for_bandwidth_finds_the_target():
    gain = jitter.gain_for_bandwidth(4e6, 3.0, 0.1, 0.1)
    f = np.geomspace(1e4, jitter.F_REF / 2, 2000)
    closed = jitter.loop_error_transfer(f, gain, 3.0, 0.1, 0.1)[1]
    assert jitter.bandwidth(f, closed) == pytest.approx(4e6, rel=0.01)


# time-domain estimate

RATE = jitter.F_REF


def white_fm(level):
    """Timing PSD on the table of a DCO whose relative frequency noise is white at level (1/Hz, one-sided)."""
    return level / (2 * np.pi * jitter.TABLE) ** 2


def test_synthesised_white_sequence_has_its_power():
    cycles = 1 << 16
    psd = np.full(cycles // 2 + 1, 2e-26)
    samples = jitter.synthesise(psd, cycles, RATE, np.random.default_rng(3))
    assert np.var(samples) == pytest.approx(2e-26 * RATE / 2, rel=0.03)
    f, measured = jitter.spectrum(samples, RATE, 1 << 12)
    assert np.mean(measured[1:-1]) == pytest.approx(2e-26, rel=0.03)


def test_advance_of_white_fm_a_cycle_is_the_random_walk_step():
    # white frequency noise of one-sided level h moves the edges by h T / 2 in variance over a period T
    level = 1e-13
    f = np.fft.rfftfreq(1 << 14, 1 / RATE)[1:]
    inside, folded = jitter.advance_psd(f, jitter.TABLE, white_fm(level))
    variance = float(np.sum(inside + folded) * (f[1] - f[0]))
    assert variance == pytest.approx(level / RATE / 2, rel=0.02)
    # white frequency noise gives a white advance at low offsets
    assert inside[0] == pytest.approx(level / RATE ** 2, rel=1e-3)
    assert np.all(folded > 0)


def test_free_running_run_integrates_to_its_spectrum():
    level = 1e-13
    cycles = 1 << 18
    free = {group: white_fm(level) for group in jitter.GROUPS}
    parts = jitter.drives(free, cycles)
    inside, folded = parts["bias"]
    f, psd = jitter.spectrum(np.cumsum(inside), RATE, jitter.SPECTRUM_SEGMENT)
    # from 100 kHz up, where the record holds enough independent bins for a 5% check
    band = (1e5, jitter.BAND[1])
    expected = math.sqrt(level / (4 * np.pi ** 2) * (1 / band[0] - 1 / band[1]))
    assert jitter.band_rms(f, psd, band) == pytest.approx(expected, rel=0.05)
    assert abs(np.corrcoef(parts["bias"][0], parts["dacs"][0])[0, 1]) < 0.05
    assert abs(np.corrcoef(inside, folded)[0, 1]) < 0.05


def test_band_rms_of_tones_inside_and_outside_the_band():
    n = np.arange(1 << 18)
    inside = 3e-12 * np.sin(2 * np.pi * 1.2e6 / RATE * n)
    outside = 3e-12 * np.sin(2 * np.pi * 3e3 / RATE * n)
    f, psd = jitter.spectrum(inside + outside, RATE, jitter.SPECTRUM_SEGMENT)
    assert jitter.band_rms(f, psd) == pytest.approx(3e-12 / math.sqrt(2), rel=0.02)
    f, psd = jitter.spectrum(outside, RATE, jitter.SPECTRUM_SEGMENT)
    assert jitter.band_rms(f, psd) < 0.05e-12


def first_order_loop(drive, gain):
    output = np.zeros_like(drive)
    for n in range(1, drive.size):
        output[n] = (1 - gain) * output[n - 1] + drive[n]
    return output


@pytest.mark.parametrize("gain", [0.25, 0.05])
def test_transfer_bandwidth_of_a_first_order_loop(gain):
    drive = np.random.default_rng(5).standard_normal(1 << 17) * 1e-12
    w = math.acos((1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain)))
    found, f, closed = jitter.transfer_bandwidth(drive, first_order_loop(drive, gain), RATE)
    assert found == pytest.approx(w / (2 * math.pi) * RATE, rel=0.03)
    assert closed[0] == pytest.approx(1, abs=0.02)


def test_transfer_bandwidth_fails_on_short_or_garbled_runs():
    drive = np.random.default_rng(5).standard_normal(1 << 14)
    output = first_order_loop(drive, 0.25)
    with pytest.raises(measure.MeasureError):
        jitter.transfer_bandwidth(drive, output[:-1], RATE)
    garbled = output.copy()
    garbled[100] = np.nan
    with pytest.raises(measure.MeasureError):
        jitter.transfer_bandwidth(drive, garbled, RATE)
    with pytest.raises(measure.MeasureError):
        jitter.transfer_bandwidth(drive[:1000], output[:1000], RATE)


def test_spectrum_inputs_that_must_fail():
    f = np.fft.rfftfreq(1 << 10, 1 / RATE)[1:]
    with pytest.raises(measure.MeasureError):
        jitter.advance_psd(f, jitter.TABLE[:-800], white_fm(1e-13)[:-800])
    garbled = white_fm(1e-13)
    garbled[50] = np.nan
    with pytest.raises(measure.MeasureError):
        jitter.advance_psd(f, jitter.TABLE, garbled)
    with pytest.raises(measure.MeasureError):
        jitter.drives({"bias": white_fm(1e-13)}, 1 << 10)
    with pytest.raises(measure.MeasureError):
        jitter.synthesise(np.ones(10), 1 << 10, RATE, np.random.default_rng(1))
    with pytest.raises(measure.MeasureError):
        jitter.spectrum(np.full(1 << 12, np.nan), RATE, 1 << 10)
    with pytest.raises(measure.MeasureError):
        jitter.band_rms(np.linspace(0, 5e7, 100), -np.ones(100))


def tracking_corner():
    return jitter.model.nominal_corner("tt")


def test_tracking_without_noise_holds_lock():
    phase, error, counts = jitter.tracking_run(tracking_corner(), np.zeros(3000), settle=500)
    assert counts["losses"] == 0 and counts["cycles"] == 0
    assert np.ptp(phase[500:]) < 10e-12
    assert np.ptp(error[500:]) < 10e-12


def test_tracking_takes_up_a_small_drift_and_flags_a_fast_one():
    corner = tracking_corner()
    # 0.2 ps a cycle is 64 kHz at 3.2 GHz, well inside the integral's reach
    phase, error, counts = jitter.tracking_run(corner, np.full(3000, 0.2e-12), settle=500)
    assert counts["losses"] == 0 and np.ptp(phase[1500:]) < 10e-12
    # 20 ps a cycle outruns the proportional step, so the detector stays one-sided
    drive = np.concatenate((np.zeros(1000), np.full(200, 20e-12), np.zeros(1800)))
    phase, error, counts = jitter.tracking_run(corner, drive, settle=500)
    assert counts["one_sided"] >= 1 and counts["cycles"] >= counts["losses"] >= 1
    # edges moved earlier read as fb early at the detector
    assert phase[1005] < phase[995] - 50e-12
    assert error[1005] > error[995] + 50e-12


def test_tracking_rejects_a_garbled_drive():
    with pytest.raises(measure.MeasureError):
        jitter.tracking_run(tracking_corner(), np.array([0.0, np.nan, 0.0]))
    with pytest.raises(measure.MeasureError):
        jitter.tracking_run(tracking_corner(), np.zeros((2, 4)))


def test_log_bins_keep_a_flat_spectrum():
    f = np.linspace(0, 5e7, 5001)
    centres, means = jitter.log_bins(f, np.full_like(f, 4e-30), np.geomspace(1e4, 5e7, 41))
    assert means == pytest.approx(np.full(centres.size, 4e-30))
    assert centres[0] > 1e4 and centres[-1] < 5e7


def test_kick_groups_take_every_kick_once_and_leave_room_for_the_fit():
    period = 1 / jitter.TARGET_HZ
    taken = []
    for group in range(jitter.KICK_GROUPS):
        indices, times = jitter.group_kicks(group, period)
        taken += list(indices)
        assert times[0] > 4 * period
        assert np.all(np.diff(times) > (jitter.KICK_SETTLE + 3) * period)
        assert times[-1] + (jitter.KICK_SETTLE + 3) * period < jitter.group_stop(period)
    assert sorted(taken) == list(range(jitter.KICKS))


CHAIN = """Vring vdda_ring 0 2.5
Xbandgap vdda vddd 0 vddd 0 0 0 0 vddd i_cdac i_idac i_prop i_ring i_div i_c2c i_pd i_ob bandgap
Xcoarse vdda vddd 0 i_cdac sum vddd 0 coarse_dac
Xintegral vdda vddd 0 i_idac sum vddd 0 integral_dac
Xprop vdda 0 i_prop sum bb_p bb_n 0 prop_switch
Xring vdda_ring 0 sum i_ring div_p div_n out_p out_n ring
Cload_div_p div_p 0 28f"""


def test_sensed_chain_taps_the_summing_and_bias_inputs():
    sensed = jitter.sensed_chain(CHAIN).splitlines()
    assert sum(" sum_dac " in line + " " for line in sensed if line.startswith("X")) == 3
    assert any(" i_ring_bias " in line for line in sensed if line.startswith("Xbandgap"))
    assert "Xring vdda_ring 0 sum i_ring div_p div_n out_p out_n ring" in sensed
    with pytest.raises(jitter.JitterError):
        jitter.sensed_chain(CHAIN.replace("Xprop", "* Xprop"))


def test_ring_lines_keep_the_ring_its_supply_and_loads():
    assert jitter.ring_lines(CHAIN).splitlines() == [CHAIN.splitlines()[0], CHAIN.splitlines()[5],
                                                     CHAIN.splitlines()[6]]


def test_last_state_of_a_binary_raw(tmp_path):
    names = [("time", "time"), ("xring.stage1_p", "voltage"), ("n.xring.xm1.nsg#di", "voltage"),
             ("vdda", "voltage"), ("i(vring)", "current")]
    head = ["Title: t", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            "No. Points: 2", "Variables:"] + [f"\t{i}\t{n}\t{k}" for i, (n, k) in enumerate(names)] + ["Binary:"]
    values = np.array([[0.0, 1.0, 1.1, 2.5, -1e-3], [1e-12, 1.2, 1.3, 2.5, -2e-3]])
    path = tmp_path / "s.raw"
    path.write_bytes(("\n".join(head) + "\n").encode() + values.astype("<f8").tobytes())
    assert jitter.last_state(path, jitter.ring_node) == {"xring.stage1_p": 1.2}
    with pytest.raises(Exception):
        jitter.last_state(tmp_path / "none.raw", jitter.ring_node)
