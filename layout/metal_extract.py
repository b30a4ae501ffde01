#!/usr/bin/env python3
"""Metal-only resistance extraction of the array for DC: metal_extract.py GDS SCHEMATIC OUT.spice"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Magic's resistance extraction joins every tap to two ideal hub nodes that stand for the
# substrate, and the array's return current then flows through them instead of the drawn vss
# metal. We take signoff's flattened GDS, remove every contact inside a ptap, and run Magic
# again with signoff's own resistance script. The device bulks then sit on a substrate net of
# their own, which we tie to the vss port, where the bias's bulks are too.

CONFIG = "layout/soaquad_array_rc.toml"
CELL = "soaquad_array"
WORK = Path("build/metal")
CONTACT, ACTIVE, PSD = (6, 0), (1, 0), (14, 0)
SENSE, GROUND = "vss_sense", "vss"
SENSE_REACH = 1.0


def fail(message):
    sys.exit(f"metal_extract.py: {message}")


def run(command, log, cwd=None):
    with open(log, "w") as handle:
        code = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT).returncode
    if code != 0:
        fail(f"{' '.join(command[:3])} ... failed (exit {code}, see {log})")


def texts(db, path):
    """{(layer, datatype, x, y) in database units: text} of the top cell"""
    layout = db.Layout()
    layout.read(str(path))
    top, found = layout.top_cell(), {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                found[(info.layer, info.datatype, point.x, point.y)] = shape.text.string
    return found


def schematic_ports(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        fail(f"{path} holds no .subckt {CELL}")
    return match.group(1).split()


def strip_taps(db, source, target, names):
    """Copy signoff's flat GDS without tap contacts; return the sense point (um) or None"""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()

    def region(number):
        return db.Region(top.shapes(layout.layer(*number)))

    contacts = region(CONTACT)
    taps = region(ACTIVE) & region(PSD)
    removed = contacts.interacting(taps)
    if removed.is_empty():
        fail(f"{source} has no contact inside a ptap")
    top.shapes(layout.layer(*CONTACT)).clear()
    top.shapes(layout.layer(*CONTACT)).insert(contacts - removed)

    # The sense label leaves the GDS, since Magic's extresist crashes on two port labels of one
    # net. Its via stack is found under the label's Metal4, and the port is tied to the vss
    # node nearest to it through the line's own resistance (sense_ohms).
    sense = None
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and names.get(shape.text.string) == SENSE:
                info = layout.get_info(index)
                point = shape.text.trans.disp
                metal = db.Region(top.shapes(layout.layer(info.layer, 0)))
                line = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
                vias = region((49, 0)).interacting(line)
                if vias.is_empty():
                    fail(f"the {SENSE} label's Metal4 has no Via3 under it")
                lower = region((29, 0)).interacting(region((30, 0)).interacting(vias))
                centre = vias.bbox().center()
                box = line.bbox()
                squares = abs(point.y - centre.y) / box.width() if box.height() > box.width() else abs(point.x - centre.x) / box.height()
                sense = (centre.x * layout.dbu, centre.y * layout.dbu, squares, vias.count(), lower.count())
                top.shapes(index).erase(shape)
    layout.write(str(target))
    return removed.count(), sense


def magic(tcl_source, gds, folder):
    script = Path(tcl_source).read_text()
    script, count = re.subn(r'gds read "[^"]*"', f'gds read "{gds.resolve()}"', script)
    if count != 1 or "extresist all" not in script:
        fail(f"{tcl_source} is not signoff's resistance extraction script")
    (folder / "extract.tcl").write_text(script)
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], folder / "extract.log", cwd=folder)
    log = (folder / "extract.log").read_text(errors="replace")
    if "SCRIPT FINISHED" not in log or not (folder / "flat.spice").is_file():
        fail(f"Magic's resistance extraction did not finish, see {folder / 'extract.log'}")


def sense_ohms(squares, via3, via2):
    """The sense line's Metal4 and its Via3 and Via2, at the values of Magic's first extraction style"""
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
    text = tech.read_text(errors="replace")
    values = {}
    for key, pattern in (("metal4", r"^\s*resist \(allm4\)/metal4\s+(\d+)"), ("via3", r"^\s*contact via3\s+(\d+)"),
                         ("via2", r"^\s*contact via2\s+(\d+)")):
        found = re.search(pattern, text, re.MULTILINE)
        if not found:
            fail(f"{tech} gives no value for {key}")
        values[key] = int(found.group(1)) / 1000
    if not via3 or not via2:
        fail(f"the sense line has {via3} Via3 and {via2} Via2")
    return squares * values["metal4"] + values["via3"] / via3 + values["via2"] / via2


