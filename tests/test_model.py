"""Cases of the sine bench's model characterisation, its readers and its judge, and of the Verilog model."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model, sine
from measure.stimulus import (SINE_LENGTH, SINE_WARMUP, cell_states, handover_time, model_steps_sequence, record_end,
                              sine_sequence)
from measure.waveform import MeasureError, window_mean

CASES = Path(__file__).resolve().parent / "cases"

T0, PERIOD = model.T0, model.PERIOD
WEIGHTS = np.array([1, 2, 4, 8, 16] + [32] * 7)


def planted_parameters():
    rng = np.random.default_rng(7)
    step = 0.002 * WEIGHTS * (1 + 0.01 * rng.standard_normal(12))
    areas = {name: list(1e-13 * rng.standard_normal(12)) for name in
             ("up_a", "up_b", "down_a", "down_b", "held_a", "held_b")}
    # a late handover into pair B on the MSB cells, as a skew between handovers would give
    areas["up_b"] = [a + (2e-13 if cell >= 5 else 0) for cell, a in enumerate(areas["up_b"])]
    return {"period": [PERIOD], "delay": [0.7e-9], "tau": [0.15e-9], "level_zero": [-0.257, -0.2571],
            "step_a": list(step), "step_b": list(step * 1.0001), "base_area": [3e-13, -1e-13], **areas}


def waveform(parameters, codes, times):
    """v_diff of the model's equations on a fine time grid, as the Verilog model defines them."""
    tau, delay = parameters["tau"][0], parameters["delay"][0]
    pairs = ("a", "b")
    level = parameters["level_zero"][1]
    on = [0] * 12
    events = []
    for index, code in enumerate(codes):
        pair = model.pair_of(index)
        now = cell_states(code)
        new_level = parameters["level_zero"][pair] + sum(
            s for s, bit in zip(parameters[f"step_{pairs[pair]}"], now) if bit)
        area = parameters["base_area"][pair]
        for cell, (was, bit) in enumerate(zip(on, now)):
            kind = "up" if bit and not was else "down" if was and not bit else "held" if was else None
            if kind:
                area += parameters[f"{kind}_{pairs[pair]}"][cell]
        events.append((handover_time(index, T0, PERIOD) + delay - tau, level, new_level, area))
        level, on = new_level, now

    v = np.full_like(times, events[0][1])
    deviation, previous_start = 0.0, None
    for start, old, new, area in events:
        carried = old + (deviation * np.exp(-(start - previous_start) / tau) if previous_start else 0.0)
        deviation = carried - new + area / tau
        after = times >= start
        v[after] = new + deviation * np.exp(-(times[after] - start) / tau)
        previous_start = start
    return v


def write_records(folder, parameters):
    codes = model_steps_sequence()
    levels = folder / "levels.dat"
    rows = ["v-sweep cell_a level_a cell_b level_b"]
    for point in range(13):
        values = []
        for pair in ("a", "b"):
            zero = parameters["level_zero"][0 if pair == "a" else 1]
            values.append(zero + (parameters[f"step_{pair}"][point - 1] if point else 0.0))
        rows.append(f"{point} {point} {values[0]:.12e} {point} {values[1]:.12e}")
    levels.write_text("\n".join(rows) + "\n")

    # A 2 ps grid leaves the trapezoid sums of the 150 ps steps within about 0.01 pV s.
    times = np.arange(0, handover_time(len(codes), T0, PERIOD) + 1e-9, 2e-12)
    v = waveform(parameters, codes, times)
    steps = folder / "model_steps.dat"
    np.savetxt(steps, np.column_stack([times, v, np.zeros_like(v)]), header="time vdiff vbn", comments="")
    return levels, steps, codes, times, v


def test_characterisation_gives_back_the_record(tmp_path):
    planted = planted_parameters()
    levels, steps, codes, times, v = write_records(tmp_path, planted)
    parameters, figures = model.characterise(levels, steps)

    assert parameters["tau"][0] == pytest.approx(planted["tau"][0], rel=0.02)
    assert figures["level_error_mv"] < 1e-6
    assert abs(figures["full_scale_lag_ps"]) < 0.03

    # the fitted model rebuilds every window that it was fitted on
    rebuilt = waveform(parameters, codes, times)
    fitted = set(range(model.SKIPPED_WINDOWS, len(codes))) - set(model.full_scale_steps(codes))
    for index in sorted(fitted):
        start, stop = handover_time(index, T0, PERIOD), handover_time(index + 1, T0, PERIOD)
        window = (times >= start) & (times < stop)
        assert np.trapezoid(rebuilt[window] - v[window], times[window]) == pytest.approx(0, abs=5e-15)


