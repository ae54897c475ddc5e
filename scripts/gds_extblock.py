"""Adds the EXTBlock layer (111/0) over every rppd that Magic drew.

Magic writes rppd without it, and the kit's rules then see no resistor there.
The layer covers the resistor's pSD and SalBlock, as in the kit's own rppd.
"""
import sys

import klayout.db as db

PSD, SALBLOCK, EXTBLOCK = (14, 0), (28, 0), (111, 0)


def main(paths):
    if not paths:
        sys.exit("usage: gds_extblock.py FILE.gds ...")
    for path in paths:
        layout = db.Layout()
        layout.read(path)
        marked = 0
        for cell in layout.each_cell():
            if not cell.name.startswith("rppd_"):
                continue
            region = db.Region(cell.shapes(layout.layer(*PSD))) + db.Region(cell.shapes(layout.layer(*SALBLOCK)))
            if region.is_empty():
                sys.exit(f"{path}: {cell.name} has no pSD or SalBlock to cover")
            cell.shapes(layout.layer(*EXTBLOCK)).insert(region.merged())
            marked += 1
        if not marked:
            sys.exit(f"{path}: no rppd cell found")
        layout.write(path)
        print(f"{path}: EXTBlock over {marked} rppd cells")


if __name__ == "__main__":
    main(sys.argv[1:])
