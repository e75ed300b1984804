# Pin and via-cut probe of a block's GDS
#
# Run as: klayout -b -r tests/probe_block.py -rd gds=FILE -rd cell=NAME
#         -rd links=X1,Y1,X2,Y2
# The window of links, in um, holds the via sites whose cuts are counted.

import sys

import klayout.db as db

METALS = {68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
VIAS = {68: "via1", 69: "via2", 70: "via3", 71: "via4"}
LABEL, PIN, DRAWING, CUT = 5, 16, 20, 44
BOUNDARY = (235, 4)
SITE_REACH = 0.25


def fail(message):
    print(f"probe: failed: {message}")
    sys.stdout.flush()
    sys.exit(1)


def shapes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# Read the layout
gds = globals().get("gds", "")
name = globals().get("cell", "")
try:
    layout = db.Layout()
    layout.read(gds)
except Exception as error:
    fail(f"cannot read the layout {gds}: {error}")
top = layout.cell(name)
if top is None:
    fail(f"{gds} holds no cell {name}")
unit = layout.dbu

# Take the block's boundary
boundary = shapes(layout, top, *BOUNDARY)
edge = boundary.bbox() if not boundary.is_empty() else top.bbox()
print(f"probe: boundary {edge.left * unit:.3f} {edge.bottom * unit:.3f} "
      f"{edge.right * unit:.3f} {edge.top * unit:.3f} um")

# Find each pin's shape under its label and the edge that it touches
pins = 0
for layer, metal in METALS.items():
    index = layout.find_layer(layer, LABEL)
    if index is None:
        continue
    pin_shapes = shapes(layout, top, layer, PIN)
    for shape in top.shapes(index).each():
        if not shape.is_text():
            continue
        label = shape.text
        point = db.Point(label.x, label.y)
        found = [box for box in pin_shapes.each() if box.bbox().contains(point)]
        if not found:
            fail(f"label {label.string} on {metal} has no pin shape under it")
        box = found[0].bbox()
        edges = []
        if box.left == edge.left:
            edges.append(("left", box.height()))
        if box.right == edge.right:
            edges.append(("right", box.height()))
        if box.bottom == edge.bottom:
            edges.append(("bottom", box.width()))
        if box.top == edge.top:
            edges.append(("top", box.width()))
        if not edges:
            fail(f"pin {label.string} on {metal} at ({box.left * unit:.3f}, "
                 f"{box.bottom * unit:.3f}) does not touch the boundary")
        for side, width in edges:
            print(f"pin {label.string} {metal} width {width * unit:.3f} um edge {side}")
        pins += 1
if pins == 0:
    fail("the layout has no pins")

# Count the cuts of each via site in the window
try:
    x1, y1, x2, y2 = (float(value) for value in globals().get("links", "").split(","))
except ValueError:
    fail("give the window of links as X1,Y1,X2,Y2 in um")
window = db.Region(db.Box(round(x1 / unit), round(y1 / unit), round(x2 / unit), round(y2 / unit)))
reach = round(SITE_REACH / unit)
sites = 0
thin = 0
for layer, via in VIAS.items():
    cuts = shapes(layout, top, layer, CUT) & window
    for site in cuts.sized(reach).merged().each():
        count = cuts.interacting(db.Region(site)).count()
        centre = site.bbox().center()
        print(f"link {via} at ({centre.x * unit:.3f}, {centre.y * unit:.3f}) cuts {count}")
        sites += 1
        if count < 2:
            thin += 1
if thin:
    fail(f"{thin} of {sites} via sites in the window have a single cut")
print(f"probe: {pins} pins on the boundary, {sites} via sites with two cuts or more")
