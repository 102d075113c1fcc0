"""Wake bench: the front end forced awake for its reference currents, then released from power-down."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .cost import print_totals, read_log
from .measure import MeasurementError, read_columns
from .post import wake_time
from .probes import NetlistError, read_device_lines
from .start import StartError
from .trim_bench import START_TOLERANCE, BenchError, deck, signoff_inputs, swept_run

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "bench" / "tran_wake.sp"
FORCE = ROOT / "bench" / "bias_nodeset.inc"
FORCED_STOP = "100n"
HOLD = 100e-9
VCE_LIMIT = 1.5
STARTED_NODES = ("ifp", "ifn", "vtail")


def corner():
    """Supply and temperature of the corner that signoff runs."""
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"needs SIGNOFF_VDD and SIGNOFF_TEMP as numbers ({error})") from None


def read_run(place, swept):
    """Columns of wake.txt and wake_tails.txt, after a check that the run started at the sweep's end state if it
    had one."""
    try:
        columns = read_columns(place / "wake.txt")
        tails = read_columns(place / "wake_tails.txt")
    except MeasurementError as error:
        raise BenchError(f"{place}: {error}") from None
    if not np.array_equal(tails["time"], columns["time"]):
        raise BenchError(f"{place}: wake.txt and wake_tails.txt differ in time")
    for name in STARTED_NODES if swept else ():
        if name not in columns:
            raise BenchError(f"{place}: wake.txt has no column {name}")
        node = f"v(xfe.{name})" if name == "vtail" else f"v({name})"
        if abs(columns[name][0] - swept.get(node, np.inf)) > START_TOLERANCE:
            raise BenchError(f"{place}: the run started with {name} at {columns[name][0]:.4f} V, "
                             f"not at the swept {swept.get(node, np.nan):.4f} V")
    return columns | tails


def reference(columns):
    """Every current at the end of the forced run."""
    currents = {name: float(values[-1]) for name, values in columns.items() if name.startswith("i_")}
    if not currents:
        raise BenchError("the forced run wrote no current")
    return currents


def released_columns(columns, forced):
    """The released run's data with each forced current beside it, as wake_time reads them."""
    found = dict(columns)
    for name in [name for name in columns if name.startswith("i_")]:
        if name not in forced:
            raise BenchError(f"current {name} has no forced value")
        found[f"f_{name[2:]}"] = np.full_like(columns[name], forced[name])
    return found


def edge_figures(output, limit=VCE_LIMIT):
    """Highest VCE of a conducting npn13G2 with its device, or None if none conducts, and every device above limit,
    highest first."""
    try:
        devices = read_device_lines(output)
    except NetlistError as error:
        raise BenchError(f"the released run: {error}") from None
    if not devices:
        return None, []
    highest = max(devices, key=lambda device: device[1])
    over = sorted((device for device in devices if device[1] > limit), key=lambda device: -device[1])
    return highest, over


def main():
    try:
        folder, header, netlist, provided = signoff_inputs()
        vdd, temp = corner()
        # --at start=0 leaves the sweep out, so the plain search for the operating point can be timed
        sweep = float(os.environ.get("SIGNOFF_START", "1")) != 0
        force = [line for line in FORCE.read_text().split("\n") if line.lower().startswith(".nodeset")]

        def text(params):
            return lambda lines: deck(header, netlist, TEMPLATE, "wake bench", vdd, temp, params, provided, lines)

        # The forced run first, then the release, one at a time
        place = folder / "forced"
        output, swept = swept_run(place, text([".param released=0", f".param stop={FORCED_STOP}"]), temp, force,
                                   sweep=sweep)
        forced = reference(read_run(place, swept))
        place = folder / "released"
        output, swept = swept_run(place, text([".param released=1"]), temp, sweep=sweep)
        columns = released_columns(read_run(place, swept), forced)
        seconds, reason = wake_time(columns, hold=HOLD)
        highest, over = edge_figures(output)
        costs = [read_log(folder / run / "run.log") for run in ("forced", "released")]
    except (BenchError, StartError, MeasurementError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"wake bench: {error}", file=sys.stderr)
        return 1

    print(f"wake-up: {reason}")
    print(f"t_wake_ns = {seconds * 1e9:.6g}")

    # No device conducting leaves the row without a figure, which fails it
    if highest is None:
        print("no npn13G2 conducts above 10 uA in the released run, so the pd edges give no VCE")
    else:
        print(f"highest VCE on the pd edges: {highest[0]}, {highest[1]:.3f} V at {highest[2] * 1e3:.3f} mA")
        for path, vce, current in over:
            print(f"above {VCE_LIMIT:g} V: {path} {vce:.3f} V at {current * 1e3:.3f} mA")
        print(f"vce_max_v = {highest[1]:.6g}")
        print(f"vce_over_count = {len(over)}")
    print_totals(costs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
