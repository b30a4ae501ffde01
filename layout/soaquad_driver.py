#!/usr/bin/env python3
"""Draws the soaquad switch driver from the kit's PCells: usage soaquad_driver.py OUT.gds OUT.png"""

import os
import sys

# Placement rule. Six device rows between four Metal1 rails (vss, vddd, vss, vddd from the
# bottom), each row facing its rail with the devices' sources and every gate via of a row at
# one height. The two top rows hold the four output stages as four identical 6 um columns, stage
# k under its gate pin at x = 6k + 3, wired alike by hand. The masters and the clock and reset
# gates fill rows A and B under the ctl, clk and rst_n pins, the holds and the pair sensing rows
# C and D. Every other net gets one horizontal Metal2 track in each band between rows that it
# touches, reached from its vias by vertical Metal3 lines, and a Metal3 line through each row
# between its bands.

WIDTH = 24.0
RAIL = 1.0
SOURCE_GAP = 0.75
FACING_GAP = {"A": 6.0, "C": 9.5, "E": 4.5}
GAP = 0.25
CTL_PINS = {"ctl_ap": 2.0, "ctl_an": 4.0, "ctl_bp": 6.0, "ctl_bn": 8.0, "clk": 12.0, "rst_n": 16.0}
STAGES = ("ap", "an", "bp", "bn")
PARTNER = {"ap": "an", "an": "ap", "bp": "bn", "bn": "bp"}
BUSY = {"ap": "busy_b", "an": "busy_b", "bp": "busy_a", "bn": "busy_a"}

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
          "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "psd": (14, 0)}

# rows from the bottom: kind, which side the rail is on, tallest finger
ROWS = {"A": ("nmos", "below", 2.0), "B": ("pmos", "above", 2.0), "C": ("pmos", "below", 2.0),
        "D": ("nmos", "above", 2.0), "E": ("nmos", "below", 3.0), "F": ("pmos", "above", 4.0)}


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
import sg13g2_pycell_lib  # noqa: E402,F401

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("soaquad_driver")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, metal, x, y):
    top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


# row geometry: the source edge of each row's active, and the rails
source_y, rails, y = {}, [("vss", 0.0)], RAIL + SOURCE_GAP
for below, above in (("A", "B"), ("C", "D"), ("E", "F")):
    source_y[below] = y
    source_y[above] = y + ROWS[below][2] + ROWS[above][2] + FACING_GAP[below]
    rail_y = source_y[above] + SOURCE_GAP
    rails.append(("vddd" if ROWS[above][0] == "pmos" else "vss", rail_y))
    y = rail_y + RAIL + SOURCE_GAP
# the top tap keeps its well 0.24 um inside the edge, so the top rail is 0.24 um taller
HEIGHT = rails[-1][1] + RAIL + 0.24


def to_y(row, u):
    """u runs from the row's source edge away from its rail"""
    return source_y[row] + u if ROWS[row][1] == "below" else source_y[row] - u


def row_box(row, name, x1, u1, x2, u2):
    box(name, x1, to_y(row, u1), x2, to_y(row, u2))


