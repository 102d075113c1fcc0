"""Trim bench: the trim search on the transistors at one process corner, then the drift of the chosen code."""

import os
import re
import sys
from pathlib import Path

from .cost import print_totals, read_cost
from .measure import (F_IF, F_LO, FIT_WINDOW, MeasurementError, fits_by_code, fits_by_supply, gains_by_code,
                      held_codes, read_columns, read_raw_last, settling_after, supply_segments)
from .start import StartError, ngspice, start_lines, sweep_text
from .trim import FULL_CODE, LOW_CODE, TrimError, choose_code, fit, predicted_db

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "bench" / "tran_trim.sp"
TRIM_SUPPLY, TRIM_TEMP = 2.5, 27.0
LOW_SUPPLY, HIGH_SUPPLY = 2.375, 2.625
DRIFT_POINTS = [(LOW_SUPPLY, 0.0), (HIGH_SUPPLY, 0.0), (LOW_SUPPLY, 70.0), (HIGH_SUPPLY, 70.0)]

# Settles from the runs of make trim-settling at tt (doc/notes/trim-bench-settling.md). The first 3 ns window
# after the start or the code step differs from the next by 0.04 to 0.35 dB, about as much as the fit's own scatter
# with the IF phase in a settled stretch, and later windows do not come closer within 12 ns.
SETTLE_START = 3e-9
SETTLE_CODE = 3e-9
SETTLE_SUPPLY = 3e-9

# The cold, high-supply drift point, where the slow process peaks, is read over one whole IF period at a 0.2 ps
# step, since a 3 ns fit scatters by about 0.1 dB and a 0.4 ps step reads low. The settle keeps the run under
# 60,000 time points.
WHOLE_POINT = (HIGH_SUPPLY, 0.0)
WHOLE_STEP = 0.2e-12
WHOLE_SETTLE = 1.9e-9

CODE_EDGE = 100e-12
SUPPLY_EDGE = 1e-9
# Room after each fit window for the LO smoothing and the pins' delay
MARGIN = 0.5 / F_LO + 20e-12
# Each level of a settling run holds three fit windows, and code 15 from the start four
SETTLING_HOLD = 3 * FIT_WINDOW + MARGIN + 60e-12
SETTLING_START_HOLD = 4 * FIT_WINDOW + MARGIN + 60e-12

# How far the transient may start from the sweep's end state, and a read supply from its level
START_TOLERANCE = 0.002
SUPPLY_TOLERANCE = 0.002


class BenchError(RuntimeError):
    """A run failed or gave no figure."""


def subcircuits(text):
    """Names of the .subckt definitions in a netlist, in lower case."""
    return {name.lower() for name in re.findall(r"(?mi)^\s*\.subckt\s+(\S+)", text)}


def inline(path, provided=frozenset(), seen=()):
    """The file with every .include of a project file read in, since ngspice reads none inside .control.

    A file whose subcircuits all come with the cells' netlist (the extracted core) is left out, so the deck can't
    define them a second time."""
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and not match[1].startswith("/"):
            other = (path.parent / match[1]).resolve()
            if other in seen:
                raise BenchError(f"{other} includes itself")
            defined = subcircuits(other.read_text())
            if defined and defined <= provided:
                lines.append(f"* {match[1]} comes with the cells' netlist")
                continue
            lines += inline(other, provided, (*seen, other)).split("\n")
        else:
            lines.append(line)
    return "\n".join(lines)


