"""Series R and L of the core's LO and RF feeds, measured on the drawn layout: python3 layout/feeds.py [GDS [EXTRACTED]]"""

import os
import re
import sys
from collections import defaultdict

import klayout.db as db

LAYERS = {"TopMetal2": (134, 0), "TopVia2": (133, 0), "TopMetal1": (126, 0), "TopVia1": (125, 0),
          "Metal5": (67, 0), "Via4": (66, 0), "Metal4": (50, 0), "Via3": (49, 0)}
MAGIC_NAMES = {"TopMetal2": "metal7", "TopMetal1": "metal6", "Metal5": "metal5", "Metal4": "metal4",
               "TopVia2": "via6", "TopVia1": "via5", "Via4": "via4", "Via3": "via3"}
LABELS = (134, 25)
PH_PER_UM = 0.5
PHASES = ("lop", "lon", "rfp", "rfm")
TOP = "mixer_core"
PREFIX = {"a": 1e-3, "f": 1.0, "p": 1e3}


def kit_resistance(variant):
    """Ohms per square (lines) and per cut (vias) of one variant block of Magic's extraction rules."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech")
    values, inside = {}, False
    for line in open(path):
        if line.startswith("variants"):
            inside = line.split()[1] == variant
        elif inside:
            match = re.match(r"\s*(resist \(all\w+\)/(\w+)|contact (\w+))\s+(\d+)", line)
            if match:
                values[match.group(2) or match.group(3)] = int(match.group(4)) / 1000.0
    return {name: values[magic] for name, magic in MAGIC_NAMES.items()}


class Layout:
    def __init__(self, gds):
        self.layout = db.Layout()
        self.layout.read(gds)
        self.dbu = self.layout.dbu
        top = self.layout.cell(TOP)
        self.regions = {name: db.Region(top.begin_shapes_rec(self.layout.layer(*pair))).merged()
                        for name, pair in LAYERS.items()}
        self.labels = []
        for shape in top.shapes(self.layout.layer(*LABELS)).each(db.Shapes.STexts):
            self.labels.append((shape.text.string, shape.text.x, shape.text.y))

    def touching(self, layer, region):
        return self.regions[layer].interacting(region)

    def one(self, layer, region):
        found = list(self.touching(layer, region).each())
        if len(found) != 1:
            sys.exit(f"expected one {layer} shape, found {len(found)}")
        return found[0]

    def cuts(self, layer, region):
        return [polygon.bbox().center() for polygon in self.regions[layer].inside(region).each()]

    def um(self, value):
        return value * self.dbu


def alike(first, second):
    """Cut counts must agree exactly, squares of wire within 0.1%."""
    if isinstance(first, float):
        return abs(first - second) <= 1e-3 * abs(first)
    return first == second


def mean(values):
    return sum(values) / len(values)


def clusters(points, gap):
    """Groups of cut centres along x, split where neighbours lie more than gap apart."""
    groups = []
    for point in sorted(points, key=lambda p: p.x):
        if groups and point.x - groups[-1][-1].x <= gap:
            groups[-1].append(point)
        else:
            groups.append([point])
    return groups


def squares(layout, shape, start, end, y):
    """Squares of a horizontal wire from x = start to x = end along y, its width taken every 0.1 um."""
    region = db.Region(shape)
    start, end, y = round(start), round(end), round(y)
    count = max(1, round(abs(end - start) * layout.dbu / 0.1))
    step = abs(end - start) / count
    total, narrowest = 0.0, None
    for index in range(count):
        x = round(min(start, end) + (index + 0.5) * step)
        strip = region & db.Region(db.Box(x - 1, y - 10**7, x + 1, y + 10**7))
        height = next(p.bbox().height() for p in strip.each() if p.bbox().bottom <= y <= p.bbox().top)
        total += step / height
        narrowest = height if narrowest is None else min(narrowest, height)
    return total, layout.um(narrowest)


def follow(layout, x, y):
    """One row's tree of one phase, from its label: the segments and each unit's path length.
    A wire segment is (length, narrowest width, squares), a via row (0, None, cuts)."""
    segments = defaultdict(list)
    here = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))

    # trunk, wider towards the edge
    trunk = layout.one("TopMetal2", here)
    box = trunk.bbox()
    edge = box.left if abs(x - box.left) < abs(x - box.right) else box.right
    cuts = layout.cuts("TopVia2", db.Region(trunk))
    middle = mean([c.x for c in cuts])
    level = round(mean([c.y for c in cuts]))
    base = layout.um(abs(middle - edge))
    count, width = squares(layout, trunk, edge, middle, level)
    segments["trunk"].append((base, width, count))
    segments["trunk to first branch"].append((0.0, None, len(cuts)))

    # first branch and its two junctions
    branch = layout.one("TopMetal1", db.Region(db.Box(middle - 1, level - 1, middle + 1, level + 1)))
    lengths = []
    for group in clusters(layout.cuts("TopVia1", db.Region(branch)), 2000):
        junction_x = round(mean([c.x for c in group]))
        arm = layout.um(abs(junction_x - middle))
        count, width = squares(layout, branch, middle, junction_x, level)
        segments["first branch"].append((arm, width, count))
        pad = layout.one("Metal5", db.Region(db.Box(group[0], group[0]).enlarged(1)))
        drops = layout.cuts("Via4", db.Region(pad))
        jog = layout.um(abs(mean([c.y for c in group]) - mean([c.y for c in drops])))
        segments["junction"].append((jog, layout.um(pad.bbox().width()), (len(group), len(drops))))

        # second branch and its leaves
        second = layout.one("Metal4", db.Region(db.Box(drops[0], drops[0]).enlarged(1)))
        lane = round(mean([c.y for c in drops]))
        for leaf in clusters(layout.cuts("Via3", db.Region(second)), 2000):
            leaf_x = round(mean([c.x for c in leaf]))
            reach = layout.um(abs(leaf_x - junction_x))
            count, width = squares(layout, second, junction_x, leaf_x, lane)
            segments["second branch"].append((reach, width, count))
            segments["leaf"].append((0.0, None, len(leaf)))
            lengths.append(base + arm + jog + reach)
    return segments, lengths


def capacitance(path):
    """Wiring capacitance in fF of each feed net, in all and to each other net, from an extracted netlist."""
    pairs = defaultdict(float)
    for line in open(path):
        fields = line.split()
        if line[:1] in "Cc" and len(fields) >= 4:
            match = re.match(r"([0-9.eE+-]+)([afp]?)$", fields[3])
            value = float(match.group(1)) * PREFIX.get(match.group(2), 1e15)
            pairs[fields[1], fields[2]] += value
            pairs[fields[2], fields[1]] += value
    named = ("gnd",) + PHASES + ("ifmp", "ifmn")
    steer = ("steer0", "steer1", "steer2", "steer3")
    print("| Net | Wiring C (fF) | to gnd | to lop | to lon | to rfp | to rfm | to ifmp | to ifmn "
          "| to steer0 to steer3 | to other nets |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for phase in PHASES:
        total = sum(value for (net, _), value in pairs.items() if net == phase)
        others = [pairs[phase, other] for other in named]
        others.append(sum(pairs[phase, other] for other in steer))
        others.append(total - sum(others))
        print(f"| {phase} | {total:.0f} | " + " | ".join("" if value == 0 else f"{value:.1f}" for value in others) + " |")


SEGMENTS = {"trunk": "TopMetal2", "trunk to first branch": "TopVia2", "first branch": "TopMetal1",
            "junction": "Metal5", "second branch": "Metal4", "leaf": "Via3"}


def resistance(kind, piece, sheet):
    length, width, count = piece
    if kind == "junction":
        return sheet["TopVia1"] / count[0] + sheet["Metal5"] * length / width + sheet["Via4"] / count[1]
    return sheet[SEGMENTS[kind]] / count if width is None else sheet[SEGMENTS[kind]] * count


def main(gds="build/layout/mixer_core.gds", extracted="build/extracted/mixer_core.spice"):
    layout = Layout(gds)
    typical, high = kit_resistance("(),(lvs)"), kit_resistance("(hrhc),(hrlc)")
    print(f"Sheet and via resistance (Magic extraction rules, typical): "
          + ", ".join(f"{name} {value:g}" for name, value in typical.items()) + "\n")

    for phase in PHASES:
        rows = [follow(layout, x, y) for name, x, y in layout.labels if name == phase]
        paths = [length for _, lengths in rows for length in lengths]
        if max(paths) - min(paths) > 0.01:
            sys.exit(f"{phase}: path lengths differ, {min(paths):.2f} to {max(paths):.2f} um")

        print(f"{phase}: {len(rows)} rows, {len(paths)} units, {paths[0]:.1f} um from the edge to every unit\n")
        print("| Segment | Layer | Width (um) | Length (um) | In parallel | R each (mohm) | R (mohm) | L (pH) |")
        print("|---|---|---|---|---|---|---|---|")
        total, total_high, total_inductance = 0.0, 0.0, 0.0
        for kind, layer in SEGMENTS.items():
            pieces = [piece for segments, _ in rows for piece in segments[kind]]
            piece = pieces[0]
            if any(abs(other[0] - piece[0]) > 0.01 or not alike(other[2], piece[2]) for other in pieces):
                sys.exit(f"{phase}: the {kind} pieces differ")
            length, width, cuts = piece
            count = len(pieces)
            each = resistance(kind, piece, typical)
            inductance = PH_PER_UM * length / count
            total += each / count
            total_high += resistance(kind, piece, high) / count
            total_inductance += inductance

            shown = ("", "") if width is None else (f"{width:.2f}", f"{length:.1f}")
            if kind == "junction":
                layer = f"TopVia1 ({cuts[0]}), Metal5, Via4 ({cuts[1]})"
            elif width is None:
                layer = f"{layer} ({cuts} cuts)"
            print(f"| {kind} | {layer} | {shown[0]} | {shown[1]} | {count} | {1000 * each:.0f} "
                  f"| {1000 * each / count:.1f} | {inductance:.2f} |")
        print(f"| total | | | | | | {1000 * total:.0f} | {total_inductance:.1f} |\n")
        print(f"{phase}: R = {total:.3f} ohm typical, {total_high:.3f} ohm at the kit's high-resistance corner, "
              f"L = {total_inductance:.1f} pH\n")

    if os.path.exists(extracted):
        print(f"Wiring capacitance in {extracted}\n")
        capacitance(extracted)


if __name__ == "__main__":
    main(*sys.argv[1:3])
