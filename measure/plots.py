"""Datasheet curves: INL and DNL of the seeds, the carry glitch, and the model's spectra."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure.glitch import SETTLE, area_delay, glitch_area, hold_ends, settled_values, window_bounds
from measure.linearity import CODES, PAIRS, integer_points, pair_figures, require_no_transient_op, rows_by_code
from measure.spectrum import power_spectrum, sfdr_dbc
from measure.stimulus import glitch_sequence, sample_time
from measure.waveform import MeasureError, read_waveform, require_span

SIZE_INCHES = (8, 4.5)
DPI = 100
MAX_BYTES = 100_000
CONFIG = "signoff/soaquad.toml"
LIMITS = "signoff/soaquad.limits.toml"

NOMINAL_SPAN = 1.02e-3
SEEDS = 20
T0 = 20e-9
PERIOD = 10e-9

OVERSAMPLING = 32
SHORT = {"samples": 4096, "tone": 7, "last": 64}
LONG = {"samples": 524288, "tone": 7373, "last": 8192}
MODEL_FILES = {"transistor": "transistor_sine.npy", "model": "model_sine.npy", "long": "model_long.npy"}


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def git(folder, *arguments):
    try:
        result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"{folder}: git {' '.join(arguments)} failed ({error})") from None
    return result.stdout.strip()


def clean_commit(folder, what):
    """Commit of the git tree that holds folder, which must match it in every file but the pictures.

    The pictures are left out because a datasheet run writes them one after another, and
    the second would otherwise find the tree changed by the first.
    """
    top = git(folder, "rev-parse", "--show-toplevel")
    changed = git(top, "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc/*.png")
    if changed:
        first = changed.splitlines()[0].strip()
        raise MeasureError(f"the tree of the {what} holds uncommitted changes ({first}, ...), so no commit "
                           "names it: commit them or use a clean clone")
    return git(top, "rev-parse", "--short=7", "HEAD")


def spec_limit(row, bound):
    """A bound of a row of the specification's limits."""
    try:
        with open(LIMITS, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{LIMITS}: cannot read the limits ({error})") from None
    for entry in rows:
        if entry.get("name") == row and isinstance(entry.get(bound), (int, float)):
            return float(entry[bound])
    raise MeasureError(f"{LIMITS}: no {bound} in a row named {row}")


def bench_folders(folder, bench, pattern):
    """Run folders of a bench under a signoff --out folder, sorted by name."""
    root = Path(folder) / "spec" / bench
    if not root.is_dir():
        raise MeasureError(f"{folder}: no runs of the {bench} bench (expected {root})")
    return sorted(path for path in root.glob(pattern) if path.is_dir())


def save(figure, path, made_by):
    """Write the figure with the line that says what made it."""
    figure.text(0.01, 0.01, made_by, fontsize=6.5, color="0.35", ha="left", va="bottom")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp.png")

    # An adaptive palette keeps a picture of many antialiased curves under the size limit.
    from PIL import Image

    figure.set_dpi(DPI)
    figure.canvas.draw()
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba())
    image.convert("RGB").quantize(colors=64).save(temporary, optimize=True)
    size = temporary.stat().st_size
    if size > MAX_BYTES:
        temporary.unlink()
        raise MeasureError(f"{path}: {size} bytes, over the {MAX_BYTES} that a datasheet picture may take")
    temporary.replace(path)
    print(f"measure.plots: wrote {path} ({size} bytes)", file=sys.stderr)


# An absolute path names a build machine's folder, which tells a reader nothing.
MACHINE_PATH = re.compile(r"(^|[\s(=])/")


def made_by_line(command, run_folder, curve):
    """The picture's two lines on what made it: the run with its commit, and the plot's own commit."""
    if MACHINE_PATH.search(command):
        raise MeasureError(f"the run's description names a folder of the machine: {command!r}")
    return (f"run: {command}, commit {clean_commit(run_folder, 'run')}\n"
            f"plotted by python3 -m measure.plots {curve}, commit {clean_commit(Path.cwd(), 'plot script')}")


# INL and DNL
def sweep_results(path, run_log):
    """Linearity of both pairs from one run's linearity.dat, as measure.linearity reads it."""
    require_no_transient_op(run_log)
    currents = [f"{current}_{pair}" for pair in PAIRS for current in ("ip", "in")]
    wave = read_waveform(path, "v-sweep", currents + [f"code_{pair}" for pair in PAIRS], min_rows=CODES)
    if np.any(np.abs(wave["code_b"] - wave["code_a"]) > 1e-6):
        raise MeasureError(f"{path}: the sweeps of pair A and pair B do not line up")
    points = integer_points(wave["v-sweep"])
    results = {}
    for pair in PAIRS:
        rows = rows_by_code(wave[f"code_{pair}"], points, pair)
        results[pair], _ = pair_figures(wave, rows, pair, NOMINAL_SPAN)
    return results


