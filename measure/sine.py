"""Whole-DAC bin-7 sine post step: SFDR of v_diff, and the spur the circuit adds to the held codes."""

import numpy as np

from measure.cli import note, run, transient_parser
from measure.spectrum import circuit_spur_dbc, sfdr_dbc, tone_amplitude
from measure.stimulus import SINE_CYCLES, SINE_LENGTH, SINE_WARMUP, handover_time, sine_codes
from measure.waveform import MeasureError, drift_mv, read_waveform, require_span, require_time_step

POINTS_PER_PERIOD = 32
NOMINAL_AMPLITUDE = 0.255
AMPLITUDE_LIMITS = (0.5, 1.5)
LAST_BIN = SINE_LENGTH // 2


def sample_times(t0, period):
    """Uniform sampling instants over the 128 recorded periods.

    We start half a sample after the handover of the first recorded code so
    that no sample sits on a switching edge. The record then spans the hold
    of each of the 128 codes once, and the warm-up codes make the transition
    into the first one look like the wrap from the last.
    """
    interval = period / POINTS_PER_PERIOD
    start = handover_time(SINE_WARMUP, t0, period) + interval / 2
    return start + interval * np.arange(SINE_LENGTH * POINTS_PER_PERIOD)


def record_samples(wave, t0, period):
    """v_diff of a transient sine record at the sampling instants."""
    t = wave["time"]
    times = sample_times(t0, period)
    require_span(t, times[0], times[-1], "128-period sine record")
    require_time_step(t, times[0], times[-1], period / POINTS_PER_PERIOD, "interpolation at 32 points a period")
    return np.interp(times, t, wave["vdiff"])


def held_codes():
    """The bench's codes as an ideal DAC holds them, at the instants of sample_times."""
    return np.repeat(np.array(sine_codes(), dtype=float), POINTS_PER_PERIOD)


def measure(argv=None):
    parser = transient_parser("sine", "SFDR of the transient bin-7 sine.")
    args = parser.parse_args(argv)

    wave = read_waveform(args.file, "time", ["vdiff", "vbn"])
    samples = record_samples(wave, args.t0, args.period)

    amplitude = tone_amplitude(samples, SINE_CYCLES)
    low, high = (limit * NOMINAL_AMPLITUDE for limit in AMPLITUDE_LIMITS)
    if not low <= amplitude <= high:
        raise MeasureError(
            f"fundamental is {amplitude * 1e3:.4g} mV peak, outside {low * 1e3:.4g} to {high * 1e3:.4g} mV"
        )
    sfdr, spur_bin = sfdr_dbc(samples, SINE_CYCLES, LAST_BIN)
    spur = circuit_spur_dbc(samples, held_codes(), SINE_CYCLES, LAST_BIN)
    note(
        "measure.sine",
        f"fundamental {amplitude * 1e3:.5g} mV peak; held codes fitted at {spur.gain * 1e3:.5g} mV a code, "
        f"{spur.delay * args.period / POINTS_PER_PERIOD * 1e9:.4g} ns late",
    )
    return {
        "sfdr_dbc": sfdr,
        "spur_bin": spur_bin,
        "circuit_spur_dbc": spur.level_dbc,
        "circuit_spur_bin": spur.spur_bin,
        "vbn_drift_mv": drift_mv(wave["vbn"]),
    }


def main(argv=None):
    run("measure.sine", measure, argv)


if __name__ == "__main__":
    main()
