from dataclasses import replace

import numpy as np
import pytest
from scipy.signal import cont2discrete, dlsim

from model import circuit, loop, loopfilter
from model.iq import iq_amplitude

W0 = 2 * np.pi * circuit.FS / 4
PERIOD = circuit.PERIOD
CENTRE = circuit.FS / 4


def ideal(**changes):
    """Ideal amplifiers, no Rz, no loss, no summing-node pole, resonance on fs/4."""
    c = 1 / (W0 * circuit.R_LOOP)
    return replace(loopfilter.Parameters(c1=c, c2=c, a0_1=1e6, ugf_1=1e13, a0_2=1e6, ugf_2=1e13, r_z=0.0, c_sum=1e-18), **changes)


def tuned():
    """The design at range 1, code 17 with its resonance and damping moved to 2.0006 MHz and 0.0093."""
    grid = np.linspace(CENTRE - 8e3, CENTRE + 8e3, 161)
    return loopfilter.fit(loopfilter.design(1, 17), grid, 2.0006e6, 0.0093)


def one_bit(parameters, duty=0.5, samples=9):
    return loop.impulse(loop.one_bit_response(parameters, duty), samples)


def test_split_period_matches_a_lossless_resonator():
    w0 = 2 * np.pi * 2.03e6
    a = np.array([[0, -w0], [w0, 0]])
    b = np.array([w0, 0])
    edge = 0.37 * PERIOD
    phi, early, late, _ = loop.split_period(a, b, PERIOD, edge)

    def step(t):
        t = np.maximum(t, 0)
        return np.array([np.sin(w0 * t), 1 - np.cos(w0 * t)])

    levels = [0, 1] + [0] * 20
    state = np.zeros(2)
    for n in range(1, len(levels)):
        state = phi @ state + early * levels[n - 1] + late * levels[n]
        expected = step(n * PERIOD - edge) - step(n * PERIOD - edge - PERIOD)
        assert np.allclose(state, expected, rtol=0, atol=1e-9)


def test_edge_shift_is_the_derivative_of_the_split():
    a, b, _, _ = loopfilter.state_space(loopfilter.design(1, 17))
    dac = b[:, 1] + b[:, 2]
    edge, delta = 0.5 * PERIOD, 1e-12
    _, early, late, shift = loop.split_period(a, dac, PERIOD, edge)
    _, early_later, late_later, _ = loop.split_period(a, dac, PERIOD, edge + delta)
    scale = np.max(np.abs(shift))
    assert np.allclose((early_later - early) / delta, shift, rtol=0, atol=1e-4 * scale)
    assert np.allclose((late_later - late) / delta, -shift, rtol=0, atol=1e-4 * scale)


def test_split_period_rejects_an_edge_outside_the_period():
    a = np.array([[0.0]])
    with pytest.raises(ValueError):
        loop.split_period(a, np.array([1.0]), PERIOD, 1.2 * PERIOD)
    with pytest.raises(ValueError):
        loop.edges(loopfilter.design(1, 17), [0.5, 1.0])


EXACT_RD = circuit.R_D_EXACT


def test_ideal_loop_reads_one_zero_minus_one_zero_one():
    response = one_bit(ideal(r_d=EXACT_RD))
    assert response[2] > 0
    assert loop.one_bit_error(response) < 0.02


def test_design_weights_scale_the_direct_term_alone():
    exact = one_bit(ideal(r_d=EXACT_RD))
    design = one_bit(ideal())
    t3 = EXACT_RD / circuit.R_D
    ratios = design[2:7] / design[2]
    expected = np.array([0.5 + 0.5 * t3, 0, -1, 0, 1]) / (0.5 + 0.5 * t3)
    assert np.allclose(ratios, expected, rtol=0, atol=0.02)
    assert loop.one_bit_error(exact) < loop.one_bit_error(design)


def test_one_bit_check_catches_swapped_dac_and_doubled_rdac():
    p = ideal()
    response = one_bit(p)
    feedback = response - one_bit(replace(p, r_dac=1e18))
    assert loop.one_bit_error(response - 2 * feedback) > 0.5
    assert loop.one_bit_error(-response) > 1
    assert loop.one_bit_error(one_bit(replace(p, r_dac=2 * p.r_dac))) > 0.2


def test_one_bit_check_rejects_short_or_empty_response():
    with pytest.raises(ValueError):
        loop.one_bit_error([0, 0, 1, 0, -1, 0])
    with pytest.raises(ValueError):
        loop.one_bit_error(np.zeros(9))


