"""Figures of the chain benches, from the waveforms that their decks write."""

import os
import sys
from pathlib import Path

import numpy as np

from .codes import measured_codes, superposition
from .cost import read_costs, read_log, read_text, totals
from .measure import (F_IF, F_RF, MeasurementError, fits_by_code, gain_db, gains_by_code, read_columns,
                      require_columns, settling_time, smallest_step, tone)

CURRENT_BAND = 0.02
IF_BAND = 0.010
FORCED_FLOOR = 0.9
# A figure far above the wake-up limit, printed when the cell settles short of its forced start
NOT_STARTED_NS = 1e6
# One unit a slice, named xu0 to xu3 in the trim driver's bench
SLICES = range(4)
CODE_RAIL = 1e-3


def conv(folder):
    gains = gains_by_code(read_columns(folder / "conv.txt"))
    if 15 not in gains:
        raise MeasurementError(f"code 15 was never held for a whole IF period (read: {sorted(gains)})")
    return {"gain_full_db": gains[15]}


def codes(folder):
    """Gains of the 16 codes built from code 0 and the single slices, and the built code 15 against the measured.

    Each code is a run of its own after a reset, so the cost is the sum of every rusage in the log."""
    built, full_built, full_measured = superposition(measured_codes(folder))
    figures = {f"gain_code{code:02d}_db": gain for code, gain in sorted(built.items())}
    figures["min_step_db"] = smallest_step(built)
    figures["gain_code15_built_db"] = full_built
    figures["gain_code15_measured_db"] = full_measured
    figures["superposition_error_db"] = abs(full_built - full_measured)
    figures.update(totals(read_costs(read_text(folder / "run.log"))))
    return figures


def held(folder):
    """Gain and IF DC of every code that the run held, with no code built."""
    figures = {}
    for code, (gain, level) in sorted(fits_by_code(read_columns(folder / "codes.txt")).items()):
        figures[f"gain_code{code:02d}_db"] = gain
        figures[f"if_dc_code{code:02d}_mv"] = level * 1e3
    return figures


def core(folder):
    """Core conversion: differential IF at the loads over the differential RF at the RF pairs' bases."""
    columns = read_columns(folder / "core.txt")
    require_columns(columns, ("time", "vif", "vrf"))
    time = columns["time"]
    stop = float(time[-1])
    start = stop - 1 / F_IF
    output = tone(time, columns["vif"], F_IF, start, stop)
    return {"gain_full_db": gain_db(output, tone(time, columns["vrf"], F_RF, start, stop))}


def static(folder):
    gains = gains_by_code(read_columns(folder / "trim.txt"))
    if len(gains) != 1:
        raise MeasurementError(f"a static run holds one code, not {sorted(gains)}")
    (code, gain), = gains.items()
    return {"code": code, "gain_static_db": gain}


def edges(time, pd):
    """Times of the first falling and the next rising edge of pd, at half its highest level."""
    high = np.asarray(pd) > 0.5 * float(np.max(pd))
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if not high[0] or falls.size == 0:
        raise MeasurementError("pd never falls from high")
    rises = np.flatnonzero(~high[falls[0] + 1:-1] & high[falls[0] + 2:])
    rise = time[falls[0] + 2 + rises[0]] if rises.size else time[-1]
    return float(time[falls[0] + 1]), float(rise)


def wake_time(columns, hold):
    """Wake-up time in s, from pd falling to every current (i_NAME) within 2% of its forced value and ifp, ifn within
    10 mV of final.

    Each current is held against the same current in a cell started by force (f_NAME). A settled current below 90% of
    its forced value, or one that never holds within 2% of it, gives NOT_STARTED_NS, and the reason."""
    time = columns["time"]
    fall, rise = edges(time, columns["pd"])
    awake = time < rise
    currents = [name[2:] for name in columns if name.startswith("i_")]
    if not currents:
        raise MeasurementError("the data has no current (i_NAME)")
    times, short = {}, []
    for name in currents:
        if f"f_{name}" not in columns:
            raise MeasurementError(f"current {name} has no forced-start twin f_{name}")
        values, forced = columns[f"i_{name}"][awake], columns[f"f_{name}"][awake]
        if not forced[-1] > 0:
            raise MeasurementError(f"the forced-start current {name} is not above zero")
        if values[-1] < FORCED_FLOOR * forced[-1]:
            short.append(f"{name} settles at {values[-1] / forced[-1]:.3f} of its forced start")
            continue
        try:
            times[name] = settling_time(time[awake], values, fall, CURRENT_BAND * forced[-1], hold, final=forced[-1])
        except MeasurementError:
            short.append(f"{name} ends at {values[-1] / forced[-1]:.3f} of its forced start, outside 2%")
    require_columns(columns, ("ifp", "ifn"))
    for name in ("ifp", "ifn"):
        times[name] = settling_time(time[awake], columns[name][awake], fall, IF_BAND, hold)
    if short:
        return NOT_STARTED_NS * 1e-9, "; ".join(short)
    slowest = max(times, key=times.get)
    return times[slowest], f"{slowest} settles last"


