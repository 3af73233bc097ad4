import numpy as np


def bits_from_waveform(time, level, instants, vdd):
    """The logic level of a waveform at each instant; a level between 10% and 90% of vdd is garbled."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(time) < 2 or time.shape != level.shape:
        raise ValueError('waveform needs matching time and level columns')
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError('bitstream is truncated: an instant lies outside the waveform')
    sampled = np.interp(instants, time, level)
    unsure = (sampled > 0.1 * vdd) & (sampled < 0.9 * vdd)
    if np.any(unsure):
        first = instants[np.argmax(unsure)]
        raise ValueError(f'bitstream is garbled: level {sampled[np.argmax(unsure)]:.3f} V at {first:.4g} s')
    return (sampled > 0.5 * vdd).astype(int)


def iq_amplitude(bits):
    """Amplitude of the fs/4 component of a 1-bit stream (0/1 taken as -1/+1): 1 is full scale."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise ValueError('bitstream is empty')
    if len(bits) % 4:
        raise ValueError(f'bitstream of {len(bits)} samples is not a whole number of fs/4 periods')
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError('bitstream holds a value other than 0 and 1')
    signed = 2.0 * bits - 1.0
    n = np.arange(len(bits))
    in_phase = 2.0 / len(bits) * np.sum(signed * np.cos(np.pi * n / 2))
    quadrature = 2.0 / len(bits) * np.sum(signed * np.sin(np.pi * n / 2))
    return float(np.hypot(in_phase, quadrature))


def tone_amplitude(bits, frequency_ratio, first=0):
    """Amplitude of the component at frequency_ratio (tone over fs) of a 1-bit stream whose first
    sample is sample number first of the run (0/1 taken as -1/+1): 1 is full scale.

    At exactly fs/4 over whole quarter-rate periods this is iq_amplitude. The window is the stream
    itself, unwindowed, so a tone off fs/4 should span about a whole number of its own cycles."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < 4:
        raise ValueError('bitstream is empty or shorter than four samples')
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError('bitstream holds a value other than 0 and 1')
    if not (np.isfinite(frequency_ratio) and 0 < frequency_ratio < 0.5):
        raise ValueError(f'tone at {frequency_ratio!r} of fs lies outside the first Nyquist zone')
    signed = 2.0 * bits - 1.0
    n = first + np.arange(len(bits))
    return float(2.0 / len(bits) * np.abs(np.sum(signed * np.exp(-2j * np.pi * frequency_ratio * n))))


def drive_mismatch(bits, drives):
    """The first sample at which a DAC drive disagrees with the retimed bit, as (index, name), or
    None. drives maps a name to (levels, inverted): levels are 0/1 at the bits' instants, and an
    inverted drive is low for a one."""
    bits = np.asarray(bits)
    if not drives:
        raise ValueError('no DAC drive to compare')
    first = None
    for name, (levels, inverted) in drives.items():
        levels = np.asarray(levels)
        if levels.shape != bits.shape:
            raise ValueError(f'{name}: {levels.shape} samples against {bits.shape} bits')
        wrong = np.flatnonzero(levels != (1 - bits if inverted else bits))
        if len(wrong) and (first is None or wrong[0] < first[0]):
            first = (int(wrong[0]), name)
    return first
