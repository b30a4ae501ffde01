"""Cases of the model bench's characterisation, its readers and its judge, and of the Verilog model."""

import shutil
import subprocess

import numpy as np
import pytest

from measure import model
from measure.stimulus import cell_states, handover_time, model_steps_sequence
from measure.waveform import MeasureError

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
figure = "model.sfdr_045fs_dbc"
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
