#!/usr/bin/env python3
"""Places the soaquad leaves and draws the core: usage soaquad_core.py ARRAY.gds DRIVER.gds BIAS.gds LOAD.gds OUT.gds OUT.lef OUT.png"""

import os
import sys

# Placement rule. The array stands as drawn, and every other position is taken from it. The 12
# drivers stand in one row under its switch row, driver k centred under cell k, with their gate
# pins facing the array's gate lines. Below the row, the ctl lines run straight down to the bottom
# edge, and clk and rst_n each come up from that edge through a tree of equal path lengths. The
# bias stands over the array, with a channel of one Metal3 track a net between them. The loads
# stand right of the array over its output rails, which run on under them to the right edge.
# vddd and vss leave on the left edge from straps over the drivers' rails, and vdda at the top
# right from its trunk.

GATE_END = -11.0
ROW_GAP = 3.5
DRIVER_WIDTH = 24.0
DRIVER_PINS = {"gate_ap": (3.0, "top"), "gate_an": (9.0, "top"), "gate_bp": (15.0, "top"), "gate_bn": (21.0, "top"),
               "ctl_ap": (2.0, "bottom"), "ctl_an": (4.0, "bottom"), "ctl_bp": (6.0, "bottom"),
               "ctl_bn": (8.0, "bottom"), "clk": (12.0, "bottom"), "rst_n": (16.0, "bottom")}
PORTS = {"soaquad_array": ["out_p", "out_n", "vbn", "vbc", "vss", "vss_sense"] + [f"gate{i}" for i in range(48)],
         "soaquad_driver": list(DRIVER_PINS) + ["vddd", "vss"],
         "soaquad_bias": ["vbn", "vbc", "vdda", "vss", "vss_sense"],
         "soaquad_load": ["out_p", "out_n", "vdda", "vss"]}
CHANNEL_PITCH = 1.5
TREE_WIDTH = 0.5
TRUNK_WIDTH = 3.0
EDGE = 2.0

