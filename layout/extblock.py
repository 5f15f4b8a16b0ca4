# ============================================================================
# extblock.py            Adds EXTBlock over Magic's rppd bodies
# ============================================================================
"""Magic writes its rppd cells without EXTBlock (111/0), so the kit's decks see
no resistor there.  Each rppd cell gets one EXTBlock box as the kit's own rppd
cell draws it: across the SalBlock in x and over the pSD in y."""

import sys

import klayout.db as db

PSD, SALBLOCK, EXTBLOCK = (14, 0), (28, 0), (111, 0)


def add_extblock(layout):
    """Adds the box to every rppd cell; returns how many cells got one."""
    psd, salblock = layout.layer(*PSD), layout.layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        over, under = cell.bbox_per_layer(salblock), cell.bbox_per_layer(psd)
        if over.empty() or under.empty():
            raise SystemExit(f"extblock: {cell.name} has no SalBlock or pSD")
        if cell.shapes(extblock).is_empty():
            cell.shapes(extblock).insert(db.Box(over.left, under.bottom, over.right, under.top))
            count += 1
    return count


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    count = add_extblock(layout)
    if count == 0:
        raise SystemExit(f"extblock: no rppd cell in {source}")
    layout.write(target)
    print(f"extblock: {count} rppd cells in {target}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
