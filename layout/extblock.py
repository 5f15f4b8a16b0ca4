# ============================================================================
# extblock.py            Marker layers Magic leaves off its resistors
# ============================================================================
"""Magic writes its rppd and rhigh cells without EXTBlock (111/0), and rhigh
without nSD (7/0), so the kit's decks see no resistor there.  Each such cell
gets the boxes that the kit's own cells draw: EXTBlock across the SalBlock in
x and over the pSD in y, and for rhigh an nSD box equal to the pSD's."""

import sys

import klayout.db as db

PSD, NSD, SALBLOCK, EXTBLOCK = (14, 0), (7, 0), (28, 0), (111, 0)


def add_markers(layout):
    """Adds the boxes to every rppd and rhigh cell; returns how many cells got them."""
    psd, nsd = layout.layer(*PSD), layout.layer(*NSD)
    salblock, extblock = layout.layer(*SALBLOCK), layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        kind = next((name for name in ("rppd", "rhigh") if cell.name.startswith(name)), None)
        if kind is None:
            continue
        over, under = cell.bbox_per_layer(salblock), cell.bbox_per_layer(psd)
        if over.empty() or under.empty():
            raise SystemExit(f"extblock: {cell.name} has no SalBlock or pSD")
        if cell.shapes(extblock).is_empty():
            cell.shapes(extblock).insert(db.Box(over.left, under.bottom, over.right, under.top))
        if kind == "rhigh" and cell.shapes(nsd).is_empty():
            cell.shapes(nsd).insert(under)
        count += 1
    return count


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    count = add_markers(layout)
    if count == 0:
        raise SystemExit(f"extblock: no rppd or rhigh cell in {source}")
    layout.write(target)
    print(f"extblock: {count} resistor cells in {target}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
