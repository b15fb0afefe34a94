#!/usr/bin/env python3
# EXTBlock over poly resistors

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)


# Magic streams rppd without EXTBlock, which the kit needs to see a resistor
def main(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.layer(*POLYRES)
    gatpoly = layout.layer(*GATPOLY)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty() or not cell.shapes(extblock).is_empty():
            continue
        region = db.Region(cell.shapes(polyres)) + db.Region(cell.shapes(gatpoly))
        cell.shapes(extblock).insert(region.merged().sized(int(round(0.18 / layout.dbu))))
        count += 1
    layout.write(path)
    print(f"extblock: {count} resistor cells in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
