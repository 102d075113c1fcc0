"""Gain at every trim code, built from the IF phasors of code 0 and the four single-slice codes.

Each slice is taken to add its own IF phasor to what the rest of the mixer gives, which holds as far as the quads,
tails and loads do not move with the code. Code n is then code 0's complex gain plus, for every slice that n switches
on, that slice's single-slice gain less code 0's. The figures compared here are gains in dB and the steps between
codes."""

import argparse
import cmath
import math
import sys
from pathlib import Path

from .measure import (F_IF, F_LO, FIT_WINDOW, MeasurementError, held_codes, _incident, fit_tone, phasors_by_code,
                      read_columns, smallest_step)

SLICES = (1, 2, 4, 8)
FULL = 15
CODES = range(16)
LIMIT_DB = 0.05


def build(measured):
    """Complex gain at codes 0 to 15 from the measured complex gains of code 0 and the single-slice codes."""
    for code in (0, *SLICES):
        if code not in measured:
            raise MeasurementError(f"code {code} was not measured, so no code can be built")
        value = measured[code]
        if not isinstance(value, (int, float, complex)) or not cmath.isfinite(value):
            raise MeasurementError(f"code {code} has no finite complex gain: {value!r}")
    base = complex(measured[0])
    built = {}
    for code in CODES:
        built[code] = base + sum(complex(measured[one]) - base for one in SLICES if code & one)
    return built


def gains_db(phasors):
    """Gain in dB of each complex gain."""
    found = {}
    for code, value in phasors.items():
        if not abs(value) > 0:
            raise MeasurementError(f"code {code} has no gain")
        found[code] = 20 * math.log10(abs(value))
    return found


def steps_db(gains):
    """Rise of gain from each code to the next."""
    smallest_step(gains)
    return {code: gains[code + 1] - gains[code] for code in sorted(gains)[:-1]}


def superposition(measured):
    """Gains in dB of the 16 built codes, and the built and the measured code 15."""
    if FULL not in measured:
        raise MeasurementError(f"code {FULL} was not measured, so the built code {FULL} can't be checked")
    built = gains_db(build(measured))
    return built, built[FULL], gains_db({FULL: measured[FULL]})[FULL]


def measured_codes(folder):
    """Complex gain of every code read in the codes*.txt files under a folder; a code read twice is an error."""
    paths = sorted(Path(folder).rglob("codes*.txt"))
    if not paths:
        raise MeasurementError(f"{folder} holds no codes*.txt")
    found, where = {}, {}
    for path in paths:
        for code, (ratio, _) in phasors_by_code(read_columns(path)).items():
            if code in found:
                raise MeasurementError(f"code {code} is read in both {where[code]} and {path}")
            found[code], where[code] = ratio, path
    return found


def compare_steps(reference, candidate):
    """Rows (code, reference step, candidate step, difference) of the built codes' steps."""
    before = steps_db(gains_db(build(reference)))
    after = steps_db(gains_db(build(candidate)))
    return [(code, before[code], after[code], after[code] - before[code]) for code in before]


def compare_codes(measured, built_from):
    """Rows (code, built gain, measured gain, difference) for every code 0 to 15."""
    missing = [code for code in CODES if code not in measured]
    if missing:
        raise MeasurementError(f"codes not measured: {missing}")
    built = gains_db(build(built_from))
    gains = gains_db({code: measured[code] for code in CODES})
    return [(code, built[code], gains[code], built[code] - gains[code]) for code in CODES]


def settling_rows(columns, step=0.5e-9):
    """Rows (code, window start after the code's start, gain in dB, IF DC in V) of 3 ns fits stepped through each code."""
    rows = []
    for code, start, stop in held_codes(columns):
        count = int((stop - start - FIT_WINDOW - 1 / F_LO) / step + 1e-9) + 1
        for index in range(max(count, 0)):
            first = start + 0.5 / F_LO + index * step
            level, output = fit_tone(columns["time"], columns["vif"], F_IF, first, first + FIT_WINDOW)
            rows.append((code, first - start, 20 * math.log10(abs(output) / _incident(columns, first, first + FIT_WINDOW)), level))
    if not rows:
        raise MeasurementError(f"no code was held for {FIT_WINDOW:g} s")
    return rows


def report(rows, headings, limit):
    print(" ".join(f"{heading:>12}" for heading in headings))
    for code, first, second, difference in rows:
        print(f"{code:>12d} {first:>12.3f} {second:>12.3f} {difference:>+12.3f}")
    worst = max(rows, key=lambda row: abs(row[3]))
    verdict = "within" if abs(worst[3]) <= limit else "over"
    print(f"largest difference {worst[3]:+.3f} dB at code {worst[0]}, {verdict} {limit:g} dB")
    return abs(worst[3]) <= limit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rawmix.codes")
    parser.add_argument("--limit", type=float, default=LIMIT_DB, help="largest difference allowed, dB")
    commands = parser.add_subparsers(dest="command", required=True)
    steps = commands.add_parser("steps", help="built code steps of two runs of the codes deck")
    steps.add_argument("reference")
    steps.add_argument("candidate")
    codes = commands.add_parser("codes", help="every code measured against the codes built from another run")
    codes.add_argument("built")
    codes.add_argument("measured")
    settling = commands.add_parser("settling", help="3 ns fits stepped through every code of each run under a folder")
    settling.add_argument("folder")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "settling":
            paths = sorted(Path(arguments.folder).rglob("codes.txt"))
            if not paths:
                raise MeasurementError(f"{arguments.folder} holds no codes.txt")
            for path in paths:
                print(path)
                print(f"{'code':>6} {'fit from ns':>12} {'gain dB':>10} {'IF DC mV':>10}")
                for code, delay, gain, level in settling_rows(read_columns(path)):
                    print(f"{code:>6d} {delay * 1e9:>12.2f} {gain:>10.3f} {level * 1e3:>10.3f}")
            return 0
        if arguments.command == "steps":
            rows = compare_steps(measured_codes(arguments.reference), measured_codes(arguments.candidate))
            headings = ("step from", "reference dB", "candidate dB", "difference")
        else:
            rows = compare_codes(measured_codes(arguments.measured), measured_codes(arguments.built))
            headings = ("code", "built dB", "measured dB", "difference")
    except MeasurementError as error:
        print(f"rawmix.codes: {error}", file=sys.stderr)
        return 1
    return 0 if report(rows, headings, arguments.limit) else 1


if __name__ == "__main__":
    sys.exit(main())
