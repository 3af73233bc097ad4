import numpy as np
import pytest

from model.resonance import FINE_POINTS, FINE_SPAN, SWEEP, damping, peak


def band_pass(frequency, centre, quality):
    ratio = frequency / centre
    return ratio / quality / np.sqrt((1 - ratio ** 2) ** 2 + (ratio / quality) ** 2)


@pytest.mark.parametrize('centre', [1.6e6, 2.0123e6, 2.61e6])
@pytest.mark.parametrize('quality', [20, 100, 1000])
def test_peak_on_sweep_grid(centre, quality):
    start, stop, points = SWEEP
    grid = np.linspace(start, stop, points)
    assert peak(grid, band_pass(grid, centre, quality)) == pytest.approx(centre, rel=2e-5)


def test_peak_at_edge_fails():
    grid = np.linspace(1e6, 2e6, 101)
    with pytest.raises(ValueError, match='edge'):
        peak(grid, band_pass(grid, 2.5e6, 100))


def test_garbled_sweep_fails():
    grid = np.linspace(1e6, 3e6, 101)
    level = band_pass(grid, 2e6, 100)
    level[50] = np.nan
    with pytest.raises(ValueError):
        peak(grid, level)


def resonator(frequency, centre, inverse_q):
    """s / (s^2 + s w0 / Q + w0^2) on the j axis: lossy for positive inverse_q, gaining for negative."""
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * centre
    return s / (s ** 2 + s * w0 * inverse_q + w0 ** 2)


def fine_grid(centre):
    return np.linspace(centre - FINE_SPAN, centre + FINE_SPAN, FINE_POINTS)


@pytest.mark.parametrize('inverse_q', [0.0125, 0.004, -0.0033, -0.012])
def test_damping_sign_and_size(inverse_q):
    grid = fine_grid(2.003e6)
    response = resonator(grid, 2.0031e6, inverse_q)
    centre, found = damping(grid, response.real, response.imag)
    assert centre == pytest.approx(2.0031e6, rel=2e-5)
    assert found == pytest.approx(inverse_q, rel=0.05)


def test_damping_tells_gain_from_loss_of_equal_width():
    grid = fine_grid(2e6)
    lossy = resonator(grid, 2e6, 0.008)
    gaining = resonator(grid, 2e6, -0.008)
    assert np.allclose(np.abs(lossy), np.abs(gaining))
    assert damping(grid, lossy.real, lossy.imag)[1] > 0
    assert damping(grid, gaining.real, gaining.imag)[1] < 0


def test_damping_survives_an_inverted_and_scaled_response():
    grid = fine_grid(2e6)
    response = -3.7 * resonator(grid, 2e6, 0.01)
    assert damping(grid, response.real, response.imag)[1] == pytest.approx(0.01, rel=0.05)


def test_damping_rejects_garbled_sweep():
    grid = fine_grid(2e6)
    response = resonator(grid, 2e6, 0.01)
    real = response.real.copy()
    real[40] = np.nan
    with pytest.raises(ValueError):
        damping(grid, real, response.imag)
    with pytest.raises(ValueError):
        damping(grid[:2], response.real[:2], response.imag[:2])