# devices: name, row, x, width, length, fingers, gate, net at the rail side, net at the far side
# Widths and lengths are the schematic's. The finger counts follow the rows instead of the
# schematic's ng (LVS compares total W): a device whose rail-side net is not the rail has an even
# count, so its via there sits on a stripe of its own, clear of the gate and far-side vias, unless
# that net is joined in Metal1 or its via is placed by hand (the joins).
DEVICES = [
    ("m_clk_n", "A", 0.55, 1, 0.13, 1, "clkd", "vss", "m_down"),
    ("m_ap_ctl_n", "A", 1.85, 1, 0.13, 2, "ctl_ap", "m_down", "m_ap"),
    ("m_an_ctl_n", "A", 3.85, 1, 0.13, 2, "ctl_an", "m_down", "m_an"),
    ("m_bp_ctl_n", "A", 5.85, 1, 0.13, 2, "ctl_bp", "m_down", "m_bp"),
    ("m_bn_ctl_n", "A", 7.85, 1, 0.13, 2, "ctl_bn", "m_down", "m_bn"),
    ("clk_inv_n", "A", 9.42, 2, 0.13, 1, "clkb", "vss", "clkd"),
    ("clk_nand_n2", "A", 10.48, 1, 0.13, 1, "rst_n", "vss", "clk_stack"),
    ("clk_nand_n1", "A", 11.85, 1, 0.13, 2, "clk", "clkb", "clk_stack"),
    ("rst_inv_n", "A", 15.85, 0.5, 0.13, 1, "rst_n", "vss", "rst"),
    ("m_bn_rst", "A", 17.00, 1, 0.13, 1, "rst", "vss", "m_bn"),

    ("m_ap_ctl_p", "B", 1.85, 2, 0.13, 2, "ctl_ap", "m_ap_up", "m_ap"),
    ("m_an_ctl_p", "B", 3.85, 2, 0.13, 2, "ctl_an", "m_an_up", "m_an"),
    ("m_bp_ctl_p", "B", 5.85, 2, 0.13, 2, "ctl_bp", "m_bp_up", "m_bp"),
    ("m_bn_ctl_p", "B", 7.85, 3.3, 0.13, 2, "ctl_bn", "m_bn_mid", "m_bn"),
    ("m_bn_cut", "B", 9.42, 3.3, 0.13, 2, "rst", "m_bn_mid", "m_bn_up"),
    ("clk_nand_p1", "B", 11.85, 1, 0.13, 1, "clk", "vddd", "clkb"),
    ("clk_nand_p2", "B", 12.91, 1, 0.13, 1, "rst_n", "vddd", "clkb"),
    ("clk_inv_p", "B", 13.97, 4, 0.13, 2, "clkb", "vddd", "clkd"),
    ("rst_inv_p", "B", 15.85, 1, 0.13, 1, "rst_n", "vddd", "rst"),
    ("m_ap_rst", "B", 16.91, 2, 0.13, 1, "rst_n", "vddd", "m_ap"),
    ("m_an_rst", "B", 17.97, 2, 0.13, 1, "rst_n", "vddd", "m_an"),
    ("m_bp_rst", "B", 19.03, 2, 0.13, 1, "rst_n", "vddd", "m_bp"),

    ("m_ap_hold_p", "C", 0.55, 0.3, 0.13, 1, "gate_ap", "vddd", "m_ap_up"),
    ("m_ap_clk", "C", 1.61, 2, 0.13, 1, "clkd", "vddd", "m_ap_up"),
    ("m_an_hold_p", "C", 2.67, 0.3, 0.13, 1, "gate_an", "vddd", "m_an_up"),
    ("m_an_clk", "C", 3.73, 2, 0.13, 1, "clkd", "vddd", "m_an_up"),
    ("m_bp_hold_p", "C", 4.79, 0.3, 0.13, 1, "gate_bp", "vddd", "m_bp_up"),
    ("m_bp_clk", "C", 5.85, 2, 0.13, 1, "clkd", "vddd", "m_bp_up"),
    ("m_bn_hold_p", "C", 6.91, 0.3, 0.13, 1, "gate_bn", "vddd", "m_bn_up"),
    ("m_bn_clk", "C", 7.97, 3.3, 0.13, 2, "clkd", "vddd", "m_bn_up"),
    ("idle_a_p2", "C", 9.54, 0.6, 0.13, 2, "gate_an", "idle_a_mid", "idle_a"),
    ("idle_a_p1", "C", 11.11, 0.6, 0.13, 2, "gate_ap", "idle_a_mid", "idle_top"),
    ("idle_rp", "C", 12.68, 1.2, 0.13, 1, "rst", "vddd", "idle_top"),
    ("idle_b_p1", "C", 14.80, 0.6, 0.13, 2, "gate_bp", "idle_b_mid", "idle_top"),
    ("idle_b_p2", "C", 16.37, 0.6, 0.13, 2, "gate_bn", "idle_b_mid", "idle_b"),
    ("busy_a_p", "C", 17.94, 4, 0.13, 2, "idle_a", "vddd", "busy_a"),
    ("busy_b_p", "C", 19.51, 4, 0.13, 2, "idle_b", "vddd", "busy_b"),

    # the pair sensing's nmos under their pmos, so each column carries one net
    ("m_ap_hold_n", "D", 0.55, 0.15, 1.0, 1, "gate_ap", "vss", "m_ap"),
    ("m_an_hold_n", "D", 2.67, 0.15, 1.0, 1, "gate_an", "vss", "m_an"),
    ("m_bp_hold_n", "D", 4.79, 0.15, 1.0, 1, "gate_bp", "vss", "m_bp"),
    ("m_bn_hold_n", "D", 6.91, 0.15, 1.0, 1, "gate_bn", "vss", "m_bn"),
    ("idle_a_n2", "D", 9.54, 0.3, 0.13, 1, "gate_an", "vss", "idle_a"),
    ("idle_a_n1", "D", 11.11, 0.3, 0.13, 1, "gate_ap", "vss", "idle_a"),
    ("idle_a_rn", "D", 12.68, 1, 0.13, 1, "rst", "vss", "idle_a"),
    ("idle_b_rn", "D", 13.74, 1, 0.13, 1, "rst", "vss", "idle_b"),
    ("idle_b_n1", "D", 14.80, 0.3, 0.13, 1, "gate_bp", "vss", "idle_b"),
    ("idle_b_n2", "D", 16.37, 0.3, 0.13, 1, "gate_bn", "vss", "idle_b"),
    ("busy_a_n", "D", 17.94, 2, 0.13, 1, "idle_a", "vss", "busy_a"),
    ("busy_b_n", "D", 19.51, 2, 0.13, 1, "idle_b", "vss", "busy_b"),
    ("join_a", "D", 20.67, 0.3, 0.13, 1, "clkd", "down_ap", "down_an"),
    ("join_b", "D", 22.20, 0.3, 0.13, 1, "clkd", "down_bp", "down_bn"),
]

