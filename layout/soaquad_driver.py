#!/usr/bin/env python3
"""Draws the soaquad switch driver from the kit's PCells: usage soaquad_driver.py OUT.gds OUT.png"""

import os
import sys
import tempfile

# Placement rule. Four identical 6 um columns, ap, an, bp and bn from the left, each under its
# gate pin: the output stage in the two top rows (E, F) and its master right below it (C, D),
# drawn once by column() and placed four times. Only bn's master differs, with its wider stack,
# its reset pull-down beside the hold and its reset cut in the band. The shared gates fill the
# band of rows A and B at the bottom, and the nets between band and columns run as Metal2
# tracks over the tall vddd rail between rows B and C, which every column reaches at the same
# places. Devices face their rails; the wires are listed by hand, Metal2 across, Metal3 along.

WIDTH = 24.0
COLUMN = 6.0
SOURCE_GAP = 0.75
GAP = 0.25
STAGES = ("ap", "an", "bp", "bn")
PARTNER = {"ap": "an", "an": "ap", "bp": "bn", "bn": "bp"}
BUSY = {"ap": "busy_b", "an": "busy_b", "bp": "busy_a", "bn": "busy_a"}
CTL_PINS = {"ctl_ap": 2.0, "ctl_an": 4.0, "ctl_bp": 6.0, "ctl_bn": 8.0, "clk": 12.0, "rst_n": 16.0}

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
          "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "psd": (14, 0)}

# rows from the bottom: kind, side of its rail, tallest finger
ROWS = {"A": ("nmos", "below", 2.0), "B": ("pmos", "above", 2.0), "C": ("pmos", "below", 2.0),
        "D": ("nmos", "above", 1.0), "E": ("nmos", "below", 3.0), "F": ("pmos", "above", 4.0)}
# facing rows, the gap between them, and the rail above them with its height
PAIRS = (("A", "B", 8.86, "vddd", 4.02), ("C", "D", 3.0, "vss", 1.0), ("E", "F", 5.0, "vddd", 1.24))
TRACK_PITCH = 0.42


def fail(message):
    sys.exit(f"soaquad_driver.py: {message}")


if len(sys.argv) != 3 or not sys.argv[1].endswith(".gds") or not sys.argv[2].endswith(".png"):
    fail("usage: soaquad_driver.py OUT.gds OUT.png")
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
top = layout.create_cell("soaquad_driver")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}
wires = []  # (metal, x1, y1, x2, y2, net), checked for spacing before writing


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, metal, x, y):
    top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


# row geometry
source_y, rails, y = {}, [("vss", 0.0, 1.0)], 1.0 + SOURCE_GAP
for below, above, facing, rail_net, rail_height in PAIRS:
    source_y[below] = y
    source_y[above] = y + ROWS[below][2] + ROWS[above][2] + facing
    rails.append((rail_net, source_y[above] + SOURCE_GAP, rail_height))
    y = rails[-1][1] + rail_height + SOURCE_GAP
HEIGHT = rails[-1][1] + rails[-1][2]


def to_y(row, u):
    """u runs from the row's source edge away from its rail"""
    return source_y[row] + u if ROWS[row][1] == "below" else source_y[row] - u


def level(row, kind):
    tallest = ROWS[row][2]
    return round(to_y(row, {"near": -0.35, "gate": tallest + 0.38, "far": tallest + 0.95}[kind]), 3)


# tracks over the middle rail, from row B up, and in the band between rows A and B
RAIL_TRACKS = ["ctl_bp", "busy_a", "busy_b", "down", "ctl_an", "reset", "m_down", "clkd", "ctl_ap_bn"]
# band tracks, the lower group for row A's pads and the upper group for row B's
LOWER = ["clkd", "clk", "rst_n", "rst", "idle_a", "idle_b", "clkb"]
UPPER = ["clk", "clkb", "rst_n", "rst", "idle_top", "idle_a_mid"]
RAIL_Y = {name: round(rails[1][1] + 0.33 + TRACK_PITCH * i, 3) for i, name in enumerate(RAIL_TRACKS)}
LOWER_Y = {name: round(level("A", "far") + 0.72 + TRACK_PITCH * i, 3) for i, name in enumerate(LOWER)}
UPPER_Y = {name: round(max(LOWER_Y.values()) + 2 * TRACK_PITCH + TRACK_PITCH * i, 3) for i, name in enumerate(UPPER)}
UPPER_Y["idle_b_mid"] = UPPER_Y["idle_a_mid"]
if max(UPPER_Y.values()) > level("B", "far") - 0.72:
    fail("band tracks do not fit between rows A and B")
