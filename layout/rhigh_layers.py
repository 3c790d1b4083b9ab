# ----------------------------------------------------------------------------
# rhigh_layers.py   nSD and EXTBlock over the rhigh resistors
# ----------------------------------------------------------------------------
"""Copy the pSD of every rhigh body onto nSD and EXTBlock in a Magic GDS.

Magic writes rhigh with pSD alone, while the kit's PCell and its LVS deck
expect the body under pSD, nSD and EXTBlock together.
"""

import sys

import klayout.db as db

POLYRES  = db.LayerInfo(128, 0)
PSD      = db.LayerInfo(14, 0)
NSD      = db.LayerInfo(7, 0)
EXTBLOCK = db.LayerInfo(111, 0)


def main() -> int:
    if len(sys.argv) != 3:
        print("usage: rhigh_layers.py MAGIC.gds OUT.gds", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(sys.argv[1])
    polyres, psd = layout.layer(POLYRES), layout.layer(PSD)
    nsd, extblock = layout.layer(NSD), layout.layer(EXTBLOCK)

    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        implant = db.Region(cell.shapes(psd)).interacting(bodies)
        cell.shapes(nsd).insert(implant)
        cell.shapes(extblock).insert(implant)
        count += 1

    if count == 0:
        print(f"rhigh_layers: no rhigh body in {sys.argv[1]}", file=sys.stderr)
        return 1
    layout.write(sys.argv[2])
    print(f"rhigh_layers: {count} resistor cells in {sys.argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