# output stages: the same devices at the same place in each 6 um column
for k, stage in enumerate(STAGES):
    x = 6.0 * k
    DEVICES += [
        (f"down_data_{stage}", "E", x + 0.55, 5, 0.13, 2, f"m_{stage}", "vss", f"down_{stage}"),
        (f"down_partner_{stage}", "E", x + 2.12, 6, 0.13, 2, f"gate_{PARTNER[stage]}", f"down_{stage}", f"gate_{stage}"),
        (f"down_busy_{stage}", "E", x + 3.69, 5, 0.13, 2, BUSY[stage], f"down_{stage}", f"gate_{stage}"),
        (f"up_data_{stage}", "F", x + 0.55, 16, 0.13, 4, f"m_{stage}", "vddd", f"up_{stage}"),
        (f"keep_{stage}", "F", x + 3.30, 4, 0.13, 1, BUSY[stage], f"up_{stage}", f"gate_{stage}"),
        (f"up_clock_{stage}", "F", x + 4.36, 8, 0.13, 2, "clkd", f"up_{stage}", f"gate_{stage}"),
    ]

# bars joined in Metal1 with the device listed before, and vias moved or left out (x from the device's origin)
JOIN_FAR = {"clk_nand_n1", "clk_nand_p2", "m_ap_clk", "m_an_clk", "m_bp_clk", "m_bn_clk",
            "idle_rp", "idle_b_p1", "idle_a_n1", "idle_a_rn", "idle_b_n1", "idle_b_n2"}
JOIN_NEAR = {"m_an_ctl_n", "m_bp_ctl_n", "m_bn_ctl_n", "m_bn_cut", "idle_a_p1", "idle_b_p2"}
NO_VIA = {("m_an_ctl_n", "near"), ("m_bp_ctl_n", "near"), ("m_bn_ctl_n", "near"), ("m_bn_cut", "near"),
          ("clk_nand_n1", "far"), ("m_ap_hold_p", "far"), ("m_an_hold_p", "far"), ("m_bp_hold_p", "far"),
          ("m_bn_hold_p", "far"), ("idle_a_p2", "near"), ("idle_a_p1", "near"), ("idle_a_p1", "far"),
          ("idle_rp", "far"), ("idle_b_p1", "near"), ("idle_b_p2", "near"), ("idle_a_n1", "far"),
          ("idle_a_rn", "far"), ("idle_b_n1", "far"), ("idle_b_rn", "far"), ("clk_nand_p1", "far"),
          ("m_bn_ctl_p", "near"), ("clk_nand_n2", "far"), ("idle_b_p1", "far")}