if max(RAIL_Y.values()) > level("C", "near") - 0.72:
    fail("rail tracks do not fit between rows B and C")


# devices: name, row, x, width, length, fingers, gate, net at the rail side, net at the far side, options
# Widths and lengths are the schematic's, finger counts follow the rows (LVS compares total W).
# Options: join (bars joined in Metal1 with the device before), bare (no via), gate_at, near_at
# and far_at (via places from the device's origin).
def column(k, stage):
    x = COLUMN * k
    master, gate, partner, busy = f"m_{stage}", f"gate_{stage}", f"gate_{PARTNER[stage]}", BUSY[stage]
    down, up, ctl = f"down_{stage}", f"up_{stage}", f"ctl_{stage}"
    stack = 3.3 if stage == "bn" else 2.0
    devices = [
        # output stage
        (f"down_data_{stage}", "E", x + 0.55, 5, 0.13, 2, master, "vss", down, {}),
        (f"down_partner_{stage}", "E", x + 2.12, 6, 0.13, 2, partner, down, gate, {"bare": {"near", "far"}}),
        (f"down_busy_{stage}", "E", x + 3.69, 5, 0.13, 2, busy, down, gate,
         {"join": {"near", "far"}, "far_at": -0.69, "gate_at": -0.39}),
        (f"up_data_{stage}", "F", x + 0.55, 16, 0.13, 4, master, "vddd", up, {"far_at": 1.2}),
        (f"keep_{stage}", "F", x + 3.30, 4, 0.13, 1, busy, up, gate, {"bare": {"near"}, "far_at": -0.3}),
        (f"up_clock_{stage}", "F", x + 4.36, 8, 0.13, 2, "clkd", up, gate, {"join": {"near", "far"}, "bare": {"far"}}),
        # master pull-downs
        (f"m_{stage}_ctl_n", "D", x + 1.0, 1, 0.13, 2, ctl, "m_down", master, {"far_at": -0.3}),
        (f"m_{stage}_hold_n", "D", x + 2.57, 0.15, 1.0, 1, gate, "vss", master,
         {"join": {"far"}, "bare": {"far"}, "gate_at": 0.28}),
    ]
    if stage == "bn":
        devices += [
            (f"m_{stage}_rst", "D", x + 4.56, 1, 0.13, 1, "rst", "vss", master, {"join": {"far"}, "bare": {"far"}, "gate_at": 0.05}),
            (f"m_{stage}_ctl_p", "C", x + 1.0, stack, 0.13, 2, ctl, master, "m_bn_mid", {"near_at": -0.3, "far_at": 1.05}),
            (f"m_{stage}_hold_p", "C", x + 2.85, 0.3, 0.13, 1, gate, "vddd", f"m_{stage}_up", {"bare": {"far"}}),
            (f"m_{stage}_clk", "C", x + 3.91, stack, 0.13, 2, "clkd", "vddd", f"m_{stage}_up",
             {"join": {"far"}, "far_at": 1.35}),
        ]
    else:
        devices += [
            (f"m_{stage}_ctl_p", "C", x + 1.0, stack, 0.13, 2, ctl, master, f"m_{stage}_up",
             {"near_at": -0.3, "bare": {"far"}}),
            (f"m_{stage}_hold_p", "C", x + 2.85, 0.3, 0.13, 1, gate, "vddd", f"m_{stage}_up",
             {"join": {"far"}, "bare": {"far"}}),
            (f"m_{stage}_clk", "C", x + 3.91, stack, 0.13, 1, "clkd", "vddd", f"m_{stage}_up",
             {"join": {"far"}, "bare": {"far"}}),
            (f"m_{stage}_rst", "C", x + 4.97, 2, 0.13, 1, "rst_n", "vddd", master, {}),
        ]
    return devices


DEVICES = [device for k, stage in enumerate(STAGES) for device in column(k, stage)]