def pair_drops(columns, unit, row):
    """The RF pair's and the bypass pair's drops on a unit's matched emitter resistors, both sides added."""
    def node(name):
        return column(columns, f"v(xu{unit}.{name})")[row]

    tail = node("tail")
    rf = node("rf_emitter_p") + node("rf_emitter_n") - 2 * tail
    bypass = node("bypass_emitter_p") + node("bypass_emitter_n") - 2 * tail
    if rf < 0 or bypass < 0 or rf + bypass <= 0:
        raise MeasurementError(f"unit {unit} has a pair drop below zero (RF {rf:.4g} V, bypass {bypass:.4g} V)")
    return rf, bypass


def column(columns, name):
    require_columns(columns, [name])
    return columns[name]


def threshold(code, steer, low, high):
    """Code-pin level where a steer passes midway between its two levels, crossing exactly once."""
    offset = steer - (low + high) / 2
    above = offset >= 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) != 1:
        raise MeasurementError(f"the steer passes its midpoint {len(crossings)} times, not once")
    index = crossings[0]
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return code[index] + fraction * (code[index + 1] - code[index])


def trim_driver(folder):
    """Each slice's split at code 0 and at full code, its steering margins, and the code pins' threshold.

    trim_low.txt sweeps code3 with the other pins low, so its first row is code 0; trim_high.txt sweeps it with
    them high, so its last row is full code; trim_light.txt sweeps code0 with the others high, so its first row is
    code 14, where voff carries a single unit's bypass bases and sits highest."""
    low = read_columns(folder / "trim_low.txt")
    high = read_columns(folder / "trim_high.txt")
    light = read_columns(folder / "trim_light.txt")
    for name, columns, pin, row, level in (("code 0", low, "v(code_msb)", 0, 0), ("full code", high, "v(code_msb)", -1, 1),
                                           ("code 14", light, "v(code_lsb)", 0, 0), ("code 14", light, "v(code_msb)", 0, 1)):
        code, vcc = column(columns, pin)[row], column(columns, "v(vcc)")[row]
        if abs(code - level * vcc) > CODE_RAIL:
            raise MeasurementError(f"the sweep's {name} row has {pin} at {code:.4g} V, not at its rail")
    off_share, on_share, off_margin, on_margin, off_vce = [], [], [], [], []
    for unit in SLICES:
        rf, bypass = pair_drops(low, unit, 0)
        off_share.append(rf / (rf + bypass))
        rf, bypass = pair_drops(high, unit, -1)
        on_share.append(bypass / (rf + bypass))
        off_margin.append(column(low, f"v(steer{unit})")[0] - column(low, "v(rfp)")[0])
        on_margin.append(column(high, "v(rfp)")[-1] - column(high, f"v(steer{unit})")[-1])
        for side in ("p", "n"):
            off_vce.append(column(low, f"v(xu{unit}.quad_{side})")[0]
                           - column(low, f"v(xu{unit}.bypass_emitter_{side})")[0])
    for side in ("p", "n"):
        off_vce.append(column(light, f"v(xu0.quad_{side})")[0] - column(light, f"v(xu0.bypass_emitter_{side})")[0])
    level = threshold(column(low, "v(code_msb)"), column(low, "v(steer3)"), column(low, "v(von)"),
                      column(low, "v(voff)"))
    return {"steer_off_share_pct": 100 * max(off_share), "steer_on_share_pct": 100 * max(on_share),
            "steer_off_margin_mv": 1e3 * min(off_margin), "steer_on_margin_mv": 1e3 * min(on_margin),
            "steer_off_vce_v": min(off_vce), "code_threshold_v": level,
            "code_threshold_ratio": level / column(low, "v(vcc)")[0]}


def cost(folder):
    """Only the run's cost, which every bench prints."""
    return {}


BENCHES = {"conv": conv, "codes": codes, "held": held, "core": core, "static": static, "trim_driver": trim_driver,
           "cost": cost}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m rawmix.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
        if "tran_points" not in figures:
            figures.update(totals([read_log(folder / "run.log")]))
    except MeasurementError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
