import csv
import json
from pathlib import Path

import pytest

from model import calsweep
from model.search import QUARTER, TOP, bank_law

CASES = Path(__file__).resolve().parent / 'cases'


def linear_law(rng, code):
    """Resonance falling 0.2% a code, on fs/4 at code 40 of either range."""
    return QUARTER * (1 + 0.002 * (40 - code))


def table(law):
    return {(rng, code): law(rng, code) for rng in (0, 1) for code in range(TOP + 1)}


def write_law(path, law):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, 'w', newline='') as handle:
        out = csv.writer(handle)
        out.writerow(calsweep.LAW_HEADER)
        for (rng, code), frequency in sorted(table(law).items()):
            out.writerow([rng, code, f'{frequency:.3f}'])


def write_run(folder, law, corner, temperature, pulling):
    write_law(folder / 'law.csv', law)
    (folder / 'search.json').write_text(json.dumps(
        {'corner': corner, 'temperature_c': temperature, 'rng': 0, 'code': 40, 'pulling': pulling, 'error_ac': 0.0}))


def test_factors_are_the_fixed_list():
    assert len(calsweep.FACTORS) == 181
    assert calsweep.FACTORS[0] == 0.80 and calsweep.FACTORS[-1] == 1.25
    assert calsweep.FACTORS[1] - calsweep.FACTORS[0] == pytest.approx(0.0025)


@pytest.mark.parametrize('factor, pulling, code, error', [
    (1.0, 0.0, 40, 0.0),
    (1.01, 0.0, 35, 0.0),
    (0.99, 0.0, 45, 0.0),
    (1.0, 0.002, 41, -0.002),
    (1.0, -0.002, 39, 0.002),
])
def test_die_lands_on_the_known_code(factor, pulling, code, error):
    rng, landed, found, margin, flag = calsweep.die(table(linear_law), pulling, factor)
    assert (rng, landed, margin, flag) == (0, code, code, False)
    assert found == pytest.approx(linear_law(0, code) / factor / QUARTER - 1, abs=1e-12)
    assert found == pytest.approx(error, abs=2e-4)


@pytest.mark.parametrize('factor', [0.5, 3.0])
def test_die_beyond_the_banks_raises_cal_err(factor):
    *_, margin, flag = calsweep.die(table(linear_law), 0.0, factor)
    assert flag


def test_bank_law_sweep_holds_the_search_figures():
    rows = calsweep.sweep({27.0: (table(bank_law(1.0, pulling=0.0)), 0.0015)}, factors=(0.9, 1.0, 1.1))
    assert [row[:2] for row in rows] == [(27.0, 0.9), (27.0, 1.0), (27.0, 1.1)]
    assert all(abs(row[4]) < 0.4 and row[5] >= 4 and not row[6] for row in rows)


ROWS = [(27.0, 0.80, 0, 0, 1.5, 0, True),
        (27.0, 0.90, 0, 30, -0.31, 30, False),
        (27.0, 1.00, 1, 17, 0.22, 17, False),
        (27.0, 1.25, 1, 120, -0.45, 6, False),
        (-40.0, 1.00, 1, 60, 0.05, 60, False),
        (-40.0, 1.2475, 1, 126, -2.0, 0, True)]


@pytest.mark.parametrize('rows', [ROWS, ROWS[::-1]])
def test_summary_picks_the_worst_in_either_order(rows):
    found = calsweep.summaries(rows)
    assert found[27.0] == {'error_low_pct': -0.45, 'error_high_pct': 1.5, 'least_margin': 6,
                           'cal_err_factors': [0.80]}
    assert found[-40.0] == {'error_low_pct': -2.0, 'error_high_pct': 0.05, 'least_margin': 60,
                            'cal_err_factors': [1.2475]}
    assert found[None]['error_low_pct'] == -2.0 and found[None]['least_margin'] == 6


def test_summary_of_dies_that_all_raise_cal_err():
    assert calsweep.summary([ROWS[0]])['least_margin'] is None
    with pytest.raises(ValueError, match='no dies'):
        calsweep.summary([])


def test_spans_join_neighbouring_factors():
    assert calsweep.spans([0.805, 0.80, 0.8025, 1.0]) == '0.8000 to 0.8050, 1.0000'
    assert calsweep.spans([]) == 'none'