# the band: the idle NORs' inputs sit under their gate lines, the rest between the lines
for k, stage in enumerate(STAGES):
    x = COLUMN * k + 2.85
    nor, index = ("a" if k < 2 else "b"), ("1" if k % 2 == 0 else "2")
    near = "idle_top" if index == "1" else f"idle_{nor}"
    DEVICES.append((f"idle_{nor}_p{index}", "B", x, 0.6, 0.13, 1, f"gate_{stage}", near, f"idle_{nor}_mid",
                    {"near_at": 0.15, "far_at": -0.30}))
    DEVICES.append((f"idle_{nor}_n{index}", "A", x, 0.3, 0.13, 1, f"gate_{stage}", "vss", f"idle_{nor}", {}))
DEVICES += [
    ("m_clk_n", "A", 0.3, 1, 0.13, 1, "clkd", "vss", "m_down", {"far_at": 0.66}),
    ("busy_a_n", "A", 4.45, 2, 0.13, 1, "idle_a", "vss", "busy_a", {}),
    ("idle_a_rn", "A", 6.5, 1, 0.13, 1, "rst", "vss", "idle_a", {}),
    ("join_a", "A", 9.91, 0.3, 0.13, 1, "clkd", "down_ap", "down_an", {"near_at": 0.6, "far_at": 1.14}),
    ("rst_inv_n", "A", 12.3, 0.5, 0.13, 1, "rst_n", "vss", "rst", {}),
    ("clk_inv_n", "A", 13.4, 2, 0.13, 1, "clkb", "vss", "clkd", {}),
    ("busy_b_n", "A", 16.45, 2, 0.13, 1, "idle_b", "vss", "busy_b", {}),
    ("clk_nand_n2", "A", 17.51, 1, 0.13, 1, "rst_n", "vss", "clk_stack", {"bare": {"far"}}),
    ("clk_nand_n1", "A", 18.57, 1, 0.13, 1, "clk", "clkb", "clk_stack", {"join": {"far"}, "bare": {"far"}, "near_at": -0.32}),
    ("idle_b_rn", "A", 19.63, 1, 0.13, 1, "rst", "vss", "idle_b", {}),
    ("join_b", "A", 21.91, 0.3, 0.13, 1, "clkd", "down_bp", "down_bn", {"near_at": 0.6, "far_at": 1.14}),

    ("idle_rp", "B", 0.3, 1.2, 0.13, 1, "rst", "vddd", "idle_top", {"far_at": 1.15}),
    ("busy_a_p", "B", 4.45, 4, 0.13, 2, "idle_a", "vddd", "busy_a", {}),
    ("rst_inv_p", "B", 6.5, 1, 0.13, 1, "rst_n", "vddd", "rst", {}),
    ("clk_nand_p1", "B", 9.91, 1, 0.13, 1, "clk", "vddd", "clkb", {"bare": {"far"}}),
    ("clk_nand_p2", "B", 11.36, 1, 0.13, 1, "rst_n", "vddd", "clkb", {"join": {"far"}, "far_at": 1.09}),
    ("clk_inv_p", "B", 13.2, 4, 0.13, 2, "clkb", "vddd", "clkd", {"far_at": 0.86}),
    ("busy_b_p", "B", 16.45, 4, 0.13, 2, "idle_b", "vddd", "busy_b", {}),
    ("m_bn_cut", "B", 18.02, 3.3, 0.13, 2, "rst", "m_bn_up", "m_bn_mid", {"near_at": 1.13}),
]


def pcell(kind, width, length, fingers):
    key = (kind, width, length, fingers)
    if key not in pcells:
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers})
        stripes = sorted({round(shape.dbbox().left, 3) for shape in cell.shapes(layer["m1"]).each()})
        activ, poly = db.DBox(), db.DBox()
        for shape in cell.shapes(layer["activ"]).each():
            activ += shape.dbbox()
        for shape in cell.shapes(layer["poly"]).each():
            poly += shape.dbbox()
        if len(stripes) != fingers + 1:
            fail(f"{kind} {width}u/{length}u ng={fingers}: {len(stripes)} Metal1 stripes")
        pcells[key] = (cell, stripes, activ, poly)
    return pcells[key]


pads = {}  # (device, terminal) -> (net, x, y)


