"""The mode-4 loop's summing weights, from its discrete-time prototype.

NTF4 = (1 + z^-2)^2 / (1 + p z^-2)^2 is carried into the continuous-time loop by matching the
loop's sampled response to one bit exactly (impulse invariance with an NRZ DAC delayed by 1.5 Ts,
T3 taking the term that the delay leaves), as the thesis does in sections 2.2.2 and 5.1. In
normalised units (fs = 1, w0 = pi/2, DAC level 1) res1 reads x1' = w0 (u - x2), x2' = w0 x1, and
res2, fed from x1 or x2 through its own Rin, x3' = w0 (g x_feed - x4), x4' = w0 x3 with g = Rf / Rin2.
The states are the integrator outputs with the sign that the summing node sees through a straight
branch (v1p to sump), so a negative weight is a crossed branch."""
from itertools import combinations

import numpy as np
from scipy.signal import lfilter

from . import circuit, loop, loopfilter, loopfilter4, mapped, spectrum

W0 = np.pi / 2
DELAY = 1.5
POLE = 0.2
OUTPUTS = ('v1', 'v2', 'v3', 'v4')
FEEDS = ('v1', 'v2')
SAMPLES = 24
EXACT = 1e-9

# the pulse run's samples, over the one at 2 Ts; Rb's weight is a tenth of Ra's, so Rb off by a
# factor of 2 moves the odd samples by 0.046 only, while the whole units depart by 0.022 (Rd)
SPAN = np.arange(2, 11)
TOLERANCE = 0.03

# 1.12 V differential peak at 1.62 V, scaling with vdd
SWING = 1.12 / 1.62
VDD = 1.62


def ntf(pole=POLE):
    """Numerator and denominator of NTF4 in powers of z^-1."""
    notches = np.array([1.0, 0.0, 1.0])
    poles = np.array([1.0, 0.0, pole])
    return np.polymul(notches, notches), np.polymul(poles, poles)


def one_bit_target(pole=POLE, samples=SAMPLES):
    """The loop's response to one bit, G = 1 - 1/NTF4, so that NTF4 = 1 / (1 - G), at 0 to samples - 1."""
    numerator, denominator = ntf(pole)
    impulse = np.zeros(samples)
    impulse[0] = 1
    return lfilter(numerator - denominator, numerator, impulse)


def resonators(feed, gain):
    """Normalised A and B (from the DAC, level 1) of both cores, res2 fed from x1 or x2."""
    if feed not in FEEDS:
        raise ValueError(f'res2 is fed from one of {FEEDS}, not {feed!r}')
    a = np.zeros((4, 4))
    a[0, 1], a[1, 0] = -W0, W0
    a[2, 3], a[3, 2] = -W0, W0
    a[2, OUTPUTS.index(feed)] = gain * W0
    b = np.array([W0, 0.0, 0.0, 0.0])
    return a, b


def sampled_pulse(a, b, samples=SAMPLES, delay=DELAY):
    """States at each sample n after an NRZ pulse of 1 over [delay, delay + 1), exactly."""
    states = np.zeros((samples, len(a)))
    for n in range(samples):
        if n <= delay:
            continue
        _, charge = loop.hold(a, b, min(n - delay, 1.0))
        if n > delay + 1:
            charge = loop.hold(a, b, n - delay - 1)[0] @ charge
        states[n] = charge
    return states


def realise(feed, gain, branches, pole=POLE):
    """Weights of the named outputs and T3 that match the target in the least-squares sense over
    SAMPLES samples, and the largest miss."""
    pulse = sampled_pulse(*resonators(feed, gain))
    direct = np.zeros(SAMPLES)
    direct[2] = 1
    columns = np.column_stack([pulse[:, OUTPUTS.index(name)] for name in branches] + [direct])
    target = one_bit_target(pole)
    solution = np.linalg.lstsq(columns, target, rcond=None)[0]
    miss = float(np.max(np.abs(columns @ solution - target)))
    return dict(zip(tuple(branches) + ('T3',), solution)), miss


