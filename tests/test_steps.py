import math

import numpy as np
import pytest

from rawmix import measure
from rawmix.measure import MeasurementError
from test_measure import uneven_time

F_IF = measure.F_IF
RF_OPEN = 6.3e-3


def supply_run(levels, lead=6.1e-9, edge=1e-9, hold=6.1e-9, early=None):
    """A run at one code through the supplies of levels (supply, IF DC, IF amplitude), each after a 1 ns edge.

    early, if given, is an IF amplitude that holds for the first 2 ns in place of the first level's."""
    stop = lead + (edge + hold) * (len(levels) - 1)
    time = uneven_time(stop, 0.4e-12)
    supply = np.full_like(time, levels[0][0])
    level = np.full_like(time, levels[0][1])
    amplitude = np.full_like(time, levels[0][2])
    for index, (vdd, dc, size) in enumerate(levels[1:]):
        begin = lead + index * (edge + hold)
        ramp = np.clip((time - begin) / edge, 0, 1)
        after = time >= begin
        supply = np.where(after, supply + ramp * (vdd - supply), supply)
        level = np.where(after, dc, level)
        amplitude = np.where(after, size, amplitude)
    if early is not None:
        amplitude = np.where(time < 2e-9, early, amplitude)
    columns = {
        "time": time,
        "vif": level + amplitude * np.cos(2 * math.pi * F_IF * time + 0.4),
        "vsrc": RF_OPEN * np.sin(2 * math.pi * measure.F_RF * time),
        "vsup": supply,
    }
    for bit in range(4):
        columns[f"code{bit}"] = np.where(7 >> bit & 1, supply, 0.0)
    return columns


def expected_db(amplitude):
    return 20 * math.log10(amplitude / (RF_OPEN / 2))


@pytest.mark.parametrize("order", [[2.375, 2.625], [2.625, 2.375]])
def test_fits_by_supply_reads_each_level_in_time_order(order):
    wanted = {2.375: (0.021, 3e-3), 2.625: (0.024, 6e-3)}
    columns = supply_run([(vdd, *wanted[vdd]) for vdd in order])
    found = measure.fits_by_supply(columns, 2e-9, 3e-9)
    assert [supply for supply, _, _ in found] == pytest.approx(order, abs=1e-6)
    for supply, gain, level in found:
        assert gain == pytest.approx(expected_db(wanted[round(supply, 3)][1]), abs=0.02)
        assert level == pytest.approx(wanted[round(supply, 3)][0], abs=2e-6)
    assert found[order.index(2.625)][1] - found[order.index(2.375)][1] == pytest.approx(6.02, abs=0.03)


def test_fits_by_supply_waits_the_first_settle():
    columns = supply_run([(2.375, 0.02, 3e-3), (2.625, 0.02, 3e-3)], early=1e-3)
    settled = measure.fits_by_supply(columns, 2e-9, 3e-9)
    early = measure.fits_by_supply(columns, 2e-9, 0.5e-9)
    assert settled[0][1] == pytest.approx(expected_db(3e-3), abs=0.02)
    assert abs(early[0][1] - expected_db(3e-3)) > 0.5


def test_fits_by_supply_skips_the_edge_and_a_short_level():
    columns = supply_run([(2.375, 0.02, 3e-3), (2.625, 0.02, 3e-3)], hold=4e-9)
    found = measure.fits_by_supply(columns, 2e-9, 3e-9)
    assert [round(supply, 3) for supply, _, _ in found] == [2.375]


def test_fits_by_supply_refuses_garbled_input():
    columns = supply_run([(2.375, 0.02, 3e-3), (2.625, 0.02, 3e-3)])
    with pytest.raises(MeasurementError, match="no supply was held"):
        measure.fits_by_supply(columns, 5e-9, 5e-9)
    missing = dict(columns)
    del missing["vsup"]
    with pytest.raises(MeasurementError, match="vsup"):
        measure.fits_by_supply(missing, 2e-9, 3e-9)
    broken = dict(columns, vsup=columns["vsup"].copy())
    broken["vsup"][100] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        measure.fits_by_supply(broken, 2e-9, 3e-9)


def test_supply_segments_split_at_the_edge():
    time = np.linspace(0, 10e-9, 10001)
    supply = 2.375 + 0.25 * np.clip((time - 4e-9) / 1e-9, 0, 1)
    segments = measure.supply_segments(time, supply)
    assert segments[0] == pytest.approx((0, 4.004e-9), abs=2e-12)
    assert 4.995e-9 <= segments[-1][0] <= 5e-9
    assert segments[-1][1] == 10e-9
    assert all(stop - start < 5e-12 for start, stop in segments[1:-1])
    assert measure.supply_segments(time, np.full_like(time, 2.5)) == [(0.0, 10e-9)]


def test_fits_by_code_waits_the_first_settle_and_then_the_code_settle():
    from test_fit import stepped_run
    columns, incident = stepped_run({15: (0.028, 18e-3), 8: (0.015, 9e-3)}, lead=5e-9, slot=5e-9)
    early = columns["time"] < 1.5e-9
    columns["vif"] = np.where(early, columns["vif"] * 0.5, columns["vif"])
    settled = measure.fits_by_code(columns, 1.5e-9, 1.9e-9)
    hurried = measure.fits_by_code(columns, 1.5e-9, 0.1e-9)
    assert settled[15][0] == pytest.approx(20 * math.log10(18e-3 / incident), abs=0.02)
    assert settled[8][0] == pytest.approx(20 * math.log10(9e-3 / incident), abs=0.02)
    assert settled[15][0] - settled[8][0] == pytest.approx(6.02, abs=0.03)
    assert abs(hurried[15][0] - settled[15][0]) > 0.3
    assert sorted(measure.fits_by_code(columns, 1.5e-9, 1.9e-9)) == [8, 15]
    assert sorted(measure.fits_by_code(columns, 2.5e-9, 1.9e-9)) == [15]