LAYERS = {"m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
          "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "nwell": (31, 0),
          "buried": (32, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
LEF_NAMES = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5"}
CUTS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5")}


def fail(message):
    sys.exit(f"soaquad_core.py: {message}")


arguments = sys.argv[1:]
if len(arguments) != 7 or not all(a.endswith(".gds") for a in arguments[:5]) \
        or not arguments[5].endswith(".lef") or not arguments[6].endswith(".png"):
    fail("usage: soaquad_core.py ARRAY.gds DRIVER.gds BIAS.gds LOAD.gds OUT.gds OUT.lef OUT.png")
leaf_paths = dict(zip(PORTS, arguments[:4]))
gds_path, lef_path, png_path = arguments[4:]
for path in leaf_paths.values():
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
if "PDK_ROOT" not in os.environ:
    fail("PDK_ROOT is not set")

import klayout.db as db  # noqa: E402

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("soaquad_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def grid(value):
    return round(value * 200) / 200


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(name, x1, y1, x2, y2, width):
    """a straight segment whose ends carry half its width, so two segments meet in a clean corner"""
    half = width / 2
    box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cut, x, y, pad=0.2):
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in CUTS[cut]:
        box(metal, x - pad, y - pad, x + pad, y + pad)


def stack(x, y, lower, upper, pad=0.2):
    """vias from metal lower up to metal upper at one point"""
    for cut, (below, above) in CUTS.items():
        if METALS.index(below) >= METALS.index(lower) and METALS.index(above) <= METALS.index(upper):
            via(cut, x, y, pad)


def label(name, metal, x, y):
    top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


# leaves: pins from the labels on each top cell's metal
def read_leaf(name, path):
    source = db.Layout()
    try:
        source.read(path)
    except RuntimeError as error:
        fail(f"{path}: {error}")
    cell = source.cell(name)
    if cell is None:
        fail(f"{path} has no cell {name}")
    pins = {}
    for metal in METALS:
        number = LAYERS[metal][0]
        shapes = db.Region(cell.begin_shapes_rec(source.layer(number, 0)))
        for text in cell.shapes(source.layer(number, 25)).each():
            if not text.is_text():
                continue
            port, point = text.text.string, text.text.trans.disp
            if port in pins:
                fail(f"{path}: port {port} is labelled twice")
            under = shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            if under.is_empty():
                fail(f"{path}: the label {port} sits on no {metal} shape")
            pins[port] = (metal, under.merged().bbox().to_dtype(source.dbu), point.to_dtype(source.dbu))
    missing = [port for port in PORTS[name] if port not in pins]
    if missing:
        fail(f"{path}: no pin label for {' '.join(missing)} in {name}")
    target = layout.create_cell(name)
    target.copy_tree(cell)
    return target, pins, cell.dbbox()


leaves = {name: read_leaf(name, path) for name, path in leaf_paths.items()}
array, array_pins, array_box = leaves["soaquad_array"]
driver, driver_pins, driver_box = leaves["soaquad_driver"]
bias, bias_pins, bias_box = leaves["soaquad_bias"]
load, load_pins, load_box = leaves["soaquad_load"]

# The pmos PCell's well may reach 10 nm past the driver's side; the well fill across the gaps
# between drivers covers it.
height = driver_box.height()
if abs(driver_box.left) > 0.011 or abs(driver_box.right - DRIVER_WIDTH) > 0.011 or abs(driver_box.bottom) > 1e-3:
    fail(f"the driver's outline is {driver_box}, not x 0 to {DRIVER_WIDTH} from y 0")
for port, (x, edge) in DRIVER_PINS.items():
    metal, pin, _ = driver_pins[port]
    end = pin.top if edge == "top" else pin.bottom
    if metal != "m2" or abs(pin.center().x - x) > 1e-3 or abs(end - (height if edge == "top" else 0.0)) > 1e-3:
        fail(f"the driver's {port} is not a Metal2 stub at x = {x} on its {edge} edge")
for port, (low, high) in (("vss", (0.0, 1.0)), ("vddd", (height - 1.0, height))):
    metal, pin, _ = driver_pins[port]
    if metal != "m1" or pin.bottom > low + 1e-3 or pin.top < high - 1e-3 or pin.width() < DRIVER_WIDTH - 1e-3:
        fail(f"the driver's {port} is not a Metal1 rail across the cell at y {low} to {high}")


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


# array as drawn, drivers centred under their cells
place(array, 0, 0)
gate_x = {int(port[4:]): pins[2].x for port, pins in array_pins.items() if port.startswith("gate")}
OUT_Y = {rail: array_pins[rail][2].y for rail in ("out_p", "out_n")}
driver_x = [grid(sum(gate_x[4 * k + i] for i in range(4)) / 4 - DRIVER_WIDTH / 2) for k in range(12)]
driver_top = GATE_END - ROW_GAP
driver_bottom = driver_top - height
for x in driver_x:
    place(driver, x, driver_bottom)

# gate lines: Metal2 from the driver, a jog on Metal3, Metal2 up to the array's line
# Cell pitches differ, so the jogs do too. Each line's Metal3 runs on past its lower via as a
# stub until its length matches the longest jog, which leaves every gate line with one length.
jog_low, jog_high = driver_top + 1.0, driver_top + 2.2
jogs = {}
for k, x0 in enumerate(driver_x):
    for group in range(4):
        jogs[4 * k + 3 - group] = (x0 + 3.0 + 6.0 * group, gate_x[4 * k + 3 - group])
longest = max(abs(xa - xd) for xd, xa in jogs.values())
gate_lengths = []
for gate, (xd, xa) in jogs.items():
    away = -1 if xa >= xd else 1
    stub = grid(longest - abs(xa - xd))
    box("m2", xd - 0.15, driver_top - 0.3, xd + 0.15, jog_low)
    via("via2", xd, jog_low)
    wire("m3", xd + away * stub, jog_low, xa, jog_low, 0.4)
    wire("m3", xa, jog_low, xa, jog_high, 0.4)
    via("via2", xa, jog_high)
    box("m2", xa - 0.15, jog_high, xa + 0.15, GATE_END + 0.3)
    gate_lengths.append((jog_low - driver_top) + abs(xa - xd) + stub + (jog_high - jog_low) + (GATE_END - jog_high))


# clock and reset trees
# A tree has a root bar, two half spines, four quarter spines of three drivers each, and a
# branch to each driver. The quarter spine runs down past its branches and each branch climbs
# back to its driver on Metal2, so a branch with a long horizontal run taps the spine higher
# and loses as much vertical run: every path from the root pin to a driver has one length.
def tree_plan(xs):
    quarters = [list(range(3 * q, 3 * q + 3)) for q in range(4)]
    quarter_x = [grid((xs[q[0]] + xs[q[-1]]) / 2) for q in quarters]
    half_x = [grid((quarter_x[2 * h] + quarter_x[2 * h + 1]) / 2) for h in range(2)]
    root_x = grid((half_x[0] + half_x[1]) / 2)
    runs = [abs(half_x[k // 6] - root_x) + abs(quarter_x[k // 3] - half_x[k // 6]) + abs(xs[k] - quarter_x[k // 3])
            for k in range(12)]
    taps = [grid((run - min(runs)) / 2) for run in runs]
    # branches of one quarter within a track of each other share one bar at their mean
    for q in quarters:
        for a in q:
            for b in q:
                if a < b and 0 < abs(taps[a] - taps[b]) < 1.0:
                    taps[a] = taps[b] = grid((taps[a] + taps[b]) / 2)
    quarter_bar = max(taps) + 1.0
    return {"xs": xs, "quarter_x": quarter_x, "half_x": half_x, "root_x": root_x, "runs": runs, "taps": taps,
            "quarter_bar": quarter_bar, "root_bar": quarter_bar + 1.0}


def draw_tree(plan, bottom, port):
    xs, taps, width = plan["xs"], plan["taps"], TREE_WIDTH
    wire("m4", plan["root_x"], bottom + width / 2, plan["root_x"], plan["root_bar"], width)
    box("m4", plan["root_x"] - width / 2, bottom, plan["root_x"] + width / 2, bottom + width)
    label(port, "m4", plan["root_x"], bottom + 0.25)
    wire("m3", plan["half_x"][0], plan["root_bar"], plan["half_x"][1], plan["root_bar"], width)
    via("via3", plan["root_x"], plan["root_bar"], width / 2)
    for h, hx in enumerate(plan["half_x"]):
        via("via3", hx, plan["root_bar"], width / 2)
        wire("m4", hx, plan["root_bar"], hx, plan["quarter_bar"], width)
        via("via3", hx, plan["quarter_bar"], width / 2)
        wire("m3", plan["quarter_x"][2 * h], plan["quarter_bar"], plan["quarter_x"][2 * h + 1], plan["quarter_bar"], width)
    for q, qx in enumerate(plan["quarter_x"]):
        via("via3", qx, plan["quarter_bar"], width / 2)
        members = range(3 * q, 3 * q + 3)
        wire("m4", qx, plan["quarter_bar"], qx, min(taps[k] for k in members), width)
        for k in members:
            via("via3", qx, taps[k], width / 2)
            wire("m3", qx, taps[k], xs[k], taps[k], width)
            via("via2", xs[k], taps[k], width / 2)
            box("m2", xs[k] - 0.15, taps[k], xs[k] + 0.15, driver_bottom + 0.3)
    lengths = [(plan["root_bar"] - bottom) + (plan["root_bar"] - plan["quarter_bar"]) + (plan["quarter_bar"] - taps[k])
               + (driver_bottom - taps[k]) + plan["runs"][k] for k in range(12)]
    return lengths


reset_plan = tree_plan([x + DRIVER_PINS["rst_n"][0] for x in driver_x])
clock_plan = tree_plan([x + DRIVER_PINS["clk"][0] for x in driver_x])
reset_height = reset_plan["root_bar"]
clock_height = clock_plan["root_bar"]
core_bottom = grid(driver_bottom - 1.5 - clock_height - 1.5 - reset_height - 1.5)
for plan, base in ((reset_plan, core_bottom + 1.5), (clock_plan, core_bottom + 1.5 + reset_height + 1.5)):
    plan["taps"] = [grid(tap + base) for tap in plan["taps"]]
    plan["quarter_bar"] = grid(plan["quarter_bar"] + base)
    plan["root_bar"] = grid(plan["root_bar"] + base)
tree_lengths = {"rst_n": draw_tree(reset_plan, core_bottom, "rst_n"), "clk": draw_tree(clock_plan, core_bottom, "clk")}

# ctl lines straight down to the bottom edge, in cell order
for k, x0 in enumerate(driver_x):
    for i, port in enumerate(("ctl_ap", "ctl_an", "ctl_bp", "ctl_bn")):
        x = x0 + DRIVER_PINS[port][0]
        box("m2", x - 0.15, core_bottom, x + 0.15, driver_bottom + 0.3)
        label(f"ctl{4 * k + 3 - i}", "m2", x, core_bottom + 0.2)

# driver rails joined along the row, with Metal4 straps fed through via stacks in every gap
row_left, row_right = driver_x[0] - 1.5, driver_x[-1] + DRIVER_WIDTH + 1.5
feeds = [driver_x[0] - 1.0, driver_x[-1] + DRIVER_WIDTH + 1.0]
feeds += [grid((driver_x[k] + DRIVER_WIDTH + driver_x[k + 1]) / 2) for k in range(11)]
core_left = grid(array_box.left - 5.0)
array_right = array_box.right
box("m1", core_left + 1.8, driver_bottom, array_right + 2.0, driver_bottom + 1.0)
box("m1", row_left, driver_top - 1.0, row_right, driver_top)
for x in feeds:
    stack(x, driver_bottom + 0.5, "m1", "m4")
    stack(x, driver_top - 0.5, "m1", "m4")

# the drivers' wells bridged across the gaps
# Every well and nBuLay shape that comes within 1.8 um of both sides of the driver is carried
# across the gaps, since the 0.92 um gaps of the thermometer cells are under the 1.5 um nBuLay
# space (NBL.b) and the 1.8 um PWell between wells that the deck cannot trace to one net (NW.b1).
for name in ("nwell", "buried"):
    for well in db.Region(driver.begin_shapes_rec(layer[name])).merged().each():
        span = well.bbox().to_dtype(layout.dbu)
        if span.left > 1.8 or span.right < DRIVER_WIDTH - 1.8:
            continue
        for k in range(11):
            box(name, driver_x[k] + span.right - 0.1, driver_bottom + span.bottom,
                driver_x[k + 1] + span.left + 0.1, driver_bottom + span.top)

# array vss down both sides to the drivers' vss rail
for strip, drop in ((array_box.left + 0.5, core_left + 2.3), (array_right - 0.5, array_right + 1.5)):
    box("m2", min(strip, drop) - 0.5, -9.9, max(strip, drop) + 0.5, -8.9)
    box("m2", drop - 0.5, driver_bottom, drop + 0.5, -8.9)
    via("via1", drop, driver_bottom + 0.5)

# loads right of the array over the output rails
load_x = grid(array_right + 4.0)
load_y = grid(OUT_Y["out_p"] + 0.9 + 2.0)
place(load, load_x, load_y)
vss_trunk = grid(load_x + load_box.width() + 4.0)
vdda_trunk = vss_trunk + TRUNK_WIDTH + 2.0
core_right = grid(vdda_trunk + TRUNK_WIDTH / 2 + EDGE)
for rail, y in OUT_Y.items():
    box("m4", array_pins[rail][1].right - 1.0, y - 0.9, core_right, y + 0.9)
    label(rail, "m4", core_right - 0.5, y)

# bias over the array, one channel track a net
channel = [array_box.top + 1.5 + i * CHANNEL_PITCH for i in range(5)]
track = dict(zip(("vss_sense", "vbn", "vbc", "vss", "vdda"), channel))
bias_x = grid((array_pins["vss_sense"][2].x + array_pins["vbn"][2].x) / 2 - bias_box.width() / 2)
bias_y = grid(channel[-1] + 2.0)
place(bias, bias_x, bias_y)
core_top = grid(bias_y + bias_box.height() + 6.0 + EDGE)


def escape(pins, port, origin, outline, reach=1.0):
    """Stub a leaf's pin straight out of its edge; the point beyond it and the edge"""
    metal, pin, _ = pins[port]
    pin = pin.moved(origin)
    outline = outline.moved(origin)
    edges = {"bottom": abs(pin.bottom - outline.bottom), "top": abs(pin.top - outline.top),
             "left": abs(pin.left - outline.left), "right": abs(pin.right - outline.right)}
    edge = min(edges, key=edges.get)
    if edges[edge] > 1e-3:
        fail(f"the pin {port} does not reach its leaf's outline")
    centre = pin.center()
    if edge in ("bottom", "top"):
        sign = -1 if edge == "bottom" else 1
        end = pin.bottom if edge == "bottom" else pin.top
        box(metal, pin.left, end, pin.right, end + sign * reach)
        point = db.DPoint(centre.x, end + sign * (reach - 0.25))
    else:
        sign = -1 if edge == "left" else 1
        end = pin.left if edge == "left" else pin.right
        box(metal, end, pin.bottom, end + sign * reach, pin.top)
        point = db.DPoint(end + sign * (reach - 0.25), centre.y)
    return metal, point, edge


def climb(metal, point, target):
    lower, upper = sorted((metal, target), key=METALS.index)
    stack(point.x, point.y, lower, upper, 0.25)


bias_origin = db.DVector(bias_x, bias_y)
bias_outline = bias_box.moved(bias_origin)
for order, port in enumerate(("vss_sense", "vbn", "vbc", "vss", "vdda")):
    metal, point, edge = escape(bias_pins, port, bias_origin, bias_box)
    x, y, aside = point.x, point.y, 1.0 + order * 1.0
    if edge == "bottom":
        climb(metal, point, "m4")
    elif edge == "top":
        climb(metal, point, "m4")
        wire("m4", x, y, x, bias_outline.top + aside + 1.0, TREE_WIDTH)
        y = bias_outline.top + aside + 1.0
        via("via3", x, y, 0.25)
        x2 = bias_outline.right + aside
        wire("m3", x, y, x2, y, TREE_WIDTH)
        x = x2
        via("via3", x, y, 0.25)
    else:
        climb(metal, point, "m3")
        x2 = bias_outline.left - aside if edge == "left" else bias_outline.right + aside
        wire("m3", x, y, x2, y, TREE_WIDTH)
        x = x2
        via("via3", x, y, 0.25)
    wire("m4", x, y, x, track[port], TREE_WIDTH)
    via("via3", x, track[port], 0.25)
    destination = {"vss_sense": array_pins["vss_sense"][2].x, "vbn": array_pins["vbn"][2].x,
                   "vbc": array_right + 1.5, "vss": vss_trunk, "vdda": vdda_trunk}[port]
    wire("m3", x, track[port], destination, track[port], TREE_WIDTH)
    if port in ("vss", "vdda"):
        stack(destination, track[port], "m3", "m5", 0.25)
        continue
    via("via3", destination, track[port], 0.25)
    if port == "vss_sense":
        wire("m4", destination, track[port], destination, array_box.top - 0.5, TREE_WIDTH)
    elif port == "vbn":
        vbn_line = array_pins["vbn"][1]
        wire("m4", destination, track[port], destination, vbn_line.top - 0.5, TREE_WIDTH)
    else:
        vbc_line = array_pins["vbc"][1]
        y = array_pins["vbc"][2].y
        wire("m4", destination, track[port], destination, y, TREE_WIDTH)
        via("via3", destination, y, 0.25)
        wire("m3", destination, y, vbc_line.right - 0.4, y, TREE_WIDTH)
        via("via2", vbc_line.right - 0.4, y)

# load pins: out_p, out_n and vss down on Metal3 to their rails and the vss strap, vdda across to its trunk
load_origin = db.DVector(load_x, load_y)
load_outline = load_box.moved(load_origin)
for order, port in enumerate(("out_p", "out_n", "vss", "vdda")):
    metal, point, edge = escape(load_pins, port, load_origin, load_box)
    x, y, aside = point.x, point.y, 1.0 + order * 1.0
    if port != "vdda":
        if edge != "bottom":
            fail(f"the load's {port} pin is on its {edge} edge, not on the bottom edge facing the output rails")
        climb(metal, point, "m3")
        end = OUT_Y[port] if port in OUT_Y else driver_bottom + 1.0
        wire("m3", x, y, x, end, TREE_WIDTH)
        via("via3", x, end, 0.25)
        continue
    if edge == "bottom":
        fail("the load's vdda pin is on its bottom edge, among the output pins")
    if edge == "top":
        climb(metal, point, "m3")
        wire("m3", x, y, x, load_outline.top + aside, TREE_WIDTH)
        y = load_outline.top + aside
        via("via3", x, y, 0.25)
    elif edge == "left":
        climb(metal, point, "m4")
        x2, y2 = load_outline.left - aside, load_outline.top + aside
        wire("m4", x, y, x2, y, TREE_WIDTH)
        via("via3", x2, y, 0.25)
        wire("m3", x2, y, x2, y2, TREE_WIDTH)
        via("via3", x2, y2, 0.25)
        x, y = x2, y2
    else:
        climb(metal, point, "m4")
    wire("m4", x, y, vdda_trunk, y, TREE_WIDTH)
    via("via4", vdda_trunk, y, 0.25)

# supply trunks on Metal5 and the straps' ends
box("m4", core_left, driver_bottom, vss_trunk + TRUNK_WIDTH / 2, driver_bottom + 2.0)
box("m4", core_left, driver_top - 2.0, row_right, driver_top)
via("via4", vss_trunk, driver_bottom + 1.0, 0.5)
box("m5", vss_trunk - TRUNK_WIDTH / 2, driver_bottom, vss_trunk + TRUNK_WIDTH / 2, track["vss"] + 0.5)
box("m5", vdda_trunk - TRUNK_WIDTH / 2, load_outline.bottom - 1.0, vdda_trunk + TRUNK_WIDTH / 2, core_top)
label("vss", "m4", core_left + 0.5, driver_bottom + 1.0)
label("vddd", "m4", core_left + 0.5, driver_top - 1.0)
label("vdda", "m5", vdda_trunk, core_top - 0.5)
iref_x = array_pins["vbn"][2].x
wire("m4", iref_x, track["vbn"], iref_x, core_top - 0.25, TREE_WIDTH)
label("iref", "m4", iref_x, core_top - 0.5)

# outline with every pin on its edge
if bias_outline.right + 1.0 > iref_x - 1.0:
    fail(f"the bias (right edge at {bias_outline.right:.2f} um) stands over the iref line at x = {iref_x:.2f} um")
outline = db.DBox(core_left, core_bottom, core_right, core_top)
if (outline & top.dbbox()) != top.dbbox():
    fail(f"drawing {top.dbbox()} outside the outline {outline}")
top.transform(db.DTrans(db.DVector(-core_left, -core_bottom)))
outline = outline.moved(db.DVector(-core_left, -core_bottom))
os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
layout.write(gds_path)

# LEF: the pins where they meet the edge, and the whole outline as an obstruction on every metal
DIRECTIONS = {"out_p": "OUTPUT", "out_n": "OUTPUT", "vdda": "INOUT", "vddd": "INOUT", "vss": "INOUT"}
USES = {"iref": "ANALOG", "out_p": "ANALOG", "out_n": "ANALOG", "vdda": "POWER", "vddd": "POWER", "vss": "GROUND"}
unit = 1 / layout.dbu
edge_band = db.Region(db.Box(0, 0, round(outline.width() * unit), round(outline.height() * unit))) \
    - db.Region(db.Box(round(EDGE * unit), round(EDGE * unit), round((outline.width() - EDGE) * unit),
                       round((outline.height() - EDGE) * unit)))
pins = []
for metal in METALS:
    drawn = db.Region(top.begin_shapes_rec(layer[metal])).merged()
    for text in top.shapes(layout.layer(LAYERS[metal][0], 25)).each():
        point = text.text.trans.disp
        piece = drawn.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))) & edge_band
        if piece.is_empty():
            fail(f"the pin {text.text.string} does not reach the outline")
        rects = [trapezoid.bbox() for polygon in piece.merged().each() for trapezoid in polygon.decompose_trapezoids()]
        pins.append((text.text.string, metal, rects))
used = [metal for metal in METALS if not db.Region(top.begin_shapes_rec(layer[metal])).is_empty()]
if not db.Region(top.begin_shapes_rec(layout.layer(126, 0))).is_empty():
    LEF_NAMES["topmetal1"] = "TopMetal1"
    used.append("topmetal1")


def um(value):
    return f"{value * layout.dbu:.3f}"


lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO soaquad_core", "  CLASS BLOCK ;",
         "  ORIGIN 0 0 ;", "  FOREIGN soaquad_core 0 0 ;", f"  SIZE {outline.width():.3f} BY {outline.height():.3f} ;",
         "  SYMMETRY X Y ;"]