VIA_AT = {(f"m_{stage}_hold_n", "far"): 0.68 for stage in STAGES}
GATE_AT = {}
VIA_AT.update({("join_a", "near"): 0.15, ("join_b", "near"): 0.15})
# Each idle node leaves row D between the gate vias of its pair, so both gates run alike
# beside its line up to the track. idle_a's via sits midway. idle_b's sits 65 nm nearer
# gate_bp's, which evens out its short line up from row C beside gate_bn (trimmed on the
# merged extraction).
VIA_AT.update({("idle_a_p2", "far"): 0.935, ("idle_a_n2", "far"): 0.935, ("idle_b_n1", "far"): 0.87})
NO_VIA = (NO_VIA - {("idle_b_n1", "far")}) | {("idle_b_n2", "far")}
for k, stage in enumerate(STAGES):
    JOIN_FAR |= {f"down_busy_{stage}", f"up_clock_{stage}"}
    JOIN_NEAR |= {f"down_busy_{stage}", f"up_clock_{stage}"}
    NO_VIA |= {(f"down_partner_{stage}", "near"), (f"down_partner_{stage}", "far"),
               (f"keep_{stage}", "near"), (f"up_clock_{stage}", "far")}
    VIA_AT[(f"down_busy_{stage}", "far")] = 3.0 - 3.69
    VIA_AT[(f"keep_{stage}", "far")] = 3.0 - 3.30
    VIA_AT[(f"up_data_{stage}", "far")] = 1.2
    # down_busy's gate via moves under keep's, which carries the same net
    GATE_AT[f"down_busy_{stage}"] = 3.45 - 3.69


def pcell(kind, width, length, fingers):
    key = (kind, width, length, fingers)
    if key not in pcells:
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers})
        m1 = layout.layer(8, 0)
        stripes = sorted({round(shape.dbbox().left, 3) for shape in cell.shapes(m1).each()})
        activ = db.DBox()
        for shape in cell.shapes(layout.layer(1, 0)).each():
            activ += shape.dbbox()
        poly = db.DBox()
        for shape in cell.shapes(layout.layer(5, 0)).each():
            poly += shape.dbbox()
        if len(stripes) != fingers + 1:
            fail(f"{kind} {width}u/{length}u ng={fingers}: {len(stripes)} Metal1 stripes")
        pcells[key] = (cell, stripes, activ, poly)
    return pcells[key]


def fingers_of(cell):
    return [shape.dbbox() for shape in cell.shapes(layout.layer(5, 0)).each()]


pad_shapes = []
pads = {}  # net -> list of (x, y) of its Metal1-Metal2 vias


def add_pad(net, row, x, u, outward):
    """a Metal1-Metal2 via; its Metal2 reaches 0.41 um towards outward u to make the minimum area"""
    y = to_y(row, u)
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    pads.setdefault(net, []).append((round(x, 3), round(y, 3)))
    ends = to_y(row, u - 0.15 * outward), to_y(row, u + 0.41 * outward)
    pad_shapes.append((x - 0.13, min(ends), x + 0.13, max(ends), net))


previous = {}
for name, row, x0, width, length, fingers, gate, near, far in DEVICES:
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
    on_rail = near in ("vss", "vddd")
    if not on_rail and fingers % 2 and (name, "near") not in NO_VIA | set(VIA_AT):
        fail(f"{name}: an odd finger count off the rail needs its via placed")
    if row in previous and x0 < previous[row][3] + GAP - 1e-6:
        fail(f"{name}: closer than {GAP} um to {previous[row][0]}")
    xs = [x0 + s for s in stripes]
    near_xs, far_xs = xs[0::2], xs[1::2]

    # rail-side stripes to the rail or to a bar
    for sx in near_xs:
        row_box(row, "m1", sx, finger / 2, sx + 0.16, -SOURCE_GAP if on_rail else -0.5)
    near_bar = (near_xs[0], near_xs[-1] + 0.16)
    if not on_rail:
        if name in JOIN_NEAR:
            near_bar = (min(near_bar[0], previous[row][1][0]), near_bar[1])
        row_box(row, "m1", near_bar[0], -0.5, near_bar[1], -0.2)
        if (name, "near") not in NO_VIA:
            offset = VIA_AT[(name, "near")] if (name, "near") in VIA_AT else stripes[2] + 0.08
            add_pad(near, row, x0 + offset, -0.35, -1)

    # far stripes up to the row's bar line
    for sx in far_xs:
        row_box(row, "m1", sx, finger / 2, sx + 0.16, tallest + 1.1)
    vx = x0 + VIA_AT.get((name, "far"), stripes[1] + 0.08)
    far_bar = (min(far_xs[0], vx - 0.15), max(far_xs[-1] + 0.16, vx + 0.15))
    if name in JOIN_FAR:
        far_bar = (min(far_bar[0], previous[row][2][0]), far_bar[1])
    row_box(row, "m1", far_bar[0], tallest + 0.8, far_bar[1], tallest + 1.1)
    if (name, "far") not in NO_VIA:
        add_pad(far, row, vx, tallest + 0.95, 1)

    # gate strap at the row's level, contact and via over the first stripe
    # Every gate contact of a row sits at one height, so the rows' bodies stay free for tracks.
    for finger_poly in fingers_of(cell):
        row_box(row, "poly", x0 + finger_poly.left, finger, x0 + finger_poly.right, tallest + 0.3)
    row_box(row, "poly", x0, tallest + 0.16, x0 + poly.right, tallest + 0.58)
    row_box(row, "cont", x0 + 0.07, tallest + 0.30, x0 + 0.23, tallest + 0.46)
    gx = x0 + GATE_AT.get(name, 0.15)
    row_box(row, "m1", min(gx, x0 + 0.15) - 0.15, tallest + 0.23, max(gx, x0 + 0.15) + 0.15, tallest + 0.53)
    add_pad(gate, row, gx, tallest + 0.38, -1)
    previous[row] = (name, near_bar, far_bar, x0 + activ.right)