def add_pad(net, row, x, u, outward, key):
    """a Metal1-Metal2 via; its Metal2 reaches 0.41 um towards outward u to make the minimum area"""
    y = to_y(row, u)
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    ends = to_y(row, u - 0.15 * outward), to_y(row, u + 0.41 * outward)
    wires.append(("m2", x - 0.13, min(ends), x + 0.13, max(ends), net))
    pads[key] = (net, round(x, 3), round(y, 3))


previous = {}
for name, row, x0, width, length, fingers, gate, near, far, options in sorted(DEVICES, key=lambda d: (d[1], d[2])):
    kind, side, tallest = ROWS[row]
    cell, stripes, activ, poly = pcell(kind, width, length, fingers)
    finger = activ.height()
    if side == "below":
        trans = db.DTrans(db.DVector(x0, source_y[row]))
    else:
        trans = db.DTrans(db.DTrans.M0, db.DVector(x0, source_y[row]))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    if finger > tallest + 1e-6:
        fail(f"{name}: {finger} um fingers in row {row} of {tallest} um")
    if row in previous and x0 < previous[row][3] + GAP - 1e-6:
        fail(f"{name}: closer than {GAP} um to {previous[row][0]}")
    joined, bare = options.get("join", set()), options.get("bare", set())
    on_rail = near in ("vss", "vddd")
    if not on_rail and fingers % 2 and "near" not in bare and "near_at" not in options:
        fail(f"{name}: an odd finger count off the rail needs its via placed")
    xs = [x0 + s for s in stripes]
    near_xs, far_xs = xs[0::2], xs[1::2]

    # rail-side stripes to the rail or to a bar
    for sx in near_xs:
        box("m1", sx, to_y(row, finger / 2), sx + 0.16, to_y(row, -SOURCE_GAP if on_rail else -0.5))
    near_bar = (near_xs[0], near_xs[-1] + 0.16)
    if not on_rail:
        nx = x0 + options.get("near_at", stripes[2] + 0.08 if fingers > 1 else 0.0)
        near_bar = (min(near_bar[0], nx - 0.15), max(near_bar[1], nx + 0.15))
        if "near" in joined:
            near_bar = (min(near_bar[0], previous[row][1][0]), near_bar[1])
        box("m1", near_bar[0], to_y(row, -0.5), near_bar[1], to_y(row, -0.2))
        if "near" not in bare:
            add_pad(near, row, nx, -0.35, -1, (name, "near"))

    # far stripes up to the row's bar line
    for sx in far_xs:
        box("m1", sx, to_y(row, finger / 2), sx + 0.16, to_y(row, tallest + 1.1))
    vx = x0 + options.get("far_at", stripes[1] + 0.08)
    far_bar = (min(far_xs[0], vx - 0.15), max(far_xs[-1] + 0.16, vx + 0.15))
    if "far" in joined:
        far_bar = (min(far_bar[0], previous[row][2][0]), far_bar[1])
    box("m1", far_bar[0], to_y(row, tallest + 0.8), far_bar[1], to_y(row, tallest + 1.1))
    if "far" not in bare:
        add_pad(far, row, vx, tallest + 0.95, 1, (name, "far"))

    # gate strap at the row's level, contact and via over the first stripe
    for shape in cell.shapes(layer["poly"]).each():
        finger_poly = shape.dbbox()
        box("poly", x0 + finger_poly.left, to_y(row, finger), x0 + finger_poly.right, to_y(row, tallest + 0.3))
    box("poly", x0, to_y(row, tallest + 0.16), x0 + poly.right, to_y(row, tallest + 0.58))
    box("cont", x0 + 0.07, to_y(row, tallest + 0.30), x0 + 0.23, to_y(row, tallest + 0.46))
    gx = x0 + 0.15 + options.get("gate_at", 0.0)
    box("m1", min(gx, x0 + 0.15) - 0.15, to_y(row, tallest + 0.23), max(gx, x0 + 0.15) + 0.15, to_y(row, tallest + 0.53))
    add_pad(gate, row, gx, tallest + 0.38, -1, (name, "gate"))
    previous[row] = (name, near_bar, far_bar, x0 + activ.right)

