import math

import numpy as np
import pytest

from rawmix import measure
from rawmix.measure import MeasurementError


def uneven_time(stop, step, seed=3):
    """A rising time axis with steps between half and one and a half of step, as a transient gives."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(stop / step * 1.2))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.25 * step], stop)


def test_tone_amplitude_and_phase():
    time = uneven_time(30e-9, 20e-12)
    values = 0.3 * np.cos(2 * math.pi * 1e8 * time - 0.7) + 0.05
    found = measure.tone(time, values, 1e8, 4e-9, 29e-9)
    assert abs(found) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(found) == pytest.approx(-0.7, abs=2e-3)


def test_tone_ignores_other_tones_over_whole_periods():
    time = uneven_time(25e-9, 0.4e-12)
    values = 0.02 * np.sin(2 * math.pi * 1e8 * time) + 0.5 * np.sin(2 * math.pi * 94e9 * time)
    assert abs(measure.tone(time, values, 1e8, 15e-9, 25e-9)) == pytest.approx(0.02, rel=2e-3)
    assert abs(measure.tone(time, values, 94e9, 15e-9, 25e-9)) == pytest.approx(0.5, rel=2e-3)


def test_tone_needs_a_whole_period_and_enough_samples():
    time = uneven_time(30e-9, 20e-12)
    values = np.sin(2 * math.pi * 1e8 * time)
    with pytest.raises(MeasurementError, match="whole period"):
        measure.tone(time, values, 1e8, 20e-9, 28e-9)
    with pytest.raises(MeasurementError, match="samples"):
        measure.tone(time, values, 94e9, 20e-9, 28e-9)
    with pytest.raises(MeasurementError, match="outside"):
        measure.tone(time, values, 1e8, 25e-9, 45e-9)


def test_tone_refuses_broken_waveforms():
    time = uneven_time(30e-9, 20e-12)
    values = np.sin(2 * math.pi * 1e8 * time)
    broken = values.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.tone(time, broken, 1e8, 5e-9, 25e-9)
    with pytest.raises(MeasurementError):
        measure.tone(time[::-1], values, 1e8, 5e-9, 25e-9)
    with pytest.raises(MeasurementError):
        measure.tone(time[:-1], values, 1e8, 5e-9, 25e-9)


def test_gain_db():
    assert measure.gain_db(0.1, 0.01) == pytest.approx(20)
    assert measure.gain_db(0.01, 0.1) == pytest.approx(-20)
    with pytest.raises(MeasurementError):
        measure.gain_db(0, 0.1)


def code_run(amplitudes, settle=15e-9, slot=12e-9, high=2.5):
    """Waveforms of a codes run: code pins stepping through amplitudes' codes in order, IF tones of the given amplitudes."""
    codes = list(amplitudes)
    stop = settle + slot * (len(codes) - 1)
    time = uneven_time(stop, 0.4e-12)
    index = np.clip(np.floor((time - settle) / slot).astype(int) + 1, 0, len(codes) - 1)
    code = np.array(codes)[index]
    amplitude = np.array([amplitudes[one] for one in codes])[index]
    rf_open = 6.3e-3
    columns = {
        "time": time,
        "vif": amplitude * np.cos(2 * math.pi * measure.F_IF * time + 0.4),
        "vsrc": rf_open * np.sin(2 * math.pi * measure.F_RF * time),
    }
    for bit in range(4):
        columns[f"code{bit}"] = np.where(code >> bit & 1, high, 0.0)
    return columns, rf_open / 2


def test_gains_by_code_reads_each_code_against_the_incident_wave():
    amplitudes = {0: 1e-4, 1: 2e-3, 2: 4e-3, 3: 3e-3}
    columns, incident = code_run(amplitudes)
    gains = measure.gains_by_code(columns)
    assert sorted(gains) == [0, 1, 2, 3]
    for code, amplitude in amplitudes.items():
        assert gains[code] == pytest.approx(20 * math.log10(amplitude / incident), abs=0.02)


def test_gains_by_code_takes_code3_as_most_significant():
    amplitudes = {1: 1e-3, 8: 5e-3}
    columns, incident = code_run(amplitudes)
    gains = measure.gains_by_code(columns)
    assert sorted(gains) == [1, 8]
    assert gains[8] - gains[1] == pytest.approx(20 * math.log10(5), abs=0.02)


def test_gains_by_code_refuses_missing_columns():
    columns, _ = code_run({0: 1e-3, 1: 2e-3})
    del columns["vsrc"]
    with pytest.raises(MeasurementError, match="vsrc"):
        measure.gains_by_code(columns)


def test_smallest_step_in_both_orders():
    rising_late = {0: -30.0, 1: -5.0, 2: 1.0, 3: 1.5}
    rising_early = {0: -30.0, 1: -29.5, 2: 1.0, 3: 5.0}
    assert measure.smallest_step(rising_late) == pytest.approx(0.5)
    assert measure.smallest_step(rising_early) == pytest.approx(0.5)
    assert measure.smallest_step({0: 1.0, 1: 2.0, 2: 1.5}) == pytest.approx(-0.5)


def test_smallest_step_needs_a_run_of_codes():
    with pytest.raises(MeasurementError):
        measure.smallest_step({0: 1.0})
    with pytest.raises(MeasurementError):
        measure.smallest_step({0: 1.0, 2: 2.0})


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_of_an_exponential(sign):
    tau = 50e-9
    time = uneven_time(2e-6, 0.2e-9)
    values = 1.0 + sign * 0.5 * np.exp(-time / tau)
    # 0.5 * exp(-t / tau) falls to 0.02 after tau * ln(25)
    assert measure.settling_time(time, values, 0.0, 0.02, 200e-9) == pytest.approx(tau * math.log(25), rel=0.01)


def test_settling_time_counts_from_start():
    time = uneven_time(2e-6, 0.2e-9)
    values = np.where(time < 100e-9, 0.0, 1.0 - np.exp(-np.clip(time - 100e-9, 0, None) / 20e-9))
    assert measure.settling_time(time, values, 100e-9, 0.02, 200e-9) == pytest.approx(20e-9 * math.log(50), rel=0.02)


def test_settling_time_fails_when_never_settled():
    time = uneven_time(1e-6, 1e-9)
    with pytest.raises(MeasurementError):
        measure.settling_time(time, np.sin(2 * math.pi * 1e7 * time), 0.0, 0.01, 100e-9)


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time vif\n 0.0 1.0\n 1e-9 2.0\n 2e-9 3.0\n")
    columns = measure.read_columns(good)
    assert list(columns) == ["time", "vif"]
    assert columns["vif"][2] == 3.0


@pytest.mark.parametrize("text", ["", " time vif\n", " time vif\n 0 1\n 1e-9 x\n", " time vif\n 0 1\n 1e-9\n", " time vif\n 0 1\n 1 nan\n"])
def test_read_columns_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_columns(path)


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_columns(tmp_path / "absent.txt")
