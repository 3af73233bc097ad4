import numpy as np
import pytest

from model.resonance import SWEEP, peak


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