for port, metal, rects in sorted(pins, key=lambda pin: pin[0]):
    lines += [f"  PIN {port}", f"    DIRECTION {DIRECTIONS.get(port, 'INPUT')} ;", f"    USE {USES.get(port, 'SIGNAL')} ;",
              "    PORT", f"      LAYER {LEF_NAMES[metal]} ;"]
    lines += [f"        RECT {um(r.left)} {um(r.bottom)} {um(r.right)} {um(r.top)} ;" for r in rects]
    lines += ["    END", f"  END {port}"]
lines.append("  OBS")
for metal in used:
    lines += [f"    LAYER {LEF_NAMES[metal]} ;", f"      RECT 0.000 0.000 {outline.width():.3f} {outline.height():.3f} ;"]
lines += ["  END", "END soaquad_core", "", "END LIBRARY", ""]
os.makedirs(os.path.dirname(os.path.abspath(lef_path)), exist_ok=True)
with open(lef_path, "w") as handle:
    handle.write("\n".join(lines))

gate_spread = max(gate_lengths) - min(gate_lengths)
tree_spread = {port: max(lengths) - min(lengths) for port, lengths in tree_lengths.items()}
print(f"soaquad_core: {outline.width():.1f} x {outline.height():.1f} um, {len(pins)} pins; gate lines "
      f"{min(gate_lengths):.3f} um within {gate_spread * 1000:.0f} nm; clk paths {min(tree_lengths['clk']):.2f} um "
      f"within {tree_spread['clk'] * 1000:.0f} nm, rst_n paths {min(tree_lengths['rst_n']):.2f} um within "
      f"{tree_spread['rst_n'] * 1000:.0f} nm")

# picture
import klayout.lay as lay  # noqa: E402

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
view = lay.LayoutView()
view.load_layout(gds_path)
view.load_layer_props(os.path.join(kit, "tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(os.path.abspath(png_path)), exist_ok=True)
view.save_image(png_path, 900, int(900 * outline.height() / outline.width()) + 20)
