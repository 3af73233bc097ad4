import numpy as np
import pytest

from model.noise import in_band_density, in_band_noise_rms, zoh_sigma

FS = 8e6
BAND = 62.5e3


def held_density(sigma, upsample=8, samples=2**18, segment=2**13, seed=3):
    """One-sided density (V/rtHz) over the band of a held white sequence, by averaged Hann periodograms."""
    held = np.repeat(np.random.default_rng(seed).normal(0, sigma, samples), upsample)
    rate = upsample * FS
    window = np.hanning(segment)
    segments = held[: len(held) // segment * segment].reshape(-1, segment) * window
    power = 2 * np.mean(np.abs(np.fft.rfft(segments, axis=1)) ** 2, axis=0) / (rate * np.sum(window**2))
    frequency = np.fft.rfftfreq(segment, 1 / rate)
    inside = np.abs(frequency - FS / 4) <= BAND / 2
    return np.sqrt(np.mean(power[inside]))


def test_sinc_factor_at_quarter_rate():
    assert np.sinc(0.25) ** 2 == pytest.approx(0.8106, abs=1e-4)
    assert zoh_sigma(100e-9) == pytest.approx(100e-9 * np.sqrt(FS / (2 * 0.8106)), rel=1e-4)
    assert zoh_sigma(100e-9) ** 2 * 2 / FS * 0.8106 == pytest.approx(100e-9**2, rel=1e-4)


def test_zoh_sigma_against_a_held_sequence():
    density = 160e-9
    sigma = zoh_sigma(density)
    assert held_density(sigma) == pytest.approx(density, rel=0.05)
    assert held_density(2 * sigma) != pytest.approx(density, rel=0.05)
    assert held_density(sigma / 2) != pytest.approx(density, rel=0.05)


@pytest.mark.parametrize('density', [0.0, -1e-9, np.nan, np.inf])
def test_zoh_sigma_rejects_bad_density(density):
    with pytest.raises(ValueError):
        zoh_sigma(density)


def sweep(points=401, span=200e3):
    return np.linspace(FS / 4 - span / 2, FS / 4 + span / 2, points)


def test_flat_gain():
    frequency = sweep()
    assert in_band_density(frequency, np.full(401, 300e-9), np.ones(401)) == pytest.approx(300e-9)


def test_gain_of_two_halves_the_density():
    frequency = sweep()
    assert in_band_density(frequency, np.full(401, 300e-9), np.full(401, 2.0)) == pytest.approx(150e-9)


def test_complex_gain_by_magnitude():
    frequency = sweep()
    gain = np.full(401, 2.0 * np.exp(1j * 0.8))
    assert in_band_density(frequency, np.full(401, 300e-9), gain) == pytest.approx(150e-9)


def test_gain_shaped_across_the_band():
    # |gain| = 2 + x for x from -1 to 1 across the band: mean of 1/(2 + x)^2 is 1/3;
    # points outside the band carry values that would spoil the answer if counted
    frequency = sweep(points=2001, span=4 * BAND)
    offset = (frequency - FS / 4) / (BAND / 2)
    gain = np.where(np.abs(offset) <= 1, 2 + offset, 1e-3)
    density = np.where(np.abs(offset) <= 1, 300e-9, 1.0)
    assert in_band_density(frequency, density, gain) == pytest.approx(300e-9 / np.sqrt(3), rel=1e-5)


def test_density_shaped_in_both_directions():
    frequency = sweep(points=1001, span=BAND)
    rising = np.linspace(100e-9, 300e-9, 1001)
    expected = np.sqrt((100e-9**2 + 100e-9 * 300e-9 + 300e-9**2) / 3)
    assert in_band_density(frequency, rising, np.ones(1001)) == pytest.approx(expected, rel=1e-5)
    assert in_band_density(frequency, rising[::-1], np.ones(1001)) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize('frequency, density, gain, message', [
    (np.linspace(3e6, 3.1e6, 11), np.ones(11), np.ones(11), 'band'),
    (sweep(11), np.ones(10), np.ones(11), 'lengths'),
    (sweep(11), np.r_[np.ones(5), 0.0, np.ones(5)], np.ones(11), 'positive'),
    (sweep(11), np.r_[np.ones(5), np.nan, np.ones(5)], np.ones(11), 'positive'),
    (sweep(11), np.ones(11), np.r_[np.ones(5), 0.0, np.ones(5)], 'positive'),
    (sweep(11)[::-1], np.ones(11), np.ones(11), 'increasing'),
])
def test_in_band_density_rejects_bad_input(frequency, density, gain, message):
    with pytest.raises(ValueError, match=message):
        in_band_density(frequency, density, gain)


def test_in_band_noise_rms():
    assert in_band_noise_rms(200e-9) == pytest.approx(200e-9 * 250.0)
    assert in_band_noise_rms(200e-9, band=2 * BAND) == pytest.approx(200e-9 * 250.0 * np.sqrt(2))
    with pytest.raises(ValueError):
        in_band_noise_rms(0.0)
