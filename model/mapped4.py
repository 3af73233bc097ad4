import json
from dataclasses import asdict, replace

import numpy as np

from . import circuit, iq, loop, loopfilter, loopfilter4, mapped, mapping, margin, noise, spectrum, synthesis, trim2
from .search import bank_codes

SMALL = 10 ** (-40 / 20)
WIDE = 2 * circuit.BAND

# the largest input: levels from -6 dBFS up, on a short record over three placements
STEPS_DBFS = np.arange(-6.0, 0.25, 0.5)
STEP_SAMPLES = 2 ** 14
# the linear model does not clip, so an unstable loop's outputs run far past the swing; the
# loop recovers from res1 started at four times its swing
RUNAWAY = 4
RUNAWAY_STEPS = 4


def second_design(rng, code, vdd, **changes):
    """res2 at a range and code with the banks' drawn capacitance (schematic values)."""
    bank3, bank4 = bank_codes(code)
    return loopfilter4.second_core(circuit.bank_units(rng, bank3) * circuit.C_UNIT,
                                   circuit.bank_units(rng, bank4) * circuit.C_UNIT, vdd=vdd, **changes)


def second_parameters(measured, rng, code, vdd):
    """res2 at its code: the drawn banks, its amplifiers as simulated in place, then one
    capacitance scale and a loss conductance fitted to its own converting resonance."""
    start = second_design(rng, code, vdd, a0_1=measured.amplifier_gain[0], ugf_1=measured.amplifier_unity[0],
                          a0_2=measured.amplifier_gain[1], ugf_2=measured.amplifier_unity[1])
    return loopfilter.fit(start, measured.resonance_frequency, measured.resonance, measured.damping)


def joined(first, second, r_b=circuit.R_B, r_c=circuit.R_C):
    """The mode-4 loop from both cores' fitted parameters, with summer4's Rb crossed and Rc straight."""
    return loopfilter4.Parameters4(replace(first, g_b=-1 / r_b), second, 1 / r_c)


def second_at(corner, found2):
    """res2's transistor runs at the code of its search, and its fitted parameters."""
    measured2 = mapping.measure_second(corner, found2['rng'], found2['code'], corner.folder / 'mapping2')
    return measured2, second_parameters(measured2, found2['rng'], found2['code'], corner.vdd)


def at_corner(corner):
    """res1's search and mapping as model.mapped.at_corner, then res2's search with res1 quiet, its
    transistor runs at its code, and the loop joined from both; written to loop4.json."""
    found, measured, fitted = mapped.at_corner(corner)
    found2 = trim2.search(corner)
    measured2, fitted2 = second_at(corner, found2)
    loop4 = joined(fitted, fitted2)
    (corner.folder / 'loop4.json').write_text(json.dumps(
        {'corner': corner.name, 'range': found['rng'], 'code': found['code'], 'range2': found2['rng'],
         'code2': found2['code'], 'noise_rms': measured.noise_rms, 'parameters': asdict(loop4)}, indent=1))
    return found, measured, found2, measured2, loop4


def stuck(bits):
    """Indices of the columns whose bitstream holds one level."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[0] < 2:
        raise ValueError(f'bits must be samples x columns: shape {bits.shape}')
    return np.flatnonzero(np.all(bits == bits[:1], axis=0))


def lowest_sndr(bits, frequency, labels, band):
    """The lowest SNDR over the columns, its label and the spread; a column whose bitstream holds
    one level gives no figure (None) and its label."""
    held = stuck(bits)
    if len(held):
        return None, f'{labels[held[0]]} holds one level ({len(held)} of {len(labels)} runs)', None
    return spectrum.lowest(spectrum.sndr_db(bits, frequency, band=band, samples=len(bits)), labels)


def run(fitted, density, level, band, samples, settle, placements=None, steps=loop.SWING_STEPS):
    """One level over every placement across band, phase, duty and offset sign: the lowest SNDR
    with its label and spread, the bits and sums, each output's peak over vdd (taken at steps
    instants a period), and the duties."""
    if not (np.isfinite(level) and level > 0):
        raise ValueError(f'input level {level!r} is not a positive fraction of full scale')
    if placements is None:
        placements = spectrum.placements(samples=samples, band=band)
    frequency, phase, duty, offset, labels = mapped.columns(placements)
    amplitude = level * mapped.FULL_SCALE * fitted.vdd
    bits, sums, peak, names = loop.swing(fitted, samples, frequency, amplitude, phase, duty, offset, mapped.JITTER,
                                         noise.zoh_sigma(density), mapped.SEED, settle, steps)
    sndr, label, spread = lowest_sndr(bits, frequency, labels, band)
    return {'sndr_db': sndr, 'worst': label, 'spread_db': spread, 'bits': bits, 'sums': sums, 'duty': duty,
            'peaks': dict(zip(names, peak.max(axis=1) / fitted.vdd)), 'columns': len(labels)}


def converts(result, swing=synthesis.SWING, runaway=RUNAWAY):
    """A level converts when no column holds one level and no output runs past runaway swings."""
    return result['sndr_db'] is not None and max(result['peaks'].values()) <= runaway * swing


def largest(levels, holds):
    """The highest of the increasing levels up to the first that does not hold, or None when the
    first does not."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) == 0 or np.any(np.diff(levels) <= 0):
        raise ValueError('levels must increase in one column')
    found = None
    for level in levels:
        if not holds(level):
            break
        found = float(level)
    return found


