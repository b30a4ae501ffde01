"""Sine bench: the transistor bin-7 sine and the behavioural model, fitted from block simulations.

python3 -m measure.model bench    transistor bin-7 sine and the block simulations, then the model at bin 7 and bin 7373
python3 -m measure.model check    block simulations and the model only, no transistor sine
python3 -m measure.model judge LOG LIMITS    the check's 0.45 fs SFDR against the specification

Both run inside a signoff command bench: they read SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_VDD, write every deck, record and build product in
SIGNOFF_DIR, and print figures on stdout only once every one of them is computed.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure.cli import note
from measure.glitch import area_over_step, ideal_step_delay
from measure.sine import POINTS_PER_PERIOD, record_figures, spectrum_figures
from measure.spectrum import sfdr_dbc, tone_amplitude
from measure.stimulus import (
    SINE_LENGTH,
    SINE_PHASE,
    SINE_WARMUP,
    cell_states,
    handover_time,
    sample_time,
    model_steps_sequence,
    sine_codes,
    sine_sequence,
)
from measure.waveform import MeasureError, drift_mv, read_waveform, require_span, window_integral, window_mean

TOOL = "measure.model"
ROOT = Path(__file__).resolve().parent.parent

T0 = 20e-9
PERIOD = 10e-9
CELLS = 12
PAIR_A, PAIR_B = 0, 1
UP, DOWN, HELD = 0, 1, 2
SETTLE = 1e-9
SKIPPED_WINDOWS = 2

LONG_LENGTH = 16384
LONG_CYCLES = 7373

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
MODEL_SOURCES = ["model/soaquad_model_tb.sv", "model/soaquad_model.sv", "rtl/soaquad_decoder.sv"]
RUN_MINUTES = 60


# handovers
def pair_of(index):
    """Pair that takes over at code index: the first code after reset goes to pair A."""
    return PAIR_A if index % 2 == 0 else PAIR_B


# DC levels
def read_levels(path):
    """Return (level_zero[2], step[2][CELLS]) of v_diff from the per-cell DC sweep."""
    wave = read_waveform(path, "v-sweep", ["cell_a", "level_a", "cell_b", "level_b"])
    expected = np.arange(CELLS + 1)
    zero, step = [0.0, 0.0], [None, None]
    for pair, name in ((PAIR_A, "a"), (PAIR_B, "b")):
        cells, levels = wave[f"cell_{name}"], wave[f"level_{name}"]
        if len(cells) != CELLS + 1 or not np.allclose(cells, expected, atol=1e-6):
            raise MeasureError(f"{path}: pair {name.upper()} sweep does not visit points 0 to {CELLS} once each")
        zero[pair] = float(levels[0])
        step[pair] = levels[1:] - levels[0]
    if min(step[PAIR_A].min(), step[PAIR_B].min()) <= 0:
        raise MeasureError(f"{path}: a cell's step is not positive")
    return zero, step


def level_of(code, pair, zero, step):
    return zero[pair] + float(np.dot(cell_states(code), step[pair]))


# step record
def step_windows(t, v, codes, t0, period):
    """Window bounds, settled values and integrals of every code of the step record.

    A code's window runs from the rising edge that samples it to the next one, as the
    glitch bench's windows start at the sampling edge. It then holds the kick of the
    decoder's outputs at that edge as well as the handover at the falling edge, and both
    go to the code that caused them.
    """
    windows = []
    before = window_mean(t, v, sample_time(0, t0, period) - SETTLE, sample_time(0, t0, period))
    for index in range(len(codes)):
        start, stop = sample_time(index, t0, period), sample_time(index + 1, t0, period)
        after = window_mean(t, v, stop - SETTLE, stop)
        windows.append({"start": start, "handover": handover_time(index, t0, period), "stop": stop,
                        "before": before, "after": after, "integral": window_integral(t, v, start, stop)})
        before = after
    return windows


def full_scale_steps(codes):
    return [index for index in range(1, len(codes)) if abs(codes[index] - codes[index - 1]) == 255]


def area_delay(window):
    """Delay after the falling edge at which an ideal step leaves the same area."""
    width = window["stop"] - window["start"]
    from_start = ideal_step_delay(window["integral"], window["before"], window["after"], width)
    return from_start - (window["handover"] - window["start"])


def settling_constant(t, v, window):
    """First-order time constant from the 20 % and 80 % crossings of a full-scale step."""
    first = int(np.searchsorted(t, window["handover"]))
    last = int(np.searchsorted(t, window["stop"]))
    fraction = (v[first:last] - window["before"]) / (window["after"] - window["before"])
    times = t[first:last]
    crossings = []
    for level in (0.2, 0.8):
        above = np.nonzero(fraction >= level)[0]
        if len(above) == 0 or above[0] == 0:
            raise MeasureError(f"full-scale step at {window['handover']:.6g} s never crosses {level:.0%}")
        k = above[0]
        crossings.append(np.interp(level, fraction[k - 1:k + 1], times[k - 1:k + 1]))
    if crossings[1] <= crossings[0]:
        raise MeasureError(f"full-scale step at {window['handover']:.6g} s is not monotonic")
    return (crossings[1] - crossings[0]) / np.log(4)


def glitch_area(window, delay):
    """Area of the window less an ideal step at the common delay after the falling edge."""
    width = window["stop"] - window["start"]
    step_at = window["handover"] - window["start"] + delay
    return area_over_step(window["integral"], window["before"], window["after"], width, step_at)


def unknown_index(kind, pair, cell):
    return 2 + (kind * 2 + pair) * CELLS + cell


UNKNOWNS = 2 + 3 * 2 * CELLS


def flip_row(previous, code, pair):
    """One row of the area equations: the base of the pair, and each cell's flip."""
    row = np.zeros(UNKNOWNS)
    row[pair] = 1.0
    for cell, (was, now) in enumerate(zip(cell_states(previous), cell_states(code))):
        if now and not was:
            row[unknown_index(UP, pair, cell)] = 1.0
        elif was and not now:
            row[unknown_index(DOWN, pair, cell)] = 1.0
        elif was and now:
            row[unknown_index(HELD, pair, cell)] = 1.0
    return row