def fewest(feed, gain, pole=POLE):
    """The exact realisations with the fewest summing branches besides T3, each its weights."""
    for size in range(1, len(OUTPUTS) + 1):
        found = []
        for branches in combinations(OUTPUTS, size):
            weights, miss = realise(feed, gain, branches, pole)
            if miss < EXACT and all(abs(value) > EXACT for value in weights.values()):
                found.append(weights)
        if found:
            return found
    raise ValueError(f'no exact realisation with res2 fed from {feed}')


def input_gain():
    """g = Rf / Rin2: res2's input runs through the link and its own Rin."""
    return circuit.R_LOOP / (circuit.R_LINK + circuit.R_INPUT2)


def resistances(weights, r_a=circuit.R_A):
    """Each branch's signed resistance (ohm, negative for a crossed branch) for the normalised
    weights, scaled so that v1's branch is r_a; T3's is the direct DAC's Rd.

    A state of 1 is vdd Rf / Rdac volts, while the direct DAC drives vdd, so Rd carries that ratio."""
    if weights.get('v1', 0) <= 0:
        raise ValueError('the synthesis keeps the v1 branch of mode 2, which needs a positive weight')
    scale = r_a * weights['v1']
    found = {name: scale / value for name, value in weights.items() if name != 'T3'}
    found['T3'] = scale / (weights['T3'] * circuit.R_LOOP / circuit.R_DAC)
    return found


def ideal(r_b, r_c, r_d=circuit.R_D, vdd=VDD, feed='v1'):
    """The mode-4 circuit loop with ideal amplifiers, no Rz, no loss, both resonances on fs/4, the
    DAC edge at 1.5 Ts and Rb, Rc and Rd signed as resistances() gives them (ohm)."""
    if feed != 'v1':
        raise ValueError('the circuit feeds res2 from v1')
    c = 1 / (2 * np.pi * circuit.FS / 4 * circuit.R_LOOP)
    amplifiers = dict(a0_1=1e6, ugf_1=1e13, a0_2=1e6, ugf_2=1e13, r_z=0.0, vdd=vdd)
    first = loopfilter.Parameters(c1=c, c2=c, c_sum=1e-18, g_b=1 / r_b, r_d=r_d, delay_rise=0.0,
                                  delay_fall=0.0, **amplifiers)
    second = loopfilter4.second_core(c, c, **amplifiers)
    return loopfilter4.Parameters4(first, second, 1 / r_c)


def one_bit(parameters, samples=SAMPLES):
    return loop.impulse(loop.one_bit_response(parameters, 0.5), samples)


def one_bit_error(response, target):
    """Largest departure of the one-bit response over its value at 2 Ts from the target's, at 2
    to 10 Ts; a response that starts negative departs by 2 or more."""
    response = np.asarray(response, dtype=float)
    target = np.asarray(target, dtype=float)
    if response.ndim != 1 or len(response) <= SPAN[-1] or len(target) <= SPAN[-1]:
        raise ValueError(f'one-bit response needs the samples 0 to {SPAN[-1]} Ts')
    if not np.all(np.isfinite(response[SPAN])) or response[2] == 0:
        raise ValueError('one-bit response at 2 Ts is zero or not a number')
    return float(np.max(np.abs(response[SPAN] / abs(response[2]) - target[SPAN] / target[2])))


def ideal_figures(parameters, level=mapped.LEVEL, band=circuit.BAND, samples=spectrum.SAMPLES):
    """Lowest SNDR over placements across band and the input phases, and each integrator output's
    largest peak over vdd, of the loop at 50% duty with no offset, jitter or noise."""
    placements = spectrum.placements(samples=samples, band=band)
    frequency, phase = (part.ravel() for part in np.meshgrid(placements, mapped.PHASES, indexing='ij'))
    columns = len(frequency)
    amplitude = level * mapped.FULL_SCALE * parameters.vdd
    bits, _, peak, names = loop.swing(parameters, samples, frequency, amplitude, phase, np.full(columns, 0.5),
                                   np.zeros(columns), 0.0, 0.0, mapped.SEED, mapped.SETTLE)
    sndr = spectrum.sndr_db(bits, frequency, band=band, samples=samples)
    return float(np.min(sndr)), dict(zip(names, peak.max(axis=1) / parameters.vdd))