def largest_input(fitted, density, steps=STEPS_DBFS, samples=STEP_SAMPLES):
    """The largest input (dBFS) on the grid that converts, in 62.5 kHz at three placements."""
    placements = spectrum.placements(samples=samples, count=3)
    return largest(steps, lambda dbfs: converts(run(fitted, density, 10 ** (dbfs / 20), circuit.BAND, samples,
                                                    mapped.SETTLE, placements, RUNAWAY_STEPS)))


def figures(fitted, density, samples=mapped.SAMPLES, settle=mapped.SETTLE):
    """SNDR in 62.5 kHz and in 125 kHz at -6 dBFS and in 62.5 kHz at -40 dBFS, each the lowest over
    placements, phases, duties and offset signs; k_eff and the modulus margin at the effective gain
    of the -6 dBFS run in 62.5 kHz, its outputs' peaks over vdd, and the largest input that converts."""
    narrow = run(fitted, density, mapped.LEVEL, circuit.BAND, samples, settle)
    wide = run(fitted, density, mapped.LEVEL, WIDE, samples, settle)
    small = run(fitted, density, SMALL, circuit.BAND, samples, settle)

    gains, margins = [], []
    for value in mapped.DUTIES:
        chosen = narrow['duty'] == value
        gains.append(float(margin.effective_gain(narrow['bits'][:, chosen], narrow['sums'][:, chosen],
                                                 per_column=False)))
        margins.append(margin.modulus_margin(loop.one_bit_response(fitted, value), gains[-1]))
    lowest_margin, margin_duty, _ = spectrum.lowest(margins, mapped.DUTIES)
    return {'sndr4_db': narrow['sndr_db'], 'sndr4_worst': narrow['worst'], 'sndr4_spread_db': narrow['spread_db'],
            'sndr4_wide_db': wide['sndr_db'], 'sndr4_wide_worst': wide['worst'],
            'sndr4_wide_spread_db': wide['spread_db'],
            'sndr4_small_db': small['sndr_db'], 'sndr4_small_worst': small['worst'],
            'sndr4_small_spread_db': small['spread_db'],
            'k_eff': gains[mapped.DUTIES.index(margin_duty)], 'modulus_margin4': lowest_margin,
            'margin_duty': margin_duty, 'peaks': narrow['peaks'], 'columns': narrow['columns'],
            'max_input_dbfs': largest_input(fitted, density)}


def tone(fitted, density, frequency, amplitude, phase, samples, settle):
    """The bits of one nominal run of the mode-4 loop (50% duty, no offset), for a comparison with
    the transistors on the same stimulus."""
    if not isinstance(fitted, loopfilter4.Parameters4):
        raise ValueError('the mode-4 tone needs the mode-4 loop')
    return mapped.tone(fitted, density, frequency, amplitude, phase, samples, settle)


# the tone4 stimulus: 2.000 MHz at -6 dBFS through the 1 kohm source, 256 cycles, the last 240 kept
TONE = 2e6
CYCLES = 256
KEPT = 240


def tone4(corner, found, found2, frequency=TONE, cycles=CYCLES, kept=KEPT):
    """The mode-4 model's bits (+-1) on the tone4 stimulus over the last kept of cycles periods,
    and its fs/4 amplitude read as the tone bench reads the transistors', from the bench's own
    runs at the codes of its searches (found and found2 as trim.search and trim2.search give
    them). The source is sin(), so the model's input phase is -pi/2."""
    measured = mapping.measure(corner, found['rng'], found['code'], corner.folder / 'mapping')
    fitted = mapped.parameters(measured, found['rng'], found['code'], corner.vdd)
    _, fitted2 = second_at(corner, found2)
    bits = tone(joined(fitted, fitted2), measured.noise_rms, frequency, mapped.LEVEL * mapped.FULL_SCALE * corner.vdd,
                -np.pi / 2, kept, cycles - kept)
    return bits, iq.tone_amplitude((bits + 1) // 2, frequency / circuit.FS, first=cycles - kept)
