"""Ramp bench: the front end's currents at the end of a slow supply ramp from zero, against the swept state."""

import re
import subprocess
import sys
from pathlib import Path

from .cost import print_totals, read_log
from .measure import MeasurementError, read_raw_last
from .probes import CONDUCTING_AMPS
from .start import StartError
from .trim_bench import BenchError, deck, signoff_inputs, swept_run
from .wake_bench import corner

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "bench" / "tran_ramp.sp"
LISTED = 5


def current_errors(swept, ramped):
    """[(relative difference, device, swept, ramped)] of every collector current that conducts in either state,
    largest first.

    The difference is taken over the swept current, or over 10 uA for a device that conducts only after the ramp."""
    names = [name for name in swept if name.startswith("i(@q.") and name.endswith(".qnpn13g2[ic])")]
    if not names:
        raise BenchError("the sweep holds no collector current")
    found = []
    for name in names:
        if name not in ramped:
            raise BenchError(f"the ramp holds no {name}")
        before, after = swept[name], ramped[name]
        if max(abs(before), abs(after)) > CONDUCTING_AMPS:
            device = name[len("i(@q."):-len(".qnpn13g2[ic])")]
            found.append((abs(after - before) / max(abs(before), CONDUCTING_AMPS), device, before, after))
    if not found:
        raise BenchError("no npn13G2 conducts in either state")
    return sorted(found, reverse=True)


def node_errors(swept, ramped):
    """[(difference in V, node)] of every node in both states, largest first."""
    found = [(abs(ramped[name] - value), name) for name, value in swept.items() if name.startswith("v(") and name in ramped]
    if not found:
        raise BenchError("the sweep and the ramp share no node")
    return sorted(found, reverse=True)


def main():
    try:
        folder, header, netlist, provided = signoff_inputs()
        vdd, temp = corner()

        def text(lines):
            return deck(header, netlist, TEMPLATE, "ramp bench", vdd, temp, (), provided, lines)

        currents = re.findall(r"(?m)^\.save (@q\S+\[ic\])\s*$", text(()))
        if not currents:
            raise BenchError(f"{TEMPLATE} saves no collector current")

        # The ramp starts from zero (uic), so it takes no nodesets from the sweep
        place = folder / "ramp"
        swept_run(place, text, temp, sweep_saves=currents, start=False)
        swept = read_raw_last(place / "start_sweep.raw")
        ramped = read_raw_last(place / "ramp.raw")
        errors = current_errors(swept, ramped)
        nodes = node_errors(swept, ramped)
        costs = [read_log(place / "run.log")]
    except (BenchError, StartError, MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"ramp bench: {error}", file=sys.stderr)
        return 1

    print(f"{len(errors)} conducting npn13G2, largest differences after the ramp:")
    for error, device, before, after in errors[:LISTED]:
        print(f"  {device}: {after * 1e6:.2f} uA against {before * 1e6:.2f} uA swept, {error * 100:.3f}%")
    print(f"largest node difference: {nodes[0][1]}, {nodes[0][0] * 1e3:.3f} mV")
    print(f"current_error_pct = {errors[0][0] * 100:.6g}")
    print_totals(costs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