def read_linearity_runs(folder, seeds):
    """The seeds' results and the mismatch-free run's, from a signoff --out folder."""
    runs = bench_folders(folder, "linearity", "typ_sample_*")
    if len(runs) != seeds:
        raise MeasureError(f"{folder}: {len(runs)} seed runs of linearity at typ, expected {seeds}")
    nominal = Path(folder) / "spec" / "linearity" / "typ"
    results = []
    for run in runs + [nominal]:
        try:
            results.append(sweep_results(run / "linearity.dat", run / "run.log"))
        except MeasureError as error:
            raise MeasureError(f"{run}: {error}") from None
    return results[:-1], results[-1]


def plot_linearity(folder, out, seeds=SEEDS, command=None):
    seed_results, nominal = read_linearity_runs(folder, seeds)
    plt = pyplot()
    figure, (inl_axes, dnl_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES)
    codes = np.arange(CODES)

    # Pair B lies within a few thousandths of an LSB of pair A, so only pair A is drawn, and
    # the worst figures below cover both.
    for seed, results in enumerate(seed_results):
        inl_axes.plot(codes, results["a"].inl, color="#7fa7d0", linewidth=0.6, label="seeds" if seed == 0 else None)
        dnl_axes.plot(codes[1:], results["a"].dnl, color="#7fa7d0", linewidth=0.6)
    inl_axes.plot(codes, nominal["a"].inl, color="black", linewidth=1, label="mismatch-free")
    dnl_axes.plot(codes[1:], nominal["a"].dnl, color="black", linewidth=1)

    inl_worst = max(results[pair].inl_worst for results in seed_results for pair in PAIRS)
    dnl_worst = max(results[pair].dnl_worst for results in seed_results for pair in PAIRS)
    rows = ((inl_axes, spec_limit("inl", "max"), "INL", inl_worst), (dnl_axes, spec_limit("dnl", "max"), "DNL", dnl_worst))
    for axes, limit, name, worst in rows:
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
        axes.axhline(-limit, color="tab:red", linestyle="--", linewidth=0.8)
        axes.set_ylabel(f"{name} (LSB)")
        axes.set_ylim(-1.2 * limit, 1.2 * limit)
        axes.grid(alpha=0.3)
        axes.text(0.99, 0.95, f"worst |{name}| of both pairs {worst:.3f} LSB, limit {limit}", transform=axes.transAxes,
                  ha="right", va="top", fontsize=8, bbox={"facecolor": "white", "edgecolor": "none"})
    inl_axes.legend(loc="lower left", fontsize=8)
    dnl_axes.set_xlabel("code")
    dnl_axes.set_xlim(0, CODES - 1)
    inl_axes.set_title(f"Endpoint INL and DNL, {len(seed_results)} mismatch seeds, pair A, typ, extracted array",
                       fontsize=10)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.92, bottom=0.19, hspace=0.12)
    command = command or f"signoff sim {CONFIG} linearity --corner typ"
    save(figure, out, made_by_line(command, folder, "linearity"))
    plt.close(figure)


# glitch
def glitch_record(folder):
    """The record, and the command that made it, from a run folder or the --out folder above it."""
    run = Path(folder)
    if (run / "glitch.dat").is_file():
        return run / "glitch.dat", f"signoff sim {CONFIG} glitch --corner typ"
    runs = bench_folders(folder, "glitch", "typ")
    if len(runs) != 1:
        raise MeasureError(f"{folder}: no glitch.dat and no run of the glitch bench at typ")
    return runs[0] / "glitch.dat", f"signoff sim {CONFIG} glitch --corner typ"


