"""Simulation cost of a run, from the lines of ngspice's `rusage totiter traniter tranpoints trantime`.

ngspice adds up its transient counts over every analysis of a circuit, so one rusage after the deck's last analysis
gives the whole run. The counts do not depend on the machine, the seconds do."""

import re
import resource
import sys
from pathlib import Path

from .measure import MeasurementError

RUSAGE = "rusage totiter traniter tranpoints trantime"
LINES = {
    "iterations": "Total iterations",
    "tran_iterations": "Transient iterations",
    "tran_points": "Transient timepoints",
    "tran_cpu_s": "Transient analysis time",
}


def read_cost(text):
    """Counts of the last rusage in an ngspice log: iterations, transient iterations and points, and CPU seconds."""
    found = {}
    for key, label in LINES.items():
        values = re.findall(rf"(?m)^{label}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise MeasurementError(f"the log has no '{label}' line of rusage")
        try:
            found[key] = float(values[-1])
        except ValueError:
            raise MeasurementError(f"'{label} = {values[-1]}' is not a number") from None
        if not found[key] >= 0:
            raise MeasurementError(f"'{label} = {values[-1]}' is negative")
    for key in ("iterations", "tran_iterations", "tran_points"):
        if not found[key].is_integer():
            raise MeasurementError(f"'{LINES[key]} = {found[key]:g}' is not a count")
        found[key] = int(found[key])
    return found


def read_costs(text):
    """Counts of every rusage in an ngspice log, for a deck that resets its circuit before each analysis."""
    found = {key: re.findall(rf"(?m)^{label}\s*=\s*(\S+)\s*$", text) for key, label in LINES.items()}
    counts = {len(values) for values in found.values()}
    if counts != {max(counts)} or not max(counts):
        raise MeasurementError("the log's rusage lines are missing or incomplete")
    blocks = []
    for index in range(max(counts)):
        block = "\n".join(f"{LINES[key]} = {values[index]}" for key, values in found.items())
        blocks.append(read_cost(block))
    return blocks


def read_text(path):
    try:
        return open(path, encoding="utf-8", errors="replace").read()
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error}") from None


def read_log(path):
    return read_cost(read_text(path))


def totals(costs):
    """Figures of a bench of several runs: the sums, and the points of its longest run."""
    if not costs:
        raise MeasurementError("no run was counted")
    figures = {key: sum(cost[key] for cost in costs) for key in LINES}
    figures["tran_points_max"] = max(cost["tran_points"] for cost in costs)
    return figures


def print_totals(costs):
    """Print a command bench's totals over its runs, and the CPU seconds of every process it started, as name = number."""
    for name, value in totals(costs).items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.6g}")


FIGURE = re.compile(r"(?m)^(tran_points|tran_points_max|tran_iterations|tran_cpu_s)\s*=\s*(\S+)\s*$")


def printed(text):
    """The cost figures that a bench printed as name = number, or {} if it printed none."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasurementError(f"'{name} = {value}' is not a number") from None
    if found and set(found) != {"tran_points", "tran_points_max", "tran_iterations", "tran_cpu_s"}:
        raise MeasurementError(f"the cost figures are incomplete: {sorted(found)}")
    return found


def table(folder):
    """Rows (run, points, longest run's points, iterations, CPU s) for every run under a signoff out folder.

    A run is a folder whose post.log, run.log or command.log (a command bench's) prints the cost figures; its path
    below the folder names the bench, corner and sample."""
    folder = Path(folder)
    rows = []
    logs = ("run.log", "post.log", "command.log")
    for run in sorted({log.parent for name in logs for log in folder.rglob(name)}):
        found = {}
        for name in logs:
            if (run / name).is_file():
                found.update(printed((run / name).read_text(encoding="utf-8", errors="replace")))
        if found:
            rows.append((str(run.relative_to(folder)), int(found["tran_points"]), int(found["tran_points_max"]),
                         int(found["tran_iterations"]), found["tran_cpu_s"]))
    if not rows:
        raise MeasurementError(f"no run under {folder} printed its cost")
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m rawmix.cost OUT_FOLDER ...", file=sys.stderr)
        return 2
    try:
        rows = [row for folder in argv for row in table(folder)]
    except MeasurementError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print("| Run | Time points | Longest run | Newton iterations | CPU s |")
    print("|---|---|---|---|---|")
    for run, points, longest, iterations, seconds in rows:
        print(f"| {run} | {points:,} | {longest:,} | {iterations:,} | {seconds:.0f} |")
    print(f"| all | {sum(row[1] for row in rows):,} | {max(row[2] for row in rows):,} | "
          f"{sum(row[3] for row in rows):,} | {sum(row[4] for row in rows):.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