def characterise(levels_path, steps_path, t0=T0, period=PERIOD):
    """Return the model's parameters and a few figures on how well they fit."""
    zero, step = read_levels(levels_path)
    codes = model_steps_sequence()
    wave = read_waveform(steps_path, "time", ["vdiff", "vbn"])
    t, v = wave["time"], wave["vdiff"]
    require_span(t, sample_time(0, t0, period) - SETTLE, sample_time(len(codes), t0, period), "step record")
    windows = step_windows(t, v, codes, t0, period)

    # levels against the DC sweep
    level_error = max(
        abs(windows[index]["after"] - level_of(code, pair_of(index), zero, step))
        for index, code in enumerate(codes)
        if index >= SKIPPED_WINDOWS
    )

    # delay and settling
    full_scale = full_scale_steps(codes)
    if len(full_scale) != 4 or sorted(pair_of(index) for index in full_scale) != [PAIR_A, PAIR_A, PAIR_B, PAIR_B]:
        raise MeasureError("the step sequence needs two full-scale steps into each pair")
    delays = [area_delay(windows[index]) for index in full_scale]
    delay = float(np.mean(delays))
    tau = float(np.mean([settling_constant(t, v, windows[index]) for index in full_scale]))
    if not 0 < tau < delay < period / 2:
        raise MeasureError(f"delay {delay * 1e9:.4g} ns and settling {tau * 1e12:.4g} ps do not fit a period")

    # glitch areas
    rows, areas, checks = [], [], []
    for index in range(SKIPPED_WINDOWS, len(codes)):
        row = flip_row(codes[index - 1], codes[index], pair_of(index))
        area = glitch_area(windows[index], delay)
        if index in full_scale:
            checks.append((row, area))
        else:
            rows.append(row)
            areas.append(area)
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < UNKNOWNS:
        raise MeasureError("the step sequence does not fix every glitch area")
    solution, _, _, _ = np.linalg.lstsq(matrix, np.array(areas), rcond=None)
    # A full-scale step that lags the sum of its cells' own steps shows a delay that grows
    # with the step, which a model of separate cell areas cannot carry.
    lags = [-(area - float(row @ solution)) / (windows[index]["after"] - windows[index]["before"])
            for (row, area), index in zip(checks, full_scale)]

    def areas_of(kind, pair):
        return solution[unknown_index(kind, pair, 0):unknown_index(kind, pair, 0) + CELLS]

    parameters = {
        "period": [period],
        "delay": [delay],
        "tau": [tau],
        "level_zero": zero,
        "step_a": list(step[PAIR_A]),
        "step_b": list(step[PAIR_B]),
        "base_area": [solution[PAIR_A], solution[PAIR_B]],
        "up_a": list(areas_of(UP, PAIR_A)),
        "up_b": list(areas_of(UP, PAIR_B)),
        "down_a": list(areas_of(DOWN, PAIR_A)),
        "down_b": list(areas_of(DOWN, PAIR_B)),
        "held_a": list(areas_of(HELD, PAIR_A)),
        "held_b": list(areas_of(HELD, PAIR_B)),
    }
    figures = {
        "delay_ns": delay * 1e9,
        "handover_skew_ps": (np.mean([d for d, i in zip(delays, full_scale) if pair_of(i) == PAIR_A])
                             - np.mean([d for d, i in zip(delays, full_scale) if pair_of(i) == PAIR_B])) * 1e12,
        "settling_ps": tau * 1e12,
        "level_error_mv": level_error * 1e3,
        "full_scale_lag_ps": float(np.mean(lags)) * 1e12,
        "steps_vbn_drift_mv": drift_mv(wave["vbn"]),
    }
    return parameters, figures


