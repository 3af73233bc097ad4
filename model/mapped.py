import json
from dataclasses import asdict

import numpy as np

from . import circuit, loop, loopfilter, mapping, margin, noise, spectrum, trim

SAMPLES = 2 ** 16
SETTLE = 1024
SEED = 20261220

# -6 dBFS: full scale is 0.556 vdd differential peak at the source
LEVEL = 0.5
FULL_SCALE = 0.556

# stated, not simulated here: each with its reason
JITTER = 50e-12
DUTIES = (0.48, 0.52)
# over three times the 2.69 mV sigma of comp_offset (30 mismatch samples at tt, schematic comparator)
OFFSET = 10e-3
# a tone near fs/4 turns a quarter cycle a sample, so phases over a quarter cycle cover the rest
PHASES = np.arange(4) * np.pi / 8

PULSE_SAMPLES = np.arange(2, 7)


def parameters(measured, rng, code, vdd):
    """Loop parameters at this corner: the design's elements, the amplifiers, the DAC delays and
    the two polarities' pulses as simulated, then one capacitance scale and a loss conductance
    fitted to the converting resonance."""
    rise, fall = measured.dac_delay
    positive, negative = measured.pulse_first
    start = loopfilter.design(rng, code, vdd=vdd, a0_1=measured.amplifier_gain[0],
                              ugf_1=measured.amplifier_unity[0], a0_2=measured.amplifier_gain[1],
                              ugf_2=measured.amplifier_unity[1], delay_rise=rise, delay_fall=fall,
                              dac_skew=(positive + negative) / (positive - negative))
    return loopfilter.fit(start, measured.resonance_frequency, measured.resonance, measured.damping)


def at_corner(corner):
    """The calibration search at the corner, the transistor runs at its code and the loop fitted to
    them; the loop is also written to loop.json in the corner's folder, for the weight search and the
    datasheet's plots."""
    found = trim.search(corner)
    rng, code = found['rng'], found['code']
    measured = mapping.measure(corner, rng, code, corner.folder / 'mapping')
    fitted = parameters(measured, rng, code, corner.vdd)
    (corner.folder / 'loop.json').write_text(json.dumps(
        {'corner': corner.name, 'range': rng, 'code': code, 'noise_rms': measured.noise_rms,
         'parameters': asdict(fitted)}, indent=1))
    return found, measured, fitted


def pulse_error(fitted, measured):
    """Largest difference of the model's pulse from the transistors' at 2 to 6 Ts, over the
    transistors' sample at 2 Ts, for either polarity."""
    instants = PULSE_SAMPLES * circuit.PERIOD
    worst = 0.0
    for polarity, wave in zip((1, -1), measured.pulse):
        simulated = np.interp(instants, measured.pulse_time, wave)
        modelled = loopfilter.pulse_response(fitted, instants, measured.pulse_start, measured.pulse_edge,
                                             measured.pulse_width, polarity)
        if not np.all(np.isfinite(simulated)) or simulated[0] * polarity <= 0:
            raise ValueError(f'transistor pulse of polarity {polarity:+d} is not usable: {simulated}')
        worst = max(worst, float(np.max(np.abs(modelled - simulated)) / abs(simulated[0])))
    return worst


def columns(placements=None):
    """One column for each placement, input phase, duty and offset sign, with its label."""
    placements = spectrum.placements() if placements is None else np.asarray(placements)
    grid = np.array(np.meshgrid(placements, PHASES, DUTIES, (OFFSET, -OFFSET), indexing='ij'))
    frequency, phase, duty, offset = (part.ravel() for part in grid)
    labels = [f'{(f - circuit.FS / 4) / 1e3:+.2f} kHz, phase {p:.3f}, duty {d:.2f}, offset {o * 1e3:+.0f} mV'
              for f, p, d, o in zip(frequency, phase, duty, offset)]
    return frequency, phase, duty, offset, labels


def unity_scale(fitted):
    """Volts at the sum for one bit through the direct DAC, over the 0.5 of T3 in the design's own units."""
    return fitted.vdd * fitted.r_a / (fitted.r_a + fitted.r_d) / 0.5


def figures(fitted, density, samples=SAMPLES, settle=SETTLE, placements=None, level=LEVEL):
    """SNDR over every column, and the modulus margin at the effective gain of the same run, with
    the input at level times full scale.

    The tone locked to the clock at exactly fs/4 runs beside them as its own figure."""
    if placements is None:
        placements = spectrum.placements(samples=samples)
    frequency, phase, duty, offset, labels = columns(placements)
    locked = columns([spectrum.COHERENT])
    count = len(labels)
    frequency, phase, duty, offset = (np.concatenate((ours, theirs)) for ours, theirs
                                      in zip((frequency, phase, duty, offset), locked[:4]))

    if not (np.isfinite(level) and level > 0):
        raise ValueError(f'input level {level!r} is not a positive fraction of full scale')
    amplitude = level * FULL_SCALE * fitted.vdd
    bits, sums = loop.simulate(fitted, samples, frequency, amplitude, phase, duty, offset, JITTER,
                               noise.zoh_sigma(density), SEED, settle)
    sndr = spectrum.sndr_db(bits, frequency, samples=samples)
    worst, label, spread = spectrum.lowest(sndr[:count], labels)
    coherent, coherent_label, coherent_spread = spectrum.lowest(sndr[count:], locked[4])

    gains = []
    margins = []
    for value in DUTIES:
        chosen = duty[:count] == value
        gains.append(float(margin.effective_gain(bits[:, :count][:, chosen], sums[:, :count][:, chosen],
                                                 per_column=False)))
        margins.append(margin.modulus_margin(loop.one_bit_response(fitted, value), gains[-1]))
    lowest_margin, margin_duty, _ = spectrum.lowest(margins, DUTIES)
    gain = gains[DUTIES.index(margin_duty)]

    ad, bd, cd, dd = loop.one_bit_response(fitted, 0.5)
    unity = margin.modulus_margin((ad, bd, cd / unity_scale(fitted), dd), 1.0)

    # in-band gain of the same runs: the tone's amplitude at its own frequency over the input level
    gains = 20 * np.log10(spectrum.tone_amplitude(bits[:, :count], frequency[:count], samples=samples) / level)
    flatness = spectrum.flatness_db(gains, frequency[:count])
    return {'sndr_db': worst, 'sndr_worst': label, 'sndr_spread_db': spread, 'sndr_best_db': worst + spread,
            'sndr_coherent_db': coherent, 'sndr_coherent_worst': coherent_label,
            'sndr_coherent_best_db': coherent + coherent_spread,
            'modulus_margin': lowest_margin, 'k_eff': gain, 'margin_duty': margin_duty,
            'unity_margin': unity, 'columns': count, 'gain_flatness_db': flatness}


def tone(fitted, density, frequency, amplitude, phase, samples, settle):
    """The bits of one nominal run (50% duty, no offset) for a comparison with the transistors."""
    bits, _ = loop.simulate(fitted, samples, [frequency], amplitude, [phase], [0.5], [0.0], JITTER,
                            noise.zoh_sigma(density), SEED, settle)
    return bits[:, 0]
