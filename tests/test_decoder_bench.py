"""Tests of the decoder bench's script: its reading of bench logs, its guards, and one real run."""

import importlib.util
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "decoder"

spec = importlib.util.spec_from_file_location("run_decoder_bench", ROOT / "rtl" / "run_decoder_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def read(name, figure):
    path = CASES / name
    return bench.read_figure(path.read_text(), figure, path.name)


# logs that give a figure
@pytest.mark.parametrize(
    "name, figure, value",
    [
        ("bench_clean.log", "failures", 0),
        ("bench_thermometer.log", "failures", 7484),
        ("reset_clean.log", "unknown_outputs", 0),
    ],
)
def test_figure_read(name, figure, value):
    assert read(name, figure) == value


# logs that must give none
@pytest.mark.parametrize(
    "name, figure, message",
    [
        ("bench_fatal.log", "failures", "simulator reported an error"),
        ("bench_stopped.log", "failures", "did not finish"),
        ("bench_twice.log", "failures", "given twice"),
        ("bench_garbled.log", "failures", "not a count"),
        ("bench_negative.log", "failures", "not a count"),
        ("bench_no_checks.log", "failures", "no check"),
        ("bench_no_checks_line.log", "failures", "did not finish"),
        ("reset_fatal.log", "unknown_outputs", "simulator reported an error"),
        ("empty.log", "unknown_outputs", "did not finish"),
        ("bench_clean.log", "unknown_outputs", "no 'unknown_outputs = N'"),
    ],
)
def test_bad_log_refused(name, figure, message):
    with pytest.raises(bench.BenchError, match=message):
        read(name, figure)


# ideal parameters in the model's row order
def test_ideal_parameters():
    rows = [line.split() for line in bench.ideal_parameters().splitlines()]
    names = [row[0] for row in rows]
    assert names == [
        "period", "delay", "tau", "level_zero", "step_a", "step_b", "base_area",
        "up_a", "up_b", "down_a", "down_b", "held_a", "held_b",
    ]
    steps = dict((row[0], [float(value) for value in row[1:]]) for row in rows)
    for pair in ("step_a", "step_b"):
        assert len(steps[pair]) == 12
        assert sum(steps[pair]) == pytest.approx(0.510)
        assert steps[pair][5:] == [pytest.approx(0.064)] * 7
    for name in names[7:]:
        assert steps[name] == [0.0] * 12


# guards
def test_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR is unset" in captured.err


def test_folder_in_sources_refused(capsys):
    assert bench.main(["--out", str(ROOT / "rtl" / "scratch")]) == 1
    assert not (ROOT / "rtl" / "scratch").exists()
    assert "inside the sources" in capsys.readouterr().err


def test_failed_command(tmp_path):
    with pytest.raises(bench.BenchError, match="exited with 3"):
        bench.run(["bash", "-c", "echo partial; exit 3"], tmp_path / "log", 10, tmp_path)
    assert (tmp_path / "log").read_text() == "partial\n"


def test_time_out_stops_children(tmp_path):
    start = time.monotonic()
    with pytest.raises(bench.BenchError, match="did not finish in 1 s"):
        bench.run(["bash", "-c", "sleep 30 & sleep 30"], tmp_path / "log", 1, tmp_path)
    assert time.monotonic() - start < 10


# the real bench on the clean decoder
def test_clean_decoder(tmp_path, capsys):
    assert bench.main(["--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "unknown_outputs = 0"]
