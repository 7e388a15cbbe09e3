#!/usr/bin/env python3
"""Add the layers that Magic leaves out of a GDS written from the kit's generated devices: finish_gds.py GDS"""

import sys

import klayout.db as db

PSD = (14, 0)
POLY_RES = (128, 0)
EXT_BLOCK = (111, 0)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: finish_gds.py GDS")
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)

    # rppd: Magic writes no EXTBlock, so cover each resistor's pSD with it, as the kit's PCell does
    for cell in layout.each_cell():
        psd = db.Region(cell.shapes(layout.layer(*PSD)))
        body = db.Region(cell.shapes(layout.layer(*POLY_RES)))
        if body.is_empty():
            continue
        blocked = db.Region(cell.shapes(layout.layer(*EXT_BLOCK)))
        missing = psd.merged().interacting(body) - blocked
        if not missing.is_empty():
            cell.shapes(layout.layer(*EXT_BLOCK)).insert(missing)
            print(f"finish_gds: {cell.name}: EXTBlock over {missing.count()} resistor region(s)")

    layout.write(path)


if __name__ == "__main__":
    main()
