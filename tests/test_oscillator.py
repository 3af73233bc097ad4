import numpy as np
import pytest

from model.oscillator import frequency, rising_crossings
from model.spice import read_columns


def sine(freq, amplitude=0.3, stop=40e-6, step=1e-9, offset=0.0):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * freq * time + 0.7) + offset


def test_known_frequency():
    time, signal = sine(2.003e6)
    assert frequency(time, signal, 10e-6) == pytest.approx(2.003e6, rel=1e-5)


def test_rising_edges_only():
    time, signal = sine(1e6, stop=5e-6)
    edges = rising_crossings(time, signal)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 1e-6), rel=1e-4)
    assert np.all(np.interp(edges + 1e-9, time, signal) > 0)


def test_dead_oscillator_fails():
    time, signal = sine(2e6, amplitude=0.01)
    with pytest.raises(ValueError, match='no oscillation'):
        frequency(time, signal, 10e-6)


def test_too_short_fails():
    time, signal = sine(2e6, stop=17e-6)
    with pytest.raises(ValueError, match='periods'):
        frequency(time, signal, 10e-6)


def test_garbled_waveform_fails():
    time, signal = sine(2e6)
    signal[100] = np.nan
    with pytest.raises(ValueError):
        frequency(time, signal, 10e-6)
    with pytest.raises(ValueError):
        frequency(time[::-1], signal, 10e-6)


def test_reader_rejects_empty_and_text(tmp_path):
    empty = tmp_path / 'empty.txt'
    empty.write_text('')
    text = tmp_path / 'text.txt'
    text.write_text('time value\nnan? x\n')
    for path in (empty, text, tmp_path / 'missing.txt'):
        with pytest.raises(ValueError):
            read_columns(path)