# rails with their taps, and the side straps that join them
# vddd rises on the left edge and vss on the right, so each inner rail stops short of the
# other net's strap.
for index, (net, rail_y, height) in enumerate(rails):
    left = 0.6 if index == 2 else 0.0
    right = WIDTH - 0.6 if index == 1 else WIDTH
    box("m1", left, rail_y, right, rail_y + height)
    if net == "vss":
        place_x = left + 0.3
        tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{WIDTH - 0.3 - place_x:.2f}u", "l": "0.78u"})
        top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(place_x, rail_y + 0.11))))
    else:
        tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{right - 0.6:.2f}u", "l": "1u"})
        top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(0.3, rail_y))))
box("m1", 0.0, rails[1][1], 0.3, HEIGHT)
box("m1", WIDTH - 0.3, 0.0, WIDTH, rails[2][1] + rails[2][2])
# one pSD region over each pmos row, so no gap between neighbours is a pSD notch
for row, (kind, side, tallest) in ROWS.items():
    if kind == "pmos":
        spans = [(d[2], d[2] + pcell(kind, *d[3:6])[2].right) for d in DEVICES if d[1] == row]
        box("psd", min(a for a, _ in spans) - 0.18, to_y(row, -0.3), max(b for _, b in spans) + 0.18, to_y(row, tallest + 0.3))
box("nwell", 0.0, source_y["B"] - ROWS["B"][2] - 0.31, WIDTH, source_y["C"] + ROWS["C"][2] + 0.31)
box("nwell", 0.0, source_y["F"] - ROWS["F"][2] - 0.31, WIDTH, HEIGHT)

# wiring helpers
via2s = []


def line(net, x, y1, y2, vias=()):
    """a vertical Metal3 line, with Via2s at the listed heights"""
    low, high = min(y1, y2) - 0.15, max(y1, y2) + 0.15
    if high - low < 0.62:
        low, high = (low + high) / 2 - 0.31, (low + high) / 2 + 0.31
    wires.append(("m3", x - 0.12, max(low, 0.0), x + 0.12, min(high, HEIGHT), net))
    via2s.extend((round(x, 3), round(v, 3), net) for v in vias)


def track(net, y, x1, x2):
    """a horizontal Metal2 track, at least the minimum area"""
    low, high = min(x1, x2) - 0.15, max(x1, x2) + 0.15
    if high - low < 0.75:
        low, high = (low + high) / 2 - 0.375, (low + high) / 2 + 0.375
    wires.append(("m2", low, y - 0.1, high, y + 0.1, net))


def jog(net, y, x1, x2):
    """Metal2 along a pad row, 0.26 um tall"""
    wires.append(("m2", min(x1, x2) - 0.15, y - 0.13, max(x1, x2) + 0.15, y + 0.13, net))


def pad(device, terminal="gate"):
    return pads[(device, terminal)]


def drop(device, terminal, y, net=None):
    """a Metal3 line from a pad to a track at height y"""
    found, px, py = pad(device, terminal)
    if net is not None and found != net:
        fail(f"{device} {terminal}: {found}, not {net}")
    line(found, px, py, y, (py, y))
    return px


# pins: Metal2 stubs on the bottom and top edges, each ending in a Via2
PIN_LENGTH = 0.6
for net, x in CTL_PINS.items():
    wires.append(("m2", x - 0.15, 0.0, x + 0.15, PIN_LENGTH, net))
for k, stage in enumerate(STAGES):
    x = COLUMN * k + 3.0
    wires.append(("m2", x - 0.15, HEIGHT - PIN_LENGTH, x + 0.15, HEIGHT, f"gate_{stage}"))
PIN_LOW, PIN_HIGH = PIN_LENGTH - 0.15, HEIGHT - PIN_LENGTH + 0.15

