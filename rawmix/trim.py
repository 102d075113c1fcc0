"""Gain trim: pick the code from the gain at full code and at code 8."""

import argparse
import math
import sys

FULL_CODE = 15
LOW_CODE = 8
TARGET_DB = 10.0


class TrimError(ValueError):
    """The two gains can't give a code."""


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name} gain {value!r} is not a number") from None
    if not math.isfinite(number):
        raise TrimError(f"{name} gain {value!r} is not finite")
    return number


def fit(full_db, code8_db):
    """Slope and offset of the voltage gain as a straight line in the number of units on."""
    full_db, code8_db = _number(full_db, "full-code"), _number(code8_db, "code-8")
    if code8_db >= full_db:
        raise TrimError(f"code-8 gain {code8_db:g} dB is not below full-code gain {full_db:g} dB")
    full, low = 10 ** (full_db / 20), 10 ** (code8_db / 20)
    slope = (full - low) / (FULL_CODE - LOW_CODE)
    return slope, full - slope * FULL_CODE


def predicted_db(code, slope, offset):
    gain = slope * code + offset
    return 20 * math.log10(gain) if gain > 0 else -math.inf


def choose_code(full_db, code8_db, target_db=TARGET_DB):
    """The code whose predicted gain lies nearest the target, in dB."""
    slope, offset = fit(full_db, code8_db)
    target_db = _number(target_db, "target")
    target = 10 ** (target_db / 20)
    lowest, highest = slope + offset, slope * FULL_CODE + offset
    if not lowest <= target <= highest:
        reach = f"{predicted_db(1, slope, offset):.2f} to {predicted_db(FULL_CODE, slope, offset):.2f} dB"
        raise TrimError(f"target {target_db:g} dB is outside the reachable range, {reach}")
    return min(range(1, FULL_CODE + 1), key=lambda code: abs(predicted_db(code, slope, offset) - target_db))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rawmix.trim", description="Pick the trim code from two measured gains.")
    parser.add_argument("--full", required=True, help="conversion gain at code 15, dB")
    parser.add_argument("--code8", required=True, help="conversion gain at code 8, dB")
    parser.add_argument("--target", default=str(TARGET_DB), help="gain wanted, dB (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        code = choose_code(args.full, args.code8, args.target)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    slope, offset = fit(args.full, args.code8)
    print(f"code = {code}")
    print(f"predicted_gain_db = {predicted_db(code, slope, offset):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
