"""Endpoint INL and DNL, and the block-level DC sweep post step."""

import argparse
import re
from typing import NamedTuple

import numpy as np

from measure.cli import note, positive_float, run
from measure.waveform import MeasureError, read_lines, read_waveform

CODES = 256
SPAN_LIMITS = (0.7, 1.3)
PAIRS = ("a", "b")
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)


class Linearity(NamedTuple):
    inl: np.ndarray
    dnl: np.ndarray
    inl_worst: float
    dnl_worst: float
    lsb: float


def endpoint_inl_dnl(levels, nominal_span):
    """Endpoint-fit INL and DNL in LSB of the levels of codes 0..255."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,):
        raise MeasureError(f"expected {CODES} levels, got {levels.size}")
    if not np.isfinite(levels).all():
        raise MeasureError(f"level of code {int(np.argmax(~np.isfinite(levels)))} is not finite")

    # A dead or stuck DAC has a tiny span, and endpoint normalisation would
    # happily turn its noise into small INL and DNL, so the span is checked first.
    span = levels[-1] - levels[0]
    low, high = (limit * nominal_span for limit in SPAN_LIMITS)
    if not low <= span <= high:
        raise MeasureError(
            f"span from code 0 to 255 is {span:.6g}, outside {SPAN_LIMITS[0]} to {SPAN_LIMITS[1]} "
            f"times the nominal {nominal_span:.6g}"
        )

    lsb = span / (CODES - 1)
    inl = (levels - levels[0]) / lsb - np.arange(CODES)
    dnl = np.diff(levels) / lsb - 1
    return Linearity(inl, dnl, float(np.abs(inl).max()), float(np.abs(dnl).max()), float(lsb))


def integer_points(sweep):
    """Rows of the sweep at the integer points 0 to 255, in sweep order.

    The bench may sweep in fractions of a step so that the gates move smoothly
    between codes; only the integer points are levels.
    """
    if len(sweep) < CODES or np.any(np.diff(sweep) <= 0):
        raise MeasureError(f"sweep must rise through the points 0 to 255 ({len(sweep)} points found)")
    rows = np.searchsorted(sweep, np.arange(CODES) - 1e-6)
    rows = np.minimum(rows, len(sweep) - 1)
    missing = np.flatnonzero(np.abs(sweep[rows] - np.arange(CODES)) > 1e-6)
    if missing.size:
        raise MeasureError(f"sweep has no point at {int(missing[0])}")
    if sweep[0] < -1e-6 or sweep[-1] > CODES - 1 + 1e-6:
        raise MeasureError(f"sweep runs from {sweep[0]:g} to {sweep[-1]:g}, outside the points 0 to 255")
    return rows


def rows_by_code(codes, rows, pair):
    """The rows reordered so that row k holds code k.

    The bench may visit the codes in any order (Gray order saves gate swings),
    and writes each point's code beside its currents. Every code must appear
    exactly once among the integer points.
    """
    picked = codes[rows]
    rounded = np.round(picked)
    fractional = np.flatnonzero(np.abs(picked - rounded) > 1e-6)
    if fractional.size:
        point = int(fractional[0])
        raise MeasureError(f"pair {pair.upper()}: code {picked[point]:.6g} at sweep point {point} is not an integer")
    outside = np.flatnonzero((rounded < 0) | (rounded > CODES - 1))
    if outside.size:
        point = int(outside[0])
        raise MeasureError(f"pair {pair.upper()}: code {picked[point]:g} at sweep point {point} is outside 0 to 255")
    # With 256 integer points inside 0 to 255, a missing code always comes with a repeated one.
    rounded = rounded.astype(int)
    counts = np.bincount(rounded, minlength=CODES)
    if (counts != 1).any():
        code = int(np.argmax(counts > 1))
        points = ", ".join(str(point) for point in np.flatnonzero(rounded == code))
        raise MeasureError(
            f"pair {pair.upper()}: code {code} appears at sweep points {points}, "
            f"and code {int(np.argmax(counts == 0))} is missing"
        )
    return rows[np.argsort(rounded)]


def require_no_transient_op(path):
    """Fail if the simulator's log shows a transient operating point.

    ngspice falls back to a transient run when gmin and source stepping both
    fail ("Transient op started"), and a point found that way need not be the
    DC solution, so no figure of such a sweep is trusted.
    """
    lines = read_lines(path)
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path}: simulator log is empty")
    for number, line in enumerate(lines, 1):
        if TRANSIENT_OP.search(line):
            raise MeasureError(
                f"{path}: line {number} shows a transient operating point ({line.strip()[:60]}), "
                "so a sweep point is not a DC solution"
            )


def pair_figures(wave, rows, pair, nominal_span):
    """Linearity and full scale of the sweep through one switch pair.

    Half the differential current has the full-scale current as its span and
    rejects the common mode of the two loads.
    """
    ip, im = wave[f"ip_{pair}"][rows], wave[f"in_{pair}"][rows]
    try:
        result = endpoint_inl_dnl((ip - im) / 2, nominal_span)
    except MeasureError as error:
        raise MeasureError(f"pair {pair.upper()}: {error}") from None
    return result, float(ip[-1] - ip[0])


def worst_full_scale(full_scales, nominal_span):
    """The full scale further from the nominal span.

    Both pairs steer the same sources, so their full scales differ only by what
    the switches add (leakage, and the output resistance seen through each
    pair). Full scale is the DAC's gain, and its error is the distance from the
    nominal, so we report the pair with the larger gain error and print both.
    """
    return max(full_scales, key=lambda value: abs(value - nominal_span))


def measure(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.linearity",
        description="INL, DNL and full scale from the DC sweeps through pair A and pair B, the worse of the two.",
    )
    parser.add_argument("file")
    parser.add_argument("--run-log", required=True, help="simulator log, checked for a transient operating point")
    parser.add_argument("--nominal-span", type=positive_float, default=1.02e-3, help="nominal full-scale current (A)")
    parser.add_argument("--sweep", default="code", help="name of the sweep column (ngspice writes v-sweep)")
    args = parser.parse_args(argv)

    require_no_transient_op(args.run_log)
    currents = [f"{current}_{pair}" for pair in PAIRS for current in ("ip", "in")]
    wave = read_waveform(args.file, args.sweep, currents + [f"code_{pair}" for pair in PAIRS], min_rows=CODES)
    sweep = wave[args.sweep.lower()]

    # pair B's sweep ran first and was copied beside pair A's, row for row
    apart = np.flatnonzero(np.abs(wave["code_b"] - wave["code_a"]) > 1e-6)
    if apart.size:
        row = int(apart[0])
        raise MeasureError(
            f"pair B's sweep is at code {wave['code_b'][row]:g} where pair A's is at {wave['code_a'][row]:g} "
            f"(sweep {sweep[row]:g}), so the two sweeps do not line up"
        )
    points = integer_points(sweep)
    picked = {pair: rows_by_code(wave[f"code_{pair}"], points, pair) for pair in PAIRS}

    results, full_scales = {}, {}
    for pair in PAIRS:
        results[pair], full_scales[pair] = pair_figures(wave, picked[pair], pair, args.nominal_span)
    for pair, result in results.items():
        worst = int(np.argmax(np.abs(result.inl)))
        note("measure.linearity", f"pair {pair.upper()}: LSB {result.lsb * 1e6:.4g} uA, worst INL at code {worst}")

    return {
        "inl_lsb": max(result.inl_worst for result in results.values()),
        "dnl_lsb": max(result.dnl_worst for result in results.values()),
        "full_scale_ma": worst_full_scale(full_scales.values(), args.nominal_span) * 1e3,
        **{f"inl_{pair}_lsb": results[pair].inl_worst for pair in PAIRS},
        **{f"dnl_{pair}_lsb": results[pair].dnl_worst for pair in PAIRS},
        **{f"full_scale_{pair}_ma": full_scales[pair] * 1e3 for pair in PAIRS},
    }


def main(argv=None):
    run("measure.linearity", measure, argv)


if __name__ == "__main__":
    main()