def rnodes(path):
    """{node: (x, y) in um} from Magic's .res.ext"""
    text = path.read_text(errors="replace")
    scale = re.search(r"^scale \S+ \S+ (\S+)", text, re.MULTILINE)
    if not scale:
        fail(f"{path} has no scale line")
    unit = float(scale.group(1)) / 100
    return {name: (int(x) * unit, int(y) * unit)
            for name, x, y in re.findall(r'^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)', text, re.MULTILINE)}


def netlist(folder, names, ports, sense):
    text = re.sub(r"\n\+", " ", (folder / "flat.spice").read_text(errors="replace"))
    substrate = re.search(r'^substrate "([^"#]+)#?"', (folder / "flat.ext").read_text(errors="replace"), re.MULTILINE)
    if not substrate:
        fail("flat.ext names no substrate")
    substrate = substrate.group(1)

    def node(name):
        base, _, piece = name.partition(".")
        base = base.rstrip("#")
        if base == substrate:
            return GROUND
        word = names.get(base, base)
        return re.sub(r"\W", "_", f"{word}_{piece}" if piece else word)

    devices, resistors = [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("X"):
            if len(fields) < 6 or fields[5] != "sg13_lv_nmos":
                fail(f"unexpected device in Magic's netlist: {line[:80]}")
            if fields[4].partition(".")[0].rstrip("#") != substrate:
                fail(f"{fields[0]} has its bulk off the substrate: {line[:80]}")
            devices.append(" ".join([fields[0], *map(node, fields[1:5]), *fields[5:], "pre_layout=0"]))
        elif fields[0].startswith("R"):
            a, b = node(fields[1]), node(fields[2])
            if a != b:
                resistors.append(f"{fields[0]} {a} {b} {fields[3]}")
    if len(devices) < 1000 or not resistors:
        fail(f"Magic's netlist holds {len(devices)} devices and {len(resistors)} resistors")
    missing = [port for port in ports if port != SENSE and port not in names.values()]
    if missing:
        fail(f"no label for the ports {' '.join(missing)}")

    ties = []
    if SENSE in ports:
        if sense is None:
            fail(f"the schematic has {SENSE} and the layout no label for it")
        ground_key = next(key for key, word in names.items() if word == GROUND)
        places = {name: place for name, place in rnodes(folder / "flat.res.ext").items() if name.partition(".")[0] == ground_key}
        nearest = min(places, key=lambda name: math.dist(places[name], sense[:2]))
        if math.dist(places[nearest], sense[:2]) > SENSE_REACH:
            fail(f"no vss node within {SENSE_REACH} um of the sense via at {sense[:2]}")
        ties.append(f"Rsense {SENSE} {node(nearest)} {sense_ohms(*sense[2:]):.4g}")
    return devices, resistors, ties


def main():
    if len(sys.argv) != 4:
        fail("usage: metal_extract.py GDS SCHEMATIC OUT.spice")
    gds, schematic, target = (Path(argument) for argument in sys.argv[1:])
    for path in (gds, schematic):
        if not path.is_file():
            fail(f"{path}: no such file")
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    import klayout.db as db

    shutil.rmtree(WORK, ignore_errors=True)
    (WORK / "magic").mkdir(parents=True)
    run(["signoff", "extract", CONFIG, CELL, "--out", str(WORK / "signoff"), "--to", str(WORK)], WORK / "signoff.log")
    flat = WORK / "signoff/cells" / CELL / "flat.gds"
    tcl = WORK / "signoff/cells" / CELL / "rc/extract.tcl"
    for path in (flat, tcl):
        if not path.is_file():
            fail(f"signoff extract wrote no {path}")

    # signoff names every label labelNx; the drawn GDS has the real name at the same place
    drawn, keyed = texts(db, gds), texts(db, flat)
    names = {key: drawn.get(place) for place, key in keyed.items() if re.fullmatch(r"label\d+x", key)}
    if not names or None in names.values():
        fail(f"the labels of {flat} do not sit where {gds} has its own")

    count, sense = strip_taps(db, flat, WORK / "magic/metal.gds", names)
    magic(tcl, WORK / "magic/metal.gds", WORK / "magic")
    ports = schematic_ports(schematic)
    devices, resistors, ties = netlist(WORK / "magic", names, ports, sense)

    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([
        f"* {CELL}, metal-only resistance extraction for DC (layout/metal_extract.py): {count} tap contacts",
        "* removed, bulks on vss, no capacitors",
        f".subckt {CELL} {' '.join(ports)}", *devices, *resistors, *ties, f".ends {CELL}", ""]))
    print(f"metal_extract.py: {count} tap contacts removed, {len(devices)} MOS fingers, {len(resistors)} resistors in {target}")


if __name__ == "__main__":
    main()
