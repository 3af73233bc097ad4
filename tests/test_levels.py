from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from benches import levels
from model import loopfilter, mapped, spectrum

CASES = Path(__file__).resolve().parent / 'cases'
SAMPLES = 2 ** 12


def short_loop():
    start = loopfilter.design(1, 17)
    return replace(start, c1=start.c1 * 1.07, c2=start.c2 * 1.07)


def short_figures(**level):
    return mapped.figures(short_loop(), 200e-9, samples=SAMPLES, settle=256,
                          placements=spectrum.placements(samples=SAMPLES), **level)


def test_levels_run_from_minus_60_to_0_dbfs_in_5_db_steps():
    assert levels.LEVELS_DBFS == tuple(range(-60, 1, 5))
    assert len(levels.LEVELS_DBFS) == 13


def test_fraction_of_full_scale():
    assert levels.fraction(0) == 1.0
    assert levels.fraction(-20) == pytest.approx(0.1)
    assert levels.fraction(-60) == pytest.approx(0.001)
    assert levels.fraction(20 * np.log10(mapped.LEVEL)) == pytest.approx(mapped.LEVEL)


def test_tags_name_the_level():
    assert [levels.tag(level) for level in (-60, -5, 0)] == ['m60dbfs', 'm5dbfs', '0dbfs']


def test_figures_default_to_the_model_bench_level():
    assert short_figures() == short_figures(level=mapped.LEVEL)


@pytest.mark.parametrize('level', [0.1, 0.5, 1.0])
def test_level_sets_the_source_amplitude(monkeypatch, level):
    taken = []

    def record(parameters, samples, frequency, amplitude, *rest):
        taken.append(amplitude)
        raise ValueError('stop after the amplitude')
    monkeypatch.setattr(mapped.loop, 'simulate', record)
    with pytest.raises(ValueError, match='stop'):
        short_figures(level=level)
    assert taken == [pytest.approx(level * 0.556 * short_loop().vdd)]


def test_sndr_falls_with_the_input_level():
    # the lowest column moves by more than the level (26 dB for these 20 dB on this short run)
    loud = short_figures(level=levels.fraction(-6))['sndr_db']
    quiet = short_figures(level=levels.fraction(-26))['sndr_db']
    assert 15 < loud - quiet < 35


@pytest.mark.parametrize('level', [0.0, -0.5, float('nan')])
def test_figures_reject_a_level_that_is_not_a_fraction(level):
    with pytest.raises(ValueError, match='input level'):
        short_figures(level=level)


def test_a_failed_level_is_kept_with_its_reason(monkeypatch):
    def broken(*_, **__):
        raise ValueError('summing node holds a NaN or an infinite sample')
    monkeypatch.setattr(mapped, 'figures', broken)
    assert levels.at_level((short_loop(), 200e-9, 0)) == (0, None, 'summing node holds a NaN or an infinite sample')


def test_a_figure_that_is_not_a_number_fails_the_level(monkeypatch):
    monkeypatch.setattr(mapped, 'figures', lambda *_, **__: {'sndr_db': float('nan'), 'sndr_best_db': 1.0,
                                                              'k_eff': 1.0, 'modulus_margin': 0.3})
    level, figures, reason = levels.at_level((short_loop(), 200e-9, -5))
    assert (level, figures) == (-5, None) and 'not a number' in reason


def test_levels_file_round_trip(tmp_path):
    good = {'sndr_db': 44.0, 'sndr_best_db': 50.0, 'k_eff': 3.0, 'modulus_margin': 0.37}
    levels.write([(-5, good, ''), (0, None, 'overload')], tmp_path / 'levels.csv')
    assert (tmp_path / 'levels.csv').read_text() == (CASES / 'long_levels.csv').read_text().replace(
        '-10,40.0000,47.5000,2.9000,0.3600\n', '')
    assert levels.read(CASES / 'long_levels.csv') == [
        (-10.0, {'sndr_db': 40.0, 'sndr_best_db': 47.5, 'k_eff': 2.9, 'modulus_margin': 0.36}),
        (-5.0, good), (0.0, None)]


@pytest.mark.parametrize('name, message', [('long_levels_garbled.csv', 'line 3'), ('absent.csv', 'no levels'),
                                           ('long_law_short.csv', 'header')])
def test_garbled_levels_raise(name, message):
    with pytest.raises(ValueError, match=message):
        levels.read(CASES / name)


@pytest.mark.parametrize('sndr, verdict', [(44.0, 'met'), (43.99, 'missed'), (50.0, 'met')])
def test_verdict_against_the_row(sndr, verdict):
    assert levels.verdict({'sndr_db': sndr}) == verdict
    assert levels.verdict(None) == 'failed'
