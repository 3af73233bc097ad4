import numpy as np
import pytest

from model import drift
from model.circuit import FS

HEADER = """* tt
.include /somewhere/parameters_res_nom.spice
.option seed=1
.temp 27
.param vdd=1.8
"""

LOG = """Circuit: nitro-notch resonator damping at the searched code
Doing analysis at TEMP = 77.000000 and TNOM = 27.000000
Doing analysis at TEMP = 77.000000 and TNOM = 27.000000
"""


def test_header_temperature():
    assert drift.header_temperature(HEADER) == 27
    assert drift.header_temperature(HEADER.replace('.temp 27', '.TEMP -40')) == -40


@pytest.mark.parametrize('text', [HEADER.replace('.temp 27\n', ''), HEADER + '.temp 125\n',
                                  HEADER.replace('.temp 27', '.temp hot'), HEADER.replace('.temp 27', '.temp nan')])
def test_header_temperature_garbled(text):
    with pytest.raises(ValueError, match='temp'):
        drift.header_temperature(text)


def test_run_temperature():
    assert drift.run_temperature(LOG) == 77
    with pytest.raises(ValueError, match='one temperature'):
        drift.run_temperature(LOG + 'Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n')
    with pytest.raises(ValueError, match='no analysis'):
        drift.run_temperature('Circuit: nothing ran\n')


# a die law with 1.5% a code step near code 15, far coarser than one count (0.1%)
def law(rng, code):
    return FS / 4 * 1.3 / (1 + 0.02 * code)


def test_landing_errors_known_worst():
    pulling = 0.002
    factors = 1 + np.linspace(-0.03, 0.03, 301)
    errors, landings = drift.landing_errors(law, pulling, factors)
    low, high = drift.worst_starts(errors)

    # half a code step either side of the count target (1024.5), less the pulling
    half = 0.5 * 0.02 / (1 + 0.02 * 15)
    target = 1024.5 / 1024 - 1
    assert low == pytest.approx(target - half - pulling, abs=1e-3)
    assert high == pytest.approx(target + half - pulling, abs=1e-3)

    # a die of higher RC oscillates lower and takes less capacitance
    codes = [code for _, code in landings]
    assert codes[0] > codes[-1]
    assert np.all(np.diff(codes) <= 0)
    for factor, error, (rng, code) in zip(factors, errors, landings):
        assert error == pytest.approx(law(rng, code) / factor / (FS / 4) - 1, rel=1e-12)


@pytest.mark.parametrize('factors', [[], [1.0, np.nan], [1.0, -1.0], [[1.0, 1.01]]])
def test_landing_errors_garbled_factors(factors):
    with pytest.raises(ValueError, match='RC factors'):
        drift.landing_errors(law, 0.002, factors)


def test_landing_errors_garbled_pulling():
    with pytest.raises(ValueError, match='pulling'):
        drift.landing_errors(law, np.nan, [1.0])


def test_worst_starts_both_orders():
    assert drift.worst_starts([-0.003, 0.001, 0.002]) == (-0.003, 0.002)
    assert drift.worst_starts([0.002, 0.001, -0.003]) == (-0.003, 0.002)
    with pytest.raises(ValueError):
        drift.worst_starts([0.001, np.nan])
    with pytest.raises(ValueError):
        drift.worst_starts([])


def test_adverse_start():
    assert drift.adverse_start(0.999, (-0.003, 0.002)) == -0.003
    assert drift.adverse_start(1.001, (-0.003, 0.002)) == 0.002
    assert drift.adverse_start(0.999, (-0.002, 0.003)) == -0.002
    assert drift.adverse_start(1.001, (-0.002, 0.003)) == 0.003
    with pytest.raises(ValueError, match='did not move'):
        drift.adverse_start(1.0, (-0.003, 0.002))
    with pytest.raises(ValueError, match='out of order'):
        drift.adverse_start(0.999, (0.002, -0.003))
    with pytest.raises(ValueError, match='ratio'):
        drift.adverse_start(np.nan, (-0.003, 0.002))