# rails with their taps, and the side straps that join them
# vddd rises on the left edge and vss on the right, so each inner rail stops short of the
# other net's strap.
for index, (net, rail_y) in enumerate(rails):
    left = 0.6 if index == 2 else 0.0
    right = WIDTH - 0.6 if index == 1 else WIDTH
    box("m1", left, rail_y, right, rail_y + RAIL + (0.24 if index == len(rails) - 1 else 0))
    if net == "vss":
        place_x = left + 0.3
        tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{WIDTH - 0.3 - place_x:.2f}u", "l": "0.78u"})
        top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(place_x, rail_y + 0.11))))
    else:
        tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{right - 0.6:.2f}u", "l": "1u"})
        top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(0.3, rail_y))))
box("m1", 0.0, rails[1][1], 0.3, HEIGHT)
box("m1", WIDTH - 0.3, 0.0, WIDTH, rails[2][1] + RAIL)
# one pSD region over each pmos row, so no gap between neighbours is a pSD notch
for row, (kind, side, tallest) in ROWS.items():
    if kind == "pmos":
        spans = [(x0, x0 + pcell(kind, w, l, ng)[2].right) for _, r, x0, w, l, ng, *_ in DEVICES if r == row]
        row_box(row, "psd", min(a for a, _ in spans) - 0.18, -0.3, max(b for _, b in spans) + 0.18, tallest + 0.3)
box("nwell", 0.0, source_y["B"] - ROWS["B"][2] - 0.31, WIDTH, source_y["C"] + ROWS["C"][2] + 0.31)
box("nwell", 0.0, source_y["F"] - ROWS["F"][2] - 0.31, WIDTH, HEIGHT)

# pins: Metal2 stubs on the bottom and top edges, each ending in a via to its Metal3 line
PIN_WIDTH, PIN_LENGTH = 0.3, 0.6
pins = {net: (x, 0.0) for net, x in CTL_PINS.items()}
pins.update({f"gate_{stage}": (6.0 * k + 3.0, HEIGHT) for k, stage in enumerate(STAGES)})


def line(net, x, y1, y2):
    """a vertical Metal3 line between two via centres, at least the minimum area"""
    y1, y2 = min(y1, y2) - 0.15, max(y1, y2) + 0.15
    if y2 - y1 < 0.62:
        y1, y2 = (y1 + y2) / 2 - 0.31, (y1 + y2) / 2 + 0.31
    return (x - 0.12, max(y1, 0.0), x + 0.12, min(y2, HEIGHT), net)


# output stage wiring, drawn alike in every column
# Inside a stage the wiring is fixed: the gate line from the top edge over both rows' drains,
# the master and busy lines from row E's gate vias to row F's, down and up. The router meets
# each stage at its row E vias only, and clkd at the four clocked gates on one track.
E_GATE, E_FAR, E_NEAR = to_y("E", ROWS["E"][2] + 0.38), to_y("E", ROWS["E"][2] + 0.95), to_y("E", -0.35)
F_GATE, F_FAR, F_NEAR = to_y("F", ROWS["F"][2] + 0.38), to_y("F", ROWS["F"][2] + 0.95), to_y("F", -0.35)
DOWN_TRACK, UP_TRACK = E_FAR + 0.75, HEIGHT - 1.04
fixed, fixed_vias, stage_pads = [], [], set()


