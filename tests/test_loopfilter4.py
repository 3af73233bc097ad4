from dataclasses import replace

import numpy as np
import pytest

from model import circuit, loop, loopfilter, loopfilter4, mapped, synthesis

UNIT = circuit.UNIT


def test_res1_and_the_sum_read_as_mode_2_with_res2_off_the_sum():
    p = loopfilter4.design(1, 17, 1, 20)
    quiet = replace(p, g_c=0.0)
    a4, b4, c4, _ = loopfilter4.state_space(quiet)
    a2, b2, _, _ = loopfilter.state_space(p.first)
    rows = list(loopfilter4.FIRST)
    assert np.array_equal(a4[np.ix_(rows, rows)], a2)
    assert np.array_equal(b4[rows], b2)
    # res1 sees nothing of res2
    assert not np.any(a4[np.ix_(rows, loopfilter4.SECOND)])


def test_rc_and_rb_enter_the_sum_with_their_signs():
    p = loopfilter4.design(1, 17, 1, 20)
    a, _, _, _ = loopfilter4.state_space(p)
    total = loopfilter4.STATES.index('sum')
    c_sum = p.first.c_sum
    # Rc straight from v3p to sump: sumn - sump falls with v3; Rb crossed: it rises with v2
    assert a[total, loopfilter4.STATES.index('v3')] == pytest.approx(-1 / circuit.R_C / c_sum)
    assert a[total, loopfilter4.STATES.index('v2')] == pytest.approx(1 / circuit.R_B / c_sum)
    assert a[total, loopfilter4.STATES.index('v1')] == pytest.approx(-1 / circuit.R_A / c_sum)


def test_res2_is_driven_from_v1_through_the_link_and_its_rin():
    p = loopfilter4.design(1, 17, 1, 20)
    a, b, _, _ = loopfilter4.state_space(p)
    u3 = loopfilter4.STATES.index('u3')
    v1 = loopfilter4.STATES.index('v1')
    r_in = circuit.R_LINK + circuit.R_INPUT2
    # no DAC resistor at the third virtual ground
    ground = 1 / r_in + 1 / circuit.R_LOOP + 1 / circuit.R_Q
    expected = 1 / r_in / (1 + ground * circuit.R_Z)
    # the capacitor current per volt of v1, over the Rz divider, raises u3
    assert a[u3, v1] * p.second.c1 == pytest.approx(expected, rel=1e-6)
    assert not np.any(b[list(loopfilter4.SECOND)])


def test_both_resonances_sit_near_fs4_in_the_ideal_loop():
    p = synthesis.ideal(-circuit.R_B, circuit.R_C)
    roots = np.linalg.eigvals(loopfilter4.state_space(p)[0])
    near = roots[np.abs(np.abs(roots) / (2 * np.pi) - circuit.FS / 4) < 1e3]
    assert len(near) == 4


def test_parameters_refuse_a_dac_into_res2_and_a_garbled_branch():
    p = loopfilter4.design(1, 17, 1, 20)
    with pytest.raises(ValueError):
        replace(p, second=replace(p.second, r_dac=circuit.R_DAC))
    with pytest.raises(ValueError):
        replace(p, g_c=float('nan'))
    with pytest.raises(ValueError):
        loopfilter4.Parameters4(p.first, None, 1.0)


def test_swing_reads_mode_2s_first_output_at_its_known_peak():
    # an ideal mode-2 loop with the exact weights: v1 peaks at 1.10 V at 1.62 V (a separate
    # normalised loop gave 3.04 to 3.06 state units of 1.62 x Rf / Rdac)
    c = 1 / (2 * np.pi * circuit.FS / 4 * circuit.R_LOOP)
    p = loopfilter.Parameters(c1=c, c2=c, vdd=1.62, a0_1=1e6, ugf_1=1e13, a0_2=1e6, ugf_2=1e13, r_z=0.0,
                              c_sum=1e-18, r_d=circuit.R_D_EXACT, delay_rise=0.0, delay_fall=0.0)
    frequency = circuit.FS / 4 + np.array([-5, 1, 5]) * circuit.FS / 2 ** 14
    amplitude = mapped.LEVEL * mapped.FULL_SCALE * 1.62
    bits, sums, peak, names = loop.swing(p, 2 ** 14, frequency, amplitude, np.zeros(3), np.full(3, 0.5),
                                         np.zeros(3), 0.0, 0.0, 1, 512)
    assert names == ['v1', 'v2']
    assert peak[0].max() == pytest.approx(1.10, abs=0.03)
    # the bits are the loop's own
    again, _ = loop.simulate(p, 2 ** 14, frequency, amplitude, np.zeros(3), np.full(3, 0.5), np.zeros(3), 0.0,
                             0.0, 1, 512)
    assert np.array_equal(bits, again)
    # between samples: the outputs at the samples alone read lower
    _, _, sampled, _ = loop.swing(p, 2 ** 14, frequency, amplitude, np.zeros(3), np.full(3, 0.5), np.zeros(3),
                                  0.0, 0.0, 1, 512, steps=1)
    assert np.all(sampled <= peak + 1e-12)