# column wiring, the same in every column
E_GATE, E_FAR, E_NEAR = level("E", "gate"), level("E", "far"), level("E", "near")
F_GATE, F_FAR, F_NEAR = level("F", "gate"), level("F", "far"), level("F", "near")
C_GATE, C_FAR, C_NEAR = level("C", "gate"), level("C", "far"), level("C", "near")
D_GATE, D_FAR, D_NEAR = level("D", "gate"), level("D", "far"), level("D", "near")
DOWN_TRACK, UP_TRACK = E_FAR + 0.75, HEIGHT - 1.04
PARTNER_TRACK = {"ap": DOWN_TRACK + 0.45, "bp": DOWN_TRACK + 0.45, "an": DOWN_TRACK + 0.9, "bn": DOWN_TRACK + 0.9}
for k, stage in enumerate(STAGES):
    x = COLUMN * k
    master, gate, busy = f"m_{stage}", f"gate_{stage}", BUSY[stage]
    down, up = f"down_{stage}", f"up_{stage}"
    partner_stage = PARTNER[stage]

    # master line from the clocked stack to both data devices, gate line from the NOR inputs to the pin
    line(master, x + 0.7, C_NEAR, F_GATE, [C_NEAR, D_FAR, E_GATE, F_GATE] + ([] if stage == "bn" else [C_FAR]))
    line(gate, x + 3.0, level("A", "gate"), PIN_HIGH,
         (level("A", "gate"), level("B", "gate"), C_GATE, D_GATE, E_FAR, F_FAR, PARTNER_TRACK[stage], PIN_HIGH))
    if stage != "bn":
        jog(master, C_FAR, x + 0.7, pad(f"m_{stage}_rst", "far")[1])

    # the partner's gate reaches this stage's down_partner on its own track; every crossing is 6.73 um
    line(f"gate_{partner_stage}", x + 2.27, E_GATE, max(PARTNER_TRACK.values()), (E_GATE, PARTNER_TRACK[partner_stage]))
    span = (x + 3.0, x + 9.73) if stage in ("ap", "bp") else (x - 3.73, x + 3.0)
    track(gate, PARTNER_TRACK[stage], *span)

    # drops onto the rail tracks
    line("m_down", x + 0.25, RAIL_Y["m_down"], D_NEAR, (RAIL_Y["m_down"], D_NEAR))
    jog("m_down", D_NEAR, x + 0.25, pad(f"m_{stage}_ctl_n", "near")[1])
    line(busy, x + 3.45, RAIL_Y[busy], F_GATE, (RAIL_Y[busy], E_GATE, F_GATE))
    line("clkd", x + 4.06, RAIL_Y["clkd"], F_GATE, (RAIL_Y["clkd"], C_GATE, F_GATE))
    jog("clkd", F_GATE, x + 4.06, x + 4.51)
    if stage == "bn":
        line("rst", x + 4.76, RAIL_Y["reset"], D_GATE, (RAIL_Y["reset"], D_GATE))
    else:
        line("rst_n", x + 5.12, RAIL_Y["reset"], C_GATE, (RAIL_Y["reset"], C_GATE))
    line(down, x + 5.75, RAIL_Y["down"], E_NEAR, (RAIL_Y["down"], E_NEAR))
    jog(down, E_NEAR, x + 4.86, x + 5.75)

    # inside the stage, as drawn before: master and busy between the rows, down and up on their tracks
    wires.append(("m2", x + 1.06, DOWN_TRACK - 0.1, x + 5.01, DOWN_TRACK + 0.1, down))
    wires.append(("m2", x + 1.08, E_FAR - 0.15, x + 1.34, DOWN_TRACK + 0.1, down))
    line(down, x + 4.86, E_NEAR, DOWN_TRACK, (E_NEAR, DOWN_TRACK))
    line(up, x + 1.75, F_FAR, UP_TRACK, (F_FAR, UP_TRACK))
    wires.append(("m2", x + 1.6, UP_TRACK - 0.1, x + 5.68, UP_TRACK + 0.1, up))
    wires.append(("m2", x + 5.4, F_NEAR - 0.15, x + 5.66, UP_TRACK + 0.1, up))

# ctl: pin lines up to the rail tracks, and a line from there to each master
line("ctl_ap", 2.0, PIN_LOW, RAIL_Y["ctl_ap_bn"], (PIN_LOW, RAIL_Y["ctl_ap_bn"]))
line("ctl_an", 4.0, PIN_LOW, RAIL_Y["ctl_an"], (PIN_LOW, RAIL_Y["ctl_an"]))
line("ctl_bp", 6.0, PIN_LOW, RAIL_Y["ctl_bp"], (PIN_LOW, RAIL_Y["ctl_bp"]))
line("ctl_bn", 8.0, PIN_LOW, RAIL_Y["ctl_ap_bn"], (PIN_LOW, RAIL_Y["ctl_ap_bn"]))
for k, stage, pin, name in ((0, "ap", 2.0, "ctl_ap_bn"), (1, "an", 4.0, "ctl_an"), (2, "bp", 6.0, "ctl_bp"), (3, "bn", 8.0, "ctl_ap_bn")):
    x = COLUMN * k + 1.15
    line(f"ctl_{stage}", x, RAIL_Y[name], D_GATE, (RAIL_Y[name], C_GATE, D_GATE))
    track(f"ctl_{stage}", RAIL_Y[name], pin, x)

