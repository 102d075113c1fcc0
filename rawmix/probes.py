"""Collector-emitter probes of every npn13G2 in a SPICE hierarchy, written for ngspice."""

import argparse
import re
import sys
from pathlib import Path

# A device counts as conducting above 10 uA, 1% of a mixer unit's current
CONDUCTING_AMPS = 10e-6


class NetlistError(ValueError):
    """The netlist can't be read."""


def read_subcircuits(paths):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in the files, names in lower case."""
    found = {}
    for path in paths:
        try:
            text = open(path, encoding="utf-8").read()
        except OSError as error:
            raise NetlistError(f"can't read {path}: {error}") from None
        # xschem comments out the .subckt and .ends lines of the schematic it netlists
        text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)\b", r"\1", text)
        text = re.sub(r"\n\*?\+", " ", text)
        current = None
        for number, line in enumerate(text.split("\n"), 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            first = words[0].lower()
            if first == ".subckt":
                if current or len(words) < 2:
                    raise NetlistError(f"{path}:{number}: .subckt inside another, or with no name")
                current = words[1].lower()
                found[current] = ([word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"], [])
            elif first == ".ends":
                if not current:
                    raise NetlistError(f"{path}:{number}: .ends with no .subckt")
                current = None
            elif current and first.startswith("x"):
                plain = [word.lower() for word in words[1:] if "=" not in word]
                if not plain:
                    raise NetlistError(f"{path}:{number}: instance {words[0]} names no subcircuit")
                found[current][1].append((first, plain[:-1], plain[-1]))
        if current:
            raise NetlistError(f"{path}: .subckt {current} has no .ends")
    return found


def transistors(subcircuits, top, prefix, nodes):
    """(instance path, collector, base, emitter) of every npn13G2 under top, with hierarchical node names.

    prefix is the bench's instance of top, and nodes are the bench's nodes on its ports."""
    if top not in subcircuits:
        raise NetlistError(f"no .subckt {top}")
    ports = subcircuits[top][0]
    if len(nodes) != len(ports):
        raise NetlistError(f"{len(nodes)} nodes given for the {len(ports)} ports of {top}")
    found = []

    def walk(name, path, mapping):
        for instance, nodes, model in subcircuits[name][1]:
            here = f"{path}.{instance}"
            placed = [mapping.get(node, node if node in ("0", "gnd!") else f"{path}.{node}") for node in nodes]
            if model == "npn13g2":
                if len(placed) != 4:
                    raise NetlistError(f"{here} has {len(placed)} nodes, not c b e s")
                # A device with its base on its emitter is a junction capacitor, not a transistor
                if placed[1] != placed[2]:
                    found.append((here, *placed[:3]))
            elif model in subcircuits:
                inner = subcircuits[model][0]
                if len(inner) != len(placed):
                    raise NetlistError(f"{here} gives {len(placed)} nodes to {model}, which has {len(inner)} ports")
                walk(model, here, dict(zip(inner, placed)))

    walk(top, prefix, dict(zip(ports, [node.lower() for node in nodes])))
    if not found:
        raise NetlistError(f"no npn13G2 under {top}")
    return found


def _voltage(node):
    return "0" if node == "0" else f"v({node})"


def collector_current(path):
    """The kit's npn13G2 subcircuit holds one VBIC device, Qnpn13G2."""
    return f"@q.{path}.qnpn13g2[ic]"


def save_lines(devices):
    nodes = sorted({node for _, collector, _, emitter in devices for node in (collector, emitter)} - {"0"})
    return [f".save v({node})" for node in nodes] + [f".save {collector_current(path)}" for path, *_ in devices]


def control_lines(devices):
    """ngspice commands that print vce_max_v, vce_min_v and conducting_npn, and the devices that set them."""
    lines = ["let vce_max_v = 0", "let vce_min_v = 10", "let conducting_npn = 0", "set vce_max_at = none", "set vce_min_at = none"]
    for path, collector, _, emitter in devices:
        lines += [
            f"let vce = {_voltage(collector)} - {_voltage(emitter)}",
            f"let on = {collector_current(path)} gt {CONDUCTING_AMPS}",
            "let high = vecmax(vce * on)",
            "let low = vecmin(vce + 10 * (1 - on))",
            "if vecmax(on) > 0",
            "let conducting_npn = conducting_npn + 1",
            "end",
            "if high > vce_max_v",
            "let vce_max_v = high",
            f"set vce_max_at = {path}",
            "end",
            "if low < vce_min_v",
            "let vce_min_v = low",
            f"set vce_min_at = {path}",
            "end",
        ]
    lines += ["print vce_max_v vce_min_v conducting_npn", "echo highest VCE at $vce_max_at and lowest at $vce_min_at"]
    return lines


