import math

import numpy as np
import pytest

from rawmix import post
from rawmix.measure import MeasurementError


def wake_run(taus, if_tau=30e-9, scale=None, fall=50e-9, rise=1.6e-6, stop=1.8e-6):
    """pd falls at fall and rises at rise; each current rises to 100 uA with its own time constant."""
    time = np.linspace(0, stop, 20001)
    pd = np.where((time < fall) | (time >= rise), 2.5, 0.0)
    after = np.clip(time - fall, 0, None)
    on = (time >= fall) & (time < rise)
    columns = {"time": time, "pd": pd}
    for name, tau in taus.items():
        columns[f"i_{name}"] = np.where(on, 100e-6 * (1 - np.exp(-after / tau)), 0.0) * (scale or {}).get(name, 1.0)
        columns[f"f_{name}"] = np.where(time < rise, 100e-6, 0.0)
    columns["ifp"] = np.where(on, 1.2 - 1.3 * np.exp(-after / if_tau), 2.5)
    columns["ifn"] = columns["ifp"].copy()
    return columns


def test_wake_time_is_the_slowest_current_in_either_order():
    # A current within 2% after tau * ln(50)
    for taus in ({"core": 40e-9, "tail": 90e-9}, {"tail": 90e-9, "core": 40e-9}):
        seconds, reason = post.wake_time(wake_run(taus), hold=100e-9)
        assert seconds == pytest.approx(90e-9 * math.log(50), rel=0.01)
        assert reason == "tail settles last"


def test_wake_time_counts_the_if_output():
    # 1.3 V * exp(-t / tau) falls to 10 mV after tau * ln(130)
    seconds, reason = post.wake_time(wake_run({"core": 10e-9}, if_tau=60e-9), hold=100e-9)
    assert seconds == pytest.approx(60e-9 * math.log(130), rel=0.01)
    assert reason == "ifp settles last"


def test_a_current_short_of_its_forced_start_fails_the_figure():
    seconds, reason = post.wake_time(wake_run({"core": 20e-9, "tail": 20e-9}, scale={"tail": 0.5}), hold=100e-9)
    assert seconds * 1e9 == post.NOT_STARTED_NS
    assert "tail settles at 0.500" in reason


def test_a_cell_that_never_starts_fails_the_figure():
    columns = wake_run({"core": 20e-9}, scale={"core": 1e-6})
    seconds, _ = post.wake_time(columns, hold=100e-9)
    assert seconds * 1e9 == post.NOT_STARTED_NS


def test_wake_needs_the_forced_twin_and_a_falling_pd():
    columns = wake_run({"core": 20e-9})
    del columns["f_core"]
    with pytest.raises(MeasurementError, match="twin"):
        post.wake_time(columns, hold=100e-9)
    columns = wake_run({"core": 20e-9})
    columns["pd"] = np.zeros_like(columns["pd"])
    with pytest.raises(MeasurementError):
        post.wake_time(columns, hold=100e-9)


def test_edges_find_the_fall_and_the_rise():
    time = np.linspace(0, 2e-6, 2001)
    pd = np.where((time < 0.1e-6) | (time >= 1.5e-6), 2.4, 0.0)
    fall, rise = post.edges(time, pd)
    assert fall == pytest.approx(0.1e-6, abs=2e-9)
    assert rise == pytest.approx(1.5e-6, abs=2e-9)


def test_post_command_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["conv"]) == 1
    assert "can't read" in capsys.readouterr().err
    assert post.main(["nothing"]) == 2


def write_columns(path, columns):
    names = list(columns)
    rows = np.stack([columns[name] for name in names], axis=1)
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_held_reads_every_code_with_its_dc(tmp_path):
    from test_fit import stepped_run
    wanted = {code: (0.0007 + 0.0018 * code, 1e-5 + 1.2e-3 * code) for code in range(16)}
    columns, incident = stepped_run(wanted)
    write_columns(tmp_path / "codes.txt", columns)
    figures = post.held(tmp_path)
    assert figures["gain_code15_db"] == pytest.approx(20 * math.log10(wanted[15][1] / incident), abs=0.02)
    assert figures["gain_code08_db"] == pytest.approx(20 * math.log10(wanted[8][1] / incident), abs=0.02)
    assert figures["if_dc_code15_mv"] == pytest.approx(27.7, abs=0.01)
    assert figures["if_dc_code00_mv"] == pytest.approx(0.7, abs=0.01)


