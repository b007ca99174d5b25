"""Add the EXTBlock layer (111/0) that Magic leaves out of its GDS over every rppd, in place."""

import sys

import klayout.db as db

POLY, POLY_RESISTOR, EXTBLOCK = (5, 0), (128, 0), (111, 0)

# the kit's own rppd cells draw EXTBlock 0.18 um around the resistor's poly, heads included
MARGIN_NM = 180


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly, body, block = (layout.layer(*pair) for pair in (POLY, POLY_RESISTOR, EXTBLOCK))
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).merged().interacting(bodies)
        cell.shapes(block).insert((heads + bodies).sized(MARGIN_NM).merged())
        count += 1
    layout.write(path)
    print(f"EXTBlock added in {count} resistor cells of {path}")


if __name__ == "__main__":
    main(sys.argv[1])