def test_settling_after_counts_from_the_segment_start():
    time = uneven_time(16e-9, 0.4e-12)
    begin = 4e-9
    amplitude = np.where(time < begin, 2e-3, 1e-3 * (1 + np.exp(-(time - begin) / 0.5e-9)))
    columns = {"time": time, "vif": 0.01 + amplitude * np.cos(2 * math.pi * F_IF * time)}
    index = np.searchsorted(time, begin)
    settled, fits = measure.settling_after(columns, time[index], time[-1])
    # the pulled-up first window disagrees with the second, which agrees with the third within 0.02 dB
    assert settled == pytest.approx(3e-9 + 0.5 / measure.F_LO, abs=1e-12)
    assert len(fits) == 3
    with pytest.raises(MeasurementError, match="vif"):
        measure.settling_after({"time": time}, time[index], time[-1])
    with pytest.raises(MeasurementError, match="fewer than two"):
        measure.settling_after(columns, time[index], 9e-9)


def test_average_of_a_ramp():
    time = uneven_time(10e-9, 1e-12)
    assert measure.average(time, time * 1e9, 2e-9, 6e-9) == pytest.approx(4.0, rel=1e-9)


def falling(time, final=0.164, start=0.213, constant=6e-9):
    return final + (start - final) * np.exp(-time / constant)


def test_earliest_window_of_a_falling_current():
    time = uneven_time(25e-9, 0.4e-12)
    # within 0.02 of 0.164 from t = 6 ns * ln(0.049 / 0.02) = 5.376 ns, so the first passing window is the shortest
    # one ending on the 0.1 ns grid with its mean at most 0.184
    start, stop = measure.earliest_window([(time, falling(time), 0.164)], 0.02, 0.5e-9, 0.1e-9)
    assert stop == pytest.approx(5.7e-9)
    assert start == pytest.approx(5.2e-9)
    assert measure.average(time, falling(time), start, stop) <= 0.184
    _, later = measure.earliest_window([(time, falling(time), 0.164)], 0.01, 0.5e-9, 0.1e-9)
    assert later > 9e-9


def test_earliest_window_of_a_rising_current():
    time = uneven_time(25e-9, 0.4e-12)
    start, stop = measure.earliest_window([(time, falling(time, start=0.115), 0.164)], 0.02, 0.5e-9, 0.1e-9)
    assert stop == pytest.approx(5.7e-9)


def test_earliest_window_skips_a_crossing_and_holds_for_every_run():
    time = uneven_time(25e-9, 0.4e-12)
    # up through the band near 1 ns, to 0.25 and back down with a 3 ns time constant
    swing = 0.164 + 0.09 * np.exp(-time / 3e-9) - 0.2 * np.exp(-time / 0.5e-9)
    crossing = measure.earliest_window([(time, swing, 0.164)], 0.02, 0.5e-9, 0.1e-9)
    slow = measure.earliest_window([(time, falling(time), 0.164)], 0.02, 0.5e-9, 0.1e-9)
    both = measure.earliest_window([(time, swing, 0.164), (time, falling(time), 0.164)], 0.02, 0.5e-9, 0.1e-9)
    assert crossing[1] > 2.5e-9
    assert both[1] == pytest.approx(max(crossing[1], slow[1]))
    assert both == measure.earliest_window([(time, falling(time), 0.164), (time, swing, 0.164)], 0.02, 0.5e-9, 0.1e-9)


def test_earliest_window_above_a_floor():
    time = uneven_time(25e-9, 0.4e-12)
    dip = falling(time, final=0.01, start=-0.05, constant=3e-9)
    free = measure.earliest_window([(time, dip, 0.01)], 0.02, 0.5e-9, 0.1e-9)
    floored = measure.earliest_window([(time, dip, 0.01)], 0.02, 0.5e-9, 0.1e-9, floor=0.0)
    assert measure.average(time, dip, *free) < 0
    assert floored[1] > free[1]
    assert measure.average(time, dip, *floored) > 0
    assert measure.average(time, dip, floored[0] - 0.1e-9, floored[1] - 0.1e-9) <= 0
    lifted = measure.earliest_window([(time, dip + 0.1, 0.11)], 0.02, 0.5e-9, 0.1e-9, floor=0.0)
    assert lifted == free


def test_earliest_window_refuses_what_never_reads_close():
    time = uneven_time(10e-9, 0.4e-12)
    with pytest.raises(MeasurementError, match="no window"):
        measure.earliest_window([(time, falling(time), 0.1)], 0.02, 0.5e-9, 0.1e-9)
    with pytest.raises(MeasurementError):
        measure.earliest_window([(time, falling(time), 0.164)], 0, 0.5e-9, 0.1e-9)
    with pytest.raises(MeasurementError):
        measure.earliest_window([], 0.02, 0.5e-9, 0.1e-9)
    broken = falling(time)
    broken[40] = np.nan
    with pytest.raises(MeasurementError):
        measure.earliest_window([(time, broken, 0.164)], 0.02, 0.5e-9, 0.1e-9)
