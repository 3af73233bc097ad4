from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from model import circuit, loopfilter, mapped, spectrum
from model.resonance import damping

PERIOD = circuit.PERIOD
START, EDGE = 1.5 * PERIOD + 1e-9, 0.2e-9


def transistor_pulses(parameters, scale=(1.0, 1.0), bump=(0.0, 0.0)):
    """Pulse runs as the mapping returns them, made from the model itself; bump adds a fraction
    of the first sample at 4 Ts to each polarity."""
    time = np.arange(1001) * 1e-9
    waves = []
    for polarity, factor, extra in zip((1, -1), scale, bump):
        wave = factor * loopfilter.pulse_response(parameters, time, START, EDGE, PERIOD, polarity)
        first = np.interp(2 * PERIOD, time, wave)
        wave = wave + extra * abs(first) * (np.abs(time - 4 * PERIOD) < 1.5e-9)
        waves.append(wave)
    return SimpleNamespace(pulse_time=time, pulse=np.array(waves), pulse_start=START, pulse_edge=EDGE,
                           pulse_width=PERIOD)


def test_pulse_error_of_the_model_itself_is_nil():
    p = loopfilter.design(1, 17)
    assert mapped.pulse_error(p, transistor_pulses(p)) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize('bump', [(0.03, 0.05), (0.05, 0.03)])
def test_pulse_error_reads_the_worse_polarity(bump):
    p = loopfilter.design(1, 17)
    assert mapped.pulse_error(p, transistor_pulses(p, bump=bump)) == pytest.approx(0.05, rel=0.02)


def test_pulse_error_sees_a_factor_of_two():
    p = loopfilter.design(1, 17)
    assert mapped.pulse_error(p, transistor_pulses(p, scale=(2.0, 1.0))) > 0.45


def test_pulse_of_the_wrong_sign_raises():
    p = loopfilter.design(1, 17)
    with pytest.raises(ValueError, match='polarity'):
        mapped.pulse_error(p, transistor_pulses(p, scale=(-1.0, 1.0)))


def test_columns_cover_placements_phases_duties_and_offsets():
    frequency, phase, duty, offset, labels = mapped.columns()
    assert len(labels) == len(set(labels)) == 9 * 4 * 2 * 2
    assert set(duty) == {0.48, 0.52}
    assert set(offset) == {mapped.OFFSET, -mapped.OFFSET}
    assert mapped.OFFSET >= 3 * 2.69e-3
    assert np.all(np.isin(spectrum.placements(), frequency))


def test_figures_of_a_short_ideal_run():
    # a fitted-looking loop over 2^12 samples: every figure present and of the right order
    p = replace(loopfilter.design(1, 17), c1=loopfilter.design(1, 17).c1 * 1.07,
                c2=loopfilter.design(1, 17).c2 * 1.07)
    samples = 2 ** 12
    found = mapped.figures(p, 200e-9, samples=samples, settle=256,
                           placements=spectrum.placements(samples=samples))
    assert 30 < found['sndr_db'] <= found['sndr_best_db']
    assert 0 < found['modulus_margin'] < 0.5
    assert found['margin_duty'] in mapped.DUTIES
    assert found['unity_margin'] == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize('skew', [0.01, -0.01])
def test_parameters_recover_a_known_loop(skew):
    truth = replace(loopfilter.design(1, 17), c1=loopfilter.design(1, 17).c1 * 1.07,
                    c2=loopfilter.design(1, 17).c2 * 1.07, g_loss=-2e-8, dac_skew=skew,
                    delay_rise=0.6e-9, delay_fall=0.5e-9)
    centre = loopfilter.pole(truth, 2e6)[0]
    grid = np.linspace(centre - 8e3, centre + 8e3, 161)
    response = loopfilter.frequency_response(truth, grid, 'v1')
    resonance, inverse_q = damping(grid, response.real, response.imag)
    measured = transistor_pulses(truth)
    measured.pulse_first = [np.interp(2 * PERIOD, measured.pulse_time, wave) for wave in measured.pulse]
    measured.resonance_frequency, measured.resonance, measured.damping = grid, resonance, inverse_q
    measured.amplifier_gain = (truth.a0_1, truth.a0_2)
    measured.amplifier_unity = (truth.ugf_1, truth.ugf_2)
    measured.dac_delay = (truth.delay_rise, truth.delay_fall)

    fitted = mapped.parameters(measured, 1, 17, truth.vdd)
    assert fitted.dac_skew == pytest.approx(skew, rel=1e-3)
    assert fitted.c1 == pytest.approx(truth.c1, rel=1e-5)
    assert fitted.g_loss == pytest.approx(truth.g_loss, rel=1e-3)
    assert mapped.pulse_error(fitted, measured) < 1e-4
    assert loopfilter.residue(fitted, grid, response) < 1e-4
