"""Start a deck's analysis from a DC sweep of temperature up from 0 C.

At 70 C the operating-point search often misses the running state, which it finds at 0 C. A deck whose first
.control block runs `python3 -m rawmix.start $inputdir` by shell, then `source restart.sp` and `quit`, gets its
analysis run on restart.sp: the same deck without that block, with nodesets on every circuit node at the end of a
sweep that follows the running state from 0 C up to the deck's own temperature in 0.5 C steps, each from the
last."""

import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasurementError, read_raw_last

SWEEP_FROM = 0.0
SWEEP_STEP = 0.5
CALL = "python3 -m rawmix.start"
CONTROL = re.compile(r"(?ms)^\.control\n.*?^\.endc\n")
TEMPERATURE = re.compile(r"(?mi)^\.temp\s+(\S+)\s*$")


class StartError(RuntimeError):
    """The sweep could not be run or read."""


def sweep_text(deck, temp, saves=()):
    """The deck with its control blocks replaced by the temperature sweep, written as an ASCII raw file.

    The sweep starts cold because at slow and 2.375 V the search fails at 27 C and converges at 0 C. It saves every
    node, since the nodesets taken from it must cover the whole circuit, and the device quantities in saves."""
    if len(TEMPERATURE.findall(deck)) != 1 or not CONTROL.search(deck):
        raise StartError("the deck needs exactly one .temp and a .control block")
    first = min(temp, SWEEP_FROM)
    steps = max(1, round((temp - first) / SWEEP_STEP))
    sweep = (f".control\nset num_threads=1\ndc temp {first:g} {temp:g} {(temp - first) / steps or 1:.9g}\n"
             "set filetype=ascii\nwrite start_sweep.raw\n.endc\n")
    text = TEMPERATURE.sub(f".temp {first:g}", CONTROL.sub("", deck))
    text = re.sub(r"(?mi)^\.(save|ic)\b.*\n(\+.*\n)*", "", text)
    if saves:
        sweep = "\n".join([".save all", *(f".save {name}" for name in saves), sweep])
    return re.sub(r"(?mi)^\.end\s*$", sweep + ".end", text, count=1)


def start_lines(values, temp):
    """Nodesets at the sweep's end state, every circuit node but the devices' own internal ones."""
    if abs(values.get("temp-sweep", -300.0) - temp) > 1e-6:
        raise StartError(f"the temperature sweep stopped short of {temp:g} C")
    lines = [f".nodeset {name}={value:.9g}" for name, value in values.items() if name.startswith("v(") and "#" not in name]
    if not lines:
        raise StartError("the temperature sweep holds no node voltage")
    return ["* start of the operating-point search, from the temperature sweep", *lines]


def restart_text(deck, lines):
    """The deck without its start block and its own nodesets, with the sweep's nodesets added."""
    first = CONTROL.search(deck)
    if not first or CALL not in first[0]:
        raise StartError(f"the deck's first .control block does not call {CALL.split()[-1]}")
    text = deck[:first.start()] + deck[first.end():]
    text = re.sub(r"(?mi)^\.nodeset\b.*\n(\+.*\n)*", "", text)
    return re.sub(r"(?mi)^\.end\s*$", "\n".join(lines) + "\n.end", text, count=1)


def find_deck(folder):
    """The one deck in the folder whose first .control block calls this module."""
    found = []
    for path in sorted(Path(folder).glob("*.sp")):
        first = CONTROL.search(path.read_text())
        if first and CALL in first[0]:
            found.append(path)
    if len(found) != 1:
        raise StartError(f"{folder} holds {len(found)} decks that call {CALL.split()[-1]}, not one")
    return found[0]


FAILURE = re.compile(r"(?m)^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted")
REASON = re.compile(r"(?mi)^.*(error|fatal|failed|too small|aborted|singular|iteration limit).*$")


def failure_reason(output, count=4):
    """The first few distinct lines of an ngspice log that say why it failed."""
    lines = []
    for match in REASON.finditer(output):
        line = " ".join(match[0].split())
        if line not in lines:
            lines.append(line)
    return "; ".join(lines[:count]) or "no reason printed"


def ngspice(folder, deck, timeout=3600):
    """Run one deck in its folder, keep its log beside it and return its output; any error stops the caller."""
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout)
    (Path(folder) / deck).with_suffix(".log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILURE.search(done.stdout):
        raise StartError(f"ngspice failed on {Path(folder) / deck}: {failure_reason(done.stdout + done.stderr)}")
    return done.stdout


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m rawmix.start DECK_FOLDER", file=sys.stderr)
        return 2
    stale = Path(argv[0]) / "restart.sp"
    try:
        stale.unlink(missing_ok=True)
        deck_path = find_deck(argv[0])
        deck = deck_path.read_text()
        found = TEMPERATURE.findall(deck)
        if len(found) != 1:
            raise StartError(f"{deck_path} needs exactly one .temp")
        temp = float(found[0])
        folder = deck_path.parent
        (folder / "start_sweep.sp").write_text(sweep_text(deck, temp))
        ngspice(folder, "start_sweep.sp", timeout=1800)
        lines = start_lines(read_raw_last(folder / "start_sweep.raw"), temp)
        (folder / "restart.sp").write_text(restart_text(deck, lines))
    except (StartError, MeasurementError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"rawmix.start: {error}", file=sys.stderr)
        return 1
    print(f"start: swept {min(temp, SWEEP_FROM):g} to {temp:g} C, {len(lines) - 1} nodesets")
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
