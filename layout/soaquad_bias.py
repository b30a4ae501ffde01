#!/usr/bin/env python3
"""Draws the soaquad bias from the kit's PCells: usage soaquad_bias.py OUT.gds OUT.png"""

import os
import sys
import tempfile

# Placement rule. The reference (A) and its copy (B) share one row of ten 4 um fingers in the
# order A B B A A B B A A B, all in one orientation, with a dummy finger at each end whose four
# terminals sit on vss. Above them the cascode replica stands beside its twin, the diode-tied
# cascode, in the same orientation, and the two pmos stand side by side in one well. The
# cascode resistor lies along the block above the devices and the two MIM capacitors above it.
# Every port leaves on Metal4 at the lower edge.

MIRROR = "ABBAABBAAB"
FINGER_PITCH = 5.4
ROW2_Y = 7.5
RESISTOR_X, RESISTOR_Y = 18.0, 13.5
CAP_X, CAP_Y = (1.0, 34.0), 19.0
TAP_Y = -5.2
EDGE_Y = -6.0

# Metal4 columns of the ports and of copy_d, which crosses the mirror row
COLUMN = {"vbn": 3.6, "copy_d": 28.0, "vss": 32.5, "vbc": 36.6, "vdda": 45.0, "vss_sense": 65.7}

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "m1": (8, 0),
          "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
          "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0)}


def fail(message):
    sys.exit(f"soaquad_bias.py: {message}")


if len(sys.argv) != 3 or not sys.argv[1].endswith(".gds") or not sys.argv[2].endswith(".png"):
    fail("usage: soaquad_bias.py OUT.gds OUT.png")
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
top = layout.create_cell("soaquad_bias")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}
labels = []


def grid(value):
    return round(value * 200) / 200


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cut, x, y, pad=0.2):
    lower, upper = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}[cut]
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (lower, upper):
        box(metal, x - pad, y - pad, x + pad, y + pad)


def stack(x, y, cuts=("via1", "via2", "via3")):
    for cut in cuts:
        via(cut, x, y)


def place(name, params, x, y, rotation=0):
    """a PCell instance, rotation in quarter turns anticlockwise"""
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(pcells[key].cell_index(), db.DTrans(rotation, False, db.DVector(x, y))))


def mos(kind, x, y, width, length, fingers):
    """mos with source stripes up to a bar above the gate strap and drain stripes down to a bar below"""
    finger = width / fingers
    pitch = length + 0.38
    place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}, x, y)
    extent = 0.3 + fingers * pitch
    top_y = y + finger
    box("poly", x - 0.65, top_y + 0.18, x + extent - 0.34, top_y + 0.58)
    for stripe in range(fingers + 1):
        left = x + 0.07 + stripe * pitch
        if stripe % 2 == 0:
            box("m1", left, top_y, left + 0.16, top_y + 1.1)
        else:
            box("m1", left, y - 0.5, left + 0.16, y)
    last_drain = fingers if fingers % 2 else fingers - 1
    box("m1", x + pitch + 0.04, y - 0.5, x + last_drain * pitch + 0.26, y - 0.2)
    box("m1", x + 0.07, top_y + 0.8, x + extent - 0.07, top_y + 1.1)
    box("cont", x - 0.56, top_y + 0.30, x - 0.40, top_y + 0.46)
    box("m1", x - 1.05, top_y + 0.25, x - 0.35, top_y + 0.51)
    via("via1", x - 0.8, top_y + 0.38, pad=0.15)
    return {"gate": (x - 0.8, top_y + 0.38), "source": (x + 0.07, x + extent - 0.07, top_y + 0.95),
            "drain": (x + pitch + 0.04, x + last_drain * pitch + 0.26, y - 0.35)}


# mirror row: ten fingers of 4u x 4u, a dummy at each end
fingers = ["dummy", *MIRROR, "dummy"]
drains = {"A": [], "B": []}
for index, role in enumerate(fingers):
    x = index * FINGER_PITCH
    place("nmos", {"w": "4u", "l": "4u", "ng": 1}, x, 0.0)
    if role == "dummy":
        # gate strap below, tied with source and drain to the tap
        box("poly", x + 0.34, -0.58, x + 4.34, -0.18)
        box("cont", x + 2.26, -0.46, x + 2.42, -0.30)
        box("m1", x + 2.14, -1.2, x + 2.54, -0.22)
        box("m1", x + 0.07, -1.2, x + 0.23, 0.0)
        box("m1", x + 4.45, -1.2, x + 4.61, 0.0)
        box("m1", x + 0.07, -1.2, x + 4.61, -0.9)
        tie = x + 0.07 if index == 0 else x + 4.31
        box("m1", tie, TAP_Y + 0.2, tie + 0.3, -0.9)
        continue
    box("m1", x + 0.07, 4.0, x + 0.23, 5.1)
    box("cont", x + 2.26, 4.30, x + 2.42, 4.46)
    box("m1", x + 2.14, 4.22, x + 2.54, 4.54)
    via("via1", x + 2.34, 4.38, pad=0.12)
    box("m1", x + 4.45, -0.75, x + 4.61, 0.0)
    box("m1", x + 4.33, -0.75, x + 4.73, -0.35)
    via("via1", x + 4.53, -0.55)
    drains[role].append(x + 4.53)
