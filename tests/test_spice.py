import pytest

from model.spice import Corner, SimulationError, check_log


def test_log_errors_raise():
    check_log('Note: all fine\nWarning: a minor thing\n')
    with pytest.raises(SimulationError):
        check_log('Error: unknown subckt: x1 a b foo\n')
    with pytest.raises(SimulationError):
        check_log('doAnalyses: TRAN:  Timestep too small\n')


def test_corner_outside_signoff():
    with pytest.raises(SimulationError):
        Corner({})
    with pytest.raises(SimulationError):
        Corner({'SIGNOFF_CORNER': 'tt', 'SIGNOFF_HEADER': 'h', 'SIGNOFF_NETLIST': 'n', 'SIGNOFF_DIR': '.',
                'SIGNOFF_VDD': 'high'})
