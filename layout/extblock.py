# ============================================================================
# extblock.py   add the EXTBlock marker over rppd resistors
# ============================================================================
# Magic writes rppd bodies without EXTBlock (111/0), and without it the kit's
# decks see no resistor. The marker covers every SalBlock area and its poly
# contact heads, grown by the pSD overlap of the kit's own PCell. It goes into the cell
# that holds the resistor, because Magic reads its GDS layers cell by cell.

import sys

import klayout.db as db

POLY      = (5, 0)
SALBLOCK  = (28, 0)
EXTBLOCK  = (111, 0)
GROW_UM   = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    grow = int(round(GROW_UM / layout.dbu))
    marked = 0
    for cell in layout.each_cell():
        poly = db.Region(cell.shapes(layout.layer(*POLY)))
        salblock = db.Region(cell.shapes(layout.layer(*SALBLOCK)))
        if salblock.is_empty():
            continue
        marker = db.Region()
        for body in salblock.merged().each():
            heads = poly.interacting(db.Region(body))
            extent = heads.bbox().enlarged(grow, grow) + body.bbox()
            marker.insert(extent)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(marker.merged())
        marked += marker.merged().count()
    if marked == 0:
        raise SystemExit(f"{path}: no poly under SalBlock, so no resistor to mark")
    layout.write(path)
    return marked


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py LAYOUT.gds")
    print(f"EXTBlock shapes: {add_extblock(sys.argv[1])}")
