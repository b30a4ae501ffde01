"""layout/core_wires.py on a core of two small leaves: each net's wiring and the refusals."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/core_wires"


def run(tmp_path, core="core.spice", leaves=("first.spice", "second.spice")):
    target = tmp_path / "wires.inc"
    command = [sys.executable, str(ROOT / "layout/core_wires.py"), str(CASES / "schematic.spice"), str(CASES / core),
               *(str(CASES / leaf) for leaf in leaves), str(target)]
    result = subprocess.run(command, capture_output=True, text=True)
    return result, target


def test_wiring_is_core_less_leaves(tmp_path):
    result, target = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    assert lines[0].startswith("* soaquad core wire loads, written by layout/core_wires.py")
    # a: 6 fF in the core, 3 fF in the first leaf; n: 11 fF against 4 + 4 fF; b: only wiring
    assert lines[1:] == ["cwa a 0 3.00f", "cwn xdut.n 0 3.00f", "cwb b 0 0.50f"]


@pytest.mark.parametrize("core, leaves, message", [
    ("core_short.spice", ("first.spice", "second.spice"), "net n holds 2.00 fF less"),
    ("core_garbled.spice", ("first.spice", "second.spice"), "unknown unit"),
    ("core.spice", ("first.spice",), "no extraction of second"),
    ("core.spice", ("first.spice", "missing.spice"), "cannot read"),
])
def test_refusals(tmp_path, core, leaves, message):
    result, target = run(tmp_path, core, leaves)
    assert result.returncode != 0 and message in result.stderr
    assert not target.exists()
