"""Add EXTBlock (111/0) to the rppd resistors that Magic wrote without it.

EXTBlock is drawn where Magic's technology file would put it (EXTBLOCK: the resistor's poly, body and
heads, grown by 0.18 um), in each generated rppd cell. That is also where Magic draws pSD around a
resistor that stands alone; in a hierarchy Magic may move that pSD into the cells above.
Usage: python3 layout/extblock.py IN.gds OUT.gds
"""

import sys

import klayout.db as db

POLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
GROWTH_NM = 180


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    poly, polyres, extblock = (layout.layer(*pair) for pair in (POLY, POLYRES, EXTBLOCK))
    mended = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rppd_") and not cell.shapes(polyres).is_empty() and cell.shapes(extblock).is_empty():
            resistor = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))
            cell.shapes(extblock).insert(resistor.merged().sized(round(GROWTH_NM / 1000 / layout.dbu)))
            mended += 1
    if not mended:
        sys.exit(f"{source}: no rppd cell without EXTBlock")
    layout.write(target)
    print(f"{target}: EXTBlock added to {mended} rppd cells")


if __name__ == "__main__":
    main(*sys.argv[1:3])