# rail tracks
track("m_down", RAIL_Y["m_down"], 0.25, 18.25)
track("clkd", RAIL_Y["clkd"], 4.06, 22.06)
track("busy_b", RAIL_Y["busy_b"], 3.45, 17.11)
track("busy_a", RAIL_Y["busy_a"], 5.11, 21.45)
track("rst_n", RAIL_Y["reset"], 5.12, 17.12)

# band nets: row A's pads reach the lower group of tracks, row B's the upper group, and the
# lines that cross the whole band join the two
A_GATE, A_FAR, A_NEAR = level("A", "gate"), level("A", "far"), level("A", "near")
B_GATE, B_FAR, B_NEAR = level("B", "gate"), level("B", "far"), level("B", "near")
A_PADS = [("m_clk_n", "gate"), ("idle_a_n1", "far"), ("idle_a_n2", "far"), ("idle_b_n1", "far"), ("idle_b_n2", "far"),
          ("idle_a_rn", "gate"), ("idle_a_rn", "far"), ("join_a", "gate"), ("rst_inv_n", "gate"),
          ("clk_nand_n2", "gate"), ("clk_nand_n1", "near"), ("clk_nand_n1", "gate"), ("idle_b_rn", "gate"),
          ("idle_b_rn", "far"), ("join_b", "gate")]
B_PADS = [("idle_a_p1", "far"), ("idle_a_p2", "far"), ("idle_b_p1", "far"), ("idle_b_p2", "far"), ("rst_inv_p", "gate"),
          ("rst_inv_p", "far"), ("clk_nand_p1", "gate"), ("clk_nand_p2", "gate"), ("clk_nand_p2", "far"),
          ("m_bn_cut", "gate"), ("idle_rp", "gate"), ("idle_rp", "far")]

# lines through the band: the two groups' joins, and the nets that go on to the rail tracks
line("idle_a", 4.6, A_GATE, B_GATE, (A_GATE, LOWER_Y["idle_a"], B_GATE))
line("idle_b", 16.6, A_GATE, B_GATE, (A_GATE, LOWER_Y["idle_b"], B_GATE))
line("clkb", 13.55, A_GATE, B_GATE, (A_GATE, LOWER_Y["clkb"], UPPER_Y["clkb"], B_GATE))
jog("clkb", B_GATE, 13.35, 13.55)
line("clk", 12.0, PIN_LOW, UPPER_Y["clk"], (PIN_LOW, LOWER_Y["clk"], UPPER_Y["clk"]))
line("rst_n", 16.0, PIN_LOW, RAIL_Y["reset"], (PIN_LOW, LOWER_Y["rst_n"], UPPER_Y["rst_n"], RAIL_Y["reset"]))
line("rst", 19.6, UPPER_Y["rst"], RAIL_Y["reset"], (UPPER_Y["rst"], RAIL_Y["reset"]))
line("rst", 12.96, A_FAR, UPPER_Y["rst"], (A_FAR, LOWER_Y["rst"], UPPER_Y["rst"]))
line("busy_a", 5.11, A_FAR, RAIL_Y["busy_a"], (A_FAR, B_FAR, RAIL_Y["busy_a"]))
line("busy_b", 17.11, A_FAR, RAIL_Y["busy_b"], (A_FAR, B_FAR, RAIL_Y["busy_b"]))
line("clkd", 14.06, A_FAR, RAIL_Y["clkd"], (A_FAR, LOWER_Y["clkd"], B_FAR, RAIL_Y["clkd"]))
line("m_down", 0.96, A_FAR, RAIL_Y["m_down"], (A_FAR, RAIL_Y["m_down"]))
for join, near, far in (("join_a", "down_ap", "down_an"), ("join_b", "down_bp", "down_bn")):
    drop(join, "near", RAIL_Y["down"], near)
    drop(join, "far", RAIL_Y["down"], far)