def test_static_reads_one_code_and_refuses_two(tmp_path):
    from test_fit import stepped_run
    columns, incident = stepped_run({8: (0.01, 6e-3)}, lead=14e-9)
    write_columns(tmp_path / "trim.txt", columns)
    figures = post.static(tmp_path)
    assert figures["code"] == 8
    assert figures["gain_static_db"] == pytest.approx(20 * math.log10(6e-3 / incident), abs=0.02)
    columns, _ = stepped_run({8: (0.01, 6e-3), 9: (0.01, 7e-3)}, lead=11e-9, slot=11e-9)
    write_columns(tmp_path / "trim.txt", columns)
    with pytest.raises(MeasurementError, match="one code"):
        post.static(tmp_path)


def test_core_gain_is_if_over_rf_in_dB(tmp_path):
    from test_measure import uneven_time
    time = uneven_time(14.1e-9, 0.4e-12)
    rf = 2e-3 * np.sin(2 * math.pi * 94.1e9 * time)
    for ratio in (0.5, 2.0):
        write_columns(tmp_path / "core.txt", {"time": time, "vif": 0.01 + ratio * 2e-3 * np.cos(2 * math.pi * 1e8 * time), "vrf": rf})
        assert post.core(tmp_path)["gain_full_db"] == pytest.approx(20 * math.log10(ratio), abs=0.01)
    write_columns(tmp_path / "core.txt", {"time": time, "vif": rf})
    with pytest.raises(MeasurementError, match="vrf"):
        post.core(tmp_path)


def driver_sweeps(off, on, threshold=1.0, vdd=2.5, rfp=1.5, von=1.25, voff=1.7, vce=(0.5, 0.5, 0.5, 0.5), light_vce=0.5):
    """The trim driver bench's sweeps of code3 with the other pins low and high, and of code0 with the others high,
    with each slice's share of its 20 mV of emitter drops."""
    code = np.linspace(0, vdd, 201)
    ramp = np.clip((code - threshold) / 0.1 + 0.5, 0, 1)
    steer = voff - (voff - von) * ramp
    sweeps = []
    for swept, others_on in ((3, False), (3, True), (0, True)):
        columns = {"v-sweep": code, "v(code_msb)": code if swept == 3 else np.full_like(code, vdd),
                   "v(vcc)": np.full_like(code, vdd), "v(rfp)": np.full_like(code, rfp),
                   "v(von)": np.full_like(code, von), "v(voff)": np.full_like(code, voff)}
        if swept == 0:
            columns["v(code_lsb)"] = code
        for unit in range(4):
            unit_on = ramp if unit == swept else np.full_like(code, float(others_on))
            rf_share = unit_on * (1 - on[unit]) + (1 - unit_on) * off[unit]
            tail = np.full_like(code, 0.9)
            columns[f"v(steer{unit})"] = steer if unit == swept else np.full_like(code, von if others_on else voff)
            columns[f"v(xu{unit}.tail)"] = tail
            for side in ("p", "n"):
                columns[f"v(xu{unit}.rf_emitter_{side})"] = tail + 0.01 * rf_share
                columns[f"v(xu{unit}.bypass_emitter_{side})"] = tail + 0.01 * (1 - rf_share)
                columns[f"v(xu{unit}.quad_{side})"] = tail + 0.01 * (1 - rf_share) + (light_vce if swept == 0 else vce[unit])
        sweeps.append(columns)
    return sweeps


def write_driver(folder, sweeps):
    for name, columns in zip(("trim_low.txt", "trim_high.txt", "trim_light.txt"), sweeps):
        write_columns(folder / name, columns)


