import math

import numpy as np
import pytest

from rawmix import measure
from rawmix.measure import MeasurementError
from test_measure import uneven_time

F_IF = measure.F_IF


def tone_with_dc(time, amplitude=1.2e-3, phase=-0.7, level=0.03):
    return level + amplitude * np.cos(2 * math.pi * F_IF * time + phase)


def test_fit_reads_dc_amplitude_and_phase():
    time = uneven_time(10e-9, 0.4e-12)
    level, found = measure.fit_tone(time, tone_with_dc(time), F_IF, 4e-9, 7e-9)
    assert level == pytest.approx(0.03, abs=2e-6)
    assert abs(found) == pytest.approx(1.2e-3, rel=1e-3)
    assert np.angle(found) == pytest.approx(-0.7, abs=2e-3)


def test_fit_agrees_with_the_fourier_reading():
    time = uneven_time(20e-9, 0.4e-12)
    values = tone_with_dc(time, phase=2.1)
    _, fitted = measure.fit_tone(time, values, F_IF, 6e-9, 9e-9)
    whole = measure.tone(time, values, F_IF, 6e-9, 16e-9)
    assert abs(fitted - whole) < 2e-3 * abs(whole)


def test_fit_sees_a_factor_of_two_and_the_signs():
    time = uneven_time(10e-9, 0.4e-12)
    _, single = measure.fit_tone(time, tone_with_dc(time), F_IF, 4e-9, 7e-9)
    _, double = measure.fit_tone(time, tone_with_dc(time, amplitude=2.4e-3), F_IF, 4e-9, 7e-9)
    assert 20 * math.log10(abs(double) / abs(single)) == pytest.approx(6.02, abs=0.01)
    level, mirrored = measure.fit_tone(time, tone_with_dc(time, phase=0.7, level=-0.03), F_IF, 4e-9, 7e-9)
    assert level == pytest.approx(-0.03, abs=2e-6)
    assert np.angle(mirrored) == pytest.approx(0.7, abs=2e-3)


def test_fit_ignores_the_lo_and_its_harmonic():
    time = uneven_time(10e-9, 0.4e-12)
    values = tone_with_dc(time) + 0.03 * np.sin(2 * math.pi * 94e9 * time) + 0.03 * np.cos(2 * math.pi * 188e9 * time + 0.3)
    _, found = measure.fit_tone(time, values, F_IF, 4e-9, 7e-9)
    assert 20 * math.log10(abs(found) / 1.2e-3) == pytest.approx(0, abs=0.01)


def test_fit_of_a_decaying_dc_step():
    # A 0.35 ns pole: a 28 mV step, 4.3 time constants old, still moves a 1.2 mV tone by dBs; 7 leave under 0.05 dB
    time = uneven_time(12e-9, 0.4e-12)
    start = 2e-9
    step = np.where(time > start, 0.028 * (1 - np.exp(-(time - start) / 0.35e-9)), 0.0)
    values = tone_with_dc(time, level=0.0007) + step
    _, early = measure.fit_tone(time, values, F_IF, start + 1.5e-9, start + 4.5e-9)
    _, late = measure.fit_tone(time, values, F_IF, start + 2.5e-9, start + 5.5e-9)
    assert abs(20 * math.log10(abs(early) / 1.2e-3)) > 1
    assert abs(20 * math.log10(abs(late) / 1.2e-3)) < 0.2


def test_fit_refuses_a_short_window_and_garbled_input():
    time = uneven_time(10e-9, 0.4e-12)
    values = tone_with_dc(time)
    with pytest.raises(MeasurementError, match="shorter"):
        measure.fit_tone(time, values, F_IF, 4e-9, 6.9e-9)
    broken = values.copy()
    broken[500] = np.inf
    with pytest.raises(MeasurementError):
        measure.fit_tone(time, broken, F_IF, 4e-9, 7e-9)
    with pytest.raises(MeasurementError):
        measure.fit_tone(time[::-1], values, F_IF, 4e-9, 7e-9)
    with pytest.raises(MeasurementError, match="outside"):
        measure.fit_tone(time, values, F_IF, 8e-9, 11e-9)
    with pytest.raises(MeasurementError, match="samples"):
        measure.fit_tone(time[::200], values[::200], F_IF, 4e-9, 7e-9)


def stepped_run(levels_and_amplitudes, lead=4.6e-9, slot=4.6e-9, high=2.5):
    """A codes run through the given codes, the first held for lead and each other for slot, with its own DC and tone."""
    codes = list(levels_and_amplitudes)
    stop = lead + slot * (len(codes) - 1) + 0.1e-9
    time = uneven_time(stop, 0.4e-12)
    index = np.clip(np.floor((time - lead) / slot).astype(int) + 1, 0, len(codes) - 1)
    code = np.array(codes)[index]
    level = np.array([levels_and_amplitudes[one][0] for one in codes])[index]
    amplitude = np.array([levels_and_amplitudes[one][1] for one in codes])[index]
    rf_open = 6.3e-3
    columns = {
        "time": time,
        "vif": level + amplitude * np.cos(2 * math.pi * F_IF * time + 0.4),
        "vsrc": rf_open * np.sin(2 * math.pi * measure.F_RF * time),
    }
    for bit in range(4):
        columns[f"code{bit}"] = np.where(code >> bit & 1, high, 0.0)
    return columns, rf_open / 2


@pytest.mark.parametrize("order", [[0, 1, 15], [15, 1, 0]])
def test_fits_by_code_reads_gain_and_dc_per_code(order):
    wanted = {0: (0.0007, 2e-5), 1: (0.0026, 1.2e-3), 15: (0.028, 18e-3)}
    columns, incident = stepped_run({code: wanted[code] for code in order})
    found = measure.fits_by_code(columns)
    assert sorted(found) == [0, 1, 15]
    for code, (level, amplitude) in wanted.items():
        assert found[code][0] == pytest.approx(20 * math.log10(amplitude / incident), abs=0.02)
        assert found[code][1] == pytest.approx(level, abs=2e-6)


def test_fits_by_code_skips_a_code_held_too_short():
    columns, _ = stepped_run({0: (0.0, 1e-3), 1: (0.0, 2e-3)}, lead=1e-9)
    assert sorted(measure.fits_by_code(columns)) == [1]


def test_fits_by_code_refuses_a_missing_column():
    columns, _ = stepped_run({0: (0.0, 1e-3), 1: (0.0, 2e-3)})
    del columns["vif"]
    with pytest.raises(MeasurementError, match="vif"):
        measure.fits_by_code(columns)


def test_settling_finds_the_first_pair_of_windows_that_agree():
    time = uneven_time(30e-9, 0.4e-12)
    # amplitude within 0.05 dB once exp(-t / 2 ns) < 0.0057, after about 10.3 ns
    amplitude = 1e-3 * (1 + np.exp(-time / 2e-9))
    values = 0.01 + amplitude * np.cos(2 * math.pi * F_IF * time)
    settled, fits = measure.settling(time, values, F_IF, 0.1e-9)
    assert settled == pytest.approx(12.1e-9)
    assert len(fits) == 9


def test_settling_says_none_when_never_settled():
    time = uneven_time(20e-9, 0.4e-12)
    values = 1e-3 * (1 + time / 5e-9) * np.cos(2 * math.pi * F_IF * time)
    settled, _ = measure.settling(time, values, F_IF, 0.1e-9)
    assert settled is None
    with pytest.raises(MeasurementError):
        measure.settling(time, values, F_IF, 15e-9)
