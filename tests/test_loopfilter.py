from dataclasses import replace

import numpy as np
import pytest

from model import circuit, loopfilter
from model.resonance import FINE_POINTS, FINE_SPAN, damping

W0 = 2 * np.pi * circuit.FS / 4
PERIOD = circuit.PERIOD


def ideal(**changes):
    """Ideal amplifiers, no Rz, no loss, no summing-node pole, resonance on fs/4."""
    c = 1 / (W0 * circuit.R_LOOP)
    return replace(loopfilter.Parameters(c1=c, c2=c, a0_1=1e6, ugf_1=1e13, a0_2=1e6, ugf_2=1e13, r_z=0.0, c_sum=1e-18), **changes)


def fine_grid(centre):
    return np.linspace(centre - FINE_SPAN, centre + FINE_SPAN, FINE_POINTS)


def test_design_takes_each_bank_its_half_of_the_code():
    parameters = loopfilter.design(1, 17)
    assert parameters.c1 == pytest.approx(114 * circuit.C_UNIT)
    assert parameters.c2 == pytest.approx(113 * circuit.C_UNIT)
    assert loopfilter.design(0, 0).c1 == pytest.approx(65 * circuit.C_UNIT)
    with pytest.raises(ValueError):
        loopfilter.design(2, 17)


@pytest.mark.parametrize('change', [{'c1': -1e-12}, {'r_dac': float('nan')}, {'r_z': -1.0},
                                    {'vdd': 0.0}, {'a0_1': 'high'}])
def test_parameters_reject_bad_values(change):
    with pytest.raises(ValueError):
        replace(loopfilter.design(1, 17), **change)


def test_ideal_response_matches_closed_form():
    p = ideal(c2=1.3 / (W0 * circuit.R_LOOP), c_sum=85e-15)
    frequency = np.array([0.5e6, 1.2e6, 3.1e6, 5e6])
    s = 2j * np.pi * frequency
    v1 = s / (p.r_input * p.c1 * (s ** 2 + 1 / (p.r_f * p.r_2 * p.c1 * p.c2)))
    parallel = p.r_a * p.r_d / (p.r_a + p.r_d)
    total = -v1 * p.r_d / (p.r_a + p.r_d) / (1 + s * p.c_sum * parallel)
    assert np.allclose(loopfilter.frequency_response(p, frequency, 'v1'), v1, rtol=1e-4, atol=0)
    assert np.allclose(loopfilter.frequency_response(p, frequency, 'sum'), total, rtol=1e-4, atol=0)


@pytest.mark.parametrize('g_loss', [4e-8, -9e-8])
def test_loss_conductance_sets_signed_damping(g_loss):
    p = ideal(g_loss=g_loss, c2=1.2 / (W0 * circuit.R_LOOP))
    expected = g_loss * (p.c1 + p.c2) / (p.c1 * p.c2) / (2 * np.pi * loopfilter.pole(p, 2e6)[0])
    assert loopfilter.pole(p, 2e6)[1] == pytest.approx(expected, rel=1e-3)
    centre = loopfilter.pole(p, 2e6)[0]
    grid = fine_grid(centre + 1.3e3)
    response = loopfilter.frequency_response(p, grid, 'v1')
    assert damping(grid, response.real, response.imag)[1] == pytest.approx(expected, rel=0.05)


def test_frequency_response_rejects_bad_requests():
    p = loopfilter.design(1, 17)
    with pytest.raises(ValueError, match='output'):
        loopfilter.frequency_response(p, [1e6, 2e6, 3e6], 'v2')
    with pytest.raises(ValueError):
        loopfilter.frequency_response(p, [1e6, 3e6, 2e6], 'v1')
    with pytest.raises(ValueError):
        loopfilter.frequency_response(p, [1e6, np.nan, 3e6], 'sum')


@pytest.mark.parametrize('scale, g_loss', [(1.071, 5e-8), (0.94, -2e-7)])
def test_fit_recovers_scale_and_loss(scale, g_loss):
    base = loopfilter.design(1, 17)
    truth = replace(base, c1=base.c1 * scale, c2=base.c2 * scale, g_loss=g_loss)
    grid = fine_grid(round(loopfilter.pole(truth, 2e6)[0], -3) + 700)
    response = loopfilter.frequency_response(truth, grid, 'v1')
    centre, inverse_q = damping(grid, response.real, response.imag)
    assert (inverse_q > 0) == (g_loss > 0)

    fitted = loopfilter.fit(base, grid, centre, inverse_q)
    assert fitted.c1 == pytest.approx(truth.c1, rel=1e-6)
    assert fitted.c2 == pytest.approx(truth.c2, rel=1e-6)
    assert fitted.g_loss == pytest.approx(g_loss, rel=1e-4)
    assert loopfilter.residue(fitted, grid, response) < 1e-4


