"""Shortest LO-on window of the power-down bench, from long runs' pd_on.txt."""

import sys
from pathlib import Path

from .measure import F_LO, MeasurementError, average, earliest_window, read_columns

REFERENCE_FROM = 20e-9
REFERENCE_TO = 25e-9
TOLERANCE_UA = 0.02
# The row takes a supply current that reads zero or below for a missing sign, so the window must read above zero
# 47 LO periods, and bench lengths to 0.1 ns
LENGTH_STEP = 47 / F_LO
END_STEP = 0.1e-9


def read_run(path):
    columns = read_columns(Path(path))
    if "time" not in columns or "drawn_ua" not in columns:
        raise MeasurementError(f"{path} has no time and drawn_ua columns")
    time, drawn = columns["time"], columns["drawn_ua"]
    return time, drawn, average(time, drawn, REFERENCE_FROM, REFERENCE_TO)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m rawmix.pd_window PD_ON_TXT...", file=sys.stderr)
        return 2
    try:
        runs = [read_run(path) for path in argv]
        start, stop = earliest_window(runs, TOLERANCE_UA, LENGTH_STEP, END_STEP, floor=0.0)
        readings = [average(time, drawn, start, stop) for time, drawn, _ in runs]
    except MeasurementError as error:
        print(f"pd window: {error}", file=sys.stderr)
        return 1
    print(f"window_from_ns = {start * 1e9:.6g}")
    print(f"window_to_ns = {stop * 1e9:.6g}")
    for path, (time, drawn, reference), reading in zip(argv, runs, readings):
        print(f"{path}: {reference:.4f} uA over 20 to 25 ns, {reading:.4f} uA in the window")
        later = [average(time, drawn, end - (stop - start), end) for end in [stop + k * 1e-10 for k in range(int((time[-1] - stop) / 1e-10) + 1)]]
        print(f"{path}: later windows of its length from {min(later):.4f} to {max(later):.4f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
