#!/usr/bin/env python3
"""Decoder bench in Verilator and reset test in Icarus, printed as two figures."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECODER = ROOT / "rtl" / "soaquad_decoder.sv"
BENCH = ROOT / "rtl" / "soaquad_decoder_tb.sv"
RESET_BENCH = ROOT / "rtl" / "soaquad_decoder_reset_tb.sv"
MODEL = ROOT / "model" / "soaquad_model.sv"

BUILD_SECONDS = 150
RUN_SECONDS = 60

# ideal drivers and array: 2 mV a unit, no glitch
UNIT_STEP_V = 0.002
WEIGHTS = (1, 2, 4, 8, 16) + (32,) * 7
AREA_ROWS = ("up_a", "up_b", "down_a", "down_b", "held_a", "held_b")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"^[0-9]+$")
ERROR_LINE = re.compile(r"%(Error|Fatal|Warning)|^\s*(ERROR|FATAL|VERILATOR_ERROR)\b|Segmentation fault")


class BenchError(RuntimeError):
    pass


def ideal_parameters():
    steps = " ".join(f"{UNIT_STEP_V * weight:g}" for weight in WEIGHTS)
    zeros = " ".join("0" for _ in WEIGHTS)
    rows = [
        "period 1e-8",
        "delay 7e-10",
        "tau 1.5e-10",
        "level_zero -0.255 -0.255",
        f"step_a {steps}",
        f"step_b {steps}",
        "base_area 0 0",
    ]
    rows += [f"{name} {zeros}" for name in AREA_ROWS]
    return "\n".join(rows) + "\n"


def read_figure(text, figure, source):
    """The count a bench log gives as 'FIGURE = N', once its run has ended cleanly.

    The log must hold exactly one line for FIGURE and one 'checks = N' with N above 0, and no
    simulator error, so a bench that stopped early or checked nothing gives no figure.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR_LINE.search(line):
            raise BenchError(f"{source}:{number}: the simulator reported an error: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in (figure, "checks"):
            continue
        name, value = match.groups()
        if name in values:
            raise BenchError(f"{source}:{number}: '{name}' is given twice")
        if not COUNT.match(value):
            raise BenchError(f"{source}:{number}: '{name}' is '{value}', not a count")
        values[name] = int(value)

    if "checks" not in values:
        raise BenchError(f"{source}: no 'checks = N' line, so the bench did not finish")
    if values["checks"] == 0:
        raise BenchError(f"{source}: the bench made no check")
    if figure not in values:
        raise BenchError(f"{source}: no '{figure} = N' line, so the bench did not finish")
    return values[figure]


def run(command, log, seconds, cwd):
    """Run a command with its output in LOG, and stop its whole process group on a time-out."""
    with open(log, "w") as handle:
        process = subprocess.Popen(
            command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, start_new_session=True
        )
        try:
            status = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError(f"{command[0]} did not finish in {seconds} s; its log is {log}") from None
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        for line in tail:
            print(f"  {line}", file=sys.stderr)
        raise BenchError(f"{' '.join(map(str, command[:2]))} ... exited with {status}; its log is {log}")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def output_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no output folder given and SIGNOFF_DIR is unset")
    folder = Path(folder).resolve()
    inside = ROOT in folder.parents or folder == ROOT
    if inside and (ROOT / "build") not in folder.parents:
        raise BenchError(f"{folder} is inside the sources; give a folder under build/ or outside")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def model_bench(folder):
    verilator = tool("verilator")
    version = subprocess.run([verilator, "--version"], capture_output=True, text=True).stdout
    if not version.startswith("Verilator 5"):
        raise BenchError(f"Verilator 5 is needed for --timing, found '{version.strip()}'")

    parameters = folder / "model_params.txt"
    parameters.write_text(ideal_parameters())

    objects = folder / "verilator"
    shutil.rmtree(objects, ignore_errors=True)
    run(
        [verilator, "--binary", "--timing", "-j", "1", "--top-module", "soaquad_decoder_tb",
         "-Mdir", str(objects), "-o", "decoder_bench", str(BENCH), str(DECODER), str(MODEL)],
        folder / "decoder_bench_build.log", BUILD_SECONDS, folder,
    )
    log = folder / "decoder_bench.log"
    run([str(objects / "decoder_bench"), f"+model_params={parameters}"], log, RUN_SECONDS, folder)
    return read_figure(log.read_text(errors="replace"), "failures", str(log))


def reset_test(folder):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = folder / "decoder_reset.vvp"
    image.unlink(missing_ok=True)
    run([iverilog, "-g2012", "-o", str(image), str(RESET_BENCH), str(DECODER)],
        folder / "decoder_reset_build.log", BUILD_SECONDS, folder)
    log = folder / "decoder_reset.log"
    run([vvp, "-n", str(image)], log, RUN_SECONDS, folder)
    return read_figure(log.read_text(errors="replace"), "unknown_outputs", str(log))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="folder for builds and logs (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        for source in (DECODER, BENCH, RESET_BENCH, MODEL):
            if not source.is_file():
                raise BenchError(f"{source} is missing")
        folder = output_folder(arguments.out)
        failures = model_bench(folder)
        unknown_outputs = reset_test(folder)
    except (BenchError, OSError) as error:
        print(f"decoder bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
