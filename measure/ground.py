"""The array's ground: metal-only extraction against the C-only one, as a command bench and as make ground's sweep."""

import argparse
import os
import re
from pathlib import Path

from measure import linearity
from measure.cli import run
from measure.model import finish, flatten, start_ngspice, write_spiceinit
from measure.waveform import MeasureError

TOOL = "measure.ground"
ROOT = Path(__file__).resolve().parent.parent
METAL = ROOT / "build/extracted/soaquad_array_metal.spice"
C_ONLY = ROOT / "build/extracted/soaquad_array_merged.spice"
MODELS = ["cornerMOSlv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ"]
CELL = "soaquad_array"
CODES = (0, 127, 128, 255)
UNITS = [1, 2, 4, 8, 16] + [32] * 7
RUN_MINUTES = 8
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


# metal netlist
def read_metal(path):
    """The metal-only subcircuit renamed, and the nodes of the unit sources on the vss net"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    header = re.search(rf"^\.subckt {CELL} (.*)$", text, re.MULTILINE)
    if not header or not re.search(rf"^\.ends {CELL}\s*$", text, re.MULTILINE):
        raise MeasureError(f"{path} holds no complete .subckt {CELL}")
    ports = header.group(1).split()
    sources, fingers = set(), 0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].startswith("X"):
            continue
        drain, gate, source = fields[1:4]
        if re.fullmatch(r"vbn(_\w+)?", gate) and "l=4u" in fields[6:]:
            ends = [net for net in (drain, source) if re.fullmatch(r"vss(_\w+)?", net)]
            if len(ends) != 1:
                raise MeasureError(f"{path}: unit finger {fields[0]} has {len(ends)} terminals on vss")
            sources.add(ends[0])
            fingers += 1
    if fingers != 2 * sum(UNITS):
        raise MeasureError(f"{path}: {fingers} unit fingers on vbn, not {2 * sum(UNITS)}")
    text = re.sub(rf"^\.subckt {CELL} ", f".subckt {CELL}_metal ", text, flags=re.MULTILINE)
    text = re.sub(rf"^\.ends {CELL}\s*$", f".ends {CELL}_metal", text, flags=re.MULTILINE)
    return text, ports, sorted(sources)


def gate_levels(code):
    """{gate index: 1 or 0}, pair B active: bp carries the cell's bit, bn its inverse"""
    thermometer = code >> 5
    bits = [(code >> k) & 1 for k in range(5)] + [int(thermometer >= k) for k in range(1, 8)]
    levels = {}
    for cell, bit in enumerate(bits):
        levels[4 * cell] = 1 - bit
        levels[4 * cell + 1] = bit
        levels[4 * cell + 2] = 0
        levels[4 * cell + 3] = 0
    return levels


def harness(suffix, subckt, ports):
    nodes = {"out_p": f"out_p_{suffix}", "out_n": f"out_n_{suffix}", "vbn": f"vbn_{suffix}", "vbc": f"vbc_{suffix}",
             "vss": "0", "vss_sense": f"sense_{suffix}"}
    nodes.update({f"gate{k}": f"g{k}" for k in range(48)})
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise MeasureError(f"{subckt} has ports the bench does not know: {' '.join(unknown)}")
    # An array without the sense port comes with a bias that grounds its reference at the pin.
    sense = f" {nodes['vss_sense']}" if "vss_sense" in ports else ""
    return [
        f"iiref_{suffix} vdda vbn_{suffix} 10u",
        f"xbias_{suffix} vbn_{suffix} vbc_{suffix} vdda 0{sense} soaquad_bias",
        f"xarray_{suffix} {' '.join(nodes[port] for port in ports)} {subckt}",
        f"xload_{suffix} load_p_{suffix} load_n_{suffix} vdda 0 soaquad_load",
        f"vmeasp_{suffix} load_p_{suffix} out_p_{suffix} 0",
        f"vmeasn_{suffix} load_n_{suffix} out_n_{suffix} 0",
    ]


