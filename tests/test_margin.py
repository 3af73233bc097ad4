import numpy as np
import pytest

from model.margin import effective_gain, from_transfer, modulus_margin, noise_transfer

# response of the summing node to one bit: +1, 0, -1, 0, +1 from 2 Ts on
IDEAL = from_transfer([0, 0, 1], [1, 0, 1])


def scaled(loop, factor):
    a, b, c, d = loop
    return a, b, factor * c, factor * d


def impulse(loop, samples):
    a, b, c, d = loop
    state = np.zeros((len(a), 1))
    response = []
    for n in range(samples):
        bit = 1.0 if n == 0 else 0.0
        response.append((c @ state + d * bit).item())
        state = a @ state + b * bit
    return response


def test_ideal_loop_polarity():
    assert impulse(IDEAL, 7) == [0, 0, 1, 0, -1, 0, 1]


def test_ideal_loop_at_unity_gain():
    assert modulus_margin(IDEAL, 1.0) == pytest.approx(0.5, abs=1e-6)


def test_ideal_loop_at_effective_gain():
    assert modulus_margin(IDEAL, 1.22) == pytest.approx(0.390, abs=1e-3)


def test_sign_flipped_loop_is_unstable():
    flipped = scaled(IDEAL, -1)
    poles = np.linalg.eigvals(noise_transfer(flipped, 1.22)[0])
    assert np.abs(poles) == pytest.approx([1.49, 1.49], abs=0.01)

    # 1 / (1 + k G) would read 1.61 here on an unstable loop
    assert modulus_margin(flipped, 1.22) == 0.0


def test_pole_on_the_circle_reads_zero():
    assert modulus_margin(IDEAL, 2.0) == 0.0


def test_gain_of_two_in_the_loop():
    assert modulus_margin(IDEAL, 0.61) == pytest.approx(0.695, abs=1e-3)
    assert modulus_margin(scaled(IDEAL, 2), 0.61) == pytest.approx(0.390, abs=1e-3)


def test_peak_between_grid_points():
    # G from a chosen NTF = (1 + z^-2) / (1 - 2 r cos(angle) z^-1 + r^2 z^-2) at k = 1,
    # whose peak lies near 0.979 rad, off the 4096-step grid (the grid alone reads 4e-6 high)
    zeros = np.array([1, 0, 1.0])
    poles = np.array([1, -2 * 0.9 * np.cos(1.0001), 0.81])
    loop = from_transfer(zeros - poles, zeros)

    z = np.exp(-1j * np.linspace(0, np.pi, 2_000_001))
    expected = 1 / np.abs(np.polyval(zeros[::-1], z) / np.polyval(poles[::-1], z)).max()
    assert modulus_margin(loop, 1.0) == pytest.approx(expected, rel=1e-7)


def test_direct_term_in_the_loop():
    # a loop with no delay: v = 0.5 y, so NTF = 1 / (1 - 0.5 k)
    loop = from_transfer([0.5], [1])
    assert modulus_margin(loop, 1.0) == pytest.approx(0.5)


def test_effective_gain_of_a_sign():
    sums = np.array([0.5, -2.0, 1.0, -1.0])
    assert effective_gain(np.sign(sums), sums) == pytest.approx(4.5 / 6.25)
    assert effective_gain(np.sign(sums), 2 * sums) == pytest.approx(4.5 / 12.5)


def test_effective_gain_of_a_gaussian_record():
    sums = np.random.default_rng(5).normal(0, 0.5, 2**16)
    assert effective_gain(np.sign(sums), sums) == pytest.approx(np.sqrt(2 / np.pi) / 0.5, rel=0.01)


def test_effective_gain_per_column_and_over_all():
    sums = np.array([[0.5, 1.0], [-2.0, -1.0], [1.0, 1.0], [-1.0, -1.0]])
    bits = np.sign(sums)
    assert effective_gain(bits, sums) == pytest.approx([4.5 / 6.25, 1.0])
    assert effective_gain(bits, sums, per_column=False) == pytest.approx(8.5 / 10.25)


@pytest.mark.parametrize('bits, sums, message', [
    ([1, -1, 1], [0.5, -0.5], 'do not match'),
    ([1, -1, 1], [0.5, np.nan, 0.1], 'NaN'),
    ([1, -1, 1], [0.0, 0.0, 0.0], 'zero'),
    ([1, 0.3, 1], [0.5, 0.1, 0.1], 'garbled'),
])
def test_effective_gain_rejects_bad_records(bits, sums, message):
    with pytest.raises(ValueError, match=message):
        effective_gain(np.array(bits), np.array(sums))


@pytest.mark.parametrize('loop, gain', [
    (IDEAL[:3], 1.0),
    ((IDEAL[0], IDEAL[1], IDEAL[2][:, :1], IDEAL[3]), 1.0),
    ((IDEAL[0] * np.nan, IDEAL[1], IDEAL[2], IDEAL[3]), 1.0),
    (IDEAL, 0.0),
    (IDEAL, np.nan),
    (from_transfer([1], [1]), 1.0),
])
def test_modulus_margin_rejects_bad_input(loop, gain):
    with pytest.raises(ValueError):
        modulus_margin(loop, gain)