def test_fit_raises_when_the_grid_misses_the_resonance():
    base = loopfilter.design(1, 17)
    with pytest.raises(ValueError):
        loopfilter.fit(base, fine_grid(2e6), 2.2e6, 0.01)
    with pytest.raises(ValueError):
        loopfilter.fit(base, fine_grid(2e6), 2e6, np.nan)


def test_residue_reads_the_worst_point_wherever_it_lies():
    p = loopfilter.design(1, 17)
    grid = fine_grid(2.14e6)
    response = loopfilter.frequency_response(p, grid, 'v1')
    assert loopfilter.residue(p, grid, response) == pytest.approx(0, abs=1e-12)
    assert loopfilter.residue(p, grid, 2j * response) == pytest.approx(0, abs=1e-12)
    bump = 0.03 * np.max(np.abs(response))
    for k in (10, 150):
        measured = response.copy()
        measured[k] += bump
        assert 0.9 * bump / np.max(np.abs(measured)) < loopfilter.residue(p, grid, measured) <= 1.01 * bump / np.max(np.abs(measured))


def test_residue_sees_a_resonance_that_has_moved():
    p = loopfilter.design(1, 17)
    grid = fine_grid(2.14e6)
    moved = replace(p, c1=p.c1 * 1.002, c2=p.c2 * 1.002)
    assert loopfilter.residue(p, grid, loopfilter.frequency_response(moved, grid, 'v1')) > 0.1


def test_input_scale_reads_gain_and_phase():
    p = loopfilter.design(1, 17)
    grid = fine_grid(2.14e6)
    response = loopfilter.frequency_response(p, grid, 'v1')
    factor = 0.8 * np.exp(-1j * np.radians(8))
    assert loopfilter.input_scale(p, grid, factor * response) == pytest.approx(factor, rel=1e-9)
    assert loopfilter.input_scale(p, grid, response / factor) == pytest.approx(1 / factor, rel=1e-9)
    assert 20 * np.log10(abs(loopfilter.input_scale(p, grid, 2 * response))) == pytest.approx(6.02, abs=0.01)


def test_residue_rejects_garbled_measurement():
    p = loopfilter.design(1, 17)
    grid = fine_grid(2e6)
    response = loopfilter.frequency_response(p, grid, 'v1')
    with pytest.raises(ValueError):
        loopfilter.residue(p, grid, response[:-1])
    response[7] = np.nan
    with pytest.raises(ValueError):
        loopfilter.residue(p, grid, response)
    with pytest.raises(ValueError):
        loopfilter.residue(p, grid, np.zeros(len(grid)))


def test_pulse_response_of_ideal_loop_is_half_resonator_half_direct():
    p = ideal()
    time = np.arange(7) * PERIOD
    response = loopfilter.pulse_response(p, time, 1.5 * PERIOD - 0.1e-9, 0.2e-9, PERIOD, 1)
    direct = p.r_a / (p.r_a + p.r_d) * p.vdd
    resonator = p.r_d / (p.r_a + p.r_d) * p.vdd * circuit.R_LOOP / p.r_dac * np.sin(np.pi / 4)
    assert response[:2] == pytest.approx([0, 0], abs=1e-9)
    assert response[2] == pytest.approx(direct + resonator, rel=2e-3)
    assert response[4] == pytest.approx(-2 * resonator, rel=2e-3)
    inverted = loopfilter.pulse_response(p, time, 1.5 * PERIOD - 0.1e-9, 0.2e-9, PERIOD, -1)
    assert np.allclose(inverted, -response, rtol=0, atol=1e-12)


def test_pulse_response_rejects_bad_pulses():
    p = loopfilter.design(1, 17)
    time = np.arange(7) * PERIOD
    with pytest.raises(ValueError):
        loopfilter.pulse_response(p, time, 1.5 * PERIOD, PERIOD, PERIOD, 1)
    with pytest.raises(ValueError):
        loopfilter.pulse_response(p, time, 1.5 * PERIOD, 0.2e-9, PERIOD, 2)
    with pytest.raises(ValueError):
        loopfilter.pulse_response(p, time[::-1], 1.5 * PERIOD, 0.2e-9, PERIOD, 1)
