"""Waveform measurements shared by the benches."""

import math

import numpy as np

F_LO = 94.0e9
F_RF = 94.1e9
F_IF = F_RF - F_LO

# Code reading by fit: settle after a code change, then the fit window
FIT_SETTLE = 1.5e-9
FIT_WINDOW = 3e-9
# The code pins cross their threshold within a few time steps of the nominal edge
CODE_EDGE_SLACK = 5e-12
# A supply held within 1 mV counts as one level
SUPPLY_BAND = 1e-3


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


def require_columns(columns, names):
    """Refuse data that lacks any of the named columns."""
    for name in names:
        if name not in columns:
            raise MeasurementError(f"the data has no column {name}")


def read_raw_last(path):
    """Scale and every variable at the last point of an ngspice ASCII raw file of one real plot, by name."""
    try:
        lines = open(path, encoding="ascii").read().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    fields = {}
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
        if key == "Variables":
            break
    else:
        raise MeasurementError(f"{path} has no Variables section")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path} lacks its variable or point count") from None
    if fields.get("Flags") != "real" or count < 1 or points < 1:
        raise MeasurementError(f"{path} is not a real plot with data")
    names = [line.split()[1] for line in lines[index + 1:index + 1 + count] if len(line.split()) >= 3]
    start = index + 1 + count
    if len(names) != count or start >= len(lines) or lines[start].strip() != "Values:":
        raise MeasurementError(f"{path}: the variable list does not match its count")
    words = " ".join(lines[start + 1:]).split()
    if len(words) != points * (count + 1):
        raise MeasurementError(f"{path} holds {len(words)} numbers, not {points * (count + 1)}")
    try:
        last = [float(word) for word in words[-count:]]
    except ValueError:
        raise MeasurementError(f"{path} has a value that is not a number") from None
    if int(words[-count - 1]) != points - 1 or not all(math.isfinite(value) for value in last):
        raise MeasurementError(f"{path}: the last point is incomplete or not finite")
    return dict(zip(names, last))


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


def fit_tone(time, values, frequency, start, stop, shortest=FIT_WINDOW, reject=F_LO):
    """DC and complex amplitude of one tone, by a least-squares fit of DC, in-phase and quadrature over start to stop.

    The waveform is first averaged over one period of reject, which takes out the LO and its harmonics, since over a
    window shorter than one tone period the fit would otherwise lift them into the tone. The complex amplitude
    follows tone(): a cos(wt) + b sin(wt) gives a - jb."""
    if stop - start < shortest * (1 - 1e-9):
        raise MeasurementError(f"a fit window of {stop - start:g} s is shorter than {shortest:g} s")
    half = 0.5 / reject
    time, values = _window(time, values, start - half, stop + half)
    if len(time) - 1 < 8 * (stop - start + 2 * half) * reject:
        raise MeasurementError(f"fewer than 8 samples a period of {reject:g} Hz in the fit window")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    grid = np.linspace(start, stop, int(math.ceil((stop - start) * reject * 8)) + 1)
    smooth = (np.interp(grid + half, time, area) - np.interp(grid - half, time, area)) / (2 * half)

    phase = 2 * math.pi * frequency * (grid - start)
    basis = np.stack([np.ones_like(grid), np.cos(phase), np.sin(phase)], axis=1)
    (level, cosine, sine), *_ = np.linalg.lstsq(basis, smooth, rcond=None)
    return float(level), complex(cosine, -sine) * np.exp(-2j * math.pi * frequency * start)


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


def held_codes(columns):
    """(code, start, stop) of every stretch with one code on the pins, after checking the columns."""
    require_columns(columns, ("time", "vif", "vsrc", "code3", "code2", "code1", "code0"))
    pins = [columns[f"code{bit}"] for bit in (3, 2, 1, 0)]
    # Half the supply where the run writes it, so that a run held at code 0 can be read
    if "supply" in columns:
        threshold = 0.5 * float(np.min(columns["supply"]))
    else:
        threshold = 0.5 * max(float(np.max(pin)) for pin in pins)
    if threshold <= 0:
        raise MeasurementError("no code pin is ever high, so no code can be read")
    return code_segments(columns["time"], pins, threshold)


def _incident(columns, start, stop):
    """Incident RF amplitude: half the open-circuit amplitude of the 50 ohm source (column vsrc)."""
    return abs(tone(columns["time"], columns["vsrc"], F_RF, start, stop)) / 2


