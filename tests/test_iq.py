import numpy as np
import pytest

from model.iq import bits_from_waveform, drive_mismatch, iq_amplitude, tone_amplitude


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


def test_tone_amplitude_at_quarter_rate_matches_iq():
    bits = shaped_bits(0.5)
    assert tone_amplitude(bits, 0.25) == pytest.approx(iq_amplitude(bits), rel=1e-12)


def off_centre_bits(amplitude, ratio, samples=240, first=16):
    """1-bit stream of a tone at ratio of fs, its error shaped by 1 + z^-2 (tuned at fs/4)."""
    error = np.zeros(first + samples + 2)
    bits = np.zeros(first + samples, dtype=int)
    for n in range(first + samples):
        wanted = amplitude * np.cos(2 * np.pi * ratio * n + 0.3) + error[n]
        bit = 1 if wanted >= 0 else -1
        error[n + 2] = bit - wanted
        bits[n] = (bit + 1) // 2
    return bits[first:]


@pytest.mark.parametrize('amplitude', [0.25, 0.5])
def test_tone_amplitude_off_centre(amplitude):
    # 2.025 MHz at 8 MHz: 240 samples hold 60.75 of its cycles
    ratio = 2.025e6 / 8e6
    bits = off_centre_bits(amplitude, ratio)
    assert tone_amplitude(bits, ratio, first=16) == pytest.approx(amplitude, rel=0.06)
    # the fs/4 sums of the same stream read far low, which is why the tone's own frequency is used
    assert iq_amplitude(bits) < 0.6 * amplitude


@pytest.mark.parametrize('bad', [[], [1, 0, 1], [1, 0, 2, 0, 1], [1, 0, 0.5, 1, 0]])
def test_tone_amplitude_rejects_garbled(bad):
    with pytest.raises(ValueError):
        tone_amplitude(np.array(bad), 0.25)


@pytest.mark.parametrize('ratio', [0.0, 0.5, 0.7, float('nan')])
def test_tone_amplitude_rejects_frequency_outside_zone(ratio):
    with pytest.raises(ValueError):
        tone_amplitude(np.tile([1, 1, 0, 0], 10), ratio)


def test_drive_follows_bits():
    bits = np.array([1, 0, 0, 1, 1, 0])
    assert drive_mismatch(bits, {'dacp': (bits, False), 'drive': (1 - bits, True)}) is None


def test_drive_mismatch_first_of_either_drive():
    bits = np.array([1, 0, 0, 1, 1, 0])
    late = bits.copy()
    late[4] = 0
    early = 1 - bits
    early[2] = 0
    assert drive_mismatch(bits, {'late': (late, False), 'early': (early, True)}) == (2, 'early')
    assert drive_mismatch(bits, {'early': (early, True), 'late': (late, False)}) == (2, 'early')


def test_drive_of_wrong_sense_is_caught():
    bits = np.array([1, 0, 0, 1])
    assert drive_mismatch(bits, {'dacp': (bits, True)}) == (0, 'dacp')


def test_drive_mismatch_needs_drives_of_same_length():
    with pytest.raises(ValueError):
        drive_mismatch(np.array([1, 0, 1]), {'dacp': (np.array([1, 0]), False)})
    with pytest.raises(ValueError):
        drive_mismatch(np.array([1, 0, 1]), {})
