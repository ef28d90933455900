"""Adds the nSD and EXTBlock layers that Magic leaves out of an rhigh.

Magic writes the kit's rhigh without nSD (7/0) and EXTBlock (111/0), which
the kit's decks need to see the device. Every cell that draws PolyRes
(128/0) with pSD (14/0) gets both layers over its pSD, as the kit's own
PCell draws them, and EXTBlock over its SalBlock (28/0) too. The GDS is
rewritten in place.

    python layout/rhigh_marks.py build/gds/CELL.gds
"""

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def mark(layout):
    index = {name: layout.layer(*name) for name in (POLYRES, PSD, SALBLOCK, NSD, EXTBLOCK)}
    marked = []
    for cell in layout.each_cell():
        if cell.shapes(index[POLYRES]).is_empty():
            continue
        implant = db.Region(cell.shapes(index[PSD]))
        if implant.is_empty():
            raise SystemExit(f"rhigh_marks: cell {cell.name} draws PolyRes with no pSD")
        block = (implant + db.Region(cell.shapes(index[SALBLOCK]))).merged()
        for name, region in ((NSD, implant), (EXTBLOCK, block)):
            shapes = cell.shapes(index[name])
            shapes.clear()
            shapes.insert(region)
        marked.append(cell.name)
    return marked


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: rhigh_marks.py GDS")
    layout = db.Layout()
    layout.read(argv[1])
    marked = mark(layout)
    layout.write(argv[1])
    print(f"rhigh_marks: nSD and EXTBlock added in {len(marked)} cells: {' '.join(marked) or 'none'}")


if __name__ == "__main__":
    main(sys.argv)
