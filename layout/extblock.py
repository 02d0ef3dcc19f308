"""Add EXTBlock, and nSD on rhigh, to the poly resistors of a Magic GDS."""

import sys

import klayout.db as db

# Magic leaves EXTBlock out of rppd and rhigh, and nSD out of rhigh. The kit's
# cells put both exactly over the resistor's pSD.
PSD = (14, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd, block, nsd = layout.layer(*PSD), layout.layer(*EXTBLOCK), layout.layer(*NSD)
    count = 0
    for cell in layout.each_cell():
        if cell.name.startswith(("rppd", "rhigh")):
            body = db.Region(cell.shapes(psd)).bbox()
            cell.shapes(block).insert(body)
            if cell.name.startswith("rhigh"):
                cell.shapes(nsd).insert(body)
            count += 1
    layout.write(path)
    print(f"extblock: {count} resistor cells in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