def _neighbours(units):
    """The whole numbers of units either side of a signed count, one when it is whole."""
    size = abs(units)
    return sorted({float(np.sign(units) * np.floor(size + 1e-6)), float(np.sign(units) * np.ceil(size - 1e-6))})


def whole_units(exact, r_d=circuit.R_D, samples=spectrum.SAMPLES):
    """Rb and Rc in whole units (signed) nearest the exact ones whose ideal loop keeps every
    output's peak within the swing, with Ra and Rd as mode 2 holds them; each candidate with its
    lowest SNDR and peaks."""
    choices = []
    for rb in _neighbours(exact['v2']):
        for rc in _neighbours(exact['v3']):
            units = {'v2': rb, 'v3': rc}
            sndr, peaks = ideal_figures(ideal(rb * circuit.UNIT, rc * circuit.UNIT, r_d), samples=samples)
            error = np.hypot(*(units[name] / exact[name] - 1 for name in units))
            choices.append((max(peaks.values()) <= SWING, -error, units, sndr, peaks))
    choices.sort(key=lambda choice: choice[:2], reverse=True)
    if not choices[0][0]:
        raise ValueError('no whole-unit Rb and Rc keep every output within the swing')
    return choices[0][2], choices


def normalised_peaks(feed, gain, weights, samples=2 ** 14, steps=8):
    """Each output's largest peak (V at VDD) in the normalised 1-bit loop at -6 dBFS, over three
    placements and two phases; the input enters x1 against the DAC, at 0.9 of its level at full
    scale (the NRZ DAC's fundamental)."""
    a, b = resonators(feed, gain)
    row = np.array([weights.get(name, 0.0) for name in OUTPUTS])
    placements = 0.25 + np.array([-31, 1, 31]) / samples
    frequency, phase = (part.ravel() for part in np.meshgrid(placements, mapped.PHASES[::2], indexing='ij'))
    omega = 2 * np.pi * frequency
    steady = np.stack([np.linalg.solve(1j * w * np.eye(4) - a, -b) for w in omega], axis=1)
    steady = steady * mapped.LEVEL * 0.9 * np.exp(1j * phase)
    phi, held = loop.hold(a, b, 1.0)
    _, early, late, _ = loop.split_period(a, b, 1.0, 0.5)
    instants = np.arange(steps) / steps
    free = [loop.hold(a, b, t)[0] for t in instants]
    before = [loop.hold(a, b, t)[1] if t <= 0.5 else loop.hold(a, b, t - 0.5)[0] @ loop.hold(a, b, 0.5)[1]
              for t in instants]
    after = [np.zeros(4) if t <= 0.5 else loop.hold(a, b, t - 0.5)[1] for t in instants]
    state = -steady.real
    old = new = np.zeros(len(frequency))
    peak = np.zeros(4)
    for n in range(samples + mapped.SETTLE):
        sampled = row @ (state + (steady * np.exp(1j * omega * n)).real) + weights['T3'] * old
        bit = np.where(sampled >= 0, 1.0, -1.0)
        if n >= mapped.SETTLE:
            for t, f, e, l in zip(instants, free, before, after):
                x = f @ state + np.outer(e, old) + np.outer(l, new) + (steady * np.exp(1j * omega * (n + t))).real
                peak = np.maximum(peak, np.abs(x).max(axis=1))
        state = phi @ state + np.outer(early, old) + np.outer(late, new)
        old, new = new, bit
    return dict(zip(OUTPUTS, peak * VDD * circuit.R_LOOP / circuit.R_DAC))


