"""Trim bench: the trim search on the transistors at one process corner, then the drift of the chosen code."""

import os
import re
import sys
from pathlib import Path

from .measure import MeasurementError, fits_by_code, read_columns, read_raw_last
from .start import StartError, ngspice, start_lines, sweep_text
from .trim import FULL_CODE, LOW_CODE, TrimError, choose_code

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "bench" / "tran_trim.sp"
TRIM_POINT = (2.5, 27.0)
DRIFT_POINTS = [(2.375, 0.0), (2.375, 70.0), (2.625, 0.0), (2.625, 70.0)]

# How far the transient may start from the sweep's end state
START_TOLERANCE = 0.002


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


def deck_text(header, netlist, code, vdd, temp, provided=frozenset(), start=()):
    return deck(header, netlist, TEMPLATE, f"trim run, code {code}", vdd, temp, [f".param code={code}"], provided, start)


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


def run(folder, header, netlist, code, vdd, temp, provided=frozenset()):
    """Gain in dB and the lowest VCE of a conducting npn13G2, at one code, supply and temperature.

    A temperature sweep up from 0 C comes first (rawmix/start.py), and the transient's operating point starts from
    the state it reached."""
    place = folder / f"code{code:02d}_{vdd:g}V_{temp:g}C"
    output, swept = swept_run(place, lambda start: deck_text(header, netlist, code, vdd, temp, provided, start), temp)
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
        found = fits_by_code(read_columns(place / "trim.txt"))
    except MeasurementError as error:
        raise BenchError(f"{place}: {error}") from None
    if list(found) != [code]:
        raise BenchError(f"{place}: read codes {sorted(found)}, not {code}")
    return found[code][0], float(lowest[1])


def signoff_inputs():
    """The run's folder, the corner's header, the cells' netlist and the subcircuits it provides."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        provided = frozenset(subcircuits(netlist.read_text()))
    except (KeyError, OSError) as error:
        raise BenchError(f"needs SIGNOFF_HEADER and SIGNOFF_NETLIST ({error})") from None
    return Path(os.environ.get("SIGNOFF_DIR", ".")), header, netlist, provided


def main():
    try:
        folder, header, netlist, provided = signoff_inputs()
    except BenchError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 2

    # One run at a time, since signoff already gives every core a bench
    try:
        full, low = (run(folder, header, netlist, code, *TRIM_POINT, provided) for code in (FULL_CODE, LOW_CODE))
        code = choose_code(full[0], low[0])
        drift = [run(folder, header, netlist, code, *point, provided) for point in DRIFT_POINTS]
    except (BenchError, StartError, TrimError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1

    print(f"gain_full_27c_db = {full[0]:.6g}")
    print(f"gain_code8_27c_db = {low[0]:.6g}")
    print(f"trimmed_code = {code}")
    for (vdd, temp), (gain, _) in zip(DRIFT_POINTS, drift):
        print(f"trimmed gain {gain:.3f} dB at {vdd:g} V and {temp:g} C")
    gains = [gain for gain, _ in drift]
    print(f"gain_low_db = {min(gains):.6g}")
    print(f"gain_high_db = {max(gains):.6g}")
    print(f"vce_min_v = {min(lowest for _, lowest in [full, low, *drift]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
