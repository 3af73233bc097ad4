import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / 'cases'
sys.path.insert(0, str(CASES.parent.parent / 'benches'))
import calib_flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_clean_route():
    assert calib_flow.route_violations(case('calib_flow_route.log'), case('calib_flow_route_clean_drc.rpt')) == 0


def test_violations_left():
    log, report = case('calib_flow_route_left.log'), case('calib_flow_route_left_drc.rpt')
    assert calib_flow.route_violations(log, report) == 3


def test_report_disagrees_with_log():
    with pytest.raises(ValueError, match='DRC report lists 0'):
        calib_flow.route_violations(case('calib_flow_route_left.log'), '')


def test_route_log_without_count():
    log = '\n'.join(line for line in case('calib_flow_route.log').splitlines() if 'DRT-0199' not in line)
    with pytest.raises(ValueError, match='DRT-0199'):
        calib_flow.route_violations(log, '')


def test_route_not_completed():
    log = case('calib_flow_route.log').replace('Complete detail routing', '')
    with pytest.raises(ValueError, match='completed'):
        calib_flow.route_violations(log, '')


def test_corner_timing():
    timing = calib_flow.corner_timing(case('calib_flow_timing.log'))
    assert timing == {'setup': 48.9155, 'hold': 0.1903, 'cells': 618, 'area': pytest.approx(13295.2512)}


def test_negative_slack_keeps_its_sign():
    text = case('calib_flow_timing.log').replace('worst slack min 0.1903', 'worst slack min -0.0420')
    assert calib_flow.corner_timing(text)['hold'] == -0.042


@pytest.mark.parametrize('line', ['worst slack max 48.9155', 'worst slack min 0.1903', 'cells 618'])
def test_missing_line(line):
    with pytest.raises(ValueError):
        calib_flow.corner_timing(case('calib_flow_timing.log').replace(line, ''))


def test_garbled_slack():
    with pytest.raises(ValueError, match='unparsed'):
        calib_flow.corner_timing(case('calib_flow_timing.log').replace('max 48.9155', 'max 48.9.155'))


def test_unconstrained_slack():
    with pytest.raises(ValueError, match='no constrained path'):
        calib_flow.corner_timing(case('calib_flow_timing.log').replace('max 48.9155', 'max 1.0000e+30'))


def test_incomplete_constraints():
    text = case('calib_flow_timing.log').replace(
        'check_setup begin\n', 'check_setup begin\nWarning: There are 12 unconstrained endpoints.\n')
    with pytest.raises(ValueError, match='unconstrained endpoints'):
        calib_flow.corner_timing(text)


def test_check_setup_section_missing():
    with pytest.raises(ValueError, match='check_setup'):
        calib_flow.corner_timing(case('calib_flow_timing.log').replace('check_setup end', ''))


def test_session_error():
    with pytest.raises(ValueError, match='error'):
        calib_flow.corner_timing('[ERROR STA-0001] cannot read\n' + case('calib_flow_timing.log'))


def test_flow_variables():
    names = ['RESULTS_DIR', 'SLOW_LIB_FILES']
    found = calib_flow.parse_variables(case('calib_flow_variables.log'), names)
    assert found['RESULTS_DIR'] == '/work/build/flow/results/sky130hd/calib/base'
    assert found['SLOW_LIB_FILES'].endswith('sky130_fd_sc_hd__ss_100C_1v60.lib')


def test_flow_variable_missing():
    with pytest.raises(RuntimeError, match='FAST_LIB_FILES'):
        calib_flow.parse_variables(case('calib_flow_variables.log'), ['FAST_LIB_FILES'])