track("down_ap", RAIL_Y["down"], 5.75, pad("join_a", "near")[1])
track("down_an", RAIL_Y["down"], pad("join_a", "far")[1], 11.75)
track("down_bp", RAIL_Y["down"], 17.75, pad("join_b", "near")[1])
track("down_bn", RAIL_Y["down"], pad("join_b", "far")[1], 23.75)
track("rst", RAIL_Y["reset"], 19.6, 22.76)

# bn's reset cut: its nodes go up to the rail tracks and on to the column
drop("m_bn_cut", "far", RAIL_Y["ctl_bp"], "m_bn_mid")
drop("m_bn_cut", "near", RAIL_Y["m_down"], "m_bn_up")
line("m_bn_mid", 20.05, C_FAR, RAIL_Y["ctl_bp"], (C_FAR, RAIL_Y["ctl_bp"]))
line("m_bn_up", 23.26, C_FAR, RAIL_Y["m_down"], (C_FAR, RAIL_Y["m_down"]))
track("m_bn_mid", RAIL_Y["ctl_bp"], pad("m_bn_cut", "far")[1], 20.05)
track("m_bn_up", RAIL_Y["m_down"], pad("m_bn_cut", "near")[1], 23.26)

# the idle NORs' rail-side nodes leave along row B's near pads
for k, stage in enumerate(STAGES):
    x = COLUMN * k
    nor, index = ("a" if k < 2 else "b"), ("1" if k % 2 == 0 else "2")
    net = pad(f"idle_{nor}_p{index}", "near")[0]
    jog(net, B_NEAR, x + 3.0, x + 3.51)
    tracks = UPPER_Y if net in UPPER_Y else LOWER_Y
    line(net, x + 3.51, B_NEAR, tracks[net], (B_NEAR, tracks[net]))

for found, tracks in ((A_PADS, LOWER_Y), (B_PADS, UPPER_Y)):
    for device, terminal in found:
        drop(device, terminal, tracks[pad(device, terminal)[0]])
for tracks in (LOWER_Y, UPPER_Y):
    for net, y in sorted(tracks.items()):
        xs = [x for x, via_y, found in via2s if found == net and abs(via_y - y) < 1e-6]
        if len(xs) > 1:
            track(net, y, min(xs), max(xs))



def check():
    """shapes of different nets on one metal keep 0.21 um, and Via2s keep 0.41 um centre to centre"""
    problems = []
    for metal in ("m2", "m3"):
        shapes = [wire for wire in wires if wire[0] == metal]
        for index, first in enumerate(shapes):
            for second in shapes[index + 1:]:
                gap = max(second[1] - first[3], first[1] - second[3], second[2] - first[4], first[2] - second[4])
                if first[5] != second[5] and gap < 0.21 - 1e-6:
                    problems.append(f"{metal}: {first[5]} at {first[1:5]} and {second[5]} at {second[1:5]}")
    for index, first in enumerate(via2s):
        for second in via2s[index + 1:]:
            distance = max(abs(first[0] - second[0]), abs(first[1] - second[1]))
            if 1e-6 < distance < 0.41 - 1e-6 or (distance < 1e-6 and first[2] != second[2]):
                problems.append(f"via2: {first} and {second}")
    return problems


problems = check()
if problems:
    fail("wires too close:\n" + "\n".join(problems))
for metal, x1, y1, x2, y2, net in wires:
    box(metal, x1, y1, x2, y2)
for x, y, net in sorted(set(via2s)):
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

# labels
for net, x in CTL_PINS.items():
    label(net, "m2", x, 0.3)
for k, stage in enumerate(STAGES):
    label(f"gate_{stage}", "m2", COLUMN * k + 3.0, HEIGHT - 0.3)
label("vss", "m1", WIDTH / 2, 0.5)
label("vddd", "m1", WIDTH / 2, HEIGHT - 0.5)

os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
layout.write(gds_path)
print(f"soaquad_driver: {WIDTH:.1f} x {HEIGHT:.2f} um, {len(DEVICES)} devices")

# picture
import klayout.lay as lay  # noqa: E402

view = lay.LayoutView()
view.load_layout(gds_path)
view.load_layer_props(os.path.join(kit, "tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(os.path.abspath(png_path)), exist_ok=True)
view.save_image(png_path, 400, int(400 * HEIGHT / WIDTH) + 20)