first, last = FINGER_PITCH, len(MIRROR) * FINGER_PITCH
box("poly", first + 0.34, 4.18, last + 4.34, 4.58)
box("m2", COLUMN["vbn"] - 0.5, 4.2, last + 2.6, 4.56)
box("m1", first + 0.07, 4.8, COLUMN["vss_sense"] + 0.3, 5.1)

# drains: A on a Metal3 bar (ref_d), B on a Metal2 bar below it (copy_d)
for x in drains["A"]:
    box("m2", x - 0.2, -1.7, x + 0.2, -0.35)
    via("via2", x, -1.5)
box("m3", min(drains["A"]) - 0.2, -1.7, max(drains["A"]) + 0.2, -1.3)
for x in drains["B"]:
    box("m2", x - 0.2, -2.7, x + 0.2, -0.35)
box("m2", min(drains["B"]) - 0.2, -2.7, max(drains["B"]) + 0.2, -2.3)

# substrate tap under the row
row_right = COLUMN["vss_sense"] + 0.5
place("ptap1", {"w": f"{row_right + 0.2:g}u", "l": "0.78u"}, -0.2, TAP_Y)
box("m1", -0.2, TAP_Y + 0.09, row_right, TAP_Y + 0.69)

# cascode replica beside its twin, then the pmos pair in one well with its tap
refc = mos("nmos", 8.0, ROW2_Y, 5.0, 0.5, 5)
casdiode = mos("nmos", 15.0, ROW2_Y, 5.0, 0.5, 5)
pdiode = mos("pmos", 30.0, ROW2_Y, 4.0, 2.0, 2)
pmirror = mos("pmos", 38.0, ROW2_Y, 4.0, 2.0, 2)
place("ntap1", {"w": "1u", "l": "3u"}, 44.5, ROW2_Y)
box("nwell", 28.6, ROW2_Y - 1.2, 46.3, ROW2_Y + 3.9)
vdda_y = pdiode["source"][2]
box("m1", pdiode["source"][0], vdda_y - 0.15, 45.42, vdda_y + 0.15)
box("m1", 44.58, ROW2_Y + 0.2, 45.42, vdda_y + 0.15)

# vbn: the replica's drain down to the mirror's gate bar
drain_x = grid(refc["drain"][0] + 0.6)
via("via1", drain_x, refc["drain"][2], pad=0.15)
box("m2", drain_x - 0.2, 4.2, drain_x + 0.2, refc["drain"][2] + 0.15)

# ref_d: the replica's source down to the Metal3 bar
source_x = 10.5
via("via1", source_x, refc["source"][2], pad=0.15)
via("via2", source_x, refc["source"][2])
box("m3", source_x - 0.2, -1.7, source_x + 0.2, refc["source"][2] + 0.2)

# vbc: a Metal3 bar over the row, joined by both cascode gates, the diode's drain and the mirror's drain
vbc_y = ROW2_Y + 4.1
vbc_ends = []
for x, y in (refc["gate"], casdiode["gate"]):
    box("m2", x - 0.15, y - 0.15, x + 0.15, vbc_y + 0.2)
    via("via2", x, vbc_y)
    vbc_ends.append(x)
for device in (casdiode, pmirror):
    x = grid(device["drain"][1] - 0.15)
    via("via1", x, device["drain"][2], pad=0.15)
    box("m2", x - 0.2, device["drain"][2] - 0.15, x + 0.2, vbc_y + 0.2)
    via("via2", x, vbc_y)
    vbc_ends.append(x)
box("m3", min(vbc_ends) - 0.2, vbc_y - 0.2, max(vbc_ends) + 0.2, vbc_y + 0.2)

# copy_d: both pmos gates and the diode's drain on Metal2, down to the B bar on Metal4
gate_y = pdiode["gate"][1]
box("m2", COLUMN["copy_d"] - 0.2, gate_y - 0.15, pmirror["gate"][0] + 0.15, gate_y + 0.15)
x = grid(pdiode["drain"][0] + 0.11)
via("via1", x, pdiode["drain"][2], pad=0.15)
box("m2", x - 0.15, pdiode["drain"][2] - 0.15, x + 0.15, gate_y + 0.15)
for y in (gate_y, -2.5):
    stack(COLUMN["copy_d"], y, ("via2", "via3"))
