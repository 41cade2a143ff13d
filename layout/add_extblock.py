"""Adds EXTBlock over every rppd that Magic wrote, as the kit's own rppd cell draws it."""

import sys

import klayout.db as db

POLY_RESISTOR = (128, 0)
P_IMPLANT = (14, 0)
SALICIDE_BLOCK = (28, 0)
EXT_BLOCK = (111, 0)


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    marker = layout.layer(*POLY_RESISTOR)
    block = layout.layer(*EXT_BLOCK)
    count = 0
    for cell in layout.each_cell():
        if cell.shapes(marker).is_empty():
            continue
        # the kit's cell puts EXTBlock over the salicide block of the body and the implant of both heads
        region = db.Region(cell.shapes(layout.layer(*P_IMPLANT))) + db.Region(cell.shapes(layout.layer(*SALICIDE_BLOCK)))
        cell.shapes(block).insert(db.Region(region.bbox()))
        count += 1
    if count == 0:
        sys.exit(f"{source}: no rppd found")
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: add_extblock.py RAW_GDS GDS")
    add_extblock(sys.argv[1], sys.argv[2])