def test_pulse_response_agrees_with_the_discrete_loop():
    p = replace(tuned(), delay_rise=1.1e-9, delay_fall=1.1e-9)
    discrete = one_bit(p)
    time = np.arange(9) * PERIOD
    pulse = loopfilter.pulse_response(p, time, 1.5 * PERIOD + 1e-9, 0.2e-9, PERIOD, 1)
    assert np.all(np.abs(pulse[2:7] - discrete[2:7]) < 0.01 * discrete[2])
    assert loop.one_bit_error(discrete) < 0.15


def test_sampled_sum_is_the_bits_through_the_one_bit_response():
    p = tuned()
    columns = 3
    bits, sums = loop.simulate(p, 600, np.full(columns, CENTRE), 0.0, np.zeros(columns), np.full(columns, 0.5),
                               np.array([0.0, 0.01, -0.02]), 0.0, 0.0, 1, 0)
    response = one_bit(p, samples=600)
    for k in range(columns):
        assert np.allclose(np.convolve(response, bits[:, k])[:600], sums[:, k], rtol=0, atol=1e-9)


def test_rising_and_falling_bits_keep_their_own_delays():
    p = replace(tuned(), delay_rise=0.5e-9, delay_fall=4e-9)
    bits, sums = loop.simulate(p, 200, np.full(1, CENTRE), 0.0, np.zeros(1), np.full(1, 0.48), np.full(1, 3e-3),
                               0.0, 0.0, 1, 0)
    a, b, c, _ = loopfilter.state_space(p)
    dac = (b[:, 1] + b[:, 2]) * p.vdd
    levels = np.concatenate([[0, 0], bits[:, 0]])
    state = np.zeros(len(a))
    for n in range(199):
        old, new = levels[n], levels[n + 1]
        edge = 0.48 * PERIOD + (p.delay_rise if new > old else p.delay_fall)
        phi, early, late, _ = loop.split_period(a, dac, PERIOD, edge)
        state = phi @ state + early * old + late * new
        assert c[1] @ state == pytest.approx(sums[n + 1, 0], abs=1e-9)


def replay(parameters, bits, duty, steps):
    """Sampled sum of the filter driven by given bits, with the DAC edge of each period at
    duty T plus the rise delay plus that period's step (s)."""
    a, b, c, _ = loopfilter.state_space(parameters)
    dac = (b[:, 1] + b[:, 2]) * parameters.vdd
    levels = np.concatenate([[0, 0], bits])
    sums = np.zeros(len(bits))
    state = np.zeros(len(a))
    for n in range(len(bits) - 1):
        edge = duty * PERIOD + parameters.delay_rise + steps[n]
        phi, early, late, _ = loop.split_period(a, dac, PERIOD, edge)
        state = phi @ state + early * levels[n] + late * levels[n + 1]
        sums[n + 1] = c[1] @ state
    return sums


def test_jitter_moves_the_dac_edge_to_first_order():
    p = tuned()
    rms = 50e-12
    bits, sums = loop.simulate(p, 300, np.full(1, CENTRE), 0.0, np.zeros(1), np.full(1, 0.5), np.zeros(1),
                               rms, 0.0, 5, 0)
    rng = np.random.default_rng(5)
    steps = [rng.normal(0, rms, 1)[0] for _ in range(300)]
    exact = replay(p, bits[:, 0], 0.5, steps)
    still = replay(p, bits[:, 0], 0.5, np.zeros(300))
    effect = np.max(np.abs(exact - still))
    assert effect > 1e-3
    assert np.max(np.abs(sums[:, 0] - exact)) < 1e-3 * effect


def test_noise_is_held_at_the_source_over_each_period():
    p = tuned()
    sigma = 0.02
    bits, sums = loop.simulate(p, 400, np.full(1, CENTRE), 0.0, np.zeros(1), np.full(1, 0.5), np.zeros(1),
                               0.0, sigma, 9, 0)
    rng = np.random.default_rng(9)
    noise = np.array([rng.normal(0, sigma, 1)[0] for _ in range(400)])
    a, b, c, d = loopfilter.state_space(p)
    discrete = cont2discrete((a, b[:, :1], c[1:], d[1:, :1]), PERIOD, method='zoh')
    _, expected, _ = dlsim(discrete[:4] + (PERIOD,), noise)
    through_noise = sums[:, 0] - np.convolve(one_bit(p, samples=400), bits[:, 0])[:400]
    assert np.max(np.abs(expected[:, 0])) > 1e-3
    assert np.allclose(through_noise, expected[:, 0], rtol=0, atol=1e-9)


