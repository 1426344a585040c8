"""EXTBlock over poly resistors"""

import sys

import klayout.db as db

POLY_RESISTOR = (128, 0)
P_IMPLANT = (14, 0)
EXTBLOCK = (111, 0)


def main():
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    marker, implant, block = (layout.layer(*layer) for layer in (POLY_RESISTOR, P_IMPLANT, EXTBLOCK))
    count = 0

    # Cover each resistor's implant, as the kit's own cell does, because Magic writes no EXTBlock
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(marker))
        if bodies.is_empty():
            continue
        cover = db.Region(cell.shapes(implant)).interacting(bodies) | bodies
        cell.shapes(block).insert(cover.merged())
        count += bodies.count()
    layout.write(path)
    print(f"extblock: {count} resistor bodies covered in {path}")


if __name__ == "__main__":
    main()
