#!/usr/bin/env python3
"""Merges identical MOS fingers of an extracted netlist into single lines with m: merge_extracted.py IN OUT"""

import re
import sys
from collections import OrderedDict

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def fail(message):
    sys.exit(f"merge_extracted.py: {message}")


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines or lines[-1][1].lstrip().startswith("*"):
                fail(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_device(number, line):
    fields = line.split()
    nets, model, params = fields[1:5], None, OrderedDict()
    if len(fields) < 6 or any("=" in net for net in nets) or "=" in fields[5]:
        fail(f"line {number}: a MOS device needs drain, gate, source, bulk and model: {line.strip()}")
    model = fields[5]
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            fail(f"line {number}: parameter '{field}' is not name=value")
        if key.lower() in params:
            fail(f"line {number}: parameter '{key}' given twice")
        params[key.lower()] = value
    return fields[0], nets, model, params


def is_mos(line):
    fields = [field for field in line.split() if "=" not in field]
    return (len(fields) > 1 and fields[0][0] in "XxMm"
            and any(kind in fields[-1].lower() for kind in ("nmos", "pmos")))


def count_of(number, params):
    value = params.pop("m", "1")
    try:
        count = float(value)
    except ValueError:
        fail(f"line {number}: m={value} is not a number")
    if count != int(count) or count < 1:
        fail(f"line {number}: m={value} is not a positive whole number")
    return int(count)


def is_zero(number, value):
    match = NUMBER.match(value)
    if not match:
        fail(f"line {number}: '{value}' is not a number")
    return float(match.group(0)) == 0


def canonical(number, nets, params):
    """drain and source in name order, the junction areas and perimeters following their terminal"""
    drain, gate, source, bulk = nets
    # The kit's model computes all four junction sizes itself when as is zero, and ignores a given
    # ad, so a device with either area at zero keeps its own order to keep its junctions.
    given = all(not is_zero(number, params.get(key, "0")) for key in ("as", "ad"))
    if drain > source and given:
        drain, source = source, drain
        for one, other in (("ad", "as"), ("pd", "ps")):
            params[one], params[other] = params.get(other, "0"), params.get(one, "0")
    return (drain, gate, source, bulk), params


def merge(text):
    merged, output, devices, inside = OrderedDict(), [], 0, False
    for number, line in logical_lines(text):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        if not is_mos(line):
            output.append(line)
            continue
        if not inside:
            fail(f"line {number}: device outside a .subckt")
        name, nets, model, params = parse_device(number, line)
        count = count_of(number, params)
        nets, params = canonical(number, nets, params)
        key = (model, tuple(nets), tuple(params.items()))
        devices += count
        if key in merged:
            merged[key][1] += count
        else:
            merged[key] = [name, count]
            output.append(key)
    if not devices:
        fail("no MOS devices found")
    if inside:
        fail("the .subckt has no .ends")
    lines = []
    for item in output:
        if isinstance(item, str):
            lines.append(item)
            continue
        name, count = merged[item]
        model, nets, params = item
        fields = [name, *nets, model] + [f"{key}={value}" for key, value in params]
        if count > 1:
            fields.append(f"m={count}")
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n", devices, len(merged)


def main():
    if len(sys.argv) != 3:
        fail("usage: merge_extracted.py IN.spice OUT.spice")
    source, target = sys.argv[1:]
    try:
        with open(source) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read {source}: {error.strerror}")
    if ".subckt" not in text.lower():
        fail(f"{source} holds no .subckt")
    result, devices, lines = merge(text)
    with open(target, "w") as handle:
        handle.write(result)
    print(f"merge_extracted.py: {devices} MOS fingers in {source}, {lines} lines in {target}")


if __name__ == "__main__":
    main()