def test_trim_driver_takes_the_worst_slice_in_either_order(tmp_path):
    shares, vce = [0.001, 0.004, 0.002, 0.0005], [0.5, 0.43, 0.6, 0.55]
    for step in (1, -1):
        write_driver(tmp_path, driver_sweeps(shares[::step], shares[::-step], vce=vce[::step]))
        figures = post.trim_driver(tmp_path)
        assert figures["steer_off_share_pct"] == pytest.approx(0.4, rel=1e-6)
        assert figures["steer_on_share_pct"] == pytest.approx(0.4, rel=1e-6)
        assert figures["steer_off_vce_v"] == pytest.approx(0.43, abs=1e-9)


def test_trim_driver_takes_the_light_load_vce_where_it_is_lower(tmp_path):
    for light, lowest in ((0.38, 0.38), (0.47, 0.45)):
        write_driver(tmp_path, driver_sweeps([0.01] * 4, [0.01] * 4, vce=(0.5, 0.45, 0.6, 0.55), light_vce=light))
        assert post.trim_driver(tmp_path)["steer_off_vce_v"] == pytest.approx(lowest, abs=1e-9)


def test_trim_driver_reads_margins_and_threshold(tmp_path):
    write_driver(tmp_path, driver_sweeps([0.01] * 4, [0.002] * 4, threshold=0.9, rfp=1.48, von=1.26, voff=1.69))
    figures = post.trim_driver(tmp_path)
    assert figures["steer_off_share_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["steer_on_share_pct"] == pytest.approx(0.2, rel=1e-6)
    assert figures["steer_off_margin_mv"] == pytest.approx(210, abs=1e-6)
    assert figures["steer_on_margin_mv"] == pytest.approx(220, abs=1e-6)
    assert figures["code_threshold_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["code_threshold_ratio"] == pytest.approx(0.36, abs=1e-6)


def test_trim_driver_refuses_missing_and_garbled_data(tmp_path):
    sweeps = driver_sweeps([0.01] * 4, [0.01] * 4)
    del sweeps[1]["v(xu2.tail)"]
    write_driver(tmp_path, sweeps)
    with pytest.raises(MeasurementError, match="xu2.tail"):
        post.trim_driver(tmp_path)

    sweeps = driver_sweeps([0.01] * 4, [0.01] * 4)
    sweeps[0]["v(xu1.rf_emitter_p)"] = sweeps[0]["v(xu1.tail)"] - 0.05
    write_driver(tmp_path, sweeps)
    with pytest.raises(MeasurementError, match="below zero"):
        post.trim_driver(tmp_path)

    sweeps = driver_sweeps([0.01] * 4, [0.01] * 4)
    sweeps[1]["v(code_msb)"] = sweeps[1]["v(code_msb)"] * 0.9
    write_driver(tmp_path, sweeps)
    with pytest.raises(MeasurementError, match="rail"):
        post.trim_driver(tmp_path)

    sweeps = driver_sweeps([0.01] * 4, [0.01] * 4)
    sweeps[2]["v(code_lsb)"] = sweeps[2]["v(code_lsb)"] + 0.1
    write_driver(tmp_path, sweeps)
    with pytest.raises(MeasurementError, match="code_lsb"):
        post.trim_driver(tmp_path)

    (tmp_path / "trim_high.txt").unlink()
    with pytest.raises(MeasurementError, match="can't read"):
        post.trim_driver(tmp_path)


def test_trim_driver_threshold_must_cross_once(tmp_path):
    for threshold in (3.0, None):
        sweeps = driver_sweeps([0.01] * 4, [0.01] * 4, threshold=threshold or 1.0)
        if threshold is None:
            sweeps[0]["v(steer3)"] = np.where(np.abs(sweeps[0]["v(code_msb)"] - 1.65) < 0.15, 1.7, sweeps[0]["v(steer3)"])
        write_driver(tmp_path, sweeps)
        with pytest.raises(MeasurementError, match="times, not once"):
            post.trim_driver(tmp_path)