def test_a_skew_between_handovers_stays_in_the_areas(tmp_path):
    planted = planted_parameters()
    levels, steps, *_ = write_records(tmp_path, planted)
    parameters, _ = model.characterise(levels, steps)
    msb_up = np.array(parameters["up_b"][5:]) - np.array(parameters["up_a"][5:])
    planted_up = np.array(planted["up_b"][5:]) - np.array(planted["up_a"][5:])
    assert msb_up == pytest.approx(planted_up, abs=6e-15)


def test_levels_must_visit_every_cell(tmp_path):
    path = tmp_path / "levels.dat"
    path.write_text("v-sweep cell_a level_a cell_b level_b\n0 0 -0.25 0 -0.25\n1 1 -0.24 1 -0.24\n")
    with pytest.raises(MeasureError, match="visit points 0 to 12"):
        model.read_levels(path)


def test_model_samples_refuse_an_illegal_period(tmp_path):
    path = tmp_path / "samples.txt"
    row = " ".join(["0.1"] * 32)
    path.write_text(f"0 {row} 1\n1 {row} 0\n")
    with pytest.raises(MeasureError, match="quad rule"):
        model.read_model_samples(path, 2)


def test_model_samples_refuse_a_short_run(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("0 " + " ".join(["0.1"] * 32) + " 1\n")
    with pytest.raises(MeasureError, match="1 periods, expected 3"):
        model.read_model_samples(path, 3)


LIMITS = """
[[spec]]
name = "sfdr_045fs"
figure = "sine.sfdr_045fs_dbc"
min = 45
"""


@pytest.mark.parametrize("value, passes", [("52.1", True), ("31.7", False)])
def test_judge_holds_the_check_to_the_limit(tmp_path, value, passes):
    log, limits = tmp_path / "command.log", tmp_path / "limits.toml"
    log.write_text(f"measure.model: typ: parameters\nsfdr_045fs_dbc = {value}\nmodel_sfdr_dbc = 58\n")
    limits.write_text(LIMITS)
    assert model.judge(log, limits) is passes


@pytest.mark.parametrize("text", ["model_sfdr_dbc = 58\n", "sfdr_045fs_dbc = nan?\n",
                                  "sfdr_045fs_dbc = 50\nsfdr_045fs_dbc = 51\n"])
def test_judge_fails_on_a_missing_or_garbled_figure(tmp_path, text):
    log, limits = tmp_path / "command.log", tmp_path / "limits.toml"
    log.write_text(text)
    limits.write_text(LIMITS)
    with pytest.raises(MeasureError):
        model.judge(log, limits)


def test_flatten_refuses_an_include_loop(tmp_path):
    (tmp_path / "a.inc").write_text(".include b.inc\n")
    (tmp_path / "b.inc").write_text(".include a.inc\n")
    with pytest.raises(MeasureError, match="includes itself"):
        model.flatten(tmp_path / "a.inc")


@pytest.mark.skipif(shutil.which("verilator") is None, reason="needs verilator")
def test_verilog_model_follows_its_equations(tmp_path):
    planted = planted_parameters()
    parameters = tmp_path / "parameters.txt"
    model.write_parameters(parameters, planted)
    codes = [0, 255, 255, 3, 128, 127, 200, 200, 64, 17]

    build = subprocess.run(
        ["verilator", "--binary", "--timing", "-j", "1", "--top-module", "soaquad_model_tb", "-Mdir",
         str(tmp_path / "obj")] + [str(model.ROOT / source) for source in model.MODEL_SOURCES],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    samples = model.run_model(tmp_path / "obj" / "Vsoaquad_model_tb", parameters, codes, "check", tmp_path)

    # each sample is the mean of the equations' waveform over its 1/32 of the period
    interval = PERIOD / model.POINTS_PER_PERIOD
    points = np.linspace(0, interval, 2001)
    starts = [handover_time(index, T0, PERIOD) + k * interval
              for index in range(len(codes)) for k in range(model.POINTS_PER_PERIOD)]
    v = waveform(planted, codes, np.concatenate([start + points for start in starts])).reshape(len(starts), -1)
    means = np.trapezoid(v, points, axis=1) / interval
    assert samples.ravel() == pytest.approx(means, abs=1e-5)


# sine bench: the transistor record and the supply power
def test_transistors_and_model_sample_the_same_intervals():
    bounds = sine.sample_bounds(T0, PERIOD)
    interval = PERIOD / model.POINTS_PER_PERIOD
    model_starts = [handover_time(SINE_WARMUP + index, T0, PERIOD) + k * interval
                    for index in range(SINE_LENGTH) for k in range(model.POINTS_PER_PERIOD)]
    assert bounds[:-1] == pytest.approx(model_starts, abs=1e-18)
    assert np.diff(bounds) == pytest.approx(interval, rel=1e-9)


def test_transistor_samples_are_interval_means():
    stop = record_end(len(sine_sequence()), T0, PERIOD)
    t = np.unique(np.concatenate([np.linspace(0, stop, 6000), np.random.default_rng(3).uniform(0, stop, 20000)]))
    v = np.sin(t * 3.1e8) + 0.2 * np.sign(np.sin(t * 2.3e9))
    samples = sine.record_samples({"time": t, "vdiff": v}, T0, PERIOD)
    bounds = sine.sample_bounds(T0, PERIOD)
    for k in (0, 1, 517, len(samples) - 1):
        assert samples[k] == pytest.approx(window_mean(t, v, bounds[k], min(bounds[k + 1], t[-1])), abs=1e-12)


def held_sine(path, level=2e-3, edge=0.2e-9, step=100e-12):
    """The bench's codes held with straight edges after each handover, as wrdata writes them."""
    codes = np.array(sine_sequence(), dtype=float)
    stop = record_end(len(codes), T0, PERIOD)
    t = np.arange(0.0, stop + step / 2, step)
    v = np.full_like(t, (codes[0] - 127.5) * level)
    for index in range(1, len(codes)):
        start = handover_time(index, T0, PERIOD)
        v += (codes[index] - codes[index - 1]) * level * np.clip((t - start) / edge, 0, 1)
    np.savetxt(path, np.column_stack([t, v, np.full_like(t, 0.62)]), header="time vdiff vbn", comments="")
    return t, v


def test_power_from_the_sine_log():
    assert model.read_power(CASES / "sine_power.log", 1.2) == pytest.approx(1.7178, abs=1e-4)


@pytest.mark.parametrize("name, text", [
    ("sine_power_failed.log", "no measure idda"),
    ("sine_power_stale.log", "is not -(idda + iddd)"),
    ("sine_power_nan.log", "not finite"),
    ("sine_power_twice.log", "printed twice"),
    ("sine_power_garbled.log", "not a number"),
    ("no_such.log", "cannot read"),
])
def test_power_refuses_a_bad_log(name, text):
    with pytest.raises(MeasureError, match=re.escape(text)):
        model.read_power(CASES / name, 1.2)


def bench_folder(folder, record=None, log="sine_power.log"):
    if record is not None:
        record(folder / "sine.dat")
    if log:
        shutil.copy(CASES / log, folder / "sine.log")
    return folder


def flat(path):
    t = np.arange(0, 1.4e-6, 100e-12)
    np.savetxt(path, np.column_stack([t, np.full_like(t, 0.1), np.full_like(t, 0.62)]),
               header="time vdiff vbn", comments="")


def short(path):
    t, v = held_sine(path)
    keep = t < 1.2e-6
    np.savetxt(path, np.column_stack([t[keep], v[keep], np.full(keep.sum(), 0.62)]), header="time vdiff vbn",
               comments="")


def with_nan(path):
    held_sine(path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].split()[0] + " nan 0.62"
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("record, log, text", [
    (flat, "sine_power.log", "fundamental"),
    (short, "sine_power.log", "needs"),
    (with_nan, "sine_power.log", "not finite"),
    (None, "sine_power.log", "sine.dat: no such file"),
    (held_sine, None, "sine.log: cannot read"),
    (held_sine, "sine_power.log", "levels.dat: no such file"),
], ids=["flat", "short", "nan", "no record", "no log", "no levels"])
def test_sine_bench_prints_no_figure_on_bad_input(tmp_path, monkeypatch, capsys, record, log, text):
    folder = bench_folder(tmp_path, record, log)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(model, "simulate", lambda folder, with_sine: None)
    with pytest.raises(SystemExit) as stop:
        model.main(["bench"])
    assert stop.value.code == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert text in err


def test_sine_bench_reads_the_held_codes(tmp_path, monkeypatch):
    folder = bench_folder(tmp_path, held_sine)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    samples, figures = sine.record_figures(folder / "sine.dat", T0, PERIOD)
    assert figures["sfdr_dbc"] == pytest.approx(59.0, abs=0.3)
    assert figures["circuit_spur_dbc"] < -60
    assert model.read_power(folder / "sine.log", model.supply_voltage()) == pytest.approx(1.7178, abs=1e-4)
