import numpy as np
from scipy.signal import windows

from .circuit import BAND, FS

SAMPLES = 2**16

# 4-term Blackman-Harris: sidelobes 92 dB down, so the shaped noise near DC and fs/2 of a
# 1-bit record does not leak into the band; its main lobe is 4 bins either side of the tone
LOBE = 4

# a tone locked to the clock at exactly fs/4
COHERENT = FS / 4


def check_bits(bits, samples=None):
    """A bitstream as float +-1, samples x columns or 1-D; 0/1 streams are mapped to -1/+1."""
    bits = np.asarray(bits)
    if bits.dtype == bool:
        bits = bits.astype(int)
    if bits.size == 0:
        raise ValueError('bitstream is empty')
    if bits.ndim not in (1, 2):
        raise ValueError(f'bitstream has {bits.ndim} dimensions, not 1 or 2')
    if samples is not None and bits.shape[0] != samples:
        raise ValueError(f'bitstream is truncated: {bits.shape[0]} samples, {samples} expected')
    if not np.issubdtype(bits.dtype, np.number) or np.iscomplexobj(bits):
        raise ValueError(f'bitstream holds {bits.dtype} values, not numbers')

    levels = set(np.unique(bits).tolist())
    if levels <= {0, 1}:
        signed = 2.0 * bits - 1.0
    elif levels <= {-1, 1}:
        signed = bits.astype(float)
    else:
        odd = sorted(levels - {-1, 0, 1}) or sorted(levels)
        raise ValueError(f'bitstream is garbled: levels {odd[:4]} are not one of two levels (+-1 or 0/1)')

    columns = signed.reshape(len(signed), -1)
    stuck = np.flatnonzero(np.all(columns == columns[:1], axis=0))
    if len(stuck):
        raise ValueError(f'bitstream column {stuck[0]} is stuck at one level')
    return signed


def placements(samples=SAMPLES, fs=FS, count=9, band=BAND):
    """Coherent tone frequencies (Hz) from band edge to band edge, the middle one a bin above fs/4.

    Every tone sits on an odd bin, so its cycles over the record are co-prime with 2^k samples
    and every sample phase is visited. A tone exactly at fs/4 would repeat every 4 samples: the
    loop then holds a fixed pattern whose figure swings by tens of dB with phase and duty, so that
    case is measured on its own (COHERENT)."""
    if count < 3 or count % 2 == 0:
        raise ValueError(f'count {count} must be odd and at least 3 so that the centre is a placement')
    if samples % 4:
        raise ValueError(f'{samples} samples do not put fs/4 on a bin')
    step = fs / samples
    centre = samples // 4
    reach = int(np.floor(band / 2 / step)) - LOBE
    if reach % 2 == 0:
        reach -= 1
    if reach < count // 2 * 2:
        raise ValueError(f'{samples} samples leave too few bins in the band for {count} placements')

    offsets = np.linspace(-reach, reach, count)
    offsets = 2 * np.floor(offsets / 2) + 1
    offsets[count // 2] = 1
    return (centre + offsets) * step


def record_sndr_db(record, frequency, fs=FS, band=BAND):
    """SNDR (dB) of a float record around fs/4: the tone's main lobe against every other bin in the band."""
    record = np.asarray(record, dtype=float)
    if record.ndim not in (1, 2) or record.shape[0] == 0:
        raise ValueError('record is empty or not samples x columns')
    if not np.all(np.isfinite(record)):
        raise ValueError('record holds a NaN or an infinite sample')
    columns = record.reshape(len(record), -1)
    frequency = np.asarray(frequency, dtype=float).ravel()
    if frequency.size not in (1, columns.shape[1]):
        raise ValueError(f'{frequency.size} tone frequencies for {columns.shape[1]} columns')
    frequency = np.broadcast_to(frequency, (columns.shape[1],))
    if not np.all(np.isfinite(frequency)):
        raise ValueError('tone frequency is not finite')

    samples = len(columns)
    step = fs / samples
    centre = fs / 4
    if np.any(np.abs(frequency - centre) + LOBE * step > band / 2):
        raise ValueError(f'tone at {frequency} Hz lies outside the band {centre:.6g} +- {band / 2:.6g} Hz')

    window = windows.blackmanharris(samples, sym=False)
    power = np.abs(np.fft.rfft(columns * window[:, None], axis=0)) ** 2
    bins = np.arange(power.shape[0])[:, None]
    in_band = np.abs(bins * step - centre) <= band / 2
    tone = np.abs(bins - frequency / step) <= LOBE

    signal = np.sum(power * (in_band & tone), axis=0)
    noise = np.sum(power * (in_band & ~tone), axis=0)
    if np.any(signal <= 0) or np.any(noise <= 0):
        raise ValueError('record has no tone or no noise in the band')

    sndr = 10 * np.log10(signal / noise)
    return float(sndr[0]) if record.ndim == 1 else sndr


def sndr_db(bits, frequency, fs=FS, band=BAND, samples=None):
    """SNDR (dB) of a bitstream around fs/4, one per column, frequency one per column (Hz)."""
    return record_sndr_db(check_bits(bits, samples), frequency, fs, band)


def lowest(figures, labels):
    """The lowest figure, its label, and the spread (highest - lowest)."""
    figures = np.asarray(figures, dtype=float).ravel()
    labels = list(labels)
    if len(figures) == 0:
        raise ValueError('no figures to compare')
    if len(labels) != len(figures):
        raise ValueError(f'{len(figures)} figures but {len(labels)} labels')
    if not np.all(np.isfinite(figures)):
        raise ValueError(f'figure for {labels[int(np.argmin(np.isfinite(figures)))]} is not finite')
    worst = int(np.argmin(figures))
    return float(figures[worst]), labels[worst], float(figures.max() - figures.min())


def tone_amplitude(bits, frequency, fs=FS, samples=None):
    """Amplitude of each column's tone at its own frequency (full scale 1), from the same window:
    the window's sum at the tone's bin over half the window's sum."""
    signed = check_bits(bits, samples)
    columns = signed.reshape(len(signed), -1)
    frequency = np.broadcast_to(np.asarray(frequency, dtype=float).ravel(), (columns.shape[1],))
    if not np.all(np.isfinite(frequency)) or np.any((frequency <= 0) | (frequency >= fs / 2)):
        raise ValueError(f'tone at {frequency} Hz lies outside the first Nyquist zone')
    window = windows.blackmanharris(len(columns), sym=False)
    n = np.arange(len(columns))[:, None]
    phasor = np.exp(-2j * np.pi * frequency[None, :] / fs * n)
    amplitude = 2 * np.abs(np.sum(columns * window[:, None] * phasor, axis=0)) / np.sum(window)
    return float(amplitude[0]) if signed.ndim == 1 else amplitude


def flatness_db(gains, frequency):
    """Highest minus lowest gain (dB) over the tone frequencies, each frequency's gain the mean of
    its columns' in dB."""
    gains = np.asarray(gains, dtype=float).ravel()
    frequency = np.asarray(frequency, dtype=float).ravel()
    if gains.shape != frequency.shape or gains.size == 0:
        raise ValueError('one gain a column is needed, with its tone frequency')
    if not np.all(np.isfinite(gains)):
        raise ValueError('a gain is not a number')
    means = [gains[frequency == f].mean() for f in np.unique(frequency)]
    if len(means) < 2:
        raise ValueError('flatness needs tones at two frequencies or more')
    return float(max(means) - min(means))
