import numpy as np
import pytest

from model.spectrum import COHERENT, check_bits, lowest, placements, record_sndr_db, sndr_db

FS = 8e6
BAND = 62.5e3
SAMPLES = 2**16


def tone(frequency, amplitude, samples=SAMPLES, phase=0.7):
    n = np.arange(samples)[:, None]
    return amplitude * np.cos(2 * np.pi * np.atleast_1d(frequency) * n / FS + phase)


def ideal_loop(frequencies, amplitude=0.5, samples=SAMPLES):
    """1-bit loop with NTF = 1 + z^-2: v[n] = u[n] + e[n-2], y = sign(v), e = y - v."""
    inputs = tone(frequencies, amplitude, samples)
    bits = np.empty_like(inputs)
    error = np.zeros((samples + 2, inputs.shape[1]))
    for n in range(samples):
        sums = inputs[n] + error[n]
        bits[n] = np.where(sums >= 0, 1.0, -1.0)
        error[n + 2] = bits[n] - sums
    return bits


def test_white_noise_known_answer():
    frequency = placements()[2]
    amplitude, sigma = 0.5, 0.1
    noise = np.random.default_rng(11).normal(0, sigma, (SAMPLES, 16))
    figures = record_sndr_db(tone(frequency, amplitude) + noise, frequency)
    expected = 10 * np.log10(amplitude**2 / 2 / (sigma**2 * BAND / (FS / 2)))
    assert figures.shape == (16,)
    assert 10 * np.log10(np.mean(10 ** (figures / 10))) == pytest.approx(expected, abs=0.2)
    assert np.all(np.abs(figures - expected) < 1.0)


def test_half_amplitude_reads_6_db_less():
    frequency = placements()[6]
    noise = np.random.default_rng(12).normal(0, 0.1, SAMPLES)
    full = record_sndr_db(tone(frequency, 0.5)[:, 0] + noise, frequency)
    half = record_sndr_db(tone(frequency, 0.25)[:, 0] + noise, frequency)
    assert full - half == pytest.approx(20 * np.log10(2), abs=0.05)


def test_placements_cover_the_band():
    frequencies = placements()
    offsets = (frequencies - FS / 4) / (FS / SAMPLES)
    assert len(frequencies) >= 8
    assert FS / 4 + FS / SAMPLES in frequencies
    assert np.all(offsets == np.round(offsets))
    assert np.all(offsets % 2 == 1)
    assert np.all(np.abs(offsets) + 4 <= BAND / 2 / (FS / SAMPLES))
    assert offsets.min() < -240 and offsets.max() > 240


def test_even_count_has_no_centre():
    with pytest.raises(ValueError, match='odd'):
        placements(count=8)


def test_ideal_loop_at_every_placement():
    frequencies = placements()
    figures = sndr_db(ideal_loop(frequencies), frequencies, samples=SAMPLES)
    assert figures.shape == (len(frequencies),)

    # the upper edge reads 43.8 dB at this phase, where the tone's image about fs/4 lies 45 dB down
    assert np.all((figures > 43) & (figures < 58)), figures


def test_ideal_loop_at_exactly_a_quarter_of_the_rate():
    # a tone exactly at fs/4 repeats every 4 samples, so a loop without noise reads it too well
    figures = sndr_db(ideal_loop([COHERENT]), COHERENT, samples=SAMPLES)
    assert figures > 44


def test_bitstream_as_zero_and_one():
    frequencies = placements()[3:5]
    bits = ideal_loop(frequencies, samples=2**14)
    assert np.allclose(sndr_db((bits + 1) / 2, frequencies), sndr_db(bits, frequencies))


def test_tone_outside_band_raises():
    bits = ideal_loop([FS / 4], samples=2**14)
    with pytest.raises(ValueError, match='outside the band'):
        sndr_db(bits, FS / 4 + BAND / 2)


def test_one_frequency_per_column():
    bits = ideal_loop(placements()[3:5], samples=2**14)
    with pytest.raises(ValueError, match='columns'):
        sndr_db(bits, placements()[3:6])


@pytest.mark.parametrize('bad, message', [
    ([], 'empty'),
    ([1, -1, 0, 1], 'garbled'),
    ([1, 0, 2, 0], 'garbled'),
    ([1, 0, np.nan, 1], 'garbled'),
    ([0.5, -1, 1, -1], 'garbled'),
    ([1, 1, 1, 1], 'stuck'),
])
def test_bad_bitstream_raises(bad, message):
    with pytest.raises(ValueError, match=message):
        check_bits(np.array(bad))


