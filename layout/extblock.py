#!/usr/bin/env python3
# EXTBlock over Magic's rppd
import sys

import klayout.db as db

SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(argv):
    if len(argv) != 3:
        print("usage: extblock.py IN.gds OUT.gds", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    salblock = layout.layer(*SALBLOCK)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)

    # Copy each resistor's SalBlock to EXTBlock, in the resistor's own cell
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(salblock)).interacting(db.Region(cell.shapes(polyres)))
        if not bodies.is_empty():
            cell.shapes(extblock).insert(bodies)
            count += 1
    layout.write(argv[2])
    print(f"{argv[2]}: EXTBlock added in {count} resistor cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
