import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.power_down import settle_time, window_mean  # noqa: E402


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-6, 1001)
    assert window_mean(time, 2 * time / 10e-6, 2e-6, 4e-6) == pytest.approx(0.6, rel=1e-6)


def test_window_mean_needs_samples():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(ValueError, match='too few'):
        window_mean(time, time, 2.1e-6, 2.2e-6)


def test_settle_time_of_an_exponential():
    # within 5 % of 1 after three time constants of 1 us
    time = np.linspace(0, 20e-6, 20001)
    start = 5e-6
    value = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / 1e-6))
    assert settle_time(time, value, 1.0, start) == pytest.approx(1e-6 * np.log(20), abs=2e-9)


def test_settle_time_takes_the_last_excursion_in_either_order():
    time = np.linspace(0, 10e-6, 1001)
    value = np.ones_like(time)
    value[(time > 2e-6) & (time < 3e-6)] = 0.5
    value[(time > 6e-6) & (time < 6.5e-6)] = 1.2
    assert settle_time(time, value, 1.0, 1e-6) == pytest.approx(5.49e-6, abs=2e-8)
    value[(time > 6e-6) & (time < 6.5e-6)] = 1.0
    assert settle_time(time, value, 1.0, 1e-6) == pytest.approx(1.99e-6, abs=2e-8)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError, match='still outside'):
        settle_time(time, np.zeros_like(time), 1.0, 1e-6)