def test_placed_resonance():
    assert drift.placed_resonance(-0.002, 0.999) == pytest.approx(2e6 * 0.998 * 0.999, rel=1e-12)


class Die:
    """Resonance moving by rate a degree, SNDR falling by 8 dB a percent of error from fs/4."""

    def __init__(self, rate, best=47.0):
        self.rate = rate
        self.best = best
        self.asked = []

    def resonance_at(self, delta):
        self.asked.append(delta)
        return 1 + self.rate * delta, 0.01

    def sndr_at(self, start, ratio, damping):
        assert damping == 0.01
        return self.best - 800 * abs((1 + start) * ratio - 1)


@pytest.mark.parametrize('starts, warm, cool', [((-0.002, 0.001), 4.0, -6.0), ((-0.001, 0.002), 6.0, -4.0)])
def test_walk_falling_resonance(starts, warm, cool):
    die = Die(-0.0005)
    found_warm, rows = drift.walk(1, die.resonance_at, die.sndr_at, starts)
    assert found_warm == warm
    assert all(row[1] == starts[0] for row in rows)
    assert rows[-1][4] < 44 <= rows[-2][4]
    assert max(die.asked) == warm

    found_cool, rows = drift.walk(-1, die.resonance_at, die.sndr_at, starts)
    assert found_cool == cool
    assert all(row[1] == starts[1] for row in rows)
    assert drift.recal_step(found_warm, found_cool) == 4.0


def test_walk_rising_resonance():
    die = Die(0.0005)
    starts = (-0.001, 0.002)
    found, rows = drift.walk(1, die.resonance_at, die.sndr_at, starts)
    assert found == 4.0
    assert all(row[1] == starts[1] for row in rows)
    found, rows = drift.walk(-1, die.resonance_at, die.sndr_at, starts)
    assert found == -6.0
    assert all(row[1] == starts[0] for row in rows)


def test_walk_failing_at_zero():
    die = Die(-0.0005, best=45.0)
    found, rows = drift.walk(1, die.resonance_at, die.sndr_at, (-0.002, 0.001))
    assert found == 0.0
    assert len(rows) == 1 and rows[0][0] == 0.0 and rows[0][4] < 44
    assert die.asked == [2.0, 0.0]


def test_walk_without_failure_raises():
    die = Die(-0.0005)
    with pytest.raises(ValueError, match='too short'):
        drift.walk(1, die.resonance_at, lambda *_: 50.0, (-0.002, 0.001), steps=5)


def test_walk_garbled():
    die = Die(-0.0005)
    with pytest.raises(ValueError, match='not a number'):
        drift.walk(1, die.resonance_at, lambda *_: np.nan, (-0.002, 0.001))
    with pytest.raises(ValueError, match='direction'):
        drift.walk(0, die.resonance_at, die.sndr_at, (-0.002, 0.001))
    with pytest.raises(ValueError, match='did not move'):
        drift.walk(1, lambda delta: (1.0, 0.01), die.sndr_at, (-0.002, 0.001))


def test_recal_step_both_orders():
    assert drift.recal_step(4.0, -6.0) == 4.0
    assert drift.recal_step(6.0, -4.0) == 4.0
    assert drift.recal_step(0.0, -6.0) == 0.0
    assert f'{drift.recal_step(4.0, -0.0):g}' == '0'
    with pytest.raises(ValueError):
        drift.recal_step(-4.0, -6.0)
    with pytest.raises(ValueError):
        drift.recal_step(4.0, np.nan)


def test_drift_rate():
    assert drift.drift_rate(0.999, 1.001) == pytest.approx(-0.05, rel=1e-9)
    assert drift.drift_rate(1.001, 0.999, step=1.0) == pytest.approx(0.1, rel=1e-9)
    with pytest.raises(ValueError):
        drift.drift_rate(0.0, 1.001)
