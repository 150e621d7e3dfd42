# ==============================================================================
# floorplan.py         PNG floorplan view of a GDS top cell
# ==============================================================================

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

# ------------------------------------------------------------------------------
# Layers and view
# ------------------------------------------------------------------------------

# Later entries are drawn on top. NWell goes last as a bare frame, since
# the rows' guard rings and fingers hide it from below.
#  name         GDS         colour     dither  frame
LAYERS = [
    ("Activ",     (1, 0),     "#00b000", 0,      1),
    ("GatPoly",   (5, 0),     "#bf4026", 0,      1),
    ("PolyRes",   (128, 0),   "#8040ff", 0,      1),
    ("Metal1",    (8, 0),     "#39bfff", 0,      1),
    ("Metal2",    (10, 0),    "#8080a0", 0,      1),
    ("Metal3",    (30, 0),    "#d80000", 0,      1),
    ("MIM",       (36, 0),    "#ff8000", 0,      1),
    ("TopMetal1", (126, 0),   "#c8a000", 5,      1),
    ("NWell",     (31, 0),    "#007a3d", 1,      2),
]

LABELS      = (30, 25)    # Magic's Metal3.text
LEADERS     = "floorplan_leaders"
INK         = "#000000"

LONG_SIDE   = 800         # px
MARGIN      = 12          # px round the drawing
GAP         = 16          # px from the cell to the label column
CHAR_WIDTH  = 9           # px, KLayout's font at size 2
CHAR_HEIGHT = 14          # px, with a line's spacing


def fail(message):
    print(f"floorplan: {message}", file=sys.stderr)
    sys.exit(1)


def add_layer(view, name, source, color, dither, width=1):
    node = lay.LayerPropertiesNode()
    node.name = name
    node.source = source
    node.fill_color = int(color[1:], 16)
    node.frame_color = int(color[1:], 16)
    node.dither_pattern = dither
    node.width = width
    view.insert_layer(view.end_layers(), node)


# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

# Magic drops the top cell's labels side by side on the routing trunks, a
# fraction of a micron apart, so drawn in place they print over each other.
# Each one is moved to a column right of the cell, in the order of its
# height, with a leader back to where it sits.
def labels(layout, top):
    index = layout.find_layer(*LABELS)
    if index is None:
        return []
    found = [(shape.dtext.string, shape.dtext.x, shape.dtext.y)
             for shape in top.shapes(index).each(db.Shapes.STexts)]
    return sorted(found, key=lambda label: (label[2], label[1]))


def place(found, box, scale):
    column = box.right + GAP / scale
    height = CHAR_HEIGHT / scale
    placed, floor = [], box.bottom
    for string, x, y in found:
        slot = max(y, floor)
        placed.append((string, x, y, column, slot))
        floor = slot + height
    return placed


def frame(box, placed, scale):
    extent = db.DBox(box)
    for string, x, y, column, slot in placed:
        extent += db.DBox(column, slot, column + len(string) * CHAR_WIDTH / scale,
                          slot + CHAR_HEIGHT / scale)
    margin = MARGIN / scale
    return extent.enlarged(margin, margin)


def annotate(layout, top, placed, scale):
    if not placed:
        return
    index = layout.find_layer(*LABELS)
    top.shapes(index).clear(db.Shapes.STexts)
    leaders = top.shapes(layout.layer(db.LayerInfo(LEADERS)))
    lift = CHAR_HEIGHT / 3 / scale
    for string, x, y, column, slot in placed:
        top.shapes(index).insert(db.DText(string, column, slot))
        leaders.insert(db.DEdge(x, y, column - 2 / scale, slot + lift))


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw(source, target):
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        fail(f"cannot read {source}: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{source} holds {len(tops)} top cells, not one")
    top = tops[0]
    box = top.dbbox()
    if box.empty():
        fail(f"top cell {top.name} of {source} is empty")

    # Scale and frame settle in a few rounds, as the labels add width
    found = labels(layout, top)
    scale = LONG_SIDE / max(box.width(), box.height())
    for _ in range(4):
        placed = place(found, box, scale)
        extent = frame(box, placed, scale)
        scale = LONG_SIDE / max(extent.width(), extent.height())
    placed = place(found, box, scale)
    extent = frame(box, placed, scale)
    width, height = round(extent.width() * scale), round(extent.height() * scale)
    annotate(layout, top, placed, scale)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", INK)
    view.set_config("apply-text-trans", "false")
    view.set_config("default-font-size", "2")
    view.show_layout(layout, False)
    view.cellview(0).cell = top
    view.clear_layers()
    for name, layer, color, dither, frame_width in LAYERS:
        add_layer(view, name, f"{layer[0]}/{layer[1]}@1", color, dither, frame_width)
    add_layer(view, "labels", f"{LABELS[0]}/{LABELS[1]}@1", INK, 1)
    add_layer(view, "leaders", f"{LEADERS}@1", INK, 1)
    view.max_hier()

    scratch = None
    try:
        handle, scratch = tempfile.mkstemp(suffix=".png", dir=os.path.dirname(os.path.abspath(target)))
        os.close(handle)
        view.save_image_with_options(scratch, width, height, 0, 0, 0, extent, False)
        os.replace(scratch, target)
    except (RuntimeError, OSError) as error:
        if scratch and os.path.exists(scratch):
            os.unlink(scratch)
        fail(f"cannot write {target}: {str(error).splitlines()[0] or error}")
    return top.name, width, height, len(placed)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print("usage: floorplan.py IN.gds OUT.png", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    if not os.path.isfile(source):
        fail(f"no such file: {source}")

    name, width, height, count = draw(source, target)
    print(f"floorplan: {name} drawn {width} x {height} px with {count} labels in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