def test_runs_are_found_by_temperature(tmp_path):
    for name, corner, temperature in (('a', 'tt', 27.0), ('b', 'tt', -40.0), ('c', 'tt', 125.0),
                                      ('d', 'ss_cold', -40.0)):
        write_run(tmp_path / name, linear_law, corner, temperature, 0.001)
    runs = calsweep.load_runs(tmp_path)
    assert sorted(runs) == [-40.0, 27.0, 125.0]
    assert runs[27.0][1] == 0.001 and runs[27.0][0][0, 40] == pytest.approx(QUARTER)


def test_missing_or_doubled_runs_raise(tmp_path):
    write_run(tmp_path / 'a', linear_law, 'tt', 27.0, 0.001)
    with pytest.raises(ValueError, match='no law run at tt and -40, 125 C'):
        calsweep.load_runs(tmp_path)
    write_run(tmp_path / 'b', linear_law, 'tt', 27.0, 0.001)
    with pytest.raises(ValueError, match='two law runs'):
        calsweep.load_runs(tmp_path)


@pytest.mark.parametrize('name, message', [
    ('long_law_short.csv', 'codes missing'),
    ('long_law_garbled.csv', 'out of the ranges'),
    ('absent.csv', 'no law'),
])
def test_garbled_law_raises(name, message):
    with pytest.raises(ValueError, match=message):
        calsweep.read_law(CASES / name)


@pytest.mark.parametrize('change, message', [
    (lambda lines: ['rng,code,frequency'] + lines[1:], 'header'),
    (lambda lines: lines + [lines[5]], 'twice'),
    (lambda lines: lines[:3] + ['0,2,-1'] + lines[4:], 'no positive resonance'),
    (lambda lines: lines[:3] + ['0,2,nan'] + lines[4:], 'no positive resonance'),
    (lambda lines: lines[:3] + ['0,2,2 MHz'] + lines[4:], 'line 4'),
])
def test_edited_law_raises(tmp_path, change, message):
    write_law(tmp_path / 'law.csv', linear_law)
    lines = (tmp_path / 'law.csv').read_text().splitlines()
    (tmp_path / 'law.csv').write_text('\n'.join(change(lines)) + '\n')
    with pytest.raises(ValueError, match=message):
        calsweep.read_law(tmp_path / 'law.csv')


def test_search_record_is_read_and_checked():
    assert calsweep.read_search(CASES / 'long_search.json')['pulling'] == 0.0015
    with pytest.raises(ValueError, match='pulling'):
        calsweep.read_search(CASES / 'long_search_garbled.json')


def test_sweep_file_round_trip_and_garbled(tmp_path):
    calsweep.write(ROWS, tmp_path / 'sweep.csv')
    expected = [(t, f, r, c, pytest.approx(e), m, x) for t, f, r, c, e, m, x in ROWS]
    assert calsweep.read(tmp_path / 'sweep.csv') == expected
    with pytest.raises(ValueError, match='line 3'):
        calsweep.read(CASES / 'long_calsweep_garbled.csv')


def test_main_writes_every_die(tmp_path, capsys):
    for name, temperature in (('cold', -40.0), ('room', 27.0), ('hot', 125.0)):
        write_run(tmp_path / 'laws' / name, linear_law, 'tt', temperature, 0.0)
    calsweep.main(tmp_path / 'laws', tmp_path / 'calsweep.csv')
    rows = calsweep.read(tmp_path / 'calsweep.csv')
    assert len(rows) == 3 * len(calsweep.FACTORS)
    assert (27.0, 1.0, 0, 40) == rows[calsweep.FACTORS.index(1.0) + len(calsweep.FACTORS)][:4]
    printed = capsys.readouterr().out
    assert 'all: error' in printed and 'cal_err at RC' in printed


def test_a_missing_law_beside_its_search_raises(tmp_path):
    write_run(tmp_path / 'a', linear_law, 'tt', 27.0, 0.001)
    (tmp_path / 'a' / 'law.csv').unlink()
    with pytest.raises(ValueError, match='no law'):
        calsweep.load_runs(tmp_path)
