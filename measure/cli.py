"""Command-line plumbing shared by the post steps."""

import argparse
import math
import sys

from measure.waveform import MeasureError


def run(tool, main, argv=None):
    """Run main(argv), which returns {figure: value}, and print the figures.

    Nothing reaches stdout unless every figure is computed and finite, so a
    bad input can never leave a partial set of figures for signoff to read.
    """
    try:
        figures = main(argv)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"figure {name} is not finite")
    except MeasureError as error:
        print(f"{tool}: error: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def note(tool, text):
    print(f"{tool}: {text}", file=sys.stderr)


def positive_float(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(text)
    return value


def time_float(text):
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise ValueError(text)
    return value


def transient_parser(tool, description):
    """Arguments of a post step that reads a whole-DAC transient record."""
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{tool}", description=description)
    parser.add_argument("file")
    parser.add_argument("--t0", type=time_float, required=True, help="rising edge that samples the first code (s)")
    parser.add_argument("--period", type=positive_float, required=True, help="clock period (s)")
    return parser
