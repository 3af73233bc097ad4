import re

import numpy as np
import pytest

from model import mapping, resonance, spice
from model.circuit import PERIOD
from model.mapping import (complex_columns, delays, falling_crossings, pulse_figures, sample,
                           transition_delays, unity_gain)


def corner(folder, vdd=1.8):
    return spice.Corner({'SIGNOFF_CORNER': 'tt', 'SIGNOFF_HEADER': 'header.spice',
                         'SIGNOFF_NETLIST': 'cells.spice', 'SIGNOFF_DIR': str(folder),
                         'SIGNOFF_VDD': str(vdd), 'SIGNOFF_VDDD': str(vdd)})


def pwl_points(line):
    numbers = [float(value) for value in re.search(r'pwl\(([^)]*)\)', line).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


# unity-gain frequency

def one_pole(gain, unity):
    frequency = np.logspace(3, np.log10(2e9), 254)
    return frequency, gain / (1 + 1j * frequency * gain / unity)


@pytest.mark.parametrize('gain, unity', [(3500, 113e6), (1000, 40e6), (10000, 250e6)])
def test_unity_gain_of_one_pole(gain, unity):
    frequency, response = one_pole(gain, unity)
    assert unity_gain(frequency, response) == pytest.approx(unity, rel=2e-3)


def test_unity_gain_takes_the_first_fall():
    frequency, response = one_pole(3500, 100e6)
    late = frequency > 400e6
    response[late] *= 10
    assert unity_gain(frequency, response) == pytest.approx(100e6, rel=2e-3)


def test_unity_gain_needs_a_crossing():
    frequency, response = one_pole(3500, 100e6)
    with pytest.raises(ValueError, match='stays above'):
        unity_gain(frequency[:100], response[:100])
    with pytest.raises(ValueError, match='no unity-gain'):
        unity_gain(frequency, response / 1e4)


def test_unity_gain_rejects_garbled_sweep():
    frequency, response = one_pole(3500, 100e6)
    broken = response.copy()
    broken[50] = np.nan
    with pytest.raises(ValueError):
        unity_gain(frequency, broken)
    with pytest.raises(ValueError):
        unity_gain(frequency[::-1], response)
    with pytest.raises(ValueError):
        unity_gain(frequency[:-1], response)
    with pytest.raises(ValueError):
        unity_gain([], [])


# crossings and delays

def test_falling_crossings_of_a_sine():
    time = np.arange(0, 5e-6, 1e-9)
    signal = np.sin(2 * np.pi * 1e6 * time + 0.3)
    edges = falling_crossings(time, signal)
    expected = (np.arange(5) + 0.5) * 1e-6 - 0.3 / (2 * np.pi * 1e6)
    assert edges == pytest.approx(expected[expected > 0], abs=1e-12)
    assert np.all(np.interp(edges + 2e-9, time, signal) < 0)


def test_delays_from_the_latest_edge():
    assert delays([20, 0, 10], [3, 15, 27, 10]) == pytest.approx([3, 5, 7, 0])


def test_delays_need_an_earlier_edge():
    with pytest.raises(ValueError, match='no edge'):
        delays([10, 20], [5, 15])
    with pytest.raises(ValueError):
        delays([], [5])
    with pytest.raises(ValueError):
        delays([0, np.nan], [5])


def clocked(rise_delay, fall_delay, step=0.01e-9, periods=4):
    """A clock of falling edges at (k + 1/2) T, and a differential output that rises rise_delay after
    the third falling edge and falls fall_delay after the fourth."""
    time = np.arange(0, periods * PERIOD, step)
    phase = time % PERIOD
    clock = np.clip((phase - 0) / 0.5e-9, 0, 1) - np.clip((phase - PERIOD / 2) / 0.5e-9, 0, 1)
    clock = 1.8 * clock
    fall_50 = PERIOD / 2 + 0.25e-9
    up = 2 * PERIOD + fall_50 + rise_delay
    down = 3 * PERIOD + fall_50 + fall_delay
    edge = 0.1e-9
    level = np.clip((time - up) / edge + 0.5, 0, 1) - np.clip((time - down) / edge + 0.5, 0, 1)
    return time, clock, 1.8 * (2 * level - 1)


def test_transition_delays_rise_and_fall():
    time, clock, output = clocked(0.5e-9, 0.3e-9)
    assert transition_delays(time, clock, 1.8, output) == pytest.approx([0.5e-9, 0.3e-9], abs=2e-12)
    time, clock, output = clocked(0.3e-9, 0.5e-9)
    assert transition_delays(time, clock, 1.8, output) == pytest.approx([0.3e-9, 0.5e-9], abs=2e-12)


def test_transition_delays_from_the_falling_clock_edge():
    time, clock, output = clocked(0.5e-9, 0.3e-9)
    inverted = 1.8 - clock
    found = transition_delays(time, inverted, 1.8, output)
    assert not found == pytest.approx([0.5e-9, 0.3e-9], abs=1e-10)


def test_transition_delays_need_one_of_each():
    time, clock, output = clocked(0.5e-9, 0.3e-9)
    early = time < 3.5 * PERIOD
    with pytest.raises(ValueError, match='0 falling'):
        transition_delays(time[early], clock[early], 1.8, output[early])
    with pytest.raises(ValueError, match='0 rising'):
        transition_delays(time, clock, 1.8, np.full(len(time), -1.0))


def test_transition_delays_leave_out_the_first_periods():
    time, clock, output = clocked(0.5e-9, 0.3e-9)
    output[(time > 1.5 * PERIOD + 1e-9) & (time < 1.6 * PERIOD)] = 1.8
    assert transition_delays(time, clock, 1.8, output) == pytest.approx([0.5e-9, 0.3e-9], abs=2e-12)
    with pytest.raises(ValueError, match='2 rising'):
        transition_delays(time, clock, 1.8, output, after=0)


def test_decision_pattern_at_the_falling_edges():
    level = 1.62
    edges = (np.arange(len(mapping.DECISIONS)) + 0.5) * PERIOD
    plus = np.interp(edges, *pwl_points(mapping.decision_source('vp', 'cmpp', level, 0)))
    minus = np.interp(edges, *pwl_points(mapping.decision_source('vn', 'cmpn', level, 1)))
    assert plus == pytest.approx(level * np.array(mapping.DECISIONS))
    assert minus == pytest.approx(level - plus)


# pulse response

def test_sample_interpolates():
    time = np.linspace(0, 1e-6, 11)
    assert sample(time, 3 * time + 1, [0.25e-6, 1e-6]) == pytest.approx([1.75e-6 + 1, 3e-6 + 1])


def test_sample_rejects_outside_and_garbled():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match='outside'):
        sample(time, time, [1.1e-6])
    with pytest.raises(ValueError):
        sample(time[::-1], time, [0.5e-6])
    broken = time.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        sample(time, broken, [0.5e-6])


