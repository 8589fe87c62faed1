# ------------------------------------------------------------------------------
# extblock.py - add EXTBlock over the rppd bodies of a GDS
# ------------------------------------------------------------------------------

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Magic's output style draws EXTBlock as the resistor's whole poly grown by
# 0.18 um, but leaves the layer out of the file. The layer goes into the
# resistor's own cell, because Magic reads a device cell by cell.
GROW_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    grow = int(round(GROW_UM / layout.dbu))
    covered = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(layout.layer(*POLYRES)))
        if body.is_empty():
            continue
        poly = db.Region(cell.shapes(layout.layer(*GATPOLY)))
        block = (poly + body).merged().interacting(body).sized(grow).merged()
        cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
        covered += 1
    if covered == 0:
        sys.exit(f"{path}: no PolyRes shape, so no rppd to cover")
    layout.write(path)
    print(f"extblock_cells = {covered}")


if __name__ == "__main__":
    main(sys.argv[1])