box("m4", COLUMN["copy_d"] - 0.5, -2.7, COLUMN["copy_d"] + 0.5, gate_y + 0.2)

# cascode resistor along the block: cas_s at its left end, vss_sense at its right end
place("rppd", {"w": "0.5u", "l": "47u"}, RESISTOR_X, RESISTOR_Y, 3)
head_low, head_high = RESISTOR_Y - 0.48, RESISTOR_Y - 0.02
box("m1", RESISTOR_X - 1.2, head_low, RESISTOR_X - 0.13, head_high)
box("m1", RESISTOR_X - 1.2, casdiode["source"][2] - 0.15, RESISTOR_X - 0.7, head_high)
box("m1", RESISTOR_X + 47.13, head_low, COLUMN["vss_sense"] + 0.5, head_high)

# decoupling: top plates to vbn and vbc through a TopMetal1 tab, bottom plates joined to vss
for cap_x, net in zip(CAP_X, ("vbn", "vbc")):
    place("cmim", {"w": "30u", "l": "30u"}, cap_x, CAP_Y)
    tab = COLUMN[net]
    box("topmetal1", tab - 2.0, CAP_Y - 3.8, tab + 2.0, CAP_Y + 0.6)
    box("m5", tab - 1.4, CAP_Y - 3.6, tab + 1.4, CAP_Y - 1.6)
    box("m4", tab - 1.4, CAP_Y - 3.6, tab + 1.4, CAP_Y - 1.6)
    for i in range(3):
        for j in range(2):
            vx, vy = tab - 1.2 + i * 0.84, CAP_Y - 3.3 + j * 0.84
            box("topvia1", vx, vy, vx + 0.42, vy + 0.42)
    for i in range(5):
        for j in range(3):
            vx, vy = tab - 0.88 + i * 0.44, CAP_Y - 3.04 + j * 0.44
            box("via4", vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095)
bridge = (CAP_X[0] + 30.6, CAP_X[1] - 0.6)
box("m5", bridge[0], CAP_Y - 0.6, bridge[1], CAP_Y + 30.6)
for j in range(60):
    for vx in (COLUMN["vss"] - 0.22, COLUMN["vss"] + 0.22):
        vy = CAP_Y + 0.3 + j * 0.48
        box("via4", vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095)

# ports: Metal4 columns to the lower edge
stack(COLUMN["vbn"], 4.38, ("via2", "via3"))
box("m4", COLUMN["vbn"] - 0.5, EDGE_Y, COLUMN["vbn"] + 0.5, CAP_Y - 1.6)
stack(COLUMN["vbc"], vbc_y, ("via3",))
box("m4", COLUMN["vbc"] - 0.5, EDGE_Y, COLUMN["vbc"] + 0.5, CAP_Y - 1.6)
stack(COLUMN["vss"], TAP_Y + 0.39)
box("m4", COLUMN["vss"] - 0.7, EDGE_Y, COLUMN["vss"] + 0.7, CAP_Y + 30.4)
stack(COLUMN["vdda"], vdda_y)
box("m4", COLUMN["vdda"] - 0.5, EDGE_Y, COLUMN["vdda"] + 0.5, vdda_y + 0.2)
sense = COLUMN["vss_sense"]
box("m1", sense - 0.2, 4.8, sense + 0.2, 5.9)
stack(sense, 5.7)
stack(sense, (head_low + head_high) / 2)
box("m4", sense - 0.5, EDGE_Y, sense + 0.5, head_high)
for net, x in COLUMN.items():
    if net != "copy_d":
        labels.append((net, "m4", x, EDGE_Y + 0.3))

# origin at the lower left corner
outline = top.dbbox()
shift = db.DVector(-grid(outline.left), -grid(outline.bottom))
top.transform(db.DTrans(shift))
for name, metal, x, y in labels:
    top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y) + shift)))

os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
layout.write(gds_path)
box_um = top.dbbox()
print(f"soaquad_bias: {box_um.width():.2f} x {box_um.height():.2f} um")

# picture
import klayout.lay as lay  # noqa: E402

view = lay.LayoutView()
view.load_layout(gds_path)
view.load_layer_props(os.path.join(kit, "tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(os.path.abspath(png_path)), exist_ok=True)
view.save_image(png_path, 700, int(700 * box_um.height() / box_um.width()) + 20)
