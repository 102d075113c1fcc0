"""Simulation cost of a run, from the lines of ngspice's `rusage totiter traniter tranpoints trantime`.

ngspice adds up its transient counts over every analysis of a circuit, so one rusage after the deck's last analysis
gives the whole run. The counts do not depend on the machine, the seconds do."""

import re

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


def read_log(path):
    try:
        text = open(path, encoding="utf-8", errors="replace").read()
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    return read_cost(text)


def totals(costs):
    """Figures of a bench of several runs: the sums, and the points of its longest run."""
    if not costs:
        raise MeasurementError("no run was counted")
    figures = {key: sum(cost[key] for cost in costs) for key in LINES}
    figures["tran_points_max"] = max(cost["tran_points"] for cost in costs)
    return figures
