import numpy as np
import pytest

from model.iq import bits_from_waveform, iq_amplitude


def shaped_bits(amplitude, samples=240, phase=0.4):
    """1-bit stream of a tone at fs/4 with its error shaped by 1 + z^-2."""
    error = np.zeros(samples + 2)
    bits = np.zeros(samples, dtype=int)
    for n in range(samples):
        wanted = amplitude * np.cos(np.pi * n / 2 + phase) + error[n]
        bit = 1 if wanted >= 0 else -1
        error[n + 2] = bit - wanted
        bits[n] = (bit + 1) // 2
    return bits


def test_square_pattern():
    assert iq_amplitude(np.tile([1, 1, 0, 0], 60)) == pytest.approx(np.sqrt(2))


def test_half_rate_pattern_has_no_quarter_rate():
    assert iq_amplitude(np.tile([1, 0], 120)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize('amplitude', [0.25, 0.5])
def test_shaped_tone(amplitude):
    assert iq_amplitude(shaped_bits(amplitude)) == pytest.approx(amplitude, rel=0.05)


def test_inverted_stream_same_amplitude():
    bits = shaped_bits(0.5)
    assert iq_amplitude(1 - bits) == pytest.approx(iq_amplitude(bits))


@pytest.mark.parametrize('bad', [[], [1, 0, 1], [1, 0, 2, 0], [1, 0, 0.5, 1]])
def test_rejects_garbled_or_truncated(bad):
    with pytest.raises(ValueError):
        iq_amplitude(np.array(bad))


def test_waveform_sampling():
    time = np.array([0, 1, 1.1, 2, 2.1, 3, 3.1, 4]) * 1e-9
    level = np.array([0, 0, 1.8, 1.8, 1.8, 1.8, 0, 0])
    assert list(bits_from_waveform(time, level, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], 1.8)) == [0, 1, 1, 0]


def test_waveform_outside_window_is_truncated():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match='truncated'):
        bits_from_waveform(time, np.zeros(11), [0.5e-6, 1.2e-6], 1.8)


def test_waveform_midlevel_is_garbled():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match='garbled'):
        bits_from_waveform(time, np.full(11, 0.9), [0.5e-6], 1.8)
