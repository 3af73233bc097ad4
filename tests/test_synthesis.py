from dataclasses import replace

import numpy as np
import pytest

from model import circuit, loop, margin, synthesis

UNIT = circuit.UNIT


def exact():
    weights = synthesis.fewest('v1', synthesis.input_gain())
    assert len(weights) == 1
    return synthesis.resistances(weights[0])


def test_prototype_response_is_one_minus_the_inverse_ntf():
    target = synthesis.one_bit_target(0.2, 12)
    # (1.6 z^-2 + 0.96 z^-4) / (1 + z^-2)^2
    assert np.allclose(target, [0, 0, 1.6, 0, -2.24, 0, 2.88, 0, -3.52, 0, 4.16, 0], rtol=0, atol=1e-12)


def test_notches_sit_at_fs4():
    numerator, _ = synthesis.ntf()
    roots = np.roots(numerator)
    assert np.allclose(np.abs(roots), 1, atol=1e-6)
    assert np.allclose(np.abs(np.angle(roots)), np.pi / 2, atol=1e-6)

    # the same NTF from the ideal circuit's own one-bit response, at the gain that scales it to the prototype
    ideal = synthesis.ideal(exact()['v2'], exact()['v3'], exact()['T3'])
    system = loop.one_bit_response(ideal, 0.5)
    scale = loop.impulse(system, 3)[2] / synthesis.one_bit_target()[2]
    ntf = margin.noise_transfer(system, 1 / scale)
    assert margin.magnitude(ntf, [np.pi / 2])[0] < 1e-4
    assert margin.magnitude(ntf, [0.0, np.pi]) == pytest.approx([4 / 1.44, 4 / 1.44], rel=1e-4)


def test_normalised_loop_matches_the_prototype_exactly():
    weights, miss = synthesis.realise('v1', 0.365, ('v1', 'v2', 'v3'))
    assert miss < 1e-9
    assert weights == pytest.approx({'v1': 1.1314, 'v2': -0.1131, 'v3': 0.7893, 'T3': 0.7531}, abs=2e-4)


def test_fewest_branches_leave_v4_out_and_feeding_from_v2_needs_it():
    gain = synthesis.input_gain()
    assert [sorted(w) for w in synthesis.fewest('v1', gain)] == [['T3', 'v1', 'v2', 'v3']]
    assert [sorted(w) for w in synthesis.fewest('v2', gain)] == [['T3', 'v1', 'v2', 'v4']]


def test_ideal_circuit_loop_reads_the_prototype_samples():
    r = exact()
    response = synthesis.one_bit(synthesis.ideal(r['v2'], r['v3'], r['T3']))
    target = synthesis.one_bit_target()
    assert response[2] > 0
    # amplifiers of 120 dB leave a few 1e-4 by 23 Ts
    assert np.allclose(response / response[2], target / target[2], rtol=0, atol=5e-4)
    assert synthesis.one_bit_error(response, target) < 1e-4


def test_branch_signs_and_units():
    r = exact()
    # Rb crossed, Rc straight, both on Ra's scale; Rd from the DAC levels' ratio
    assert r['v2'] / UNIT == pytest.approx(-80.0, abs=0.05)
    assert r['v3'] / UNIT == pytest.approx(11.43, abs=0.05)
    assert r['T3'] / UNIT == pytest.approx(53.8, abs=0.05)
    assert circuit.R_B == 80 * UNIT and circuit.R_C == 12 * UNIT


def test_whole_units_pass_the_check():
    response = synthesis.one_bit(synthesis.ideal(-circuit.R_B, circuit.R_C))
    assert synthesis.one_bit_error(response, synthesis.one_bit_target()) < synthesis.TOLERANCE


def _wrong():
    base = synthesis.ideal(-circuit.R_B, circuit.R_C)
    first, second = base.first, base.second
    yield 'Rb doubled', synthesis.ideal(-2 * circuit.R_B, circuit.R_C)
    yield 'Rb halved', synthesis.ideal(-circuit.R_B / 2, circuit.R_C)
    yield 'Rc doubled', synthesis.ideal(-circuit.R_B, 2 * circuit.R_C)
    yield 'Rc halved', synthesis.ideal(-circuit.R_B, circuit.R_C / 2)
    yield 'Rb straight', synthesis.ideal(circuit.R_B, circuit.R_C)
    yield 'Rc crossed', synthesis.ideal(-circuit.R_B, -circuit.R_C)
    yield 'Ra doubled', replace(base, first=replace(first, r_a=2 * first.r_a))
    yield 'Rd halved', replace(base, first=replace(first, r_d=first.r_d / 2))
    yield 'Rin2 doubled', replace(base, second=replace(second, r_input=2 * second.r_input))


@pytest.mark.parametrize('name, parameters', list(_wrong()), ids=[name for name, _ in _wrong()])
def test_a_factor_of_two_or_a_wrong_sign_fails_the_check(name, parameters):
    response = synthesis.one_bit(parameters)
    assert synthesis.one_bit_error(response, synthesis.one_bit_target()) > synthesis.TOLERANCE


def test_one_bit_check_rejects_short_or_garbled_input():
    target = synthesis.one_bit_target()
    with pytest.raises(ValueError):
        synthesis.one_bit_error(target[:8], target)
    with pytest.raises(ValueError):
        synthesis.one_bit_error(np.zeros(12), target)
    garbled = target.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        synthesis.one_bit_error(garbled, target)
    assert synthesis.one_bit_error(-target, target) >= 2


def test_ideal_loop_converts_at_65_db_within_the_swing():
    sndr, peaks = synthesis.ideal_figures(synthesis.ideal(-circuit.R_B, circuit.R_C))
    assert sndr >= 65
    assert set(peaks) == {'v1', 'v2', 'v3', 'v4'}
    assert max(peaks.values()) <= synthesis.SWING
    # every output swings: none is a dead state
    assert min(peaks.values()) > 0.5 * synthesis.SWING


def test_one_unit_less_of_rc_breaks_the_swing():
    _, peaks = synthesis.ideal_figures(synthesis.ideal(-circuit.R_B, circuit.R_C - UNIT))
    assert max(peaks.values()) > synthesis.SWING


def test_whole_unit_neighbours():
    assert synthesis._neighbours(-80.0000001) == [-80.0]
    assert synthesis._neighbours(11.43) == [11.0, 12.0]