def gains_by_code(columns, read_periods=1):
    """Conversion gain in dB at each code, read over the last whole IF periods before each code change."""
    gains = {}
    for code, start, stop in held_codes(columns):
        first = stop - read_periods / F_IF
        if first < start:
            continue
        gains[code] = gain_db(tone(columns["time"], columns["vif"], F_IF, first, stop), _incident(columns, first, stop))
    if not gains:
        raise MeasurementError("no code was held for a whole IF period")
    return gains


def _fits(columns, segments, settle, first_settle):
    """(key, fit start, complex gain, IF DC in V) of every segment that holds its settle and a FIT_WINDOW fit.

    The complex gain is the IF phasor, referred to t = 0, over the incident RF amplitude, so gains read in different
    windows of one run, or of runs with the same sources, can be added. The first segment of the data waits
    first_settle, if given, and every other one settle."""
    found = []
    for key, start, stop in segments:
        wait = first_settle if first_settle is not None and start <= columns["time"][0] else settle
        first, last = start + wait, start + wait + FIT_WINDOW
        if last + 0.5 / F_LO > stop + CODE_EDGE_SLACK:
            continue
        level, output = fit_tone(columns["time"], columns["vif"], F_IF, first, last)
        incident = _incident(columns, first, last)
        if not incident > 0:
            raise MeasurementError("the incident RF amplitude is zero")
        found.append((key, first, output / incident, level))
    return found


def phasors_by_code(columns, settle=FIT_SETTLE, first_settle=None):
    """(complex gain, IF DC in V) at each code, by fit_tone over FIT_WINDOW after settle from the code's start."""
    found = {}
    for code, _, ratio, level in _fits(columns, held_codes(columns), settle, first_settle):
        if code in found:
            raise MeasurementError(f"code {code} is held twice in one run")
        found[code] = (ratio, level)
    if not found:
        raise MeasurementError(f"no code was held for {settle + FIT_WINDOW:g} s")
    return found


def fits_by_code(columns, settle=FIT_SETTLE, first_settle=None):
    """(gain in dB, IF DC in V) at each code, as phasors_by_code reads them."""
    return {code: (gain_db(ratio, 1.0), level) for code, (ratio, level) in phasors_by_code(columns, settle, first_settle).items()}


def supply_segments(time, supply, band=SUPPLY_BAND):
    """(start, stop) of each stretch in which the supply stays within band of its value at the stretch's start."""
    time, supply = np.asarray(time, float), np.asarray(supply, float)
    if time.shape != supply.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time and supply differ in shape or hold no run")
    if not np.all(np.isfinite(supply)):
        raise MeasurementError("the supply holds a value that is not finite")
    segments, first = [], 0
    for index in range(1, len(time)):
        if abs(supply[index] - supply[first]) > band:
            segments.append((float(time[first]), float(time[index - 1])))
            first = index
    segments.append((float(time[first]), float(time[-1])))
    return [(start, stop) for start, stop in segments if stop > start]


def fits_by_supply(columns, settle, first_settle=None):
    """(supply in V, gain in dB, IF DC in V) of every held supply level in time order, fitted as fits_by_code does.

    The supply is the mean of column vsup over the fit window."""
    require_columns(columns, ("time", "vif", "vsrc", "vsup"))
    time = columns["time"]
    segments = [(None, start, stop) for start, stop in supply_segments(time, columns["vsup"])]
    found = []
    for _, first, ratio, level in _fits(columns, segments, settle, first_settle):
        inside = (time >= first) & (time <= first + FIT_WINDOW)
        found.append((float(np.mean(columns["vsup"][inside])), gain_db(ratio, 1.0), level))
    if not found:
        raise MeasurementError(f"no supply was held for {settle + FIT_WINDOW:g} s")
    return found


def smallest_step(gains):
    """Smallest rise of gain from each code to the next, over every code from the lowest to the highest."""
    codes = sorted(gains)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasurementError(f"the codes read are not a run of two or more: {codes}")
    return min(gains[code + 1] - gains[code] for code in codes[:-1])