def plot_glitch(folder, out, t0=T0, period=PERIOD, command=None):
    path, usual = glitch_record(folder)
    command = command or usual
    wave = read_waveform(path, "time", ["vdiff", "vbn"])
    t, v = wave["time"], wave["vdiff"]
    codes, indices = glitch_sequence()
    edges = {name: sample_time(index, t0, period) for name, index in indices._asdict().items()}
    ends = hold_ends(codes, indices._asdict(), t0, period)
    for name in ("full_scale", "carry", "held"):
        start, _ = window_bounds(edges[name], period)
        require_span(t, start - SETTLE, ends[name], f"{name} window and hold")

    delay, _, _ = area_delay(t, v, edges["full_scale"], period, hold_end=ends["full_scale"])
    carry_area, before, after = glitch_area(t, v, edges["carry"], period, delay, hold_end=ends["carry"])
    held_area, _, _ = glitch_area(t, v, edges["held"], period, delay, hold_end=ends["held"])
    low, high = settled_values(t, v, edges["full_scale"], period, hold_end=ends["full_scale"])
    lsb = (high - low) / 255

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for name, label, color in (("carry", f"0x7F to 0x80, area {carry_area * 1e12:.3f} pV s", "tab:blue"),
                               ("held", f"held 0x80, area {held_area * 1e12:.3f} pV s", "tab:orange")):
        start, stop = window_bounds(edges[name], period)
        settled = settled_values(t, v, edges[name], period, hold_end=ends[name])[1]
        inside = (t >= start) & (t <= stop)
        axes.plot((t[inside] - edges[name]) * 1e9, (v[inside] - settled) * 1e3, color=color, linewidth=1, label=label)

    # ideal step of the carry, at the full-scale step's area-equivalent delay
    span = 1.5 * period * 1e9
    ideal_t = [0, delay * 1e9, delay * 1e9, span]
    ideal_v = [(before - after) * 1e3] * 2 + [0, 0]
    axes.plot(ideal_t, ideal_v, color="black", linestyle="--", linewidth=0.8,
              label=f"ideal step at {delay * 1e9:.2f} ns, settled 0x7F and 0x80")
    axes.axvline(period / 2 * 1e9, color="0.6", linewidth=0.6)
    axes.text(period / 2 * 1e9, axes.get_ylim()[1], " handover", fontsize=7, va="top", color="0.4")
    axes.set_xlim(0, span)
    axes.set_xlabel("time from the sampling edge (ns)")
    axes.set_ylabel("v(out_n) - v(out_p) less the settled 0x80 (mV)")
    axes.set_title(f"Carry glitch against the held code, typ, extracted array "
                   f"(|difference| {abs(carry_area - held_area) * 1e12:.3f} pV s, LSB {lsb * 1e3:.3f} mV)",
                   fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.92, bottom=0.19)
    save(figure, out, made_by_line(command, path.parent, "glitch"))
    plt.close(figure)


# model spectra
def model_folder(folder):
    """The run folder, and the command that made it, from a run folder or the --out folder above it."""
    run = Path(folder)
    if all((run / name).is_file() for name in MODEL_FILES.values()):
        return run, f"signoff sim {CONFIG} sine --corner typ"
    runs = bench_folders(folder, "sine", "typ")
    if len(runs) != 1:
        raise MeasureError(f"{folder}: neither the model's records nor a run of the sine bench at typ")
    return runs[0], f"signoff sim {CONFIG} sine --corner typ"


def load_record(path, samples):
    try:
        record = np.load(path, allow_pickle=False)
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: not a numpy record ({error})") from None
    if record.shape != (samples,):
        raise MeasureError(f"{path}: shape {record.shape}, expected ({samples},)")
    if not np.issubdtype(record.dtype, np.floating) or not np.isfinite(record).all():
        raise MeasureError(f"{path}: not a finite float record")
    return record.astype(float)


def spectrum_dbc(record, tone, last):
    """Power of bins 1 to last relative to the tone's bin, which must be the largest."""
    power = power_spectrum(record)[1:last + 1]
    if power[tone - 1] <= 0 or int(np.argmax(power)) != tone - 1:
        raise MeasureError(f"the largest bin in 1 to {last} is {int(np.argmax(power)) + 1}, not the tone's {tone}")
    floor = power[tone - 1] * 1e-20
    return 10 * np.log10(np.maximum(power, floor) / power[tone - 1])