def pulse_wave(levels, offset=0.1):
    """A waveform through offset at 0 and offset + levels at 2 to 6 Ts, straight in between."""
    knots = np.array([0, 1, 2, 3, 4, 5, 6, 8]) * PERIOD
    values = offset + np.array([0, 0.2, *levels, 0])
    time = np.arange(0, 8 * PERIOD + 0.5e-9, 1e-9)
    return time, np.interp(time, knots, values)


def test_pulse_figures_known_samples():
    time, wave = pulse_wave([0.48, 0.015, -0.48, -0.012, 0.47])
    first, ratios = pulse_figures(time, wave)
    assert first == pytest.approx(0.48)
    assert ratios == pytest.approx([0.03125, -1, -0.025, 0.47 / 0.48])


def test_pulse_figures_of_the_other_polarity():
    time, wave = pulse_wave([-0.4, 0.0, 0.4, 0.0, -0.3])
    first, ratios = pulse_figures(time, wave)
    assert first == pytest.approx(-0.4)
    assert ratios == pytest.approx([0, -1, 0, 0.75])


def test_pulse_figures_reject_a_dead_or_short_wave():
    time, wave = pulse_wave([0, 0.1, -0.4, 0, 0.4])
    with pytest.raises(ValueError, match='nil'):
        pulse_figures(time, wave)
    time, wave = pulse_wave([0.4, 0, -0.4, 0, 0.4])
    with pytest.raises(ValueError, match='outside'):
        pulse_figures(time[time < 5 * PERIOD], wave[time < 5 * PERIOD])


def test_pulse_source_as_pulse_deck(tmp_path):
    time, level = pwl_points(mapping.pulse_source('vdp', 'dp', corner(tmp_path), True))
    assert time[1:] == pytest.approx([2.1885e-6, 2.1887e-6, 2.3135e-6, 2.3137e-6], abs=1e-13)
    assert level == pytest.approx([0, 0, 1.8, 1.8, 0])
    assert mapping.pulse_source('vdn', 'dn', corner(tmp_path), False) == 'vdn dn 0 0'


def test_dac_sources_are_replaced(tmp_path):
    here = corner(tmp_path)
    assert 'vdp dp 0 1.8\nvdn dn 0 0\n' in resonance.converter_body(here, 1, 17)
    changed = resonance.converter_body(here, 1, 17, dac=('vdp dp 0 pwl(0 0)', 'vdn dn 0 pwl(0 0)'))
    assert 'vdp dp 0 pwl(0 0)\nvdn dn 0 pwl(0 0)\n' in changed
    assert 'vdp dp 0 1.8' not in changed


# noise over the band

def test_complex_columns_of_two_vectors():
    data = np.array([[1e3, 1, 2, 1e3, 3, -4], [2e3, 5, 6, 2e3, 7, 8], [3e3, 0, 1, 3e3, 1, 0]])
    frequency, (first, second) = complex_columns(data, 2)
    assert frequency == pytest.approx([1e3, 2e3, 3e3])
    assert first == pytest.approx([1 + 2j, 5 + 6j, 1j])
    assert second == pytest.approx([3 - 4j, 7 + 8j, 1])
    with pytest.raises(ValueError, match='columns'):
        complex_columns(data[:, :3], 2)


def test_measure_rejects_a_range_that_does_not_exist(tmp_path):
    with pytest.raises(ValueError, match='range'):
        mapping.measure(corner(tmp_path), 2, 17, tmp_path)