def fixed_line(net, x, y1, y2):
    fixed.append(("m3", line(net, x, y1, y2)))
    fixed_vias.extend([(x, y1), (x, y2)])


def stage_pad(net, x, y):
    point = (round(x, 3), round(y, 3))
    if point not in pads.get(net, []):
        fail(f"output stage: no pad of {net} at {point}")
    stage_pads.add((net, point))


for k, stage in enumerate(STAGES):
    x = 6.0 * k
    master, gate, busy = f"m_{stage}", f"gate_{stage}", BUSY[stage]
    down, up = f"down_{stage}", f"up_{stage}"
    for net, px, py in ((master, x + 0.7, F_GATE), (gate, x + 3.0, F_FAR), (busy, x + 3.45, F_GATE),
                        (down, x + 1.21, E_FAR), (up, x + 1.75, F_FAR), (up, x + 5.53, F_NEAR)):
        stage_pad(net, px, py)
    fixed_line(master, x + 0.7, E_GATE, F_GATE)
    fixed_line(gate, x + 3.0, E_FAR, HEIGHT - PIN_LENGTH + 0.15)
    fixed_vias.append((x + 3.0, F_FAR))
    fixed_line(busy, x + 3.45, E_GATE, F_GATE)

    # down: the data device's drain stretches onto a track that meets the line from the rail-side via
    fixed.append(("m2", (x + 1.06, DOWN_TRACK - 0.1, x + 5.01, DOWN_TRACK + 0.1, down)))
    fixed.append(("m2", (x + 1.08, E_FAR - 0.15, x + 1.34, DOWN_TRACK + 0.1, down)))
    fixed_line(down, x + 4.86, E_NEAR, DOWN_TRACK)

    # up: from the data device's drain over the row to the clocked device's source by the top rail
    fixed_line(up, x + 1.75, F_FAR, UP_TRACK)
    fixed.append(("m2", (x + 1.6, UP_TRACK - 0.1, x + 5.68, UP_TRACK + 0.1, up)))
    fixed.append(("m2", (x + 5.4, F_NEAR - 0.15, x + 5.66, UP_TRACK + 0.1, up)))

# routing of the other nets
# Tracks run where no via of another net lies, and the Metal3 lines only have to miss each
# other, so a line may cross a row wherever that row has no via within 0.45 um.
grids = {"m2": {}, "m3": {}}

# A gate that runs beside the idle or busy node of the pair sensing couples its rise into the
# node that must then fall, and the handover comes late for that gate alone. Tracks of
# a gate and of these nodes, and the Metal3 lines that carry a net through a row, keep a
# wider gap wherever they run side by side.
SENSING = {frozenset((f"gate_{stage}", node)) for stage in STAGES for node in ("idle_a", "idle_b", "busy_a", "busy_b")}
SENSING_RUN, SENSING_GAP = 0.7, 0.8


def add(metal, shape):
    for column in range(int(shape[0]), int(shape[2]) + 1):
        grids[metal].setdefault(column, []).append(shape)


def conflict(metal, shape, other):
    """shapes of another net keep their spacing; a net's own shapes touch or keep it too, and
    its own Metal3 lines are either one line or 0.45 um apart, so their vias never merge"""
    gap = max(other[0] - shape[2], shape[0] - other[2], other[1] - shape[3], shape[1] - other[3])
    if other[4] != shape[4]:
        beside = max(min(shape[2], other[2]) - max(shape[0], other[0]), min(shape[3], other[3]) - max(shape[1], other[1]))
        crossing = metal == "m3" and (len(shape) > 5 or len(other) > 5)
        if (metal == "m2" or crossing) and frozenset((shape[4], other[4])) in SENSING and beside > SENSING_RUN:
            return gap < SENSING_GAP - 1e-6
        return gap < 0.21 - 1e-6
    if 1e-6 < gap < 0.21 - 1e-6:
        return True
    return metal == "m3" and 1e-6 < abs(other[0] + other[2] - shape[0] - shape[2]) / 2 < 0.45 and gap < 0.21