def write_parameters(path, parameters):
    """One row a parameter, in the order that the model reads them."""
    rows = [name + " " + " ".join(f"{float(value):.9e}" for value in values) for name, values in parameters.items()]
    Path(path).write_text("\n".join(rows) + "\n")


# model runs
def read_model_samples(path, count):
    """Rows of 32 samples, one a code, checked for the index, the count and the legal flag."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) != count:
        raise MeasureError(f"{path}: {len(lines)} periods, expected {count}")
    samples = np.empty((count, POINTS_PER_PERIOD))
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) != POINTS_PER_PERIOD + 2 or fields[0] != str(number):
            raise MeasureError(f"{path}: line {number + 1} is not 'index, {POINTS_PER_PERIOD} samples, legal flag'")
        if fields[-1] != "1":
            raise MeasureError(f"{path}: the model flags the controls of period {number} as breaking the quad rule")
        try:
            samples[number] = [float(field) for field in fields[1:-1]]
        except ValueError:
            raise MeasureError(f"{path}: line {number + 1} is garbled") from None
    if not np.isfinite(samples).all():
        raise MeasureError(f"{path}: samples are not finite")
    return samples


def run_model(binary, parameters_path, codes, name, folder):
    codes_path = folder / f"{name}_codes.txt"
    samples_path = folder / f"{name}_samples.txt"
    codes_path.write_text("".join(f"{code}\n" for code in codes))
    log = folder / f"{name}_model.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            [str(binary), f"+model_params={parameters_path}", f"+codes={codes_path}", f"+samples={samples_path}"],
            cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=RUN_MINUTES * 60,
        )
    if result.returncode != 0:
        raise MeasureError(f"the model failed on the {name} codes (see {log})")
    return read_model_samples(samples_path, len(codes))


def long_sequence():
    codes = sine_codes(LONG_LENGTH, LONG_CYCLES, SINE_PHASE)
    return codes[-SINE_WARMUP:] + codes


def recorded(samples, length):
    """The samples of the recorded codes, after the warm-up."""
    return samples[SINE_WARMUP:SINE_WARMUP + length].ravel()


# decks
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def flatten(path, seen=()):
    """Text of a bench file with its includes inlined and $ROOT made absolute."""
    path = Path(path).resolve()
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.append(flatten(path.parent / match.group(1), seen + (path,)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def write_deck(folder, name, title, bodies):
    header, netlist = (os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    text = [title, f".include {header}", f".include {netlist}"]
    text += [flatten(ROOT / body) for body in bodies]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(text) + "\n.end\n")
    return deck


def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    osdi = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise MeasureError(f"{osdi / name}: no such file")
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def start_ngspice(folder, deck):
    log = open(folder / f"{deck.stem}.log", "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(process, log, deck, data=None, minutes=RUN_MINUTES):
    """Wait for a run from start_ngspice and return its log; data, if given, must have been written."""
    try:
        code = process.wait(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        raise MeasureError(f"{deck.name} ran over {minutes} min") from None
    finally:
        log.close()
    text = Path(log.name).read_text(errors="replace")
    if code != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{deck.name} failed (exit {code}, see {log.name})")
    if data is not None and not (deck.parent / data).is_file():
        raise MeasureError(f"{deck.name} wrote no {data} (see {log.name})")
    return text


def build_model(folder):
    binary = folder / "model_obj" / "Vsoaquad_model_tb"
    command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", "soaquad_model_tb",
               "-Mdir", str(folder / "model_obj")] + [str(ROOT / source) for source in MODEL_SOURCES]
    log = open(folder / "model_build.log", "w")
    return subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT), log, binary


# supply power of the transistor sine
MEASURE_LINE = re.compile(r"^\s*(idda|iddd|power_mw)\s*=\s*(\S+)", re.MULTILINE)


def read_power(log_path, vdd):
    """power_mw from the sine deck's measures, checked against its two currents and the supply."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{log_path}: cannot read ({error.strerror})") from None
    values = {}
    for name, field in MEASURE_LINE.findall(text):
        if name in values:
            raise MeasureError(f"{log_path}: measure {name} is printed twice")
        try:
            values[name] = float(field)
        except ValueError:
            raise MeasureError(f"{log_path}: measure {name} is not a number: {field!r}") from None
    for name in ("idda", "iddd", "power_mw"):
        if name not in values:
            raise MeasureError(f"{log_path}: no measure {name}")
        if not np.isfinite(values[name]):
            raise MeasureError(f"{log_path}: measure {name} is not finite")
    # ngspice keeps the old value of a failed measure, so the product must hold as well
    expected = -(values["idda"] + values["iddd"]) * vdd * 1e3
    if not expected > 0 or abs(values["power_mw"] - expected) > 1e-4 * expected:
        raise MeasureError(f"{log_path}: power_mw {values['power_mw']:.6g} is not -(idda + iddd) * {vdd:g} V "
                           f"({expected:.6g} mW)")
    return values["power_mw"]


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a supply voltage: {text!r}") from None
    if not 0 < vdd < 5:
        raise MeasureError(f"SIGNOFF_VDD is not a supply voltage: {text!r}")
    return vdd