def plot_short_spectra(transistor, model, out, made_by):
    bins = np.arange(1, SHORT["last"] + 1)
    limit = spec_limit("sfdr", "min")
    sfdr = {name: sfdr_dbc(record, SHORT["tone"], SHORT["last"])[0]
            for name, record in (("transistor", transistor), ("model", model))}
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.vlines(bins, -140, spectrum_dbc(transistor, SHORT["tone"], SHORT["last"]), color="tab:blue", linewidth=2,
                label=f"transistors, SFDR {sfdr['transistor']:.2f} dBc")
    axes.plot(bins, spectrum_dbc(model, SHORT["tone"], SHORT["last"]), "o", color="tab:orange", markersize=3.5,
              label=f"model, SFDR {sfdr['model']:.2f} dBc")
    axes.axhline(-limit, color="tab:red", linestyle="--", linewidth=0.8, label=f"transistor SFDR limit, {limit:g} dBc")
    axes.set_xlim(0, SHORT["last"] + 1)
    axes.set_ylim(-120, 5)
    axes.set_xlabel(f"bin ({SHORT['samples'] // OVERSAMPLING} clock periods, bin {SHORT['last']} is fs/2)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"Bin-{SHORT['tone']} sine, transistors and model, typ "
                   f"(agreement {abs(sfdr['transistor'] - sfdr['model']):.2f} dB)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.92, bottom=0.19)
    save(figure, out, made_by)
    plt.close(figure)


def plot_long_spectrum(record, out, made_by):
    bins = np.arange(1, LONG["last"] + 1)
    limit = spec_limit("sfdr_045fs", "min")
    sfdr, spur = sfdr_dbc(record, LONG["tone"], LONG["last"])
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(bins, spectrum_dbc(record, LONG["tone"], LONG["last"]), color="tab:orange", linewidth=0.4)
    axes.axhline(-limit, color="tab:red", linestyle="--", linewidth=0.8, label=f"SFDR limit, {limit:g} dBc")
    axes.legend(loc="upper left", fontsize=8)
    axes.set_xlim(0, LONG["last"] + 1)
    axes.set_ylim(-140, 5)
    axes.set_xlabel(f"bin ({LONG['samples'] // OVERSAMPLING} clock periods, bin {LONG['last']} is fs/2)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"Model, {LONG['samples'] // OVERSAMPLING}-sample sine in bin {LONG['tone']} (0.45 fs), typ "
                   f"(SFDR {sfdr:.2f} dBc, worst spur in bin {spur})", fontsize=10)
    axes.grid(alpha=0.3)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.92, bottom=0.19)
    save(figure, out, made_by)
    plt.close(figure)


def plot_model(folder, short_out, long_out, command=None):
    run, usual = model_folder(folder)
    transistor = load_record(run / MODEL_FILES["transistor"], SHORT["samples"])
    model = load_record(run / MODEL_FILES["model"], SHORT["samples"])
    long = load_record(run / MODEL_FILES["long"], LONG["samples"])

    # every record and limit is checked before either picture is written
    for record, shape in ((transistor, SHORT), (model, SHORT), (long, LONG)):
        spectrum_dbc(record, shape["tone"], shape["last"])
    spec_limit("sfdr", "min")
    spec_limit("sfdr_045fs", "min")
    command = command or usual
    made_by = made_by_line(command, run, "model")
    plot_short_spectra(transistor, model, short_out, made_by)
    plot_long_spectrum(long, long_out, made_by)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plots", description=__doc__)
    commands = parser.add_subparsers(dest="curve", required=True)

    linearity = commands.add_parser("linearity", help="INL and DNL of the seeds at typ")
    linearity.add_argument("folder", help="--out folder of signoff sim ... linearity --corner typ")
    linearity.add_argument("--seeds", type=int, default=SEEDS)
    linearity.add_argument("--png", default="doc/datasheet_linearity.png")

    glitch = commands.add_parser("glitch", help="carry and held windows of the glitch bench at typ")
    glitch.add_argument("folder", help="--out folder of signoff sim ... glitch --corner typ, or its run folder")
    glitch.add_argument("--png", default="doc/datasheet_glitch.png")

    model = commands.add_parser("model", help="spectra of the sine bench at typ, transistors and model")
    model.add_argument("folder", help="run folder of the sine bench at typ, or the --out folder above it")
    model.add_argument("--png", default="doc/datasheet_model_bin7.png")
    model.add_argument("--png-long", default="doc/datasheet_model_045fs.png")

    for command in (linearity, glitch, model):
        command.add_argument("--made-with", help="the run that made the folder, if not the usual command "
                             "(for example: CI run of bash .ci/run), with no folder of the machine")

    args = parser.parse_args(argv)
    try:
        if args.curve == "linearity":
            plot_linearity(args.folder, args.png, args.seeds, args.made_with)
        elif args.curve == "glitch":
            plot_glitch(args.folder, args.png, command=args.made_with)
        else:
            plot_model(args.folder, args.png, args.png_long, args.made_with)
    except MeasureError as error:
        print(f"measure.plots: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