def clear(metal, shapes):
    for index, shape in enumerate(shapes):
        if any(conflict(metal, shape, other) for other in shapes[index + 1:]):
            return False
        for column in range(int(shape[0]) - 1, int(shape[2]) + 2):
            if any(conflict(metal, shape, other) for other in grids[metal].get(column, ())):
                return False
    return True


# channels: the bands between the source edges of neighbouring rows, so every pad lies in one
channels = [0.0] + [source_y[row] for row in "ABCDEF"] + [HEIGHT]


def channel(y):
    return max(i for i in range(len(channels) - 1) if channels[i] <= y)


def free_track(net, c, found, through, reach=None):
    """the cheapest clear track in channel c for the pads found, meeting the crossings through it"""
    xs = [x for x, _ in found] + [x for x, _ in through]
    x1, x2 = min(xs) - 0.15, max(xs) + 0.15
    if x2 - x1 < 0.75:
        x1, x2 = (x1 + x2) / 2 - 0.375, (x1 + x2) / 2 + 0.375
    lower, upper = (0.0, HEIGHT) if c is None else (channels[c], channels[c + 1])
    best = None
    for step in range(int(lower * 10) + 3, int(upper * 10) - 2):
        ty = step * 0.1
        metal2, metal3, cuts = [(x1, ty - 0.1, x2, ty + 0.1, net)], [], []
        for x, y in found + through:
            if y is None:
                cuts.append((x, ty))
            elif abs(y - ty) < 0.45:
                # close to the track: the pad stretches onto it in Metal2
                metal2.append((x - 0.13, min(y, ty) - 0.28, x + 0.13, max(y, ty) + 0.28, net))
            else:
                metal3.append(line(net, x, y, ty))
                cuts += [(x, y), (x, ty)]
        if reach is not None:
            metal3.append(line(net, reach, ty, channels[c + 1] + 0.3) + ("crossing",))
        if not clear("m2", metal2) or not clear("m3", metal3):
            continue
        # two vias of the net closer than a via pitch would merge
        near = [(x, y) for x, y in found if y is not None]
        if any(0 < max(abs(cx - px), abs(cy - py)) < 0.41 for cx, cy in cuts for px, py in near):
            continue
        # a line that runs beside another net's pad leaves that pad only one way out
        cost = sum(abs(y - ty) + 3 * hemmed(net, x, y, ty) for x, y in found)
        if best is None or cost < best[0]:
            best = (cost, ty, metal2, metal3, cuts)
    return best


def hemmed(net, x, y1, y2):
    low, high = min(y1, y2), max(y1, y2)
    return sum(1 for other, found in points.items() if other != net for px, py in found
               if abs(px - x) < 0.45 and low < py < high)


def crowding(net, x, c):
    span = (channels[c], channels[min(c + 2, len(channels) - 1)])
    return sum(1 for other, found in points.items() if other != net for px, py in found
               if abs(px - x) < 0.45 and span[0] <= py <= span[1])


def commit(ty, metal2, metal3, cuts):
    for shape in metal2:
        add("m2", shape)
    for shape in metal3:
        add("m3", shape)
    vias.extend(cuts)


def chain(net, groups, c, entry, budget=3):
    """tracks from channel c up to the net's highest, each row crossed at a free column"""
    group, highest = groups.get(c, []), max(groups)
    through = [entry] if entry else []
    if c == highest:
        best = free_track(net, c, group, through)
        return None if best is None else [best]
    above = [x for d, g in groups.items() if d > c for x, _ in g]
    goal = sum(above) / len(above)
    # the net's own pad columns come first, then a 0.1 um grid
    grid = [round(0.45 + 0.1 * i, 2) for i in range(int((WIDTH - 0.9) / 0.1) + 1)]
    columns = sorted(set(above) | set(grid), key=lambda x: (x not in above, crowding(net, x, c), abs(x - goal)))
    tried = 0
    for exit_x in columns:
        best = free_track(net, c, group, through + [(exit_x, None)], reach=exit_x)
        if best is None:
            continue
        rest = chain(net, groups, c + 1, (exit_x, best[1]), budget)
        if rest is not None:
            return [best] + rest
        tried += 1
        if tried >= budget:
            return None
    return None