def settling_time(time, values, start, band, hold, final=None):
    """Time from start until the waveform last leaves final +- band, where final is its value at the end of the run
    unless given.

    The waveform must then stay inside the band for at least hold seconds, or it is taken as unsettled."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if band <= 0 or hold <= 0:
        raise MeasurementError("the settling band and hold time must be above zero")
    time, values = _window(time, values, start, float(time[-1]))
    final = values[-1] if final is None else final
    outside = np.flatnonzero(np.abs(values - final) > band)
    settled = float(time[outside[-1] + 1]) if outside.size else start
    if time[-1] - settled < hold:
        raise MeasurementError(f"the waveform stays within {band:g} of its final value for less than {hold:g} s")
    return settled - start


def settling(time, values, frequency, start, window=FIT_WINDOW, amplitude_db=0.05, level_share=0.01):
    """Fits in successive windows from start, and the start of the first window that agrees with the one before it.

    Two windows agree when the fitted amplitude moves by less than amplitude_db and the DC by less than level_share
    of the amplitude. Returns (settled, [(window start, DC, amplitude), ...]); settled is None if no pair agrees."""
    time = np.asarray(time, float)
    count = math.floor((time[-1] - 0.5 / F_LO - start) / window + 1e-9)
    if count < 2:
        raise MeasurementError(f"the run holds fewer than two {window:g} s windows after {start:g} s")
    fits = []
    for index in range(count):
        first = start + index * window
        level, amplitude = fit_tone(time, values, frequency, first, first + window, shortest=window)
        fits.append((first, level, abs(amplitude)))
    for (_, level_before, before), (first, level, amplitude) in zip(fits[:-1], fits[1:]):
        if not (before > 0 and amplitude > 0):
            raise MeasurementError("a window fits no tone")
        if abs(20 * math.log10(amplitude / before)) < amplitude_db and abs(level - level_before) < level_share * amplitude:
            return first, fits
    return None, fits


def average(time, values, start, stop):
    """Mean of a waveform from start to stop, by the trapezoidal rule."""
    time, values = _window(time, values, start, stop)
    return float(np.trapezoid(values, time) / (stop - start))


def earliest_window(runs, tolerance, length_step, end_step, floor=None):
    """(start, stop) of the window that ends first, then is shortest, whose mean lies within tolerance of the
    reference in every run of runs [(time, values, reference), ...], and so does the mean of every later window of
    its length.

    Windows end on multiples of end_step and last a whole multiple of length_step. A window that reads within the
    tolerance only while the waveform crosses the band on its way elsewhere is not taken. With a floor, every one of
    those means must also lie above it."""
    if not (tolerance > 0 and length_step > 0 and end_step > 0):
        raise MeasurementError("the tolerance and both steps must be above zero")
    if not runs:
        raise MeasurementError("no run to choose a window from")
    checked = []
    for time, values, reference in runs:
        time, values = _window(time, values, float(np.asarray(time)[0]), float(np.asarray(time)[-1]))
        if abs(time[0]) > 1e-6 * length_step:
            raise MeasurementError("a run does not start at zero")
        area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
        checked.append((time, area, reference))
    last = min(float(time[-1]) for time, _, _ in checked)
    stops = np.arange(1, math.floor(last / end_step + 1e-6) + 1) * end_step
    best = None
    for count in range(1, math.floor(last / length_step + 1e-6) + 1):
        length = count * length_step
        ends = stops[stops >= length * (1 - 1e-6)]
        if ends.size == 0:
            break
        first = 0
        for time, area, reference in checked:
            means = (np.interp(ends, time, area) - np.interp(np.maximum(ends - length, 0.0), time, area)) / length
            outside = np.flatnonzero((np.abs(means - reference) > tolerance) | (means <= (-np.inf if floor is None else floor)))
            first = max(first, outside[-1] + 1 if outside.size else 0)
        if first < ends.size and (best is None or ends[first] < best[1] - 1e-6 * end_step):
            best = (float(max(ends[first] - length, 0.0)), float(ends[first]))
    if best is None:
        raise MeasurementError(f"no window reads within {tolerance:g} of its reference to the end of the run")
    return best


def settling_after(columns, start, stop, window=FIT_WINDOW):
    """Settling of the IF between start and stop, by settling() from half an LO period after start.

    Returns (time from start to the first window that agrees with the one after it, or None, and the fits): a fit
    from there reads the settled gain and DC within settling()'s bounds."""
    require_columns(columns, ("time", "vif"))
    time = np.asarray(columns["time"], float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"the run holds nothing from {start:g} to {stop:g} s")
    settled, fits = settling(time[inside], np.asarray(columns["vif"], float)[inside], F_IF, start + 0.5 / F_LO, window)
    return (None if settled is None else settled - window - start), fits
