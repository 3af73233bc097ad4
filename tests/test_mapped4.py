from functools import lru_cache

import numpy as np
import pytest

from model import circuit, iq, loopfilter, mapped, mapped4, spectrum, synthesis

SAMPLES = 2 ** 13


def ideal():
    return synthesis.ideal(-circuit.R_B, circuit.R_C)


CENTRE = spectrum.placements(samples=SAMPLES, count=3)[1]


@lru_cache
def one_level(level):
    return mapped4.run(ideal(), 100e-9, level, circuit.BAND, SAMPLES, 256, placements=[CENTRE])['bits'][:, 0]


def two_levels(first, second):
    """Bits of the ideal loop at two input levels, one column each, with their frequencies."""
    return np.column_stack([one_level(first), one_level(second)]), np.full(2, CENTRE)


def test_stuck_finds_the_columns_that_hold_one_level():
    bits = np.array([[1, -1, 1], [1, 1, 1], [1, -1, 1]])
    assert mapped4.stuck(bits).tolist() == [0, 2]
    with pytest.raises(ValueError):
        mapped4.stuck(np.array([1, -1, 1]))


@pytest.mark.parametrize('order', [(0.5, 0.05), (0.05, 0.5)])
def test_lowest_sndr_picks_the_lower_column_in_either_order(order):
    bits, frequency = two_levels(*order)
    labels = [f'level {level}' for level in order]
    sndr, label, spread = mapped4.lowest_sndr(bits, frequency, labels, circuit.BAND)
    alone = [spectrum.sndr_db(bits[:, k], frequency[k]) for k in range(2)]
    assert sndr == pytest.approx(min(alone))
    assert label == 'level 0.05'
    # 20 dB less signal, about 20 dB less SNDR
    assert spread == pytest.approx(20, abs=6)


@pytest.mark.parametrize('column', [0, 1])
def test_a_column_that_holds_one_level_gives_no_figure(column):
    bits, frequency = two_levels(0.5, 0.5)
    bits[:, column] = 1
    sndr, label, spread = mapped4.lowest_sndr(bits, frequency, ['a', 'b'], circuit.BAND)
    assert sndr is None and spread is None
    assert label.startswith('ab'[column]) and 'holds one level' in label


def test_garbled_or_missing_bits_raise():
    bits, frequency = two_levels(0.5, 0.5)
    garbled = bits.copy()
    garbled[10, 0] = 2
    with pytest.raises(ValueError):
        mapped4.lowest_sndr(garbled, frequency, ['a', 'b'], circuit.BAND)
    with pytest.raises(ValueError):
        mapped4.lowest_sndr(bits[:0], frequency, ['a', 'b'], circuit.BAND)
    with pytest.raises(ValueError):
        mapped4.lowest_sndr(bits, frequency, ['a'], circuit.BAND)


def test_largest_stops_at_the_first_level_that_fails():
    levels = [-6, -5, -4, -3, -2]
    assert mapped4.largest(levels, lambda level: level <= -4) == -4
    assert mapped4.largest(levels, lambda level: True) == -2
    assert mapped4.largest(levels, lambda level: False) is None
    # a level that holds again above a failure is not counted
    assert mapped4.largest(levels, lambda level: level != -5) == -6
    with pytest.raises(ValueError):
        mapped4.largest([-6, -7], lambda level: True)


def test_converts_needs_both_levels_and_bounded_outputs():
    swing = synthesis.SWING
    good = {'sndr_db': 60.0, 'peaks': {'v1': 0.6, 'v3': 0.7}}
    assert mapped4.converts(good)
    assert not mapped4.converts({'sndr_db': None, 'peaks': good['peaks']})
    assert not mapped4.converts({'sndr_db': 60.0, 'peaks': {'v1': 0.6, 'v3': 4.1 * swing}})
    assert not mapped4.converts({'sndr_db': 60.0, 'peaks': {'v1': 4.1 * swing, 'v3': 0.7}})


def test_ideal_loop_figures_of_a_short_run():
    result = mapped4.run(ideal(), 100e-9, mapped.LEVEL, circuit.BAND, SAMPLES, 256,
                         placements=spectrum.placements(samples=SAMPLES, count=3))
    assert result['columns'] == 3 * len(mapped.PHASES) * 2 * 2
    assert result['sndr_db'] > 55
    assert set(result['peaks']) == {'v1', 'v2', 'v3', 'v4'}
    assert 0.5 < max(result['peaks'].values()) < 0.85


def test_the_ideal_loop_converts_up_to_a_few_db_under_full_scale():
    assert -3 <= mapped4.largest_input(ideal(), 100e-9, samples=2 ** 12) <= -0.5


def test_tone_reproduces_minus_6_dbfs_and_needs_the_mode_4_loop():
    bits = mapped4.tone(ideal(), 100e-9, 2e6, mapped.LEVEL * mapped.FULL_SCALE * 1.62, -np.pi / 2, 240, 16)
    assert len(bits) == 240 and set(np.unique(bits)) <= {-1, 1}
    assert iq.iq_amplitude((bits + 1) // 2) == pytest.approx(0.5, abs=0.05)
    with pytest.raises(ValueError):
        mapped4.tone(loopfilter.design(1, 17), 100e-9, 2e6, 0.4, 0.0, 240, 16)


def test_tone4_reads_the_model_on_the_benchs_own_mapping(monkeypatch):
    from pathlib import Path
    from types import SimpleNamespace
    loop4 = ideal()
    monkeypatch.setattr(mapped4.mapping, 'measure', lambda corner, rng, code, folder: SimpleNamespace(noise_rms=100e-9))
    monkeypatch.setattr(mapped4.mapped, 'parameters', lambda measured, rng, code, vdd: loop4.first)
    monkeypatch.setattr(mapped4, 'second_at', lambda corner, found2: (None, loop4.second))
    corner = SimpleNamespace(vdd=1.62, folder=Path('unused'))
    bits, amplitude = mapped4.tone4(corner, {'rng': 1, 'code': 17}, {'rng': 1, 'code': 20})
    assert len(bits) == mapped4.KEPT
    assert amplitude == pytest.approx(0.5, abs=0.05)
    with pytest.raises(KeyError):
        mapped4.tone4(corner, {'code': 17}, {'rng': 1, 'code': 20})