def device_lines(devices):
    """ngspice commands that print, for every npn13G2 that conducts, its highest VCE while conducting and its
    collector current at that moment, one line each: npn PATH vce VOLTS ic AMPS."""
    lines = []
    for path, collector, _, emitter in devices:
        lines += [
            f"let vce = {_voltage(collector)} - {_voltage(emitter)}",
            f"let on = {collector_current(path)} gt {CONDUCTING_AMPS}",
            "if vecmax(on) > 0",
            "let high = vecmax(vce * on)",
            f"let current = vecmax({collector_current(path)} * on * ((vce * on) ge high))",
            f"echo npn {path} vce $&high ic $&current",
            "end",
        ]
    return lines


DEVICE_LINE = re.compile(r"(?m)^npn (\S+) vce (\S+) ic (\S+)\s*$")


def read_device_lines(text):
    """[(path, VCE, current)] from the lines that device_lines prints, empty if no device conducts; a garbled line
    is an error."""
    found = []
    for path, vce, current in DEVICE_LINE.findall(text):
        try:
            found.append((path, float(vce), float(current)))
        except ValueError:
            raise NetlistError(f"device {path}: '{vce}' or '{current}' is not a number") from None
    if len(re.findall(r"(?m)^npn ", text)) != len(found):
        raise NetlistError("a device line can't be read")
    return found


def tail_lines(devices, base, data):
    """.save and .control lines for every npn13G2 whose base is on node base: current i_tailN, written to data."""
    tails = [path for path, _, node, _ in devices if node == base]
    if not tails:
        raise NetlistError(f"no npn13G2 has its base on {base}")
    saves = [f".save {collector_current(path)}" for path in tails]
    lets = [f"let i_tail{number} = {collector_current(path)}" for number, path in enumerate(tails, 1)]
    names = " ".join(f"i_tail{number}" for number in range(1, len(tails) + 1))
    return saves, [*lets, "set wr_singlescale", "set wr_vecnames", f"wrdata {data} {names}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rawmix.probes", description=__doc__)
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--top", required=True, help="subcircuit to walk")
    parser.add_argument("--prefix", required=True, help="its instance name in the benches")
    parser.add_argument("--nodes", required=True, help="the benches' nodes on its ports, in order")
    parser.add_argument("--save", required=True, help="file for the .save lines")
    parser.add_argument("--control", required=True, help="file for the .control commands")
    parser.add_argument("--devices", help="also write the commands that print every conducting device's highest VCE")
    parser.add_argument("--tails", nargs=2, metavar=("BASE", "STEM"),
                        help="also write STEM.save and STEM.ctl for every npn13G2 with its base on BASE, written to STEM.txt")
    args = parser.parse_args(argv)
    try:
        devices = transistors(read_subcircuits(args.netlists), args.top.lower(), args.prefix.lower(), args.nodes.split())
    except NetlistError as error:
        print(f"probes: {error}", file=sys.stderr)
        return 2
    note = "* Generated by rawmix/probes.py from the netlists; do not edit\n"
    with open(args.save, "w", encoding="utf-8") as stream:
        stream.write(note + "\n".join(save_lines(devices)) + "\n")
    with open(args.control, "w", encoding="utf-8") as stream:
        stream.write(note + "\n".join(control_lines(devices)) + "\n")
    if args.devices:
        with open(args.devices, "w", encoding="utf-8") as stream:
            stream.write(note + "\n".join(device_lines(devices)) + "\n")
    if args.tails:
        base, stem = args.tails
        try:
            saves, lets = tail_lines(devices, base.lower(), f"{Path(stem).name}.txt")
        except NetlistError as error:
            print(f"probes: {error}", file=sys.stderr)
            return 2
        for suffix, lines in (("save", saves), ("ctl", lets)):
            with open(f"{stem}.{suffix}", "w", encoding="utf-8") as stream:
                stream.write(note + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
