"""Tests of the measure package on synthetic records with known answers."""

import functools
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import glitch, ramp, sine, stimulus  # noqa: E402
from measure.linearity import endpoint_inl_dnl  # noqa: E402
from measure.spectrum import circuit_spur_dbc, sfdr_dbc, tone_amplitude  # noqa: E402
from measure.waveform import MeasureError, read_waveform, require_time_step  # noqa: E402

CASES = ROOT / "tests" / "cases"
T0 = 20e-9
PERIOD = 10e-9
LSB_V = 2e-3
LSB_A = 4e-6
TIMING = ["--t0", "20e-9", "--period", "10e-9"]


# helpers
def write_wrdata(path, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    header = "".join(f" {column:<15}" for column in columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="% .8e", delimiter=" ", header=header, comments="")
    return path


def run_tool(tool, *arguments):
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    return subprocess.run(
        [sys.executable, "-m", f"measure.{tool}", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        env=environment,
        timeout=60,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(result, text=None):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    if text:
        assert text in result.stderr


def code_levels(codes, inl=None):
    """v_diff of each code, 2 mV per LSB, with an optional INL in LSB per code."""
    codes = np.asarray(codes, dtype=float)
    if inl is not None:
        codes = codes + np.asarray(inl)[codes.astype(int)]
    return (codes - 127.5) * LSB_V


def dac_record(
    codes,
    inl=None,
    delay=0.2e-9,
    tau=0.1e-9,
    step=50e-12,
    glitch_area=0.0,
    extra_glitches=None,
    drift=0.0,
):
    """Raw transient of an ideal DAC fed with the code sequence.

    Every handover moves the output with an RC edge and adds a Gaussian glitch
    of glitch_area; extra_glitches maps a sequence index to more area.
    """
    stop = stimulus.record_end(len(codes), T0, PERIOD)
    rng = np.random.default_rng(1)
    grid = np.arange(0.0, stop + step / 2, step)
    t = np.unique(np.concatenate([grid, rng.uniform(0.0, stop, grid.size // 4)]))

    levels = code_levels(codes, inl)
    v = np.full_like(t, levels[0])
    for index in range(1, len(codes)):
        change = levels[index] - levels[index - 1]
        if change:
            x = t - (stimulus.handover_time(index, T0, PERIOD) + delay)
            v += change * -np.expm1(-np.clip(x, 0.0, None) / tau)

    sigma = 50e-12
    extra_glitches = extra_glitches or {}
    for index in range(len(codes)):
        area = glitch_area + extra_glitches.get(index, 0.0)
        if area:
            x = t - (stimulus.handover_time(index, T0, PERIOD) + delay + 0.3e-9)
            v += area * np.exp(-0.5 * (x / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi))

    vbn = 0.62 + drift * t / t[-1]
    return t, v, vbn


def write_record(path, t, v, vbn):
    return write_wrdata(path, {"time": t, "vdiff": v, "vbn": vbn})


# stimulus
def test_ramp_sequence_holds_every_code_once_in_order():
    codes = stimulus.ramp_sequence()
    assert codes[: stimulus.RAMP_WARMUP] == [0] * stimulus.RAMP_WARMUP
    assert codes[stimulus.RAMP_WARMUP:] == list(range(256))


def test_sine_sequence_is_coherent_in_bin_7():
    codes = np.array(stimulus.sine_codes(), dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    assert int(np.argmax(power)) == 7
    sfdr, _ = sfdr_dbc(codes, 7, 64)
    assert sfdr == pytest.approx(57.41, abs=0.02)

    sequence = stimulus.sine_sequence()
    assert sequence[stimulus.SINE_WARMUP:] == list(codes.astype(int))
    assert sequence[: stimulus.SINE_WARMUP] == list(codes.astype(int))[-stimulus.SINE_WARMUP:]


def test_glitch_sequence_windows_share_the_pair_phase():
    codes, edges = stimulus.glitch_sequence()
    assert (edges.carry - edges.full_scale) % 2 == 0
    assert (edges.held - edges.carry) % 2 == 0
    assert (edges.step81 - edges.carry) % 2 == 0

    assert (codes[edges.full_scale - 1], codes[edges.full_scale]) == (0x00, 0xFF)
    assert (codes[edges.carry - 1], codes[edges.carry]) == (0x7F, 0x80)
    assert codes[edges.held - 1] == codes[edges.held] == codes[edges.held + 1] == 0x80
    assert (codes[edges.step81 - 1], codes[edges.step81]) == (0x80, 0x81)
    assert len(codes) > edges.step81 + 1
    for edge in (edges.full_scale, edges.carry, edges.step81):
        assert len(set(codes[edge - 3:edge])) == 1
    assert len(set(codes[edges.held - 3:edges.held + 2])) == 1


def parse_pwl(path, vdd=1.0):
    sources, name = {}, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("vd"):
            name = line.split()[0]
            sources[name] = []
        elif line.startswith("+") and name:
            sources[name] += [token for token in line[1:].replace(")", " ").split()]
    points = {}
    for name, tokens in sources.items():
        values = [vdd if token == "{vdd}" else float(token) for token in tokens]
        points[name] = (np.array(values[0::2]), np.array(values[1::2]))
    return points


def test_stimulus_cli_presents_each_code_at_its_sampling_edge(tmp_path):
    out = tmp_path / "glitch_stimulus.cir"
    result = run_tool("stimulus", "glitch", *TIMING, "--out", out)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""
    first = out.read_text().splitlines()[0]
    assert first.startswith("* Generated by python3 -m measure.stimulus glitch")
    assert "Do not edit" in first

    codes, _ = stimulus.glitch_sequence()
    points = parse_pwl(out)
    assert sorted(points) == [f"vd{bit}" for bit in range(8)]
    for index, code in enumerate(codes):
        sampled = sum(
            int(round(np.interp(stimulus.sample_time(index, T0, PERIOD), *points[f"vd{bit}"]))) << bit
            for bit in range(8)
        )
        assert sampled == code

    # data must move half a period before the sampling edge, on the falling clock edge
    change = stimulus.data_change_time(stimulus.glitch_sequence()[1].full_scale, T0, PERIOD)
    assert np.interp(change, *points["vd7"]) == pytest.approx(0.5)


# linearity
def planted_inl():
    inl = np.zeros(256)
    inl[100] = 0.3
    inl[200] = -0.45
    return inl


def test_endpoint_inl_dnl_finds_planted_errors_with_sign():
    levels = code_levels(np.arange(256), planted_inl()) + 0.05
    result = endpoint_inl_dnl(levels, 0.510)
    assert result.inl[100] == pytest.approx(0.3, abs=1e-9)
    assert result.inl[200] == pytest.approx(-0.45, abs=1e-9)
    assert result.dnl[99] == pytest.approx(0.3, abs=1e-9)
    assert result.dnl[100] == pytest.approx(-0.3, abs=1e-9)
    assert result.dnl[199] == pytest.approx(-0.45, abs=1e-9)
    assert result.dnl[200] == pytest.approx(0.45, abs=1e-9)
    assert result.inl_worst == pytest.approx(0.45, abs=1e-9)
    assert result.dnl_worst == pytest.approx(0.45, abs=1e-9)
    assert result.lsb == pytest.approx(LSB_V)


def test_endpoint_lsb_ignores_gain_error():
    levels = code_levels(np.arange(256), planted_inl()) * 1.2
    result = endpoint_inl_dnl(levels, 0.510)
    assert result.inl_worst == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize(
    "levels",
    [
        np.zeros(256),
        code_levels(np.arange(256)) * 0.5,
        -code_levels(np.arange(256)),
        code_levels(np.arange(255)),
        np.where(np.arange(256) == 17, np.nan, code_levels(np.arange(256))),
    ],
    ids=["flat", "half span", "inverted", "255 codes", "nan"],
)
def test_endpoint_inl_dnl_rejects_dead_or_short_input(levels):
    with pytest.raises(MeasureError):
        endpoint_inl_dnl(levels, 0.510)


def gray(values):
    values = np.asarray(values, dtype=int)
    return values ^ (values >> 1)


def write_dc_sweep(
    path, inl=None, sweep="code", points=None, codes=None, swap=False, inl_b=None, gains=(1.0, 1.0), codes_b=None
):
    """Sweeps through pair A and pair B as the bench writes them; inl goes into both unless inl_b is given.

    points are the sweep's values and codes the code at each point, natural order unless given.
    """
    points = np.arange(256.0) if points is None else points
    codes = points if codes is None else np.asarray(codes, dtype=float)
    codes_b = codes if codes_b is None else codes_b
    planted = np.zeros(256) if inl is None else inl
    planted_b = planted if inl_b is None else inl_b
    nearest = np.clip(np.round(codes), 0, 255).astype(int)
    columns = {sweep: points, "code_a": codes, "code_b": codes_b}
    for pair, pair_inl, gain in (("a", planted, gains[0]), ("b", planted_b, gains[1])):
        position = (codes + pair_inl[nearest]) * gain
        ip = position * LSB_A + 2e-6
        in_ = (255 - position) * LSB_A + 2e-6
        if swap:
            ip, in_ = in_, ip
        columns[f"ip_{pair}"] = ip
        columns[f"in_{pair}"] = in_
    return write_wrdata(path, {name: columns[name] for name in (sweep, "ip_a", "in_a", "code_a", "code_b", "ip_b", "in_b")})


def run_linearity(path, *arguments, log=CASES / "run_clean.log"):
    return run_tool("linearity", path, "--run-log", log, *arguments)


def test_linearity_cli_reports_planted_errors_and_full_scale(tmp_path):
    path = write_dc_sweep(tmp_path / "dc_planted.txt", planted_inl())
    values = figures(run_linearity(path, "--nominal-span", "1.02e-3"))
    assert values["inl_lsb"] == pytest.approx(0.45, abs=1e-5)
    assert values["dnl_lsb"] == pytest.approx(0.45, abs=1e-5)
    assert values["full_scale_ma"] == pytest.approx(1.02, abs=1e-5)


def test_linearity_cli_takes_the_ngspice_sweep_name(tmp_path):
    path = write_dc_sweep(tmp_path / "dc_vsweep.txt", sweep="v-sweep")
    values = figures(run_linearity(path, "--sweep", "v-sweep"))
    assert values["inl_lsb"] == pytest.approx(0.0, abs=1e-5)
    assert_fails(run_linearity(path), "expected the scale 'code'")


@pytest.mark.parametrize("order", ["natural", "gray"])
def test_linearity_cli_takes_the_integer_points_of_a_fine_sweep(tmp_path, order):
    points = np.arange(0, 255.25, 0.25)
    codes = np.interp(points, np.arange(256), np.arange(256) if order == "natural" else gray(np.arange(256)))
    position = codes + np.interp(codes, np.arange(256), planted_inl())
    # Between codes the levels are far off, as while the gates move.
    position = np.where(np.isclose(points, np.round(points)), position, position + 40)
    ip = position * LSB_A + 2e-6
    in_ = (255 - position) * LSB_A + 2e-6
    columns = {"v-sweep": points, "ip_a": ip, "in_a": in_, "code_a": codes, "code_b": codes, "ip_b": ip, "in_b": in_}
    path = write_wrdata(tmp_path / "dc_quarter.txt", columns)
    values = figures(run_linearity(path, "--sweep", "v-sweep"))
    assert values["inl_lsb"] == pytest.approx(0.45, abs=1e-5)
    assert values["dnl_lsb"] == pytest.approx(0.45, abs=1e-5)


def test_linearity_cli_gray_order_gives_the_figures_of_natural_order(tmp_path):
    spike = np.zeros(256)
    spike[77] = 0.3
    common = {"inl": planted_inl(), "inl_b": spike, "gains": (1.03, 0.98)}
    natural = figures(run_linearity(write_dc_sweep(tmp_path / "dc_natural.txt", **common)))
    reordered = figures(run_linearity(write_dc_sweep(tmp_path / "dc_gray.txt", codes=gray(np.arange(256)), **common)))
    assert reordered.keys() == natural.keys()
    for name, value in natural.items():
        assert reordered[name] == pytest.approx(value, abs=1e-9), name
    assert natural["inl_a_lsb"] == pytest.approx(0.45, abs=1e-5)
    assert natural["inl_b_lsb"] == pytest.approx(0.3, abs=1e-5)
    assert natural["full_scale_ma"] == pytest.approx(1.02 * 1.03, abs=1e-6)


def broken_gray(where, value):
    codes = gray(np.arange(256)).astype(float)
    codes[where] = value
    return codes


@pytest.mark.parametrize(
    "codes, text",
    [
        (broken_gray(100, gray(99)), "code 82 appears at sweep points 99, 100, and code 86 is missing"),
        (broken_gray(37, gray(37) + 0.5), "code 55.5 at sweep point 37 is not an integer"),
        (broken_gray(255, 256), "code 256 at sweep point 255 is outside 0 to 255"),
        (broken_gray(0, -1), "code -1 at sweep point 0 is outside 0 to 255"),
    ],
    ids=["repeated", "fractional", "above", "below"],
)
def test_linearity_cli_needs_every_code_once(tmp_path, codes, text):
    path = write_dc_sweep(tmp_path / "dc_codes.txt", codes=codes)
    assert_fails(run_linearity(path), f"pair A: {text}")


@pytest.mark.parametrize(
    "name, options",
    [
        ("dc_short.txt", {"points": np.arange(255.0)}),
        ("dc_fractional.txt", {"points": np.linspace(0, 255, 256) * 1.001}),
        ("dc_swapped.txt", {"swap": True}),
    ],
)
def test_linearity_cli_rejects_bad_sweeps(tmp_path, name, options):
    path = write_dc_sweep(tmp_path / name, **options)
    assert_fails(run_linearity(path))


def test_linearity_cli_rejects_garbled_sweep(tmp_path):
    path = write_dc_sweep(tmp_path / "dc_garbled.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-04", "e-O4", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_linearity(path, "--nominal-span", "1.02e-3"), "line 41 is garbled")


def bowed_inl(peak):
    """A smooth bow of the given INL at mid-scale, whose DNL stays under 0.01 LSB."""
    x = np.arange(256) / 255
    return 4 * peak * x * (1 - x)


@pytest.mark.parametrize("bowed_pair", ["a", "b"])
def test_linearity_cli_takes_inl_and_dnl_from_the_worse_pair_each(tmp_path, bowed_pair):
    # One pair has the larger INL, the other the larger DNL, so each worst comes from its own pair.
    spike = np.zeros(256)
    spike[77] = 0.3
    inl = {"a": bowed_inl(0.6), "b": spike} if bowed_pair == "a" else {"a": spike, "b": bowed_inl(0.6)}
    path = write_dc_sweep(tmp_path / "dc_pairs.txt", inl["a"], inl_b=inl["b"])
    values = figures(run_linearity(path))
    other = "b" if bowed_pair == "a" else "a"
    assert values["inl_lsb"] == pytest.approx(0.6, abs=1e-5)
    assert values["dnl_lsb"] == pytest.approx(0.3, abs=1e-5)
    assert values[f"inl_{bowed_pair}_lsb"] == pytest.approx(0.6, abs=1e-5)
    assert values[f"inl_{other}_lsb"] == pytest.approx(0.3, abs=1e-5)
    assert values[f"dnl_{bowed_pair}_lsb"] < 0.01
    assert values[f"dnl_{other}_lsb"] == pytest.approx(0.3, abs=1e-5)


@pytest.mark.parametrize(
    "gains, expected",
    [((1.05, 0.99), 1.071), ((0.99, 1.05), 1.071), ((0.95, 1.01), 0.969), ((1.01, 0.95), 0.969)],
    ids=["A high", "B high", "A low", "B low"],
)
def test_linearity_cli_full_scale_is_the_pair_further_from_nominal(tmp_path, gains, expected):
    path = write_dc_sweep(tmp_path / "dc_gains.txt", gains=gains)
    values = figures(run_linearity(path, "--nominal-span", "1.02e-3"))
    assert values["full_scale_ma"] == pytest.approx(expected, abs=1e-6)
    assert values["full_scale_a_ma"] == pytest.approx(1.02 * gains[0], abs=1e-6)
    assert values["full_scale_b_ma"] == pytest.approx(1.02 * gains[1], abs=1e-6)
    assert values["inl_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_linearity_cli_fails_on_a_transient_operating_point(tmp_path):
    path = write_dc_sweep(tmp_path / "dc_clean.txt")
    assert_fails(run_linearity(path, log=CASES / "run_transient_op.log"), "line 16 shows a transient operating point")


@pytest.mark.parametrize(
    "log, text", [("missing.log", "no such file"), ("empty.txt", "log is empty")], ids=["missing", "empty"]
)
def test_linearity_cli_needs_the_run_log(tmp_path, log, text):
    path = write_dc_sweep(tmp_path / "dc_clean.txt")
    assert_fails(run_linearity(path, log=CASES / log), text)


def test_linearity_cli_rejects_sweeps_of_the_pairs_that_do_not_line_up(tmp_path):
    path = write_dc_sweep(tmp_path / "dc_apart.txt", codes_b=np.arange(256.0) + np.where(np.arange(256) > 99, 1, 0))
    assert_fails(run_linearity(path), "do not line up")


def test_linearity_cli_names_the_dead_pair(tmp_path):
    path = write_dc_sweep(tmp_path / "dc_dead_b.txt", gains=(1.0, 0.5))
    assert_fails(run_linearity(path), "pair B: span")


def test_linearity_cli_rejects_a_single_pair_sweep(tmp_path):
    columns = {"code": np.arange(256.0), "ip": np.arange(256.0) * LSB_A, "in": np.zeros(256)}
    path = write_wrdata(tmp_path / "dc_one_pair.txt", columns)
    assert_fails(run_linearity(path), "no column 'ip_a'")


# ramp
@pytest.fixture(scope="module")
def ramp_planted(tmp_path_factory):
    inl = planted_inl()
    inl[50] = 1.2
    inl[150] = -0.9
    t, v, vbn = dac_record(stimulus.ramp_sequence(), inl=inl, glitch_area=0.5e-12, drift=0.3e-3, step=100e-12)
    return inl, t, v, write_record(tmp_path_factory.mktemp("ramp") / "ramp_planted.txt", t, v, vbn)


def test_ramp_settled_levels_follow_the_codes(ramp_planted):
    inl, t, v, _ = ramp_planted
    levels = ramp.settled_levels(t, v, T0, PERIOD, 6.0e-9, 9.5e-9)
    assert levels == pytest.approx(code_levels(np.arange(256), inl), abs=1e-9)


def test_ramp_cli_counts_bad_steps(ramp_planted):
    values = figures(run_tool("ramp", ramp_planted[3], *TIMING))
    # steps of 2.2 LSB into code 50 and -0.2 LSB into code 51 are bad, 0.1 and 1.9 LSB around 150 are not
    assert values["bad_steps"] == 2
    assert values["inl_lsb"] == pytest.approx(1.2, abs=1e-4)
    assert values["dnl_lsb"] == pytest.approx(1.2, abs=1e-4)
    assert values["vbn_drift_mv"] == pytest.approx(0.3, abs=1e-4)


def test_ramp_cli_clean_ramp(tmp_path):
    t, v, vbn = dac_record(stimulus.ramp_sequence(), inl=planted_inl(), glitch_area=-0.8e-12, step=100e-12)
    values = figures(run_tool("ramp", write_record(tmp_path / "ramp_clean.txt", t, v, vbn), *TIMING))
    assert values["bad_steps"] == 0
    assert values["inl_lsb"] == pytest.approx(0.45, abs=1e-4)
    assert values["dnl_lsb"] == pytest.approx(0.45, abs=1e-4)


def test_ramp_reads_late_in_the_hold_period():
    # A 1 ns output time constant leaves 37 % of each step 1 ns after the
    # handover, so only a window late in the hold gives the planted INL.
    inl = planted_inl()
    t, v, _ = dac_record(stimulus.ramp_sequence(), inl=inl, tau=1e-9, step=100e-12)
    result = endpoint_inl_dnl(ramp.settled_levels(t, v, T0, PERIOD, 6.0e-9, 9.5e-9), 0.510)
    assert result.inl == pytest.approx(inl, abs=0.01)


@functools.cache
def bad_ramps():
    sequence = stimulus.ramp_sequence()
    t, v, vbn = dac_record(sequence, step=200e-12)
    nan = v.copy()
    nan[len(v) // 2] = np.nan
    _, stuck, _ = dac_record([0] * len(sequence), step=200e-12)
    short = t < stimulus.handover_time(len(sequence) - 1, T0, PERIOD) + 5e-9
    return {
        "ramp_flat.txt": (t, np.zeros_like(t), vbn, "span"),
        "ramp_stuck.txt": (t, stuck, vbn, "span"),
        "ramp_nan.txt": (t, nan, vbn, "not finite"),
        "ramp_short.txt": (t[short], v[short], vbn[short], "255 of the 256"),
    }


@pytest.mark.parametrize("name", sorted(bad_ramps()))
def test_ramp_cli_rejects_dead_or_short_records(tmp_path, name):
    t, v, vbn, text = bad_ramps()[name]
    assert_fails(run_tool("ramp", write_record(tmp_path / name, t, v, vbn), *TIMING), text)


# spectrum
def tone(n=4096, spurs=(), offset=0.1):
    index = np.arange(n)
    samples = offset + 0.255 * np.sin(2 * np.pi * 7 * index / n + 0.3)
    for spur_bin, level_dbc, phase in spurs:
        samples += 0.255 * 10 ** (level_dbc / 20) * np.sin(2 * np.pi * spur_bin * index / n + phase)
    return samples


@pytest.mark.parametrize(
    "spurs, expected",
    [
        ([(21, -50, 1.0), (35, -60, 0.2)], (50.0, 21)),
        ([(21, -60, 1.0), (35, -50, 0.2)], (50.0, 35)),
        ([(21, -58, 1.0), (100, -30, 0.0)], (58.0, 21)),
    ],
    ids=["bin 21 worst", "bin 35 worst", "beyond fs/2 ignored"],
)
def test_sfdr_of_planted_spurs(spurs, expected):
    sfdr, spur_bin = sfdr_dbc(tone(spurs=spurs), 7, 64)
    assert sfdr == pytest.approx(expected[0], abs=0.1)
    assert spur_bin == expected[1]


def test_sfdr_rejects_nan():
    samples = tone()
    samples[5] = np.nan
    with pytest.raises(MeasureError):
        sfdr_dbc(samples, 7, 64)


def sine_record(amplitude=0.255, harmonic_dbc=-50.0, step=100e-12):
    """Continuous bin-7 tone with a third harmonic, sampled on a raw ngspice-like grid."""
    stop = stimulus.record_end(len(stimulus.sine_sequence()), T0, PERIOD)
    rng = np.random.default_rng(2)
    grid = np.arange(0.0, stop + step / 2, step)
    t = np.unique(np.concatenate([grid, rng.uniform(0.0, stop, grid.size // 4)]))
    frequency = 7 / (128 * PERIOD)
    v = 0.02 + amplitude * np.sin(2 * np.pi * frequency * t + 0.4)
    v += amplitude * 10 ** (harmonic_dbc / 20) * np.sin(2 * np.pi * 3 * frequency * t + 1.1)
    vbn = 0.62 - 0.2e-3 * t / t[-1]
    return t, v, vbn


def test_sine_cli_reports_planted_harmonic(tmp_path):
    path = write_record(tmp_path / "sine_harmonic.txt", *sine_record())
    values = figures(run_tool("sine", path, *TIMING))
    assert values["sfdr_dbc"] == pytest.approx(50.0, abs=0.1)
    assert values["spur_bin"] == 21
    assert values["vbn_drift_mv"] == pytest.approx(0.2, abs=1e-4)


def test_sine_cli_on_quantised_dac(tmp_path):
    t, v, vbn = dac_record(stimulus.sine_sequence(), delay=0.2e-9, tau=0.05e-9, glitch_area=1e-12)
    values = figures(run_tool("sine", write_record(tmp_path / "sine_dac.txt", t, v, vbn), *TIMING))
    assert 55.0 < values["sfdr_dbc"] < 62.0


@functools.cache
def bad_sines():
    t, v, vbn = sine_record()
    nan = v.copy()
    nan[1000] = np.nan
    short = t < stimulus.record_end(len(stimulus.sine_sequence()), T0, PERIOD) - 2 * PERIOD
    return {
        "sine_short.txt": (t[short], v[short], vbn[short], "needs"),
        "sine_nan.txt": (t, nan, vbn, "not finite"),
        "sine_sparse.txt": (*sine_record(step=500e-12), "time step"),
        "sine_flat.txt": (t, np.full_like(t, 0.1), vbn, "fundamental"),
        "sine_double.txt": (*sine_record(amplitude=0.51), "fundamental"),
    }


@pytest.mark.parametrize("name", sorted(bad_sines()))
def test_sine_cli_rejects_bad_records(tmp_path, name):
    t, v, vbn, text = bad_sines()[name]
    assert_fails(run_tool("sine", write_record(tmp_path / name, t, v, vbn), *TIMING), text)


# circuit spur
def output_spectrum_case(shift=3, gain=2e-3, spurs=()):
    """Held codes moved by whole samples and scaled, with sine spurs in dBc of the output's fundamental."""
    ideal = sine.held_codes()
    samples = gain * np.roll(ideal, shift) + 0.02
    fundamental = abs(gain) * tone_amplitude(ideal, 7)
    index = np.arange(len(ideal))
    for spur_bin, level_dbc, phase in spurs:
        samples += fundamental * 10 ** (level_dbc / 20) * np.sin(2 * np.pi * spur_bin * index / len(ideal) + phase)
    return samples, ideal


@pytest.mark.parametrize(
    "spurs, expected",
    [
        ([(21, -70, 1.0), (35, -80, 0.2)], (-70.0, 21)),
        ([(21, -80, 1.0), (35, -70, 0.2)], (-70.0, 35)),
        ([(21, -75, 1.0), (100, -40, 0.0)], (-75.0, 21)),
    ],
    ids=["bin 21 worst", "bin 35 worst", "beyond fs/2 ignored"],
)
def test_circuit_spur_of_planted_spurs(spurs, expected):
    spur = circuit_spur_dbc(*output_spectrum_case(spurs=spurs), 7, 64)
    assert spur.level_dbc == pytest.approx(expected[0], abs=0.05)
    assert spur.spur_bin == expected[1]


@pytest.mark.parametrize(
    "shift, gain",
    [(0, 1.0), (2, 2e-3), (13, 1.6e-3), (-5, 2.4e-3), (3, -2e-3)],
    ids=["identical", "late", "later and low", "early and high", "inverted"],
)
def test_circuit_spur_fits_gain_and_delay(shift, gain):
    spur = circuit_spur_dbc(*output_spectrum_case(shift, gain), 7, 64)
    assert spur.level_dbc < -100
    assert spur.gain == pytest.approx(gain, rel=1e-9)
    assert spur.delay == pytest.approx(shift, abs=1e-6)


def test_circuit_spur_of_an_edge_between_samples():
    # An edge that one sample catches halfway is a filter, not a whole-sample delay.
    ideal = sine.held_codes()
    samples = 2e-3 * (0.3 * np.roll(ideal, 2) + 0.7 * np.roll(ideal, 3))
    assert circuit_spur_dbc(samples, ideal, 7, 64).level_dbc < -100


@pytest.mark.parametrize(
    "ideal", [sine.held_codes()[:-1], np.where(np.arange(4096) == 9, np.nan, sine.held_codes())], ids=["short", "nan"]
)
def test_circuit_spur_rejects_a_bad_ideal(ideal):
    with pytest.raises(MeasureError):
        circuit_spur_dbc(sine.held_codes(), ideal, 7, 64)


def staircase_record(gain=LSB_V, delay=0.42e-9, edge=0.1e-9, harmonic_dbc=None, step=100e-12):
    """The bench's sine codes held with straight edges, on a raw grid that holds every corner.

    np.interp then gives the waveform exactly at the sampling instants. With
    the default delay one sample falls halfway up each edge.
    """
    codes = np.array(stimulus.sine_sequence(), dtype=float)
    stop = stimulus.record_end(len(codes), T0, PERIOD)
    levels = (codes - 127.5) * gain
    starts = stimulus.handover_time(np.arange(1, len(codes)), T0, PERIOD) + delay
    corner_t = np.concatenate(([0.0], np.column_stack([starts, starts + edge]).ravel(), [stop]))
    corner_v = np.concatenate(([levels[0]], np.column_stack([levels[:-1], levels[1:]]).ravel(), [levels[-1]]))
    rng = np.random.default_rng(4)
    t = np.unique(np.concatenate([np.arange(0.0, stop + step / 2, step), corner_t, rng.uniform(0.0, stop, 2000)]))
    v = np.interp(t, corner_t, corner_v)
    if harmonic_dbc is not None:
        fundamental = gain * tone_amplitude(sine.held_codes(), 7)
        frequency = 21 / (128 * PERIOD)
        v += fundamental * 10 ** (harmonic_dbc / 20) * np.sin(2 * np.pi * frequency * t + 1.1)
    return t, v, np.full_like(t, 0.62)


@pytest.mark.parametrize(
    "gain, delay",
    [(LSB_V, 0.42e-9), (1.7e-3, 3.23e-9), (2.6e-3, 0.05e-9)],
    ids=["bench gain and delay", "low and late", "high and early"],
)
def test_sine_cli_circuit_spur_of_held_codes(tmp_path, gain, delay):
    path = write_record(tmp_path / "sine_held.txt", *staircase_record(gain, delay))
    values = figures(run_tool("sine", path, *TIMING))
    assert values["circuit_spur_dbc"] < -100
    # the quantisation floor is still there for SFDR
    assert values["sfdr_dbc"] == pytest.approx(59.0, abs=0.1)


def test_sine_cli_circuit_spur_reads_a_planted_harmonic(tmp_path):
    path = write_record(tmp_path / "sine_held_hd3.txt", *staircase_record(harmonic_dbc=-70.0))
    values = figures(run_tool("sine", path, *TIMING))
    assert values["circuit_spur_dbc"] == pytest.approx(-70.0, abs=0.5)
    assert values["circuit_spur_bin"] == 21
    assert values["sfdr_dbc"] == pytest.approx(59.0, abs=0.2)


# glitch
def test_area_delay_of_rc_step():
    edge, start, tau = 100e-9, 5.2e-9, 0.4e-9
    extra = np.random.default_rng(3).uniform(90e-9, 120e-9, 300)
    t = np.unique(np.concatenate([np.arange(90e-9, 120e-9, 20e-12), extra]))
    x = np.clip(t - edge - start, 0.0, None)
    v = -0.255 + 0.51 * -np.expm1(-x / tau)
    delay, before, after = glitch.area_delay(t, v, edge, PERIOD)
    assert delay == pytest.approx(start + tau, rel=0.01)
    assert (before, after) == pytest.approx((-0.255, 0.255), abs=1e-6)


def glitch_case(step_area, held_area, common=0.6e-12, step81_area=0.0, codes=None):
    sequence, edges = stimulus.glitch_sequence()
    extra = {edges.carry: step_area, edges.held: held_area, edges.step81: step81_area}
    codes = sequence if codes is None else codes
    return dac_record(codes, glitch_area=common, extra_glitches=extra, drift=-0.1e-3, step=20e-12)


@pytest.mark.parametrize("step_area, held_area", [(3e-12, 1e-12), (1e-12, 3e-12), (-1.5e-12, 0.5e-12)])
def test_glitch_cli_areas_in_both_orders(tmp_path, step_area, held_area):
    common, extra81 = 0.6e-12, 0.8e-12
    t, v, vbn = glitch_case(step_area, held_area, common, extra81)
    values = figures(run_tool("glitch", write_record(tmp_path / "glitch.txt", t, v, vbn), *TIMING))

    # The handover glitch in the full-scale window moves the area-equivalent
    # delay by common / 510 mV, which leaves common / 255 off a 1 LSB step.
    step_expected = (step_area + common * (1 - 1 / 255)) * 1e12
    held_expected = (held_area + common) * 1e12
    assert values["delay_ns"] == pytest.approx(5.0 + 0.2 + 0.1 - common / 0.51 * 1e9, abs=1e-3)
    assert values["step_area_pvs"] == pytest.approx(step_expected, abs=0.01)
    assert values["held_area_pvs"] == pytest.approx(held_expected, abs=0.01)
    assert values["area_delta_pvs"] == pytest.approx(abs(step_expected - held_expected), abs=0.01)
    assert values["step81_area_pvs"] == pytest.approx((extra81 + common * (1 - 1 / 255)) * 1e12, abs=0.01)
    assert values["carry_step_lsb"] == pytest.approx(1.0, abs=1e-3)
    assert values["vbn_drift_mv"] == pytest.approx(0.1, abs=1e-4)


def test_glitch_cli_counts_a_cell_that_switches_after_its_window(tmp_path):
    # an MSB cell that takes the carry's code two periods late, as a driver on the wrong edge would
    t, v, vbn = glitch_case(0.0, 0.0)
    _, edges = stimulus.glitch_sequence()
    late = (t >= stimulus.handover_time(edges.carry, T0, PERIOD)) & (t < stimulus.sample_time(edges.carry + 2, T0, PERIOD))
    v = np.where(late, v - 0.064, v)
    values = figures(run_tool("glitch", write_record(tmp_path / "glitch_late_cell.txt", t, v, vbn), *TIMING))
    assert values["carry_step_lsb"] == pytest.approx(1.0, abs=1e-3)
    assert values["step_area_pvs"] == pytest.approx(-0.064 * PERIOD * 1e12, rel=0.02)


@functools.cache
def bad_glitches():
    sequence, edges = stimulus.glitch_sequence()
    no_full_scale = [0x00 if code == 0xFF else code for code in sequence]
    big_carry = [0x81 if code == 0x80 else code for code in sequence]
    t, v, vbn = glitch_case(1e-12, 1e-12)
    # ends half a period before the last window closes
    short = t < stimulus.sample_time(edges.step81, T0, PERIOD) + PERIOD
    return {
        "glitch_no_full_scale.txt": (*glitch_case(1e-12, 1e-12, codes=no_full_scale), "full-scale step"),
        "glitch_flat.txt": (t, np.zeros_like(t), vbn, "full-scale step"),
        "glitch_inverted.txt": (t, -v, vbn, "full-scale step"),
        "glitch_carry_2lsb.txt": (*glitch_case(1e-12, 1e-12, codes=big_carry), "LSB"),
        "glitch_short.txt": (t[short], v[short], vbn[short], "needs"),
    }


@pytest.mark.parametrize("name", sorted(bad_glitches()))
def test_glitch_cli_rejects_bad_records(tmp_path, name):
    t, v, vbn, text = bad_glitches()[name]
    assert_fails(run_tool("glitch", write_record(tmp_path / name, t, v, vbn), *TIMING), text)


# waveform files
@pytest.mark.parametrize(
    "name, message",
    [
        ("empty.txt", "empty"),
        ("header_only.txt", "data rows"),
        ("no_header.txt", "header"),
        ("garbled.txt", "line 3 is garbled"),
        ("wrong_columns.txt", "line 3 has 2 columns"),
        ("infinite.txt", "not finite"),
        ("backwards.txt", "backwards"),
        ("no_vbn.txt", "no column 'vbn'"),
    ],
)
def test_reader_rejects_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_waveform(CASES / name, "time", ["vdiff", "vbn"])


def test_reader_rejects_missing_file():
    with pytest.raises(MeasureError, match="no such file"):
        read_waveform(CASES / "missing.txt", "time", ["vdiff"])


def test_reader_returns_named_columns(tmp_path):
    columns = {"time": [0.0, 1e-12, 3e-12], "vbn": [0.6, 0.61, 0.62], "vdiff": [1.0, 2.0, 3.0]}
    path = write_wrdata(tmp_path / "reader.txt", {name: np.array(values) for name, values in columns.items()})
    columns = read_waveform(path, "time", ["vdiff", "vbn"])
    assert columns["vdiff"] == pytest.approx([1.0, 2.0, 3.0])
    assert columns["vbn"] == pytest.approx([0.6, 0.61, 0.62])


@pytest.mark.parametrize("tool", ["ramp", "sine", "glitch", "linearity"])
@pytest.mark.parametrize("case", ["missing.txt", "empty.txt", "garbled.txt", "wrong_columns.txt"])
def test_cli_fails_without_figures_on_bad_files(tool, case):
    arguments = [CASES / case] + (["--run-log", CASES / "run_clean.log"] if tool == "linearity" else TIMING)
    assert_fails(run_tool(tool, *arguments))


def test_time_step_at_the_limit_passes_and_above_it_fails():
    # ngspice's steps at tmax carry rounding in their last digits
    t = np.arange(0, 101) * 1e-9 * (1 + 1e-12)
    require_time_step(t, 10e-9, 90e-9, 1e-9, "ramp")
    with pytest.raises(MeasureError):
        require_time_step(t * 1.01, 10e-9, 90e-9, 1e-9, "ramp")
