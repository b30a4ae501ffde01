"""Whole-DAC ramp post step: settled level of every code, bad steps, INL and DNL."""

import numpy as np

from measure.cli import note, positive_float, run, time_float, transient_parser
from measure.linearity import CODES, endpoint_inl_dnl
from measure.stimulus import RAMP_WARMUP, handover_time
from measure.waveform import MeasureError, drift_mv, read_waveform, require_time_step, window_mean

NOMINAL_SPAN = 0.510
STEP_LIMITS = (0.0, 2.0)


def settled_levels(t, v, t0, period, settle_start, settle_stop):
    """Mean of v late in the hold period of each of the 256 ramp codes."""
    handovers = handover_time(RAMP_WARMUP + np.arange(CODES), t0, period)
    starts = handovers + settle_start
    stops = handovers + settle_stop
    if t[0] > starts[0]:
        raise MeasureError(f"record starts at {t[0]:.6g} s, after the window of code 0 at {starts[0]:.6g} s")
    settled = int(np.count_nonzero(stops <= t[-1]))
    if settled < CODES:
        raise MeasureError(f"record ends at {t[-1]:.6g} s and holds only {settled} of the {CODES} settled codes")
    require_time_step(t, starts[0], stops[-1], period / 10, "ramp")
    return np.array([window_mean(t, v, start, stop) for start, stop in zip(starts, stops)])


def measure(argv=None):
    parser = transient_parser("ramp", "Bad steps, INL and DNL of the transient ramp.")
    parser.add_argument("--settle-start", type=time_float, default=6.0e-9, help="window start after the handover (s)")
    parser.add_argument("--settle-stop", type=positive_float, default=9.5e-9, help="window stop after the handover (s)")
    args = parser.parse_args(argv)
    if not args.settle_start < args.settle_stop <= args.period:
        raise MeasureError("settle window must start before it stops and end within one period")

    wave = read_waveform(args.file, "time", ["vdiff", "vbn"])
    levels = settled_levels(wave["time"], wave["vdiff"], args.t0, args.period, args.settle_start, args.settle_stop)
    result = endpoint_inl_dnl(levels, NOMINAL_SPAN)

    steps = result.dnl + 1
    bad = (steps < STEP_LIMITS[0]) | (steps > STEP_LIMITS[1])
    if bad.any():
        note("measure.ramp", "bad steps into codes " + " ".join(str(code + 1) for code in np.flatnonzero(bad)[:20]))
    note("measure.ramp", f"span {(levels[-1] - levels[0]) * 1e3:.5g} mV, LSB {result.lsb * 1e3:.4g} mV")
    return {
        "bad_steps": int(np.count_nonzero(bad)),
        "inl_lsb": result.inl_worst,
        "dnl_lsb": result.dnl_worst,
        "vbn_drift_mv": drift_mv(wave["vbn"]),
    }


def main(argv=None):
    run("measure.ramp", measure, argv)


if __name__ == "__main__":
    main()