def test_truncated_bitstream_raises():
    bits = ideal_loop([FS / 4], samples=SAMPLES)[:-1]
    with pytest.raises(ValueError, match='truncated'):
        sndr_db(bits, FS / 4, samples=SAMPLES)


def test_lowest_in_both_orders():
    assert lowest([46.0, 44.5, 48.0], ['a', 'b', 'c']) == (44.5, 'b', 3.5)
    assert lowest([48.0, 44.5, 46.0], ['c', 'b', 'a']) == (44.5, 'b', 3.5)
    assert lowest([44.5, 46.0], ['b', 'a']) == (44.5, 'b', 1.5)
    assert lowest([46.0, 44.5], ['a', 'b']) == (44.5, 'b', 1.5)


@pytest.mark.parametrize('figures, labels', [([], []), ([1.0, 2.0], ['a']), ([1.0, np.nan], ['a', 'b'])])
def test_lowest_rejects_bad_figures(figures, labels):
    with pytest.raises(ValueError):
        lowest(figures, labels)


def test_tone_amplitude_reads_each_column_at_its_own_frequency():
    from model.spectrum import tone_amplitude
    samples = 4096
    step = 8e6 / samples
    frequency = np.array([2e6 + 3 * step, 2e6 - 11 * step])
    n = np.arange(samples)[:, None]
    record = np.array([0.5, 0.25]) * np.sin(2 * np.pi * frequency / 8e6 * n + 0.3)
    bits = np.where(record + 0.01 * np.cos(2 * np.pi * 0.49 * n) >= 0, 1, 0)
    # a hard-limited sine's fundamental is 4/pi of its sign, whatever its amplitude: read both in
    # both orders so that neither column can stand for the other
    amplitudes = tone_amplitude(bits, frequency)
    assert amplitudes == pytest.approx([4 / np.pi, 4 / np.pi], rel=0.02)
    assert tone_amplitude(bits[:, ::-1], frequency[::-1]) == pytest.approx(amplitudes[::-1])


def test_tone_amplitude_of_a_shaped_stream():
    from model.spectrum import tone_amplitude
    samples = 8192
    frequency = 2e6 + 5 * 8e6 / samples
    error = np.zeros(samples + 2)
    bits = np.zeros(samples)
    for k in range(samples):
        wanted = 0.4 * np.cos(2 * np.pi * frequency / 8e6 * k) + error[k]
        bits[k] = 1.0 if wanted >= 0 else -1.0
        error[k + 2] = bits[k] - wanted
    assert tone_amplitude(bits, frequency) == pytest.approx(0.4, rel=0.02)
    assert tone_amplitude(bits, frequency) != pytest.approx(0.8, rel=0.2)


@pytest.mark.parametrize('frequency', [0.0, 4e6, float('nan')])
def test_tone_amplitude_rejects_frequency_outside_zone(frequency):
    from model.spectrum import tone_amplitude
    with pytest.raises(ValueError):
        tone_amplitude(np.tile([1, 1, 0, 0], 64), frequency)


def test_tone_amplitude_rejects_stuck_stream():
    from model.spectrum import tone_amplitude
    with pytest.raises(ValueError, match='stuck'):
        tone_amplitude(np.ones(256), 2e6)


def test_flatness_takes_each_frequency_mean_in_either_order():
    from model.spectrum import flatness_db
    gains = np.array([-0.2, -0.4, 0.5, 0.3, -1.0, -1.2])
    frequency = np.array([1.97e6, 1.97e6, 2e6, 2e6, 2.03e6, 2.03e6])
    assert flatness_db(gains, frequency) == pytest.approx(0.4 - (-1.1))
    assert flatness_db(gains[::-1], frequency[::-1]) == pytest.approx(1.5)


@pytest.mark.parametrize('gains, frequency', [([0.1], [2e6]), ([0.1, 0.2], [2e6, 2e6]), ([0.1, float('nan')], [1e6, 2e6]),
                                              ([0.1, 0.2, 0.3], [1e6, 2e6])])
def test_flatness_rejects_too_few_or_bad_gains(gains, frequency):
    from model.spectrum import flatness_db
    with pytest.raises(ValueError):
        flatness_db(gains, frequency)
