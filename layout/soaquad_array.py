#!/usr/bin/env python3
"""Draws the soaquad unit-cell array from the kit's PCells: usage soaquad_array.py OUT.gds OUT.png"""

import math
import os
import sys
import tempfile

# Placement rule. The 255 units and the spare fill a 16 x 16 matrix inside a ring of dummy units.
# Going outwards from the centre, positions of the upper half are taken alternately from its left
# and right quadrants, and each brings its point-symmetric partner in the lower half. The first
# pairs go to the binary cells (cell 0 takes the centre pair with the spare as its partner), and
# the rest go round the seven thermometer segments in turn, which gives every segment 8 units in
# each quadrant and samples every distance from the centre.

UNITS = [1, 2, 4, 8, 16] + [32] * 7
SWITCH = [(1.25, 1), (2.5, 1), (5, 1), (10, 2), (20, 4)] + [(40, 8)] * 7
DUMMY = [(28.5, 5), (27.5, 5), (25.5, 5), (22, 4), (15, 3)]
CASCODE_ROW = 16

PITCH_X, PITCH_Y = 11.0, 7.1
TRACK_X, TRACK_PITCH = 1.32, 0.8
BUS_Y, BUS_PITCH = 17.0, 0.9
MATRIX_Y = 30.0
CASCODE_Y, CASCODE_PITCH = 1.85, 3.0
OUT_Y = {"out_p": -3.8, "out_n": -6.8}
GATE_END = -11.0

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
          "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0)}


def fail(message):
    sys.exit(f"soaquad_array.py: {message}")


if len(sys.argv) != 3 or not sys.argv[1].endswith(".gds") or not sys.argv[2].endswith(".png"):
    fail("usage: soaquad_array.py OUT.gds OUT.png")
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
top = layout.create_cell("soaquad_array")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def grid(value):
    return round(value * 200) / 200


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, metal, x, y):
    top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def via(cell, cut, x, y, pad=0.2):
    lower, upper = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}[cut]
    box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (lower, upper):
        box(cell, metal, x - pad, y - pad, x + pad, y + pad)


def place(cell, name, params, x, y):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    cell.insert(db.DCellInstArray(pcells[key].cell_index(), db.DTrans(db.DVector(x, y))))


def mos(cell, x, y, width, length, fingers, pad=True):
    """nmos with source stripes up to a bar above the gate strap and drain stripes down to a bar below"""
    finger = width / fingers
    pitch = length + 0.38
    place(cell, "nmos", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}, x, y)
    extent = 0.3 + fingers * pitch
    top_y = y + finger
    box(cell, "poly", x - 0.65, top_y + 0.18, x + extent - 0.34, top_y + 0.58)
    for stripe in range(fingers + 1):
        left = x + 0.07 + stripe * pitch
        if stripe % 2 == 0:
            box(cell, "m1", left, top_y, left + 0.16, top_y + 1.1)
        else:
            box(cell, "m1", left, y - 0.5, left + 0.16, y)
    last_drain = fingers if fingers % 2 else fingers - 1
    box(cell, "m1", x + pitch + 0.04, y - 0.5, x + last_drain * pitch + 0.26, y - 0.2)
    box(cell, "m1", x + 0.07, top_y + 0.8, x + extent - 0.07, top_y + 1.1)
    if pad:
        box(cell, "cont", x - 0.56, top_y + 0.30, x - 0.40, top_y + 0.46)
        box(cell, "m1", x - 1.05, top_y + 0.25, x - 0.35, top_y + 0.51)
        via(cell, "via1", x - 0.8, top_y + 0.38, pad=0.15)
    return {"extent": extent, "gate": (x - 0.8, top_y + 0.38), "source_y": top_y + 0.95,
            "drain": (x + pitch + 0.04, x + last_drain * pitch + 0.26, y - 0.35)}


# unit tile: source stripes to the vss rail, drain on a via pad, gate strap to the row's vbn rail
def unit_tile(name, active):
    cell = layout.create_cell(name)
    place(cell, "nmos", {"w": "8u", "l": "4u", "ng": 2}, 0, 0)
    place(cell, "ptap1", {"w": "10.5u", "l": "0.78u"}, -0.75, -2.0)
    box(cell, "m1", -1.0, -1.9, 10.0, -1.3)
    box(cell, "poly", 0.34, 4.18, 8.72, 4.58)
    for x in (0.84, 1.84, 2.84, 3.84, 5.22, 6.22, 7.22, 8.22):
        box(cell, "cont", x - 0.08, 4.30, x + 0.08, 4.46)
    for left in (0.07, 8.83):
        box(cell, "m1", left, -1.3, left + 0.16, 0)
    if active:
        box(cell, "m1", -1.0, 4.25, 10.0, 4.51)
        box(cell, "m1", 4.45, -0.455, 4.61, 0)
        via(cell, "via1", 4.53, -0.455)
    else:
        box(cell, "m1", -0.6, 4.25, 8.9, 4.51)
        box(cell, "m1", -0.6, -1.3, -0.3, 4.51)
        box(cell, "m1", 4.45, -1.3, 4.61, 0)
    return cell


