# ==============================================================================
# extblock.py          EXTBlock over the rppd resistors of a GDS
# ==============================================================================

import os
import sys
import tempfile

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rule values
# ------------------------------------------------------------------------------

GATPOLY  = (5, 0)
PSD      = (14, 0)
NSD      = (7, 0)
RES      = (24, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

ENCLOSE  = 0.18    # EXTBlock past the resistor's poly (Rppd.d)
NOTCH    = 0.31    # least EXTBlock space or notch (EXTB.b)


def fail(message):
    print(f"extblock: {message}", file=sys.stderr)
    sys.exit(1)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


# ------------------------------------------------------------------------------
# Blocking
# ------------------------------------------------------------------------------

# Each cell is handled on its own shapes, so the hierarchy stays as it was.
# Magic writes a resistor's body and heads in one cell.
def block(layout):
    dbu = layout.dbu
    grow, half = round(ENCLOSE / dbu), round(NOTCH / 2 / dbu)
    target = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        body = region(layout, cell, POLYRES)
        if body.is_empty():
            continue

        # rppd only: rhigh has nSD, rsil has RES
        body = (body.interacting(region(layout, cell, PSD))
                    .interacting(region(layout, cell, SALBLOCK))
                    .not_interacting(region(layout, cell, NSD))
                    .not_interacting(region(layout, cell, RES)))
        if body.is_empty():
            continue

        poly = (region(layout, cell, GATPOLY) + region(layout, cell, POLYRES)).merged()
        poly = poly.interacting(body)
        blocked = poly.sized(grow).sized(half).sized(-half)
        blocked = (blocked + db.Region(cell.shapes(target))).merged()

        cell.shapes(target).clear()
        cell.shapes(target).insert(blocked)
        count += body.count()
    return count


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print("usage: extblock.py IN.gds OUT.gds", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    if not os.path.isfile(source):
        fail(f"no such file: {source}")

    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        fail(f"cannot read {source}: {str(error).splitlines()[0]}")
    if layout.cells() == 0:
        fail(f"{source} holds no cell")

    count = block(layout)

    # Write beside the target and rename, so that a failed write leaves nothing.
    scratch = None
    try:
        handle, scratch = tempfile.mkstemp(suffix=".gds", dir=os.path.dirname(os.path.abspath(target)))
        os.close(handle)
        layout.write(scratch)
        os.replace(scratch, target)
    except (RuntimeError, OSError) as error:
        if scratch and os.path.exists(scratch):
            os.unlink(scratch)
        fail(f"cannot write {target}: {str(error).splitlines()[0] or error}")
    print(f"extblock: {count} rppd bodies in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
