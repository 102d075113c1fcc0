"""Waveform measurements shared by the benches."""

import math

import numpy as np

F_LO = 94.0e9
F_RF = 94.1e9
F_IF = F_RF - F_LO


class MeasurementError(ValueError):
    """The input can't give the figure asked for."""


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, by name."""
    try:
        lines = [line.split() for line in open(path, encoding="ascii") if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")
    names = lines[0]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path} has a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the {len(names)} names of its header")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def _window(time, values, start, stop):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasurementError("time and values differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise")
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return np.concatenate([[start], time[inside], [stop]]), np.concatenate([[edges[0]], values[inside], [edges[1]]])


def tone(time, values, frequency, start, stop):
    """Complex amplitude of one tone, by Fourier integral over the whole periods that fit from start to stop."""
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise MeasurementError(f"the window holds no whole period of {frequency:g} Hz")
    stop = start + periods / frequency
    time, values = _window(time, values, start, stop)
    if (len(time) - 1) < 8 * periods:
        raise MeasurementError(f"fewer than 8 samples a period of {frequency:g} Hz")
    kernel = values * np.exp(-2j * math.pi * frequency * time)
    return 2 * np.trapezoid(kernel, time) / (stop - start)


def gain_db(output, incident):
    """Voltage gain in dB from two amplitudes."""
    if not (abs(output) > 0 and abs(incident) > 0):
        raise MeasurementError("a gain needs two amplitudes above zero")
    return 20 * math.log10(abs(output) / abs(incident))


def code_segments(time, pins, threshold):
    """(code, start, stop) for each stretch of time with one code on the pins, most significant pin first."""
    bits = [np.asarray(pin) > threshold for pin in pins]
    codes = sum(bit.astype(int) << (len(bits) - 1 - place) for place, bit in enumerate(bits))
    changes = np.flatnonzero(np.diff(codes)) + 1
    bounds = [0, *changes, len(time) - 1]
    return [(int(codes[first]), float(time[first]), float(time[last])) for first, last in zip(bounds[:-1], bounds[1:]) if last > first]


def gains_by_code(columns, read_periods=1):
    """Conversion gain in dB at each code, read over the last whole IF periods before each code change.

    The incident RF amplitude is half the open-circuit amplitude of the 50 ohm source (column vsrc)."""
    for name in ("time", "vif", "vsrc", "code3", "code2", "code1", "code0"):
        if name not in columns:
            raise MeasurementError(f"the data has no column {name}")
    time = columns["time"]
    pins = [columns[f"code{bit}"] for bit in (3, 2, 1, 0)]
    threshold = 0.5 * max(float(np.max(pin)) for pin in pins)
    if threshold <= 0:
        raise MeasurementError("no code pin is ever high, so no code can be read")
    gains = {}
    for code, start, stop in code_segments(time, pins, threshold):
        first = stop - read_periods / F_IF
        if first < start:
            continue
        incident = abs(tone(time, columns["vsrc"], F_RF, first, stop)) / 2
        gains[code] = gain_db(tone(time, columns["vif"], F_IF, first, stop), incident)
    if not gains:
        raise MeasurementError("no code was held for a whole IF period")
    return gains


def smallest_step(gains):
    """Smallest rise of gain from each code to the next, over every code from the lowest to the highest."""
    codes = sorted(gains)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasurementError(f"the codes read are not a run of two or more: {codes}")
    return min(gains[code + 1] - gains[code] for code in codes[:-1])


def settling_time(time, values, start, band, hold):
    """Time from start until the waveform last leaves final +- band, where final is its value at the end of the run.

    The waveform must then stay inside the band for at least hold seconds, or it is taken as unsettled."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if band <= 0 or hold <= 0:
        raise MeasurementError("the settling band and hold time must be above zero")
    time, values = _window(time, values, start, float(time[-1]))
    final = values[-1]
    outside = np.flatnonzero(np.abs(values - final) > band)
    settled = float(time[outside[-1] + 1]) if outside.size else start
    if time[-1] - settled < hold:
        raise MeasurementError(f"the waveform stays within {band:g} of its final value for less than {hold:g} s")
    return settled - start
