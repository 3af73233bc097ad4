import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / 'cases'
sys.path.insert(0, str(CASES.parent.parent / 'benches'))
import calib_reset  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_clean_run():
    assert calib_reset.unknown_outputs(case('calib_reset_clean.log')) == 0


def test_unknown_count():
    assert calib_reset.unknown_outputs(case('calib_reset_count_unknown.log')) == 12


@pytest.mark.parametrize('line', ['checks = 44', 'unknown = 0'])
def test_unfinished_run(line):
    with pytest.raises(ValueError, match='did not finish'):
        calib_reset.unknown_outputs(case('calib_reset_clean.log').replace(line, ''))


def test_no_checks():
    with pytest.raises(ValueError, match='no checks'):
        calib_reset.unknown_outputs(case('calib_reset_clean.log').replace('checks = 44', 'checks = 0'))


def test_garbled_count():
    with pytest.raises(ValueError):
        calib_reset.unknown_outputs(case('calib_reset_clean.log').replace('unknown = 0', 'unknown = x'))
