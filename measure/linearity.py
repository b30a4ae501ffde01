"""Endpoint INL and DNL, and the block-level DC sweep post step."""

import argparse
from typing import NamedTuple

import numpy as np

from measure.cli import note, positive_float, run
from measure.waveform import MeasureError, read_waveform

CODES = 256
SPAN_LIMITS = (0.7, 1.3)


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


def integer_codes(sweep):
    """Rows of the sweep at the codes 0 to 255, in order.

    The bench may sweep in fractions of a code so that the gates move smoothly
    between codes; only the integer points are levels.
    """
    if len(sweep) < CODES or np.any(np.diff(sweep) <= 0):
        raise MeasureError(f"sweep must rise through the codes 0 to 255 ({len(sweep)} points found)")
    rows = np.searchsorted(sweep, np.arange(CODES) - 1e-6)
    rows = np.minimum(rows, len(sweep) - 1)
    missing = np.flatnonzero(np.abs(sweep[rows] - np.arange(CODES)) > 1e-6)
    if missing.size:
        raise MeasureError(f"sweep has no point at code {int(missing[0])}")
    if sweep[0] < -1e-6 or sweep[-1] > CODES - 1 + 1e-6:
        raise MeasureError(f"sweep runs from {sweep[0]:g} to {sweep[-1]:g}, outside the codes 0 to 255")
    return rows


def measure(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.linearity", description="INL, DNL and full scale from the DC sweep."
    )
    parser.add_argument("file")
    parser.add_argument("--nominal-span", type=positive_float, default=1.02e-3, help="nominal full-scale current (A)")
    parser.add_argument("--sweep", default="code", help="name of the sweep column (ngspice writes v-sweep)")
    args = parser.parse_args(argv)

    wave = read_waveform(args.file, args.sweep, ["ip", "in"], min_rows=CODES)
    sweep = wave[args.sweep.lower()]
    picked = integer_codes(sweep)

    # Half the differential current has the full-scale current as its span and
    # rejects the common mode of the two loads.
    ip, im = wave["ip"][picked], wave["in"][picked]
    levels = (ip - im) / 2
    result = endpoint_inl_dnl(levels, args.nominal_span)
    note("measure.linearity", f"LSB {result.lsb * 1e6:.4g} uA, worst INL at code {int(np.argmax(np.abs(result.inl)))}")
    return {
        "inl_lsb": result.inl_worst,
        "dnl_lsb": result.dnl_worst,
        "full_scale_ma": float(ip[-1] - ip[0]) * 1e3,
    }


def main(argv=None):
    run("measure.linearity", measure, argv)


if __name__ == "__main__":
    main()