def write_deck(folder, metal_path):
    header, netlist = (os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path}: no such file")
    schematic = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(rf"^\.subckt {CELL} (.*)$", schematic, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise MeasureError(f"{netlist} holds no .subckt {CELL}")
    metal, metal_ports, sources = read_metal(metal_path)
    if metal_ports != found.group(1).split():
        raise MeasureError(f"{metal_path} and {netlist} list different ports for {CELL}")

    lines = ["soaquad ground: operating points of the C-only and metal-only arrays with their bias and loads",
             f".include {header}", f".include {netlist}", metal,
             "* tolerances and solver as in the DC sweeps",
             ".options reltol=1e-5 abstol=1e-13 vntol=1e-8 itl2=200",
             ".option klu pivrel=1e-2",
             "vvdda vdda 0 {vdd}"]
    lines += [line for k in range(48) for line in (f"vc{k} c{k} 0 0", f"bg{k} g{k} 0 v={{vdd}}*v(c{k})")]
    lines += harness("c", CELL, metal_ports) + harness("m", f"{CELL}_metal", metal_ports)

    control = [".control"]
    for code in CODES:
        control += [f"alter vc{k} dc={level}" for k, level in gate_levels(code).items()]
        control += ["op", f"echo code = {code}", "print i(vmeasp_c) i(vmeasp_m)"]
        if "vss_sense" in metal_ports:
            control.append("print v(sense_m)")
        if code == CODES[-1]:
            for start in range(0, len(sources), 40):
                control.append("print " + " ".join(f"v(xarray_m.{node})" for node in sources[start:start + 40]))
    control += ["quit", ".endc"]
    deck = folder / "ground.sp"
    deck.write_text("\n".join(lines + control) + "\n.end\n")
    return deck, sources, metal_ports


def simulate(folder, deck):
    return finish(*start_ngspice(folder, deck), deck, minutes=RUN_MINUTES)


# reading the log
def parse(text, sources, with_sense):
    """{code: {quantity: value}} from ngspice's printout"""
    blocks = re.split(r"^code = (\d+)\s*$", text, flags=re.MULTILINE)
    found = {}
    for code_text, body in zip(blocks[1::2], blocks[2::2]):
        values = {}
        for line in body.splitlines():
            match = VALUE.match(line)
            if match:
                try:
                    values[match.group(1).lower()] = float(match.group(2))
                except ValueError:
                    raise MeasureError(f"unreadable value in '{line.strip()}'") from None
        found[int(code_text)] = values
    if sorted(found) != sorted(CODES):
        raise MeasureError(f"the log holds codes {sorted(found)}, not {list(CODES)}")
    wanted = ["i(vmeasp_c)", "i(vmeasp_m)"] + (["v(sense_m)"] * with_sense)
    for code, values in found.items():
        missing = [name for name in wanted if name not in values]
        if missing:
            raise MeasureError(f"code {code}: no {' '.join(missing)} in the log")
    last = found[CODES[-1]]
    missing = [node for node in sources if f"v(xarray_m.{node})".lower() not in last]
    if missing:
        raise MeasureError(f"code {CODES[-1]}: no voltage for {len(missing)} unit sources, such as {missing[0]}")
    return found


def figures(found, sources, with_sense):
    full = {kind: found[255][f"i(vmeasp_{kind})"] - found[0][f"i(vmeasp_{kind})"] for kind in "cm"}
    if full["c"] <= 0 or full["m"] <= 0:
        raise MeasureError(f"full scale is not positive: {full}")
    rises = [found[255][f"v(xarray_m.{node})".lower()] for node in sources]
    steps = {kind: (found[128][f"i(vmeasp_{kind})"] - found[127][f"i(vmeasp_{kind})"]) / (full[kind] / 255) for kind in "cm"}
    result = {
        "full_scale_ma": full["m"] * 1e3,
        "full_scale_c_ma": full["c"] * 1e3,
        "full_scale_shift_pct": (full["m"] / full["c"] - 1) * 100,
        "source_rise_mv": max(rises) * 1e3,
        "source_spread_mv": (max(rises) - min(rises)) * 1e3,
        "midscale_dnl_shift_lsb": steps["m"] - steps["c"],
    }
    if with_sense:
        result["sense_rise_mv"] = found[255]["v(sense_m)"] * 1e3
    return result


# the sweep of all codes at typical, make ground
def sweep(folder, arrays):
    """INL, DNL and full scale of the DC sweep of both pairs on each netlist, run side by side"""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    models = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/models"
    runs = {}
    for kind, array in arrays.items():
        if not Path(array).is_file():
            raise MeasureError(f"{array}: no such file")
        place = folder / kind
        place.mkdir(parents=True, exist_ok=True)
        write_spiceinit(place)
        lines = [f"soaquad ground sweep: all 256 codes through both pairs, {kind} array, typical, mismatch-free"]
        lines += [f".lib {models / model.split()[0]} {model.split()[1]}" for model in MODELS]
        lines += [".param vdd=1.2", ".temp 27", ".option method=gear rshunt=1e12 itl1=500"]
        lines += [flatten(ROOT / "cells/soaquad_bias.spice"), flatten(ROOT / "cells/soaquad_load.spice"), flatten(array)]
        lines.append(flatten(ROOT / "benches/array_sweep.inc"))
        deck = place / "sweep.sp"
        deck.write_text("\n".join(lines) + "\n.end\n")
        runs[kind] = (start_ngspice(place, deck), deck)
    result = {}
    for kind, ((process, log), deck) in runs.items():
        finish(process, log, deck, "linearity.dat", minutes=RUN_MINUTES * 3)
        figures = linearity.measure([str(folder / kind / "linearity.dat"), "--run-log", str(folder / kind / "sweep.log"),
                                     "--sweep", "v-sweep", "--nominal-span", "1.02e-3"])
        result.update({f"{kind}_{name}": value for name, value in figures.items()
                       if name in ("inl_lsb", "dnl_lsb", "full_scale_ma")})
    for name in ("inl_lsb", "dnl_lsb"):
        result[f"{name.split('_')[0]}_shift_lsb"] = result[f"metal_{name}"] - result[f"c_only_{name}"]
    result["full_scale_shift_pct"] = (result["metal_full_scale_ma"] / result["c_only_full_scale_ma"] - 1) * 100
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {TOOL}", description=__doc__.splitlines()[0])
    parser.add_argument("--metal", default=str(METAL), help="metal-only netlist (default: make layout's)")
    parser.add_argument("--sweep", metavar="FOLDER", help="sweep all codes at typical on both netlists into FOLDER")
    parser.add_argument("--c-only", default=str(C_ONLY), help="C-only netlist for --sweep (default: make layout's)")
    args = parser.parse_args(argv)

    if args.sweep:
        return sweep(Path(args.sweep).resolve(), {"metal": args.metal, "c_only": args.c_only})
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck, sources, ports = write_deck(folder, args.metal)
    text = simulate(folder, deck)
    with_sense = "vss_sense" in ports
    return figures(parse(text, sources, with_sense), sources, with_sense)


if __name__ == "__main__":
    run(TOOL, main)
