import json
from dataclasses import asdict

import numpy as np
import pytest

from model import circuit, coefficients, loopfilter


class Serial:
    map = staticmethod(lambda function, jobs: [function(job) for job in jobs])


def loops(count=2):
    parameters = loopfilter.design(1, 17)
    return [(f'run{k}', parameters, 1e-7) for k in range(count)]


def test_weights_move_rd_and_add_a_signed_rb():
    p = loopfilter.design(1, 17)
    exact = coefficients.weighted(p, 1.0, 0.0)
    assert exact.r_d == pytest.approx(circuit.R_D_EXACT)
    assert exact.r_a == p.r_a and exact.g_b == 0
    assert coefficients.weighted(p, 2.0, 0.0).r_d == pytest.approx(2 * circuit.R_D_EXACT)
    assert coefficients.weighted(p, 1.0, -0.25).g_b == pytest.approx(-0.25 / p.r_a)
    for alpha, beta in ((0.0, 0.0), (-1.0, 0.0), (np.nan, 0.0), (1.0, np.inf)):
        with pytest.raises(ValueError):
            coefficients.weighted(p, alpha, beta)


def test_rb_path_sign_follows_the_output_it_comes_from():
    p = loopfilter.design(1, 17)
    a, b, _, _ = loopfilter.state_space(coefficients.weighted(p, 1.0, 0.1))
    crossed, _, _, _ = loopfilter.state_space(coefficients.weighted(p, 1.0, -0.1))
    v2, total = loopfilter.STATES.index('v2'), loopfilter.STATES.index('sum')
    assert a[total, v2] == pytest.approx(-0.1 / p.r_a / p.c_sum)
    assert crossed[total, v2] == pytest.approx(0.1 / p.r_a / p.c_sum)
    assert a[total, total] == pytest.approx(crossed[total, total])


def test_load_reads_a_loop_and_rejects_a_garbled_one(tmp_path):
    p = loopfilter.design(1, 17)
    good = tmp_path / 'tt' / 'loop.json'
    good.parent.mkdir()
    good.write_text(json.dumps({'corner': 'tt', 'noise_rms': 2e-7, 'parameters': asdict(p)}))
    name, loaded, density = coefficients.load(good)
    assert (name, loaded, density) == ('tt', p, 2e-7)

    bad = tmp_path / 'bad.json'
    for text in ('{', json.dumps({'noise_rms': 1e-7}), json.dumps({'noise_rms': 1e-7, 'parameters': {'c1': 1}})):
        bad.write_text(text)
        with pytest.raises(ValueError):
            coefficients.load(bad)
    with pytest.raises(ValueError):
        coefficients.load(tmp_path / 'missing.json')


@pytest.mark.parametrize('order', [1, -1])
def test_best_takes_the_largest_margin_that_holds_the_sndr(monkeypatch, order):
    # margin grows with alpha; the SNDR holds up to alpha 1.3 and falls 2 dB at 1.4
    def figures(parameters, density, alpha, beta, samples):
        return (46.0 if alpha <= 1.3 else 44.0) - abs(beta), 0.3 + 0.1 * (alpha - 1) - abs(beta)

    monkeypatch.setattr(coefficients, 'figures', figures)
    search = coefficients.Search(loops(), Serial())
    for alpha in (1.0, 1.2, 1.3, 1.4)[::order]:
        search(alpha, 0.0)
    assert coefficients.best(search) == (1.3, 0.0)
    assert not search.holds(1.4, 0.0)


def test_best_fails_when_nothing_holds(monkeypatch):
    monkeypatch.setattr(coefficients, 'figures', lambda *job: (40.0, 0.3))
    search = coefficients.Search(loops(), Serial())
    search.reference = 45.0
    with pytest.raises(ValueError):
        coefficients.best(search)


@pytest.mark.parametrize('order', [1, -1])
def test_realise_takes_the_largest_margin_whose_neighbours_hold_too(monkeypatch, order):
    # 61 reads high on its own between two misses, so 58 is taken
    sndr = {51: 44.7, 55: 44.6, 56: 45.0, 57: 44.8, 58: 44.6, 59: 44.5, 60: 44.1, 61: 44.9, 62: 44.2}
    margin = {count: 0.30 + 0.01 * (count - 51) for count in sndr}

    def figures(parameters, density, alpha, beta, samples):
        count = round(alpha * 51)
        return sndr[count], margin[count]

    monkeypatch.setattr(coefficients, 'figures', figures)
    units = sorted(sndr)[::order]
    table, chosen = coefficients.realise(loops(), Serial(), units)
    assert chosen == 58
    assert [row[0] for row in table] == units
    assert coefficients.realise(loops(), Serial(), [51, 55, 56, 57])[1] == 56
    with pytest.raises(ValueError):
        coefficients.realise(loops(), Serial(), [55, 56, 57])


def test_realise_finds_nothing_when_every_count_misses(monkeypatch):
    monkeypatch.setattr(coefficients, 'figures', lambda *job: (44.2, 0.4))
    assert coefficients.realise(loops(), Serial(), [51, 52, 53])[1] is None