def main():
    gain = input_gain()
    target = one_bit_target()
    numerator, denominator = ntf()
    print(f'prototype NTF4: numerator {numerator.tolist()}, denominator {denominator.tolist()} in z^-1')
    print(f'res2 input g = Rf / (link + Rin2) = {gain:.4f}')
    found = []
    for feed in FEEDS:
        for weights in fewest(feed, gain):
            units = {name: r / circuit.UNIT for name, r in resistances(weights).items()}
            peaks = normalised_peaks(feed, gain, weights)
            found.append((max(peaks.values()), feed, weights, units))
            print(f'res2 from {feed}: weights ' + ', '.join(f'{k} {v:+.4f}' for k, v in weights.items()) +
                  '; units ' + ', '.join(f'{k} {v:+.2f}' for k, v in units.items()) + '; peaks ' +
                  ', '.join(f'{k} {v:.3f}' for k, v in peaks.items()) + f' V at {VDD} V')
    found.sort(key=lambda choice: choice[0])
    _, feed, weights, exact_units = found[0]
    if feed != 'v1' or set(weights) != {'v1', 'v2', 'v3', 'T3'}:
        raise ValueError(f'the circuit holds res2 fed from v1 with Rb and Rc, not {feed} with {sorted(weights)}')

    chosen, choices = whole_units(exact_units)
    for ok, error, units, sndr, peaks in choices:
        print(f'candidate Rb {units["v2"]:+.0f}, Rc {units["v3"]:+.0f} units: error {-error * 100:.1f} % (root sum of squares of both), '
              f'SNDR {sndr:.1f} dB, peaks ' + ', '.join(f'{k} {v * VDD:.3f}' for k, v in peaks.items()) +
              (' V' if ok else ' V, over the swing'))
    loop_units = ideal(chosen['v2'] * circuit.UNIT, chosen['v3'] * circuit.UNIT)
    realised = one_bit(loop_units)
    exact = one_bit(ideal(exact_units['v2'] * circuit.UNIT, exact_units['v3'] * circuit.UNIT,
                          exact_units['T3'] * circuit.UNIT))
    sndr, peaks = ideal_figures(loop_units)
    wide, _ = ideal_figures(loop_units, band=2 * circuit.BAND)
    print('one-bit response at 2 to 10 Ts over 2 Ts, prototype: ' +
          ' '.join(f'{value:+.4f}' for value in target[SPAN] / target[2]))
    print('ideal circuit at the exact weights: ' + ' '.join(f'{value:+.4f}' for value in exact[SPAN] / exact[2]))
    print(f'ideal circuit at the whole units (Rd {circuit.R_D / circuit.UNIT:.0f}): ' +
          ' '.join(f'{value:+.4f}' for value in realised[SPAN] / realised[2]))
    print(f'res2_feed = {feed}')
    print('dac_into_res2 = 0')
    for name, value in weights.items():
        print(f'weight_{name} = {value:+.4f}')
    print(f'ra_units = {circuit.R_A / circuit.UNIT:.0f}')
    print(f'rb_units = {chosen["v2"]:+.0f}')
    print(f'rc_units = {chosen["v3"]:+.0f}')
    print(f'rd_units = {circuit.R_D / circuit.UNIT:.0f}')
    print(f'rb_exact_units = {exact_units["v2"]:+.3f}')
    print(f'rc_exact_units = {exact_units["v3"]:+.3f}')
    print(f'rd_exact_units = {exact_units["T3"]:.3f}')
    print(f'one_bit_error_exact = {one_bit_error(exact, target):.4f}')
    print(f'one_bit_error_units = {one_bit_error(realised, target):.4f}')
    for k, value in zip(SPAN, realised[SPAN] / realised[2]):
        print(f'pulse4_r{k} = {value:+.4f}')
    for name, value in peaks.items():
        print(f'peak_{name}_v = {value * VDD:.3f}')
    print(f'sndr_ideal_db = {sndr:.2f}')
    print(f'sndr_ideal_wide_db = {wide:.2f}')


if __name__ == '__main__':
    main()
