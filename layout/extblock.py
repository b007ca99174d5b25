"""Add the layers that Magic leaves out of its GDS over rppd and rhigh, in place: EXTBlock (111/0) over every
resistor and nSD (7/0) over every rhigh."""

import sys

import klayout.db as db

POLY, PSD, NSD, POLY_RESISTOR, EXTBLOCK = (5, 0), (14, 0), (7, 0), (128, 0), (111, 0)

# the kit's own resistor cells draw EXTBlock 0.18 um around the resistor's poly, heads included
MARGIN_NM = 180

# Blocks of neighbouring segments closer than EXTB.b (0.31 um) are merged.
CLOSE_NM = 155


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly, psd, nsd, body, block = (layout.layer(*pair) for pair in (POLY, PSD, NSD, POLY_RESISTOR, EXTBLOCK))
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).merged().interacting(bodies)
        cell.shapes(block).insert((heads + bodies).sized(MARGIN_NM).merged().sized(CLOSE_NM).sized(-CLOSE_NM))

        # Without nSD the LVS deck reads an rhigh as an rppd. The kit's rhigh has nSD and pSD on one shape, and
        # Magic's cell name is the only mark of an rhigh in its GDS.
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(db.Region(cell.shapes(psd)).merged())
        count += 1
    layout.write(path)
    print(f"EXTBlock added in {count} resistor cells of {path}")


if __name__ == "__main__":
    main(sys.argv[1])
