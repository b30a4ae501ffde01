"""Bin-7 sine spectra: SFDR, and the spur the circuit adds to the held codes, of transistors and model alike."""

import numpy as np

from measure.cli import note, run, transient_parser
from measure.spectrum import circuit_spur_dbc, sfdr_dbc, tone_amplitude
from measure.stimulus import SINE_CYCLES, SINE_LENGTH, SINE_WARMUP, handover_time, sine_codes
from measure.waveform import MeasureError, drift_mv, interval_means, read_waveform, require_span, require_time_step

POINTS_PER_PERIOD = 32
NOMINAL_AMPLITUDE = 0.255
AMPLITUDE_LIMITS = (0.5, 1.5)
LAST_BIN = SINE_LENGTH // 2


def sample_bounds(t0, period):
    """Bounds of the 32 sampling intervals of each of the 128 recorded periods.

    The first interval opens at the handover of the first recorded code, so the
    intervals tile the hold of each code exactly, as the model's samples do. The
    warm-up codes make the transition into the first code look like the wrap
    from the last.
    """
    interval = period / POINTS_PER_PERIOD
    start = handover_time(SINE_WARMUP, t0, period)
    return start + interval * np.arange(SINE_LENGTH * POINTS_PER_PERIOD + 1)


def record_samples(wave, t0, period):
    """v_diff of a transient sine record, as the mean over each sampling interval."""
    t = wave["time"]
    bounds = sample_bounds(t0, period)
    # The last bound is the transient's stop time, which rounding can put an ulp past the last point.
    if 0 < bounds[-1] - t[-1] <= 1e-6 * (bounds[-1] - bounds[-2]):
        bounds[-1] = t[-1]
    require_span(t, bounds[0], bounds[-1], "128-period sine record")
    require_time_step(t, bounds[0], bounds[-1], period / POINTS_PER_PERIOD, "means over 32 intervals a period")
    return interval_means(t, wave["vdiff"], bounds)


def held_codes():
    """The bench's codes as an ideal DAC holds them, one value a sampling interval."""
    return np.repeat(np.array(sine_codes(), dtype=float), POINTS_PER_PERIOD)


def spectrum_figures(samples, source, period):
    """SFDR and circuit spur of 128 periods of samples, transistors' or model's."""
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (SINE_LENGTH * POINTS_PER_PERIOD,):
        raise MeasureError(f"{source}: {samples.size} samples, expected {SINE_LENGTH * POINTS_PER_PERIOD}")
    amplitude = tone_amplitude(samples, SINE_CYCLES)
    low, high = (limit * NOMINAL_AMPLITUDE for limit in AMPLITUDE_LIMITS)
    if not low <= amplitude <= high:
        raise MeasureError(
            f"{source}: fundamental is {amplitude * 1e3:.4g} mV peak, outside {low * 1e3:.4g} to {high * 1e3:.4g} mV"
        )
    sfdr, spur_bin = sfdr_dbc(samples, SINE_CYCLES, LAST_BIN)
    spur = circuit_spur_dbc(samples, held_codes(), SINE_CYCLES, LAST_BIN)
    note(
        "measure.sine",
        f"{source}: fundamental {amplitude * 1e3:.5g} mV peak; held codes fitted at {spur.gain * 1e3:.5g} mV a code, "
        f"{spur.delay * period / POINTS_PER_PERIOD * 1e9:.4g} ns late",
    )
    return {"sfdr_dbc": sfdr, "spur_bin": spur_bin, "circuit_spur_dbc": spur.level_dbc, "circuit_spur_bin": spur.spur_bin}


def record_figures(path, t0, period):
    """Return (samples, figures) of a transient sine record written by wrdata."""
    wave = read_waveform(path, "time", ["vdiff", "vbn"])
    samples = record_samples(wave, t0, period)
    figures = spectrum_figures(samples, "transistors", period)
    figures["vbn_drift_mv"] = drift_mv(wave["vbn"])
    return samples, figures


def measure(argv=None):
    parser = transient_parser("sine", "SFDR of a transient bin-7 sine record.")
    args = parser.parse_args(argv)
    _, figures = record_figures(args.file, args.t0, args.period)
    return figures


def main(argv=None):
    run("measure.sine", measure, argv)


if __name__ == "__main__":
    main()
