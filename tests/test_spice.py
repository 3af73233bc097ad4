import pytest

from model.spice import Corner, SimulationError, check_log, one, parse_figures


def test_parse_figures():
    text = 'Circuit: x\ngain_db = 63.2\nugf=1.2e8\nnoise_pa_rthz = -4.5e-1\nnot a figure = abc\ngain_db = 61\n'
    figures = parse_figures(text)
    assert figures['gain_db'] == [63.2, 61.0]
    assert figures['ugf'] == [1.2e8]
    assert figures['noise_pa_rthz'] == [-0.45]
    assert 'not' not in figures


def test_one_needs_exactly_one():
    figures = parse_figures('a = 1\nb = 2\nb = 3\n')
    assert one(figures, 'a') == 1.0
    with pytest.raises(SimulationError):
        one(figures, 'b')
    with pytest.raises(SimulationError):
        one(figures, 'c')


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