def test_input_enters_through_its_steady_state_response():
    p = tuned()
    amplitude, phase = 0.3, 0.7
    frequency = CENTRE + 20e3
    bits, sums = loop.simulate(p, 6000, np.array([frequency]), amplitude, np.array([phase]), np.array([0.5]),
                               np.zeros(1), 0.0, 0.0, 1, 0)
    through_input = sums[:, 0] - np.convolve(one_bit(p, samples=6000), bits[:, 0])[:6000]
    n = np.arange(4000, 6000)
    gain = loopfilter.frequency_response(p, [frequency / 2, frequency, 2 * frequency], 'sum')[1]
    expected = (gain * amplitude * np.exp(1j * (2 * np.pi * frequency * n * PERIOD + phase))).real
    assert np.allclose(through_input[n], expected, rtol=0, atol=1e-6 * np.abs(gain) * amplitude)


@pytest.mark.parametrize('parameters', [ideal(), tuned()], ids=['ideal', 'tuned'])
def test_half_scale_tone_comes_out_at_half_scale(parameters):
    columns = 3
    bits, _ = loop.simulate(parameters, 2 ** 13, np.full(columns, CENTRE), 0.278 * parameters.vdd,
                            np.array([0.0, 1.0, 2.5]), np.full(columns, 0.5), np.zeros(columns), 0.0, 0.0, 1, 256)
    for k in range(columns):
        amplitude = iq_amplitude((bits[:, k] + 1) // 2)
        assert abs(20 * np.log10(amplitude / 0.5)) < 1


@pytest.mark.parametrize('offset', [100.0, -100.0])
def test_dac_skew_scales_each_level_its_own_way(offset):
    # bits held at one level by the offset: the settled sum follows that level's own size
    arguments = (2048, np.full(1, CENTRE), 0.0, np.zeros(1), np.full(1, 0.5), np.full(1, offset), 0.0, 0.0, 1, 0)
    plain = loop.simulate(tuned(), *arguments)[1][-1, 0]
    skewed = loop.simulate(replace(tuned(), dac_skew=0.01), *arguments)[1][-1, 0]
    assert skewed / plain == pytest.approx(1 + 0.01 * np.sign(offset), rel=1e-3)


def test_offset_moves_the_decision_with_its_sign():
    bits, _ = loop.simulate(tuned(), 64, np.full(2, CENTRE), 0.0, np.zeros(2), np.full(2, 0.5),
                            np.array([100.0, -100.0]), 0.0, 0.0, 1, 0)
    assert np.all(bits[:, 0] == 1)
    assert np.all(bits[:, 1] == -1)


def test_seeded_runs_repeat_exactly():
    p = tuned()
    columns = 4
    arguments = (p, 2048, np.linspace(CENTRE - 30e3, CENTRE + 30e3, columns), 0.5, np.linspace(0, 3, columns),
                 np.array([0.48, 0.52, 0.48, 0.52]), np.full(columns, 5e-3), 50e-12, 2e-3)
    first = loop.simulate(*arguments, seed=11, settle=100)
    again = loop.simulate(*arguments, seed=11, settle=100)
    other = loop.simulate(*arguments, seed=12, settle=100)
    assert first[0].dtype == np.int8 and first[0].shape == (2048, columns)
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert not np.array_equal(first[1], other[1])


@pytest.mark.parametrize('change', [
    {'phase': np.zeros(3)},
    {'frequency': np.full((2, 1), CENTRE)},
    {'amplitude': np.array([0.5, 0.5])},
    {'offset': np.array([0.0, np.nan])},
    {'duty': np.array([0.5, 1.2])},
    {'samples': 0},
    {'settle': -1},
    {'noise_sigma': -1e-3},
    {'seed': None},
])
def test_simulate_rejects_wrong_arguments(change):
    arguments = {'parameters': loopfilter.design(1, 17), 'samples': 16, 'frequency': np.full(2, CENTRE),
                 'amplitude': 0.5, 'phase': np.zeros(2), 'duty': np.full(2, 0.5), 'offset': np.zeros(2),
                 'jitter_rms': 0.0, 'noise_sigma': 0.0, 'seed': 1, 'settle': 0}
    arguments.update(change)
    with pytest.raises(ValueError):
        loop.simulate(**arguments)