def route(order):
    """routes the nets in this order, and returns the ones that found no way"""
    for grid in grids.values():
        grid.clear()
    vias[:] = list(fixed_vias)
    for shape in pad_shapes:
        add("m2", shape)
    for metal, shape in fixed:
        add(metal, shape)
    for net, found in points.items():
        for x, y in found:
            add("m3", line(net, x, y, y))
    for net, (x, y) in pins.items():
        if net.startswith("gate_"):
            add("m2", (x - PIN_WIDTH / 2, y - PIN_LENGTH, x + PIN_WIDTH / 2, y, net))
            continue
        end = PIN_LENGTH if y == 0 else HEIGHT - PIN_LENGTH
        add("m2", (x - PIN_WIDTH / 2, min(y, end), x + PIN_WIDTH / 2, max(y, end), net))
        pin_point = (x, round(end - 0.15 if y == 0 else end + 0.15, 3))
        vias.append(pin_point)
        add("m3", line(net, *pin_point, pin_point[1]))
        straight = [(px, py) for px, py in points.get(net, []) if abs(px - x) < 1e-6]
        if straight:
            target = min(straight, key=lambda point: abs(point[1] - y))
            add("m3", line(net, x, pin_point[1], target[1]))
            vias.append(target)
        else:
            points[net].append(pin_point)

    failed = []
    for net in order:
        found = points[net]
        if len(found) < 2:
            fail(f"{net}: one terminal")
        xs = sorted({x for x, _ in found})
        if len(xs) == 1:
            ys = [y for _, y in found]
            shape = line(net, xs[0], min(ys), max(ys))
            if not clear("m3", [shape]):
                failed.append(net)
                continue
            add("m3", shape)
            vias.extend(found)
            continue
        groups = {}
        for point in found:
            groups.setdefault(channel(point[1]), []).append(point)
        best = free_track(net, channel(found[0][1]) if len(groups) == 1 else None, found, [])
        if best is not None and (len(groups) == 1 or best[0] < 6.0):
            commit(*best[1:])
            continue
        result = None if len(groups) == 1 else chain(net, groups, min(groups), None)
        if result is None:
            failed.append(net)
            continue
        for best in result:
            commit(*best[1:])
    return failed


vias = []


def routed_points():
    found = {net: [point for point in found if (net, point) not in stage_pads] for net, found in pads.items()}
    return {net: points for net, points in found.items() if points and net not in ("vss", "vddd")}


# Nets over most channels go first, and nets that found no way go first in the next attempt.
points = routed_points()
order = sorted(points, key=lambda n: (len({channel(y) for _, y in points[n]}) > 1,
                                     -len({channel(y) for _, y in points[n]}), -len(points[n]), n))
history = []
for attempt in range(8):
    points = routed_points()
    failed = route(order)
    if not failed:
        break
    history.append(f"attempt {attempt + 1} left {', '.join(failed)}")
    order = failed + [net for net in order if net not in failed]
else:
    fail("nets not routed: " + "; ".join(history))

# Where the router brought a gate up to its stage from below, that gate runs beside its busy
# line in Metal3 and the partner gate does not. Every gate line goes down beside its busy
# line as far as that line reaches, if the space is clear, so both gates of a pair see it alike.
for k, stage in enumerate(STAGES):
    x, gate, busy = 6.0 * k, f"gate_{stage}", BUSY[stage]
    column = [shape for shape in grids["m3"].get(int(x + 3.45), []) if shape[4] == busy
              and abs((shape[0] + shape[2]) / 2 - (x + 3.45)) < 1e-6 and shape[1] < E_GATE]
    if not column:
        continue
    low = min(shape[1] for shape in column)
    stub = (x + 2.88, low, x + 3.12, E_FAR, gate)
    if any(shape[4] == gate and abs(shape[0] - stub[0]) < 1e-6 and shape[1] <= low + 1e-6
           for shape in grids["m3"].get(int(x + 3.0), [])):
        continue
    if clear("m3", [stub]):
        add("m3", stub)
    else:
        print(f"soaquad_driver.py: {gate} not extended beside {busy}")

for metal, grid in grids.items():
    for shape in {shape for column in grid.values() for shape in column}:
        box(metal, *shape[:4])
for x, y in {(round(x, 3), round(y, 3)) for x, y in vias}:
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

# labels
for net, (x, y) in pins.items():
    label(net, "m2", x, 0.3 if y == 0 else HEIGHT - 0.3)
label("vss", "m1", WIDTH / 2, RAIL / 2)
label("vddd", "m1", WIDTH / 2, HEIGHT - RAIL / 2)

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