# judging the check
FIGURE_LINE = re.compile(r"^sfdr_045fs_dbc = (\S+)$", re.MULTILINE)


def judge(log_path, limits_path):
    """Hold the 0.45 fs SFDR that a check run printed to the specification's limit."""
    try:
        text = Path(log_path).read_text(errors="replace")
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read the check's log or the limits: {error}") from None
    found = FIGURE_LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{log_path}: expected one sfdr_045fs_dbc line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{log_path}: sfdr_045fs_dbc is not a number: {found[0]!r}") from None
    rows = [row for row in limits.get("spec", []) if row.get("name") == "sfdr_045fs"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise MeasureError(f"{limits_path}: no row sfdr_045fs with a minimum")
    limit = float(rows[0]["min"])
    verdict = "met" if value >= limit else "below its limit"
    print(f"model check: sfdr_045fs_dbc {value:.4g} dBc against at least {limit:g} dBc, {verdict}")
    return value >= limit


# bench
def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {TOOL}", description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["bench", "check", "judge"])
    parser.add_argument("files", nargs="*", help="judge: the check's command log and the limits file")
    args = parser.parse_args(argv)
    if args.mode == "judge":
        if len(args.files) != 2:
            parser.error("judge needs the check's command log and the limits file")
        try:
            sys.exit(0 if judge(*args.files) else 1)
        except MeasureError as error:
            note(TOOL, f"error: {error}")
            sys.exit(1)
    if args.files:
        parser.error(f"{args.mode} takes no files")
    try:
        figures = run_bench(args.mode == "bench")
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasureError(f"figure {name} is not finite")
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        note(TOOL, f"error: {error}")
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_bench(with_sine):
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    simulate(folder, with_sine)
    return analyse(folder, with_sine, os.environ.get("SIGNOFF_CORNER", "?"))


def simulate(folder, with_sine):
    """The block simulations and the model's build, side by side."""
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    decoder = ROOT / "build/soaquad_decoder.vvp"
    if not decoder.is_file():
        raise MeasureError(f"{decoder}: no such file (make build)")
    write_spiceinit(folder)

    builder, build_log, binary = build_model(folder)
    top = "cells/soaquad.spice"
    runs = [(write_deck(folder, "levels", "soaquad model: output level of each cell alone", ["benches/model_levels.inc"]),
             "levels.dat"),
            (write_deck(folder, "steps", "soaquad model: each cell flipped alone in both handovers",
                        [top, "benches/model_steps.inc"]), "model_steps.dat")]
    if with_sine:
        runs.insert(0, (write_deck(folder, "sine", "soaquad sine: whole DAC, 128-sample coherent sine in bin 7",
                                   [top, "benches/sine_run.inc"]), "sine.dat"))
    started = [(start_ngspice(folder, deck), deck, data) for deck, data in runs]
    try:
        for (process, log), deck, data in started:
            finish(process, log, deck, data)
    except MeasureError:
        # one failed run voids the bench, so the others are stopped rather than left running
        for (process, log), _, _ in started:
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
        builder.kill()
        builder.wait()
        build_log.close()
        raise
    code = builder.wait(timeout=RUN_MINUTES * 60)
    build_log.close()
    if code != 0 or not binary.is_file():
        raise MeasureError(f"the model did not build (see {build_log.name})")


def analyse(folder, with_sine, corner):
    """Parameters from the block simulations, the model's spectra and the transistors'."""
    figures = {}

    # transistors
    if with_sine:
        samples, sine_figures = record_figures(folder / "sine.dat", T0, PERIOD)
        np.save(folder / "transistor_sine.npy", samples)
        figures.update(sine_figures)
        figures["power_mw"] = read_power(folder / "sine.log", supply_voltage())

    # model
    binary = folder / "model_obj" / "Vsoaquad_model_tb"
    parameters, fitted = characterise(folder / "levels.dat", folder / "model_steps.dat")
    parameters_path = folder / "model_parameters.txt"
    write_parameters(parameters_path, parameters)
    note(TOOL, f"{corner}: parameters in {parameters_path}")
    short = recorded(run_model(binary, parameters_path, sine_sequence(), "sine", folder), SINE_LENGTH)
    model = spectrum_figures(short, "model", PERIOD)
    long = recorded(run_model(binary, parameters_path, long_sequence(), "long", folder), LONG_LENGTH)
    long_sfdr, long_bin = sfdr_dbc(long, LONG_CYCLES, LONG_LENGTH // 2)
    np.save(folder / "model_sine.npy", short)
    np.save(folder / "model_long.npy", long)
    note(TOOL, f"{corner}: model bin-7373 SFDR {long_sfdr:.4g} dBc (spur in bin {long_bin}), "
               f"fundamental {tone_amplitude(long, LONG_CYCLES) * 1e3:.5g} mV")

    if with_sine:
        figures["agreement_db"] = abs(model["sfdr_dbc"] - figures["sfdr_dbc"])
    figures.update({"sfdr_045fs_dbc": long_sfdr, "sfdr_045fs_spur_bin": long_bin})
    figures.update(fitted)
    figures.update({f"model_{name}": value for name, value in model.items()})
    return figures


if __name__ == "__main__":
    main()
