import numpy as np

from . import resonance, spice


def rising_crossings(time, signal):
    """Times at which signal crosses zero going up, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 3:
        raise ValueError('waveform needs matching time and value columns of three points or more')
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError('waveform holds a value that is not a number')
    if np.any(np.diff(time) <= 0):
        raise ValueError('waveform time does not increase')
    up = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[up] / (signal[up + 1] - signal[up])
    return time[up] + fraction * (time[up + 1] - time[up])


def frequency(time, signal, start, cycles=16, amplitude=0.05):
    """Mean frequency over the rising crossings after start; needs cycles periods of an oscillation
    whose peak exceeds amplitude (V), or it raises."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = rising_crossings(time, signal)
    edges = edges[edges >= start]
    tail = signal[time >= start]
    if len(tail) == 0 or np.max(np.abs(tail)) < amplitude:
        raise ValueError(f'no oscillation above {amplitude} V after {start} s')
    if len(edges) < cycles + 1:
        raise ValueError(f'only {max(len(edges) - 1, 0)} periods after {start} s, {cycles} needed')
    return (len(edges) - 1) / (edges[-1] - edges[0])


def transient(corner, rng, code, folder, name, stop=20e-6, start=6e-6, sources=None,
              surroundings=resonance.converter_body):
    """Frequency of the resonator in oscillator mode at range and code, from a kick at power-on (Hz)."""
    half = corner.vdd / 2
    sources = sources or (f'vsrcp sigp 0 dc {half}', f'vsrcn sign 0 dc {half}')
    body = surroundings(corner, rng, code, osc_en=corner.vdd, sources=sources)
    # devices are silent in transient, so a short charge on the first virtual ground starts it
    body += 'ikick vg1p 0 pwl(0 0 20n 0 30n 1u 130n 1u 140n 0)\n'
    control = f'save v(v1p) v(v1n)\ntran 1n {stop} 0 2n\nwrdata {name}.txt v(v1p,v1n)'
    spice.run(spice.deck('nitro-notch resonator in oscillator mode', corner, body, control), folder, name)
    data = spice.read_columns(folder / f'{name}.txt')
    return frequency(data[:, 0], data[:, 1], start)
