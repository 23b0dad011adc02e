import sys

import klayout.db as db

POLY = (5, 0)
POLY_RESISTOR = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18  # Rppd.d
MERGE_UM = 0.155  # closes gaps under EXTB.b, 0.31 um


# Magic's IHP output leaves EXTBlock out, and without it neither the kit's
# rules nor LVS see a resistor. The block goes into the cell that holds the
# resistor's poly, so the hierarchy stays as Magic wrote it.
def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    marker = layout.layer(*POLY_RESISTOR)
    block = layout.layer(*EXTBLOCK)
    enclosure = round(ENCLOSURE_UM / layout.dbu)
    merge = round(MERGE_UM / layout.dbu)
    touched = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(marker))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        cover = (heads + bodies).sized(enclosure).sized(merge).sized(-merge)
        cover -= db.Region(cell.shapes(block))
        cell.shapes(block).insert(cover)
        touched += 1
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    return touched


def main(argv):
    if len(argv) != 2:
        print("usage: extblock.py GDS", file=sys.stderr)
        return 2
    touched = add_extblock(argv[1])
    print(f"extblock: {touched} resistor cells in {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
