#!/usr/bin/env python3
"""Draws the soaquad loads from the kit's PCells: usage soaquad_load.py OUT.gds OUT.png"""

import os
import sys
import tempfile

# Placement rule. The two loads stand side by side in one row at one pitch and in one
# orientation, with a dummy resistor of the same size at each end of the row. Each dummy has
# both heads on vss, so LVS sees a shorted resistor and drops it. vdda runs over the top heads
# on Metal4 and each output leaves its bottom head on Metal4 to the lower edge.

RESISTOR = {"w": "4u", "l": "3.58u"}
WIDTH, LENGTH = 4.0, 3.58
PITCH = 5.0
ROW = ["dummy", "out_p", "out_n", "dummy"]
TAP_Y = -3.4
PAD = 0.8

LAYERS = {"m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
          "via3": (49, 0), "m4": (50, 0)}
CUTS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}


def fail(message):
    sys.exit(f"soaquad_load.py: {message}")


if len(sys.argv) != 3 or not sys.argv[1].endswith(".gds") or not sys.argv[2].endswith(".png"):
    fail("usage: soaquad_load.py OUT.gds OUT.png")
if "PDK_ROOT" not in os.environ:
    fail("PDK_ROOT is not set")
gds_path, png_path = sys.argv[1], sys.argv[2]

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(kit, "python"), os.path.join(kit, "python/pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402

# The PCell library writes and deletes fixed file names in the temporary folder, so two
# layout scripts at once would collide: each run takes a folder of its own.
pcell_folder = tempfile.TemporaryDirectory(prefix="soaquad_pcells_")
tempfile.tempdir = pcell_folder.name
import sg13g2_pycell_lib  # noqa: E402,F401

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("soaquad_load")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
labels = []


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def via_field(cut, x1, y1, x2, y2):
    """cuts at 0.44 um pitch inside the rectangle, with both metals over it"""
    for metal in CUTS[cut]:
        box(metal, x1, y1, x2, y2)
    columns, rows = int((x2 - x1 - 0.29) / 0.44) + 1, int((y2 - y1 - 0.29) / 0.44) + 1
    x0 = (x1 + x2) / 2 - (columns - 1) * 0.22
    y0 = (y1 + y2) / 2 - (rows - 1) * 0.22
    for i in range(columns):
        for j in range(rows):
            x, y = round((x0 + i * 0.44) * 200) / 200, round((y0 + j * 0.44) * 200) / 200
            box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(x1, y1, x2, y2):
    for cut in ("via1", "via2", "via3"):
        via_field(cut, x1, y1, x2, y2)


# resistors, head pads and the via stack on every load head
bottom_pad = (-0.43 - PAD, -0.13)
top_pad = (LENGTH + 0.13, LENGTH + 0.43 + PAD)
for index, role in enumerate(ROW):
    x = index * PITCH
    place("rppd", RESISTOR, x, 0.0)
    box("m1", x + 0.02, bottom_pad[0], x + WIDTH - 0.02, bottom_pad[1])
    box("m1", x + 0.02, top_pad[0], x + WIDTH - 0.02, top_pad[1])
    if role == "dummy":
        # strap on the outer side, down to the tap
        strap = x - 0.6 if index == 0 else x + WIDTH + 0.3
        box("m1", strap, TAP_Y, strap + 0.3, top_pad[1])
        box("m1", min(strap, x + 0.02), bottom_pad[0], max(strap + 0.3, x + WIDTH - 0.02), bottom_pad[1])
        box("m1", min(strap, x + 0.02), top_pad[0], max(strap + 0.3, x + WIDTH - 0.02), top_pad[1])
    else:
        stack(x + 0.02, bottom_pad[0], x + WIDTH - 0.02, bottom_pad[1])
        stack(x + 0.02, top_pad[0], x + WIDTH - 0.02, top_pad[1])

# substrate tap under the row
row_left, row_right = -0.8, (len(ROW) - 1) * PITCH + WIDTH + 0.8
place("ptap1", {"w": f"{row_right - row_left:g}u", "l": "0.78u"}, row_left, TAP_Y)
box("m1", row_left, TAP_Y + 0.09, row_right, TAP_Y + 0.69)

# vdda over the top heads, outputs down to the lower edge, vss up from the tap
lower_edge = TAP_Y - 0.6
upper_edge = top_pad[1] + 1.2
p_x, n_x = 1 * PITCH, 2 * PITCH
box("m4", p_x + 0.02, top_pad[0], n_x + WIDTH - 0.02, upper_edge)
labels.append(("vdda", "m4", p_x + WIDTH, upper_edge - 0.5))
for role, x in (("out_p", p_x), ("out_n", n_x)):
    box("m4", x + 1.0, lower_edge, x + WIDTH - 1.0, bottom_pad[1])
    labels.append((role, "m4", x + WIDTH / 2, lower_edge + 0.5))
stack(row_left + 0.2, TAP_Y + 0.09, row_left + 2.6, TAP_Y + 0.69)
box("m4", row_left + 0.2, lower_edge, row_left + 2.6, TAP_Y + 0.69)
labels.append(("vss", "m4", row_left + 1.4, lower_edge + 0.5))

# origin at the lower left corner
outline = top.dbbox()
outline = db.DBox(outline.left, lower_edge, outline.right, max(outline.top, upper_edge))
shift = db.DVector(-round(outline.left * 200) / 200, -round(outline.bottom * 200) / 200)
top.transform(db.DTrans(shift))
for name, metal, x, y in labels:
    top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y) + shift)))

os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
layout.write(gds_path)
box_um = top.dbbox()
print(f"soaquad_load: {box_um.width():.2f} x {box_um.height():.2f} um, two loads and two dummies")

# picture
import klayout.lay as lay  # noqa: E402

view = lay.LayoutView()
view.load_layout(gds_path)
view.load_layer_props(os.path.join(kit, "tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(os.path.abspath(png_path)), exist_ok=True)
view.save_image(png_path, 500, int(500 * box_um.height() / box_um.width()) + 20)
