import struct

import pytest

from benches import calib_bench as bench
from model.search import QUARTER, bank_law

GOOD = 'done 21760\nshow 1 17 0 1 0 1022\nend\n'


def test_parse_known_lines():
    assert bench.parse(GOOD) == [('done', 21760), ('show', {'rng': 1, 'code': 17, 'osc_en': 0, 'done': 1,
                                                             'cal_err': 0, 'count': 1022})]
    assert bench.parse('timeout 22016\nend\n') == [('timeout', 22016)]


@pytest.mark.parametrize('garbled', [
    '',
    'done 21760\nshow 1 17 0 1 0 1022\n',
    'done 21760\nshow 1 17 0 1 0\nend\n',
    'done 21760\nshow 1 17 0 1 x 1022\nend\n',
    'done\nend\n',
    'error unknown step jump\nend\n',
    'VCD info: dumpfile\ndone 21760\nend\n',
    'done 21760\nend\nshow 1 17 0 1 0 1022\n',
])
def test_parse_rejects_garbled_output(garbled):
    with pytest.raises(ValueError):
        bench.parse(garbled)


def test_reference_at_a_known_die():
    # code 17 of range 1 counts 1026 and its neighbour 18 counts 1022: 17 stays, and count is the last window's
    outputs, clocks = bench.reference(bank_law(1.0))
    assert outputs == {'rng': 1, 'code': 17, 'osc_en': 0, 'done': 1, 'cal_err': 0, 'count': 1022}
    assert clocks == 1024 + 9 * (256 + 2048)


def test_reference_without_the_neighbour_window():
    outputs, clocks = bench.reference(bank_law(0.66))
    assert (outputs['rng'], outputs['code'], outputs['cal_err']) == (1, 126, 1)
    assert clocks == 1024 + 8 * (256 + 2048)


def test_reference_flags_a_dead_oscillator():
    outputs, _ = bench.reference(lambda rng, code: 1.0)
    assert (outputs['code'], outputs['cal_err'], outputs['count']) == (1, 1, 0)


def test_law_words_hold_doubles_by_range_and_code():
    words = bench.law_words([lambda rng, code: QUARTER * (1 + rng) + code])
    assert len(words) == bench.LAWS * 256
    assert struct.unpack('>d', bytes.fromhex(words[5]))[0] == QUARTER + 5
    assert struct.unpack('>d', bytes.fromhex(words[128 + 3]))[0] == 2 * QUARTER + 3
    assert words[127] == words[126]
    assert words[256:] == words[:256]


def case_at(law):
    case = bench.Case('known', law)
    case.reset()
    case.finish()
    return case


def test_misses_none_on_the_expected_lines():
    assert bench.misses(case_at(bank_law(1.0)), bench.parse(GOOD)) == []


def test_misses_name_each_wrong_output():
    found = bench.misses(case_at(bank_law(1.0)), bench.parse('done 21760\nshow 1 18 0 1 1 1022\nend\n'))
    assert found == ['line 2: code 18 against 17', 'line 2: cal_err 1 against 0']


def test_misses_a_late_done_and_a_missing_line():
    assert bench.misses(case_at(bank_law(1.0)), bench.parse('done 21761\nend\n')) == [
        '1 lines against 2', 'line 1: done after 21761 clocks against 21760']


def test_misses_a_timeout():
    assert bench.misses(case_at(bank_law(1.0)), bench.parse('timeout 22016\nend\n')) != []


def test_report_counts_each_failing_case_once():
    lines, failures, broken = bench.report([('a', [], True), ('b', ['code 18 against 17', 'count'], True),
                                            ('c', ['timeout'], False)])
    assert lines == ['miss b: code 18 against 17; count', 'miss c: timeout']
    assert (failures, broken) == (2, 1)


def test_report_refuses_a_broken_case_without_a_miss():
    with pytest.raises(ValueError):
        bench.report([('a', [], False)])


def test_cases_cover_the_sweep_and_the_ends():
    cases = bench.cases()
    names = [case.name for case in cases]
    assert len(bench.RC_FACTORS) >= 40
    assert min(bench.RC_FACTORS) == 0.70 and max(bench.RC_FACTORS) == 1.42
    assert {'dead', 'beyond_range0_low', 'beyond_range1_high', 'beyond_range1_low_large_plate',
            'override_code', 'override_rng', 'override_osc_en', 'again_after_done'} <= set(names)
    flagged = {case.name for case in cases if any(kind == 'show' and outputs.get('cal_err') == 1
                                                   for kind, outputs in case.expected)}
    assert {'dead', 'count_511', 'beyond_range0_low', 'beyond_range1_high', 'rc_1.7080', 'rc_0.6812',
            'beyond_range1_low_large_plate', 'beyond_range0_high_no_plate'} <= flagged
    assert not {'count_512', 'rc_1.7068', 'rc_0.6818'} & flagged


def test_case_rejects_too_many_laws():
    with pytest.raises(ValueError):
        bench.Case('three', *[bank_law(1.0)] * 3)
