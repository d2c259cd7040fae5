# =============================================================================
# spectrum.py : coherent spectrum, SFDR and SNDR
# =============================================================================
# The record must hold a whole number of input cycles, so no window is applied
# and the signal sits in one bin.

import numpy as np

from .waveform import MeasureError


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise MeasureError("a spectrum needs at least 16 samples")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is not finite")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    spectrum[0] = 0.0
    if spectrum.sum() == 0:
        raise MeasureError("the record is flat")
    return spectrum


def analyse(samples):
    """Signal bin, SNDR and SFDR (dB) of a coherently sampled sine."""
    spectrum = power_spectrum(samples)
    signal_bin = int(np.argmax(spectrum))
    if signal_bin == 0 or signal_bin == spectrum.size - 1 and np.asarray(samples).size % 2 == 0:
        raise MeasureError("the signal is at DC or at Nyquist")
    signal = spectrum[signal_bin]
    rest = spectrum.copy()
    rest[signal_bin] = 0.0
    noise_distortion = rest.sum()
    spur = rest.max()
    sndr = 10 * np.log10(signal / noise_distortion) if noise_distortion > 0 else np.inf
    sfdr = 10 * np.log10(signal / spur) if spur > 0 else np.inf
    return {"bin": signal_bin, "sndr_db": sndr, "sfdr_db": sfdr}


def sfdr_db(samples):
    return analyse(samples)["sfdr_db"]


def sndr_db(samples):
    return analyse(samples)["sndr_db"]