def deck(header, netlist, template, title, vdd, temp, params=(), provided=frozenset(), start=()):
    """One run's deck: the corner's models, our supply and temperature, the cells, the template, its parameters and
    its start."""
    kept = [line for line in header.split("\n") if not re.match(r"\s*\.(temp\b|param\s+vdd\s*=)", line, re.I)]
    body = inline(template, provided).split("\n")[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    return "\n".join([f"* {title}, {vdd:g} V, {temp:g} C", *kept, f".temp {temp:g}", f".param vdd={vdd:g}",
                      f'.include "{netlist}"', *body, *params, *start, ".end", ""])


def deck_text(header, netlist, vdd, temp, parameters, provided=frozenset(), start=()):
    settings = [f".param {name}={value:.12g}" for name, value in parameters.items()]
    described = ", ".join(f"{name} {value:g}" for name, value in parameters.items())
    return deck(header, netlist, TEMPLATE, f"trim run, {described}", vdd, temp, settings, provided, start)


def swept_run(place, text, temp, sweep_lines=(), sweep_saves=(), start=True, sweep=True):
    """A temperature sweep of the deck up from 0 C (rawmix/start.py), then the deck's own analysis from its end state.

    text(lines) gives the deck with lines added. The sweep's deck gets sweep_lines and also saves sweep_saves, and
    the run's deck gets the sweep's nodesets unless start is false. With sweep false the run comes alone, with
    sweep_lines. Returns the run's output and every value at the sweep's end."""
    place.mkdir(parents=True, exist_ok=True)
    swept, lines = {}, list(sweep_lines)
    if sweep:
        (place / "sweep.sp").write_text(sweep_text(text(sweep_lines), temp, sweep_saves))
        ngspice(place, "sweep.sp")
        try:
            swept = read_raw_last(place / "start_sweep.raw")
            lines = start_lines(swept, temp) if start else []
        except (MeasurementError, StartError) as error:
            raise BenchError(f"{place}: {error}") from None
    (place / "run.sp").write_text(text(lines))
    output = ngspice(place, "run.sp")
    if f"Doing analysis at TEMP = {temp:f}" not in output:
        raise BenchError(f"{place}: the run did not show {temp:g} C")
    return output, swept


def run(folder, name, header, netlist, vdd, temp, parameters, provided=frozenset()):
    """Columns of trim.txt, the lowest VCE of a conducting npn13G2 and the run's cost, for one run of the template.

    A temperature sweep up from 0 C at the first supply comes first (rawmix/start.py), and the transient's
    operating point starts from the state it reached."""
    place = folder / name
    output, swept = swept_run(place, lambda start: deck_text(header, netlist, vdd, temp, parameters, provided, start),
                              temp)
    if "v(xfe.vtail)" not in swept:
        raise BenchError(f"{place}: the temperature sweep holds no v(xfe.vtail)")
    lowest = re.search(r"(?m)^vce_min_v = (\S+)", output)
    started = re.search(r"(?m)^vtail_start_v = (\S+)", output)
    if not lowest or not started:
        raise BenchError(f"{place}: no vce_min_v or vtail_start_v was printed")
    if abs(float(started[1]) - swept["v(xfe.vtail)"]) > START_TOLERANCE:
        raise BenchError(f"{place}: the transient started with vtail at {started[1]} V, "
                         f"not at the swept {swept['v(xfe.vtail)']:.4f} V")
    try:
        return read_columns(place / "trim.txt"), float(lowest[1]), read_cost(output)
    except MeasurementError as error:
        raise BenchError(f"{place}: {error}") from None


def code_step(settle_start, settle_code):
    """Parameters of a run from code 15 to code 8, each held for its settle and a fit."""
    code_at = settle_start + FIT_WINDOW + MARGIN
    stop = code_at + CODE_EDGE + settle_code + FIT_WINDOW + MARGIN
    return {"code": FULL_CODE, "code_next": LOW_CODE, "code_at": code_at, "stop": stop}


def held(code, settle_start):
    """Parameters of a run at one code and supply, held for the settle and a fit."""
    return {"code": code, "stop": settle_start + FIT_WINDOW + MARGIN}


def held_whole(code):
    """Parameters of a run at one code and supply, held for its settle and one whole IF period at the fine step."""
    return {"code": code, "stop": WHOLE_SETTLE + 1 / F_IF, "max_step": WHOLE_STEP}


def read_supplies(columns, place):
    """Gains at the low and the high supply of a supply-step run."""
    try:
        found = fits_by_supply(columns, SETTLE_SUPPLY, SETTLE_START)
    except MeasurementError as error:
        raise BenchError(f"{place}: {error}") from None
    supplies = [supply for supply, _, _ in found]
    if len(found) != 2 or abs(supplies[0] - LOW_SUPPLY) > SUPPLY_TOLERANCE or abs(supplies[1] - HIGH_SUPPLY) > SUPPLY_TOLERANCE:
        raise BenchError(f"{place}: read supplies {', '.join(f'{value:.4f}' for value in supplies)} V, "
                         f"not {LOW_SUPPLY:g} then {HIGH_SUPPLY:g} V")
    return [(supply, gain) for supply, gain, _ in found]


def read_codes(columns, place, codes):
    """Gain of each code of a run, which must hold exactly the codes given."""
    try:
        found = fits_by_code(columns, SETTLE_CODE, SETTLE_START)
    except MeasurementError as error:
        raise BenchError(f"{place}: {error}") from None
    if sorted(found) != sorted(codes):
        raise BenchError(f"{place}: read codes {sorted(found)}, not {sorted(codes)}")
    return {code: gain for code, (gain, _) in found.items()}


def read_whole(columns, place, code):
    """Gain of the one code of a run, by Fourier integral over its last whole IF period."""
    try:
        found = gains_by_code(columns)
    except MeasurementError as error:
        raise BenchError(f"{place}: {error}") from None
    if sorted(found) != [code]:
        raise BenchError(f"{place}: read codes {sorted(found)}, not [{code}]")
    return found[code]


def trim(folder, header, netlist, provided):
    """Codes 15 and 8 at 27 C and 2.5 V in one run, the chosen code, then its gain at each drift point.

    Each drift point is a run of its own from its own temperature sweep. A supply step within one run leaves the
    gain 1.5 dB above its static value for longer than 9 ns (doc/notes/trim-bench-settling.md)."""
    costs = {}
    name = "code15_to_8_27C"
    columns, lowest, costs[name] = run(folder, name, header, netlist, TRIM_SUPPLY, TRIM_TEMP,
                                       code_step(SETTLE_START, SETTLE_CODE), provided)
    gains = read_codes(columns, folder / name, [FULL_CODE, LOW_CODE])
    full, low = gains[FULL_CODE], gains[LOW_CODE]
    code = choose_code(full, low)
    predicted = predicted_db(code, *fit(full, low))

    drift = []
    for supply, temp in DRIFT_POINTS:
        name = f"code{code:02d}_{supply:g}V_{temp:g}C"
        whole = (supply, temp) == WHOLE_POINT
        parameters = held_whole(code) if whole else held(code, SETTLE_START)
        columns, low_vce, costs[name] = run(folder, name, header, netlist, supply, temp, parameters, provided)
        lowest = min(lowest, low_vce)
        if whole:
            gain = read_whole(columns, folder / name, code)
            whole_gain = gain
        else:
            gain = read_codes(columns, folder / name, [code])[code]
        drift.append((supply, temp, gain))

    print(f"gain_full_27c_db = {full:.6g}")
    print(f"gain_code8_27c_db = {low:.6g}")
    print(f"trimmed_code = {code}")
    print(f"code {code} by the fit at {TRIM_TEMP:g} C and {TRIM_SUPPLY:g} V: {predicted:.3f} dB")
    for supply, temp, gain in drift:
        print(f"trimmed gain {gain:.3f} dB at {supply:g} V and {temp:g} C, {gain - predicted:+.3f} dB from the fit")
    gains = [gain for _, _, gain in drift]
    print(f"gain_low_db = {min(gains):.6g}")
    print(f"gain_high_db = {max(gains):.6g}")
    print(f"gain_cold_high_supply_db = {whole_gain:.6g}")
    print(f"vce_min_v = {lowest:.6g}")
    report_cost(costs)


def report_cost(costs):
    for name, cost in costs.items():
        print(f"run {name}: {cost['tran_points']} time points, {cost['iterations']} iterations, "
              f"{cost['tran_cpu_s']:.1f} CPU s in the transient")
    print_totals(list(costs.values()))


def report_settling(label, columns, start, stop):
    settled, fits = settling_after(columns, start, stop)
    for first, level, amplitude in fits:
        print(f"{label}: window from {(first - start) * 1e9:.3f} ns, DC {level * 1e3:.3f} mV, "
              f"amplitude {amplitude * 1e3:.3f} mV")
    return settled


def settling(folder, header, netlist, provided, step):
    """Long runs that measure the settle from the start and after a code step (27 C) or a supply step (SIGNOFF_TEMP)."""
    if step == "code":
        name, vdd, temp = "settling_code", TRIM_SUPPLY, TRIM_TEMP
        parameters = {"code": FULL_CODE, "code_next": LOW_CODE, "code_at": SETTLING_START_HOLD,
                      "stop": SETTLING_START_HOLD + CODE_EDGE + SETTLING_HOLD}
    else:
        try:
            code, temp = float(os.environ["SIGNOFF_CODE"]), float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"the supply settling run needs SIGNOFF_CODE and SIGNOFF_TEMP ({error})") from None
        if code not in range(1, FULL_CODE + 1):
            raise BenchError(f"code {code:g} is not a code from 1 to {FULL_CODE}")
        code = int(code)
        name, vdd = f"settling_code{code:02d}_supply_{temp:g}C", LOW_SUPPLY
        parameters = {"code": code, "vdd_next": HIGH_SUPPLY, "supply_at": SETTLING_HOLD,
                      "stop": SETTLING_HOLD + SUPPLY_EDGE + SETTLING_HOLD}
    columns, lowest, cost = run(folder, name, header, netlist, vdd, temp, parameters, provided)

    time = columns["time"]
    try:
        if step == "code":
            segments = [(start, stop) for _, start, stop in held_codes(columns)]
        else:
            segments = [(start, stop) for start, stop in supply_segments(time, columns["vsup"])
                        if stop - start > FIT_WINDOW]
        if len(segments) != 2:
            raise BenchError(f"{folder / name}: {len(segments)} held levels, not two")
        settles = {"start": report_settling("start", columns, *segments[0]),
                   step: report_settling(f"after the {step} step", columns, *segments[1])}
    except MeasurementError as error:
        raise BenchError(f"{folder / name}: {error}") from None
    for label, settle in settles.items():
        if settle is None:
            print(f"{label}: no two successive windows agree")
        else:
            print(f"settle_{label}_ns = {settle * 1e9:.6g}")
    if step == "code":
        for code, gain in read_codes(columns, folder / name, [FULL_CODE, LOW_CODE]).items():
            print(f"code {code}: {gain:.3f} dB by the bench's settles")
    else:
        for supply, gain in read_supplies(columns, folder / name):
            print(f"{supply:.3f} V: {gain:.3f} dB by the bench's settles")
    print(f"vce_min_v = {lowest:.6g}")
    report_cost({name: cost})
    if None in settles.values():
        raise BenchError(f"{folder / name}: the run is too short to show its settle")


def signoff_inputs():
    """The run's folder, the corner's header, the cells' netlist and the subcircuits it provides."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        provided = frozenset(subcircuits(netlist.read_text()))
    except (KeyError, OSError) as error:
        raise BenchError(f"needs SIGNOFF_HEADER and SIGNOFF_NETLIST ({error})") from None
    return Path(os.environ.get("SIGNOFF_DIR", ".")), header, netlist, provided


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["settling", "code"], ["settling", "supply"]):
        print("usage: python3 -m rawmix.trim_bench [settling code|supply]", file=sys.stderr)
        return 2
    try:
        folder, header, netlist, provided = signoff_inputs()
    except BenchError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 2

    # One run at a time, since signoff already gives every core a bench
    try:
        if argv:
            settling(folder, header, netlist, provided, argv[1])
        else:
            trim(folder, header, netlist, provided)
    except (BenchError, StartError, TrimError, MeasurementError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
