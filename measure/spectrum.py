"""Coherent-FFT SFDR, and the spur of a record against its ideal."""

from typing import NamedTuple

import numpy as np
from scipy import fft

from measure.waveform import MeasureError


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.isfinite(samples).all():
        raise MeasureError("samples must be one finite record")
    return np.abs(fft.rfft(samples)) ** 2


def require_bins(count, fundamental_bin, last_bin):
    if not 1 <= fundamental_bin <= last_bin <= count // 2:
        raise MeasureError(f"bins 1 to {last_bin} with the tone in {fundamental_bin} do not fit {count} samples")


def tone_amplitude(samples, tone_bin):
    """Peak amplitude of a coherent tone in the given bin."""
    return 2 * float(np.sqrt(power_spectrum(samples)[tone_bin])) / len(samples)


def sfdr_dbc(samples, fundamental_bin, last_bin):
    """Return (SFDR in dBc, bin of the worst spur) with a rectangular window.

    Spurs are searched from bin 1 to last_bin with DC and the fundamental left out.
    """
    power = power_spectrum(samples)
    require_bins(len(samples), fundamental_bin, last_bin)

    fundamental = power[fundamental_bin]
    spurs = power[1:last_bin + 1].copy()
    spurs[fundamental_bin - 1] = 0.0
    worst = int(np.argmax(spurs))
    if fundamental <= 0 or spurs[worst] <= 0:
        raise MeasureError("no tone or no spur in the spectrum")
    return float(10 * np.log10(fundamental / spurs[worst])), worst + 1


class CircuitSpur(NamedTuple):
    level_dbc: float
    spur_bin: int
    gain: float
    delay: float


def circuit_spur_dbc(samples, ideal, fundamental_bin, last_bin):
    """Largest spur of the samples less the ideal record fitted to them.

    The ideal is scaled and delayed by the gain and phase of the samples'
    fundamental against its own, a delay turning bin k by k / fundamental_bin
    times the fundamental's phase. The subtraction is done on complex spectra,
    so the ideal's quantisation spurs and hold droop cancel and the circuit's
    own spurs remain. A phase beyond a quarter turn is read as an inverted
    output, so the delay must stay under a quarter period of the fundamental
    (4.6 clock periods for the bin-7 sine). level_dbc is below the carrier
    (negative), spur_bin lies in 1 to last_bin, and delay is in samples.
    """
    samples = np.asarray(samples, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    if ideal.shape != samples.shape:
        raise MeasureError(f"ideal record has {ideal.size} samples, the record {samples.size}")
    if not np.isfinite(ideal).all():
        raise MeasureError("ideal record is not finite")
    if not np.isfinite(samples).all() or samples.ndim != 1:
        raise MeasureError("samples must be one finite record")
    require_bins(len(samples), fundamental_bin, last_bin)

    measured = fft.rfft(samples)
    reference = fft.rfft(ideal)
    if abs(reference[fundamental_bin]) == 0 or abs(measured[fundamental_bin]) == 0:
        raise MeasureError("no tone in the fundamental bin")
    ratio = measured[fundamental_bin] / reference[fundamental_bin]
    gain, phase = abs(ratio), float(np.angle(ratio))
    if abs(phase) > np.pi / 2:
        gain, phase = -gain, phase - np.copysign(np.pi, phase)
    delay = -phase * len(samples) / (2 * np.pi * fundamental_bin)

    bins = np.arange(len(measured))
    fitted = gain * reference * np.exp(-2j * np.pi * bins * delay / len(samples))
    residual = np.abs(measured - fitted)[1:last_bin + 1] ** 2
    residual[fundamental_bin - 1] = 0.0
    worst = int(np.argmax(residual))
    # an exact fit would give minus infinity, so the ratio stops at double precision
    ratio_floor = np.finfo(float).eps ** 2
    level = 10 * np.log10(max(residual[worst] / abs(measured[fundamental_bin]) ** 2, ratio_floor))
    return CircuitSpur(float(level), worst + 1, float(gain), float(delay))
