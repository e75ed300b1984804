# Small pin and via layouts for the probe tests
#
# Run as: klayout -b -r tests/cases/probe_layout.py -rd variant=NAME -rd path=FILE
# good draws a met3 pin on the bottom edge and a via2 site of two cuts;
# inside moves the pin 0.005 um up from the edge; single leaves the site
# one cut.

import klayout.db as db

variant = globals().get("variant", "good")
path = globals().get("path", "probe_case.gds")

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("probe_case")

# Draw the boundary
cell.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 10000, 10000))

# Draw the pin on met3
bottom = 5 if variant == "inside" else 0
pin = db.Box(1000, bottom, 1400, 500)
cell.shapes(layout.layer(70, 20)).insert(pin)
cell.shapes(layout.layer(70, 16)).insert(pin)
cell.shapes(layout.layer(70, 5)).insert(db.Text("A", db.Trans(db.Vector(1200, 250))))

# Draw a via2 site
cell.shapes(layout.layer(69, 20)).insert(db.Box(2900, 2900, 3700, 3400))
cell.shapes(layout.layer(70, 20)).insert(db.Box(2900, 2900, 3700, 3400))
cuts = [db.Box(3000, 3000, 3200, 3200)]
if variant != "single":
    cuts.append(db.Box(3400, 3000, 3600, 3200))
for cut in cuts:
    cell.shapes(layout.layer(69, 44)).insert(cut)

layout.write(path)
