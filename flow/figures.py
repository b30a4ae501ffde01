"""Route violations and worst slacks of the decoder's flow, as name = number lines."""

import argparse
import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
GROUPS = ("all", "from_inputs", "to_outputs", "between_registers")
ROUTE_KEY = "detailedroute__route__drc_errors"

# OpenSTA gives an unconstrained path a slack near 1e30, so anything this far past
# the 10 ns period is read as no path at all.
UNBOUNDED_NS = 1000.0

# sta::format_time rounds to 4 digits
ROUNDING_NS = 1e-4


class FigureError(ValueError):
    pass


def parse_route(text, source="route metrics"):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"{source}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FigureError(f"{source}: not a JSON object")
    if ROUTE_KEY not in metrics:
        raise FigureError(f"{source}: no {ROUTE_KEY}, so detailed routing did not report")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{source}: {ROUTE_KEY} is {count!r}, not a count")
    return count


def parse_slack_number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise FigureError(f"{where}: {word!r} is not a slack") from None
    if not math.isfinite(value) or abs(value) >= UNBOUNDED_NS:
        raise FigureError(f"{where}: slack {word} means the paths are unconstrained")
    return value


def parse_slack(text, source="slack report"):
    """Return the corner's name and its slacks by (check, group)."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise FigureError(f"{source}: empty")

    first = lines[0]
    if len(first) != 2 or first[0] != "corner":
        raise FigureError(f"{source}: first line is not 'corner NAME'")
    corner = first[1]

    slacks = {}
    problems = None
    messages = []
    for number, words in enumerate(lines[1:], start=2):
        where = f"{source}, line {number}"
        if words[0] == "problem":
            messages.append(" ".join(words[1:]))
        elif words[0] == "timing_problems" and len(words) == 2 and words[1].isdigit():
            problems = int(words[1])
        elif len(words) == 3 and words[0] in CHECKS and words[1] in GROUPS:
            key = (words[0], words[1])
            if key in slacks:
                raise FigureError(f"{where}: {words[0]} {words[1]} given twice")
            if words[2] == "none":
                raise FigureError(f"{where}: no {words[0]} path for {words[1]}, so it is unconstrained")
            slacks[key] = parse_slack_number(words[2], where)
        else:
            raise FigureError(f"{where}: cannot read {' '.join(words)!r}")

    missing = [f"{check} {group}" for check in CHECKS for group in GROUPS if (check, group) not in slacks]
    if missing:
        raise FigureError(f"{source}: no line for {', '.join(missing)}")
    if problems is None:
        raise FigureError(f"{source}: no timing_problems line")
    if problems != len(messages):
        raise FigureError(f"{source}: {problems} timing problems announced, {len(messages)} listed")
    if problems:
        raise FigureError(f"{source}: the constraints leave problems: {'; '.join(messages)}")

    for check in CHECKS:
        least = min(slacks[(check, group)] for group in GROUPS[1:])
        if slacks[(check, "all")] > least + ROUNDING_NS:
            raise FigureError(f"{source}: worst {check} slack is above that of one of its groups")
    return corner, slacks


def worst_slacks(reports, corners=CORNERS):
    """Worst (least) setup and hold slack over the corners, each corner exactly once."""
    seen = {}
    for corner, slacks in reports:
        if corner in seen:
            raise FigureError(f"corner {corner} reported twice")
        seen[corner] = slacks
    absent = [corner for corner in corners if corner not in seen]
    if absent:
        raise FigureError(f"no slack report for corner {', '.join(absent)}")
    extra = sorted(set(seen) - set(corners))
    if extra:
        raise FigureError(f"unexpected corner {', '.join(extra)}")
    return {check: min(seen[corner][(check, "all")] for corner in corners) for check in CHECKS}


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="detailed routing's metrics JSON")
    parser.add_argument("--slack", required=True, nargs="+", help="slack.tcl's report of each corner")
    arguments = parser.parse_args(argv)

    try:
        violations = parse_route(read_text(arguments.route), arguments.route)
        reports = [parse_slack(read_text(path), path) for path in arguments.slack]
        worst = worst_slacks(reports)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
