"""Coherent-FFT SFDR."""

import numpy as np
from scipy import fft

from measure.waveform import MeasureError


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.isfinite(samples).all():
        raise MeasureError("samples must be one finite record")
    return np.abs(fft.rfft(samples)) ** 2


def tone_amplitude(samples, tone_bin):
    """Peak amplitude of a coherent tone in the given bin."""
    return 2 * float(np.sqrt(power_spectrum(samples)[tone_bin])) / len(samples)


def sfdr_dbc(samples, fundamental_bin, last_bin):
    """Return (SFDR in dBc, bin of the worst spur) with a rectangular window.

    Spurs are searched from bin 1 to last_bin with DC and the fundamental left out.
    """
    power = power_spectrum(samples)
    if not 1 <= fundamental_bin <= last_bin <= len(samples) // 2:
        raise MeasureError(f"bins 1 to {last_bin} with the tone in {fundamental_bin} do not fit {len(samples)} samples")

    fundamental = power[fundamental_bin]
    spurs = power[1:last_bin + 1].copy()
    spurs[fundamental_bin - 1] = 0.0
    worst = int(np.argmax(spurs))
    if fundamental <= 0 or spurs[worst] <= 0:
        raise MeasureError("no tone or no spur in the spectrum")
    return float(10 * np.log10(fundamental / spurs[worst])), worst + 1
