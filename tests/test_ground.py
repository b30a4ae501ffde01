"""Tests of the ground bench's reader on small netlists and logs with known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import ground  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ground"
SOURCES = ["vss_n1", "vss_n2", "vss_n3"]


def read_log(name):
    return (CASES / name).read_text()


# figures from a good log
def test_figures_of_a_good_log():
    found = ground.parse(read_log("good.log"), SOURCES, True)
    result = ground.figures(found, SOURCES, True)
    assert result["full_scale_ma"] == pytest.approx(1.025 - 2e-7, rel=1e-6)
    assert result["full_scale_shift_pct"] == pytest.approx(((1.025e-3 - 2e-10) / (1.02e-3 - 1e-10) - 1) * 100)
    assert result["source_rise_mv"] == pytest.approx(1.5)
    assert result["source_spread_mv"] == pytest.approx(0.7)
    assert result["sense_rise_mv"] == pytest.approx(1.0)
    step_c = (5.14e-4 - 5.1e-4) / ((1.02e-3 - 1e-10) / 255)
    step_m = (5.16e-4 - 5.12e-4) / ((1.025e-3 - 2e-10) / 255)
    assert result["midscale_dnl_shift_lsb"] == pytest.approx(step_m - step_c)


def test_gate_levels_follow_the_code():
    levels = ground.gate_levels(128)
    assert [levels[4 * cell + 1] for cell in range(12)] == [0] * 5 + [1, 1, 1, 1, 0, 0, 0]
    assert all(levels[4 * cell] == 1 - levels[4 * cell + 1] for cell in range(12))
    assert all(levels[4 * cell + 2] == levels[4 * cell + 3] == 0 for cell in range(12))


# bad logs
@pytest.mark.parametrize("name, words", [
    ("missing_code.log", "not \\[0, 127, 128, 255\\]"),
    ("garbled_value.log", "unreadable value"),
    ("missing_source.log", "no voltage for 2 unit sources"),
])
def test_bad_logs_fail(name, words):
    with pytest.raises(MeasureError, match=words):
        ground.parse(read_log(name), SOURCES, True)


def test_log_without_the_sense_fails_when_the_array_has_it():
    text = "\n".join(line for line in read_log("good.log").splitlines() if not line.startswith("v(sense_m)"))
    with pytest.raises(MeasureError, match="no v\\(sense_m\\)"):
        ground.parse(text, SOURCES, True)


# bad netlists
@pytest.mark.parametrize("name, words", [
    ("few_units.spice", "4 unit fingers on vbn, not 510"),
    ("no_ends.spice", "no complete .subckt"),
    ("both_ends_on_vss.spice", "2 terminals on vss"),
    ("absent.spice", "cannot read"),
])
def test_bad_netlists_fail(name, words):
    with pytest.raises(MeasureError, match=words):
        ground.read_metal(CASES / name)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        ground.main(["--metal", str(CASES / "few_units.spice")])
