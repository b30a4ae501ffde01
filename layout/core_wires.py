#!/usr/bin/env python3
"""Wire loads of the drawn core for the benches: core_wires.py SCHEMATIC CORE.spice LEAF.spice... OUT.inc"""

import re
import sys
from collections import defaultdict

# Each net between the leaves gets the capacitance of the core's flat extraction less what the
# leaves' own extractions hold on the pins that it joins, as one capacitor to ground. Coupling
# counts in full on both of its nets. Core ports keep their names, which the whole-DAC harness
# gives its nodes too; inner nets are reached through the harness's instance, xdut.

CORE = "soaquad_core"
INSTANCE = "xdut"
# The array joins vss_sense to vss through a tap, so the extraction holds the two as one net.
SUPPLIES = {"vdda", "vddd", "vss", "vss_sense", "0"}
SLACK = 0.5e-15
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6, "m": 1e-3}


def fail(message):
    sys.exit(f"core_wires.py: {message}")


def logical_lines(path):
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    return re.sub(r"\n\+", " ", text).splitlines()


def value(path, word):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?\d+)?)([a-zA-Z]*)", word)
    if not match:
        fail(f"{path}: '{word}' is not a capacitance")
    suffix = match.group(2).lower()
    if suffix and suffix[0] not in SCALE:
        fail(f"{path}: '{word}' has an unknown unit")
    return float(match.group(1)) * (SCALE[suffix[0]] if suffix else 1.0)


def netlist(path):
    """the subcircuit's name and ports, its instances and each net's total capacitance"""
    name, ports, instances, totals = None, [], [], defaultdict(float)
    for line in logical_lines(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            if name is not None:
                fail(f"{path} holds more than one .subckt")
            name, ports = fields[1], fields[2:]
        elif word[0] == "c":
            if len(fields) < 4:
                fail(f"{path}: capacitor without two nets and a value: {line.strip()}")
            farads = value(path, fields[3])
            for net in set(fields[1:3]):
                totals[net] += farads
        elif word[0] == "x" and "=" not in fields[-1]:
            instances.append((fields[0], fields[1:-1], fields[-1]))
    if name is None:
        fail(f"{path} holds no .subckt")
    return name, ports, instances, totals


def main():
    if len(sys.argv) < 5 or not sys.argv[-1].endswith(".inc"):
        fail("usage: core_wires.py SCHEMATIC CORE.spice LEAF.spice... OUT.inc")
    schematic, extracted, *leaf_paths, target = sys.argv[1:]
    name, _, instances, _ = netlist(schematic)
    if name != CORE:
        fail(f"{schematic} holds {name}, not {CORE}")
    name, core_ports, _, core_totals = netlist(extracted)
    if not core_totals:
        fail(f"{extracted} holds no capacitors")
    leaves = {}
    for path in leaf_paths:
        leaf, ports, _, totals = netlist(path)
        if not totals:
            fail(f"{path} holds no capacitors")
        leaves[leaf] = (ports, totals)

    held = defaultdict(float)
    for instance, nets, leaf in instances:
        if leaf not in leaves:
            fail(f"no extraction of {leaf} (instance {instance}) among {' '.join(leaf_paths)}")
        ports, totals = leaves[leaf]
        if len(ports) != len(nets):
            fail(f"{instance} has {len(nets)} nets and {leaf} {len(ports)} ports")
        for port, net in zip(ports, nets):
            held[net] += totals.get(port, 0.0)

    lines = [f"* soaquad core wire loads, written by layout/core_wires.py from {extracted} less the leaves' extractions"]
    for net in held:
        if net in SUPPLIES:
            continue
        if net not in core_totals:
            fail(f"{extracted} has no capacitance on the net {net}")
        wiring = core_totals[net] - held[net]
        if wiring < -SLACK:
            fail(f"the net {net} holds {-wiring * 1e15:.2f} fF less in the core than in its leaves")
        node = net if net in core_ports else f"{INSTANCE}.{net}"
        lines.append(f"cw{net} {node} 0 {max(wiring, 0.0) * 1e15:.2f}f")
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"core_wires.py: {len(lines) - 1} wire loads in {target}")


if __name__ == "__main__":
    main()
