import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Magic's GDS leaves EXTBlock out, so each poly resistor gets it here: the resistor's poly grown by
# 0.18 um (Rppd.d), with gaps under 0.31 um closed (EXTB.b).
ENCLOSURE = 0.18
MERGE = 0.155


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    gatpoly = layout.find_layer(*GATPOLY)
    polyres = layout.find_layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    if polyres is None:
        return count
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        poly = bodies + (db.Region(cell.shapes(gatpoly)) if gatpoly is not None else db.Region())
        grow = int(round((ENCLOSURE + MERGE) / layout.dbu))
        shrink = int(round(MERGE / layout.dbu))
        block = poly.interacting(bodies).merged().sized(grow).sized(-shrink)
        cell.shapes(extblock).insert(block)
        count += 1
    layout.write(path)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    print(f"extblock: {add_extblock(sys.argv[1])} resistor cells in {sys.argv[1]}")
