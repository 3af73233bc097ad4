import numpy as np

from .circuit import BAND, FS


def check_positive(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError(f'{name} is empty')
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f'{name} must be positive and finite')
    return values


def zoh_sigma(density, fs=FS):
    """Per-sample sigma (V) of a white zero-order-hold sequence at fs with one-sided density (V/rtHz) at fs/4.

    A held sequence of variance s^2 has 2 s^2 T sinc^2(f T), and sinc^2(1/4) = 0.81 at fs/4."""
    density = check_positive('noise density', density)
    fs = float(check_positive('sample rate', fs))
    shape = np.sinc(0.25) ** 2
    sigma = density * np.sqrt(fs / (2 * shape))
    return float(sigma) if sigma.ndim == 0 else sigma


def in_band_density(frequency, output_density, gain, fs=FS, band=BAND):
    """Input-referred density (V/rtHz) over the band around fs/4: rms of output_density / |gain|.

    The square is integrated over the sweep's points inside the band (trapezoid) and divided by
    their span, so a linear grid gives the plain rms."""
    frequency = np.asarray(frequency, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    gain = np.abs(np.asarray(gain))
    if not (frequency.ndim == output_density.ndim == gain.ndim == 1):
        raise ValueError('frequency, density and gain must be 1-D')
    if not len(frequency) == len(output_density) == len(gain):
        raise ValueError(f'lengths differ: {len(frequency)} frequencies, {len(output_density)} densities, {len(gain)} gains')
    if not np.all(np.isfinite(frequency)):
        raise ValueError('frequency holds a NaN or an infinite value')

    slack = 1e-9 * band
    if frequency.min() > fs / 4 - band / 2 + slack or frequency.max() < fs / 4 + band / 2 - slack:
        raise ValueError(f'sweep {frequency.min():.6g} to {frequency.max():.6g} Hz does not cover the band')
    inside = np.abs(frequency - fs / 4) <= band / 2 + slack
    if np.count_nonzero(inside) < 2:
        raise ValueError(f'fewer than two sweep points lie in the band {fs / 4:.6g} +- {band / 2:.6g} Hz')
    frequency = frequency[inside]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError('sweep frequencies are not increasing')
    density = check_positive('output density', output_density[inside])
    gain = check_positive('gain', gain[inside])

    square = np.trapezoid((density / gain) ** 2, frequency) / (frequency[-1] - frequency[0])
    return float(np.sqrt(square))


def in_band_noise_rms(density, band=BAND):
    """Rms noise (V) of a white density (V/rtHz) over the band (Hz)."""
    density = float(check_positive('noise density', density))
    band = float(check_positive('band', band))
    return density * np.sqrt(band)
