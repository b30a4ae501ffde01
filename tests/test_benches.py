"""Static checks of the benches and cells: nothing in them may set what signoff sets at each corner.

signoff writes the corner's supply and temperature into its header, ahead of the deck's own
lines, and ngspice keeps the last .param of a name, so a deck's own .param vdd holds every
corner at that one supply (seen in the decks that signoff writes on this machine). These
tests keep such lines out.
"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches").glob("*.inc"))
CELLS = sorted((ROOT / "cells").glob("*.spice"))

# .param vdd (alone or among others), .temp, and temp or seed in an option line
CORNER_LINE = re.compile(
    r"^\s*(\.param\b.*\bvdd\s*=|\.temp\b|\.options?\b.*\b(temp|tnom|seed)\s*=)",
    re.IGNORECASE,
)


def corner_lines(path):
    """Lines of a deck that set the supply, the temperature or the seed."""
    return [
        f"{path.name}:{number}: {line.strip()}"
        for number, line in enumerate(path.read_text().splitlines(), 1)
        if CORNER_LINE.match(line)
    ]


def test_decks_found():
    assert len(DECKS) >= 8 and len(CELLS) >= 4


@pytest.mark.parametrize("path", DECKS + CELLS, ids=lambda p: p.name)
def test_no_corner_settings(path):
    assert corner_lines(path) == []


def test_pattern_catches_a_supply_line(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vdd=1.2\n.PARAM a=1 vdd = 1.08\n.temp 27\n.option seed=3\n")
    assert len(corner_lines(deck)) == 4
