# ==============================================================================
# census.py            gate count of every cell in a GDS
# ==============================================================================
# Usage: census.py IN.gds
# Prints one line "CELL GATES" for every cell, counting the gates (GatPoly
# over Activ) in the cell and the cells below it.

import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)


def fail(message):
    print(f"census: {message}", file=sys.stderr)
    sys.exit(1)


def main(arguments):
    if len(arguments) != 1:
        fail("usage: census.py IN.gds")
    path = arguments[0]

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {str(error).splitlines()[0]}")
    if layout.cells() == 0:
        fail(f"{path} holds no cell")

    activ = layout.find_layer(*ACTIV)
    gatpoly = layout.find_layer(*GATPOLY)
    if activ is None or gatpoly is None:
        fail(f"{path} has no Activ or no GatPoly")

    lines = []
    for cell in layout.each_cell():
        diffusion = db.Region(cell.begin_shapes_rec(activ))
        poly = db.Region(cell.begin_shapes_rec(gatpoly))
        gates = (diffusion & poly).merged()
        lines.append(f"{cell.name} {gates.count()}")
    print("\n".join(sorted(lines)))


if __name__ == "__main__":
    main(sys.argv[1:])
