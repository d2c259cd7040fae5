# =============================================================================
# harmonics.py : sampler error fitted against input and slope
# =============================================================================
# A held error that depends on the input's slope changes sign between the
# rising and falling halves of a sine. Against the input alone it averages to
# nearly zero, so the error is fitted in the scaled input u and the scaled
# slope v together:
#
#     e = sum over odd n of a_n u^n  +  v * sum over even m of b_m u^m
#
# On the fitted sine (u = sin, v = cos) these terms span exactly the odd
# harmonics up to the order, so each harmonic keeps its amplitude and phase.

import numpy as np

from .waveform import MeasureError

GRID = 512


def scaled(value, slope, amplitude, frequency):
    """Input and slope as fractions of the fitted sine's peak and peak slope."""
    return (np.asarray(value, dtype=float) / amplitude,
            np.asarray(slope, dtype=float) / (2 * np.pi * frequency * amplitude))


def basis(u, v, order):
    """Columns a_1, a_3 .. a_order, then b_0, b_2 .. b_(order-1)."""
    if order < 1 or order % 2 == 0:
        raise MeasureError("the fit order must be odd and positive")
    static = [u**n for n in range(1, order + 1, 2)]
    moving = [v * u**m for m in range(0, order, 2)]
    return np.column_stack(static + moving)


def fit_error(value, slope, error, amplitude, frequency, order):
    """Least-squares terms of the error; returns (static, moving, residual rms).

    static[n] multiplies u^n and moving[m] multiplies v u^m; the other
    entries are zero. Both arrays have order + 1 entries.
    """
    value = np.asarray(value, dtype=float)
    slope = np.asarray(slope, dtype=float)
    error = np.asarray(error, dtype=float)
    if not (value.shape == slope.shape == error.shape) or value.ndim != 1:
        raise MeasureError("input, slope and error must be records of one length")
    if not (np.all(np.isfinite(value)) and np.all(np.isfinite(slope)) and np.all(np.isfinite(error))):
        raise MeasureError("a sample is not finite")
    if amplitude <= 0 or frequency <= 0:
        raise MeasureError("the fitted sine needs a positive amplitude and frequency")
    u, v = scaled(value, slope, amplitude, frequency)
    columns = basis(u, v, order)
    if value.size < 2 * columns.shape[1]:
        raise MeasureError(f"{value.size} samples for {columns.shape[1]} terms, twice as many needed")
    if np.linalg.matrix_rank(columns) < columns.shape[1]:
        raise MeasureError("the samples do not separate the terms")
    terms, _, _, _ = np.linalg.lstsq(columns, error, rcond=None)
    residual = error - columns @ terms
    static = np.zeros(order + 1)
    moving = np.zeros(order + 1)
    count = (order + 1) // 2
    static[1::2] = terms[:count]
    moving[0::2] = terms[count:]
    return static, moving, float(np.sqrt(np.mean(residual**2)))


def evaluate(static, moving, value, slope, amplitude, frequency):
    """Error of held samples for the given input and slope."""
    u, v = scaled(value, slope, amplitude, frequency)
    powers = np.power.outer(u, np.arange(len(static)))
    return powers @ np.asarray(static) + v * (powers @ np.asarray(moving))


def held_harmonics(static, moving, amplitude, frequency, order):
    """Amplitude (V) and phase against the fundamental (degrees) of each harmonic.

    Taken over one period of the fitted sine with the error added. Index n
    holds harmonic n; index 0 is unused.
    """
    phase = 2 * np.pi * np.arange(GRID) / GRID
    value = amplitude * np.sin(phase)
    slope = 2 * np.pi * frequency * amplitude * np.cos(phase)
    held = value + evaluate(static, moving, value, slope, amplitude, frequency)
    spectrum = np.fft.rfft(held) * 2 / GRID
    fundamental = spectrum[1]
    amplitudes = np.abs(spectrum[:order + 1])
    phases = np.degrees(np.angle(spectrum[:order + 1]) - np.arange(order + 1) * np.angle(fundamental))
    phases = (phases + 180) % 360 - 180
    amplitudes[0] = 0.0
    phases[0] = 0.0
    return amplitudes, phases


def sfdr_from_harmonics(amplitudes):
    """Fundamental over the largest other harmonic, in dB."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < 3 or amplitudes[1] <= 0:
        raise MeasureError("no fundamental")
    spur = amplitudes[2:].max()
    return float("inf") if spur == 0 else float(20 * np.log10(amplitudes[1] / spur))