unit_cell, dummy_cell = unit_tile("unit", True), unit_tile("unit_dummy", False)

# assignment of matrix positions to cells (row, column from the lower left; None is the spare)
centre = 7.5
half = {side: sorted(((r, c) for r in range(8, 16) for c in (range(8) if side == 0 else range(8, 16))),
                     key=lambda p: ((p[0] - centre) ** 2 + (p[1] - centre) ** 2, math.atan2(p[0] - centre, p[1] - centre)))
        for side in (0, 1)}
pairs = [half[i % 2][i // 2] for i in range(128)]
owners = [0, 1] + [2] * 2 + [3] * 4 + [4] * 8 + [5 + i % 7 for i in range(112)]
assign = {}
for (row, column), owner in zip(pairs, owners):
    assign[(row, column)] = owner
    assign[(15 - row, 15 - column)] = None if (row, column) == pairs[0] else owner
assert sorted(x for x in assign.values() if x is not None) == sorted(k for k in range(12) for _ in range(UNITS[k]))


# quad row widths, then the matrix centred over it
def group_width(k):
    width = 1.1 + 0.3 + SWITCH[k][1] * 0.51 + 0.6
    if k < 5:
        width += 0.2 + 0.3 + DUMMY[k][1] * 0.51 + 0.9
    return grid(width)


quad_x, x = [], 0.0
for k in range(12):
    quad_x.append(x)
    x = grid(x + 4 * group_width(k) + 0.6)
row_width = x
matrix_x = grid((row_width - 18 * PITCH_X + 1.94) / 2)


def tile_origin(i, j):
    return matrix_x + i * PITCH_X, MATRIX_Y + j * PITCH_Y


def track_x(column, k):
    return tile_origin(column + 1, 0)[0] + TRACK_X + k * TRACK_PITCH


def bus_y(k):
    return BUS_Y + k * BUS_PITCH


# matrix: units, drain stubs and segment tracks
track_top = {}
for j in range(18):
    for i in range(18):
        x, y = tile_origin(i, j)
        inside = 1 <= i <= 16 and 1 <= j <= 16
        owner = assign.get((j - 1, i - 1)) if inside else None
        top.insert(db.DCellInstArray((unit_cell if owner is not None else dummy_cell).cell_index(),
                                     db.DTrans(db.DVector(x, y))))
        if owner is not None:
            tx = track_x(i - 1, owner)
            box(top, "m2", min(x + 4.33, tx - 0.2), y - 0.655, max(x + 4.73, tx + 0.2), y - 0.255)
            # pads no wider than the track, or the 0.8 um track pitch breaks the Metal3 spacing
            via(top, "via2", tx, y - 0.455, pad=0.12)
            track_top[(i - 1, owner)] = max(track_top.get((i - 1, owner), 0), y - 0.455)
for (column, k), y in track_top.items():
    tx = track_x(column, k)
    box(top, "m3", tx - 0.12, bus_y(k) + 0.05, tx + 0.12, y + 0.2)
    via(top, "via2", tx, bus_y(k) + 0.25, pad=0.12)

# vbn joins on Metal4 between the track groups, vss joins in the dummy columns, vss on down to the quad row
# A vbn join must sit between two active columns: beside a dummy column it lands on the dummy's
# gate rail, which is tied to vss.
for column in (0, 14):
    x = track_x(column, 11) + (track_x(column + 1, 0) - track_x(column, 11)) / 2
    box(top, "m4", x - 0.5, tile_origin(0, 1)[1] + 4.0, x + 0.5, tile_origin(0, 16)[1] + 4.76)
    for j in range(1, 17):
        y = tile_origin(0, j)[1] + 4.38
        via(top, "via1", x, y, pad=0.15)
        via(top, "via2", x, y)
        via(top, "via3", x, y)
label("vbn", "m4", x, MATRIX_Y + 8 * PITCH_Y)
for column in (0, 17):
    x = tile_origin(column, 0)[0] + 4.0
    box(top, "m2", x - 0.5, MATRIX_Y - 1.9, x + 0.5, tile_origin(0, 17)[1] - 1.3)
    for j in range(18):
        via(top, "via1", x, tile_origin(0, j)[1] - 1.6, pad=0.15)
side_x = (-3.0, row_width + 2.0)
box(top, "m1", side_x[0], MATRIX_Y - 1.9, side_x[1] + 1.0, MATRIX_Y - 1.3)
for sx in side_x:
    box(top, "m1", sx, -9.9, sx + 1.0, MATRIX_Y - 1.3)
for strip_y in (13.6, -10.0):
    place(top, "ptap1", {"w": f"{row_width + 5.6:g}u", "l": "0.78u"}, side_x[0] + 0.2, strip_y)
    box(top, "m1", side_x[0], strip_y + 0.1, side_x[1] + 1.0, strip_y + 0.68)
label("vss", "m1", side_x[0] + 0.5, 0.0)


# track gaps, where a cascode's source drop can rise through the bus field on Metal3
track_lo, track_hi = track_x(0, 0) - 0.6, track_x(15, 11) + 0.6
gaps = [track_x(c, 11) + (track_x(c + 1, 0) - track_x(c, 11)) / 2 for c in range(15)]

# vss grid: a Metal2 column in every track gap but the two vbn joins, and a Metal2 collector
# over the bottom dummy row from side to side
# With only the dummy columns, the unit sources spread over 3 mV at full scale, which moved the
# mid-scale DNL by 0.17 LSB.
for gap in gaps[1:14]:
    box(top, "m2", gap - 0.45, MATRIX_Y - 1.9, gap + 0.45, tile_origin(0, 17)[1] - 1.3)
    for j in range(18):
        via(top, "via1", gap, tile_origin(0, j)[1] - 1.6, pad=0.15)
box(top, "m2", side_x[0], MATRIX_Y - 2.2, side_x[1] + 1.0, MATRIX_Y + 6.0)
for sx in side_x:
    box(top, "m2", sx, -9.9, sx + 1.0, MATRIX_Y - 2.2)
    for step in range(int((MATRIX_Y + 9.0) / 1.0)):
        via(top, "via1", sx + 0.5, -9.5 + step * 1.0, pad=0.15)

# vss sense: vias up from the Metal2 column where it meets the centre row rail, then Metal4 to
# the top edge
# The bias's reference takes its ground here, so the line carries no array current and the
# mean drop of the vss grid leaves the units' gate-source voltage.
sense_x, sense_y = gaps[7], tile_origin(0, 9)[1] - 1.6
# The bias draws 30 uA through it, so eight vias a level and 3 um of Metal4 keep the line near
# 4 ohm, 0.12 mV.
for dx in (-0.25, 0.25):
    for dy in (-0.75, -0.25, 0.25, 0.75):
        via(top, "via2", sense_x + dx, sense_y + dy)
        via(top, "via3", sense_x + dx, sense_y + dy)
box(top, "m3", sense_x - 0.45, sense_y - 0.95, sense_x + 0.45, sense_y + 0.95)
sense_top = tile_origin(0, 17)[1] + 4.4
box(top, "m4", sense_x - 1.5, sense_y - 1.0, sense_x + 1.5, sense_top)
label("vss_sense", "m4", sense_x, sense_top - 0.5)

# quad row: cascode above four switches with their dummies, gate lines of one length below
# The cascode keeps the 1 um fingers of the bias's replica, in rows of 16, so vbc sets its
# density exactly.
bus_ends = {k: [track_x(c, k) for c in range(16) if (c, k) in track_top] for k in range(12)}
for k in range(12):
    qx, gw = quad_x[k], group_width(k)
    rows = math.ceil(2 * UNITS[k] / CASCODE_ROW)
    per_row = 2 * UNITS[k] // rows
    cascode_width = 0.3 + per_row * 0.88
    cx = grid(qx + (4 * gw - cascode_width) / 2 + 0.5)
    centre_x = cx + cascode_width / 2
    choices = gaps + ([centre_x] if not track_lo < centre_x < track_hi else [])
    xs = grid(min(choices, key=lambda g: abs(g - centre_x)))
    xc = grid(xs - 2.0 if xs - 2.0 > cx + 1.0 else xs + 2.0)
    for row in range(rows):
        y = CASCODE_Y + row * CASCODE_PITCH
        device = mos(top, cx, y, per_row, 0.5, per_row)
        box(top, "m1", min(xs, cx + 0.3) - 0.3, device["source_y"] - 0.15,
            max(xs, cx + cascode_width - 0.3) + 0.3, device["source_y"] + 0.15)
        via(top, "via1", xs, device["source_y"], pad=0.15)
        if rows > 1:
            via(top, "via1", xc, device["drain"][2], pad=0.15)
    last_y = CASCODE_Y + (rows - 1) * CASCODE_PITCH
    box(top, "m2", cx - 0.95, CASCODE_Y + 1.2, cx - 0.65, 16.2)
    box(top, "m2", xs - 0.2, CASCODE_Y + 1.75, xs + 0.2, 15.25)
    if rows > 1:
        box(top, "m2", xc - 0.2, CASCODE_Y - 0.55, xc + 0.2, last_y - 0.15)
    via(top, "via2", xs, 15.05)
    box(top, "m3", xs - 0.2, 14.85, xs + 0.2, bus_y(k) + 0.45)
    via(top, "via2", xs, bus_y(k) + 0.25, pad=0.2)
    bus_ends[k].append(xs)

    width, fingers = SWITCH[k]
    # switches ap, an, bp, bn from the left, each with its dummy on its right
    for group, rail in enumerate(("out_p", "out_n", "out_p", "out_n")):
        sx = grid(qx + group * gw + 1.1)
        device = mos(top, sx, -width / fingers, width, 0.13, fingers)
        gate_x, gate_y = device["gate"]
        box(top, "m2", gate_x - 0.15, GATE_END, gate_x + 0.15, gate_y + 0.15)
        label(f"gate{4 * k + 3 - group}", "m2", gate_x, GATE_END + 0.3)
        drain_x = grid((device["drain"][0] + device["drain"][1]) / 2)
        drain_y = device["drain"][2]
        via(top, "via1", drain_x, drain_y, pad=0.15)
        via(top, "via2", drain_x, drain_y, pad=0.2)
        box(top, "m3", drain_x - 0.2, min(drain_y, OUT_Y[rail]) - 0.2, drain_x + 0.2, max(drain_y, OUT_Y[rail]) + 0.2)
        via(top, "via3", drain_x, OUT_Y[rail])
        if k < 5:
            dummy_width, dummy_fingers = DUMMY[k]
            dx = grid(sx + device["extent"] + 0.5)
            dummy = mos(top, dx, -dummy_width / dummy_fingers, dummy_width, 0.13, dummy_fingers, pad=False)
            box(top, "poly", sx + device["extent"] - 0.35, 0.18, dx - 0.6, 0.58)
            tie = dx + dummy["extent"] + 0.25
            box(top, "m1", dummy["drain"][1] - 0.1, dummy["drain"][2] - 0.15, tie + 0.3, dummy["drain"][2] + 0.15)
            box(top, "m1", dx + dummy["extent"] - 0.2, 0.8, tie + 0.3, 1.1)
            box(top, "m1", tie, -9.9, tie + 0.3, 1.1)
        box(top, "m1", sx + 0.07, 0.8, sx + device["extent"] - 0.07, 1.65)
    # com runs above the dummies' source bars, on the cascode's drain bar
    box(top, "m1", qx + 1.1, 1.35, qx + 4 * gw - 0.4, 1.65)

# segment buses, vbc line and output rails
for k, ends in bus_ends.items():
    box(top, "m2", min(ends) - 0.3, bus_y(k), max(ends) + 0.3, bus_y(k) + 0.5)
box(top, "m2", quad_x[0] + 0.2, 15.6, row_width - 0.4, 16.2)
label("vbc", "m2", quad_x[0] + 1.0, 15.9)
for rail, y in OUT_Y.items():
    box(top, "m4", 0.0, y - 0.9, row_width - 0.6, y + 0.9)
    label(rail, "m4", 1.0, y)

os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
layout.write(gds_path)
box_um = top.dbbox()
print(f"soaquad_array: {box_um.width():.1f} x {box_um.height():.1f} um, {len(assign) - 1} units and a spare")

# picture
import klayout.lay as lay  # noqa: E402

view = lay.LayoutView()
view.load_layout(gds_path)
view.load_layer_props(os.path.join(kit, "tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(os.path.abspath(png_path)), exist_ok=True)
view.save_image(png_path, 900, int(900 * box_um.height() / box_um.width()) + 20)
