import numpy as np

from . import spice
from .oscillator import read_columns
from .search import CODES, bank_codes

SWEEP = (1.0e6, 3.6e6, 301)


def bit_sources(corner, code):
    """DC sources for the twelve bank bits of a code."""
    bank1, bank2 = bank_codes(code)
    lines = []
    for bank, value in (('b1', bank1), ('b2', bank2)):
        for bit in range(6):
            level = corner.vdd if value >> bit & 1 else 0.0
            lines.append(f'v{bank}_{bit} {bank}_{bit} 0 {level}')
    return '\n'.join(lines)


def alter_bits(code, vdd):
    bank1, bank2 = bank_codes(code)
    lines = []
    for bank, value in (('b1', bank1), ('b2', bank2)):
        for bit in range(6):
            lines.append(f'alter v{bank}_{bit} dc = {vdd if value >> bit & 1 else 0.0}')
    return '\n'.join(lines)


def converter_body(corner, code, osc_en=0.0, sources=None):
    """The resonator as it converts: bias, input through the 1k source, static DAC and summer.

    sources drive the nets sigp and sign; by default a differential AC stimulus about vdd/2."""
    half = corner.vdd / 2
    sources = sources or (f'vsrcp sigp 0 dc {half} ac 0.5', f'vsrcn sign 0 dc {half} ac 0.5 180')
    return f"""
vdda vdda 0 {corner.vdd}
{sources[0]}
{sources[1]}
rsp sigp inp 1k
rsn sign inn 1k
vosc osc_en 0 {osc_en}
{bit_sources(corner, code)}
xbias ib1 ib2 ib3 vcm vdda 0 bias
xres inp inn vg1p vg1n v1p v1n vg2p vg2n v2p v2n osc_en
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 ib1 ib2 ib3 vcm vdda 0 resonator
vdp dp 0 {corner.vdd}
vdn dn 0 0
xdac dp dn vg1p vg1n vdda 0 dac
xsum v1p v1n dp dn sump sumn vdda 0 summer
xload sumn sump clkc cmpp cmpn vdda 0 comparator
vclk clkc 0 0
"""


def peak(frequency, magnitude):
    """Frequency of the largest magnitude.

    Near a resonance 1/|H|^2 is a parabola in frequency, so the vertex through the three points
    around the largest sample gives the centre to far less than the sweep's step."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if len(frequency) < 3 or frequency.shape != magnitude.shape:
        raise ValueError('resonance sweep has too few points or unmatched columns')
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise ValueError('resonance sweep holds a level that is not a positive number')
    inverse = 1 / magnitude ** 2
    k = int(np.argmin(inverse))
    if k == 0 or k == len(inverse) - 1:
        raise ValueError(f'resonance at the edge of the sweep ({frequency[k]:.0f} Hz)')
    left, middle, right = inverse[k - 1:k + 2]
    curve = left - 2 * middle + right
    if curve <= 0:
        raise ValueError('resonance peak is not a maximum')
    return frequency[k] + 0.5 * (left - right) / curve * (frequency[k + 1] - frequency[k])


def sweep(corner, codes=tuple(range(CODES)), folder=None):
    """AC resonance of the resonator in conversion mode at each code (Hz)."""
    folder = folder or corner.folder / 'resonance'
    start, stop, points = SWEEP
    control = []
    for code in codes:
        control.append(alter_bits(code, corner.vdd))
        control.append(f'ac lin {points} {start} {stop}')
        control.append(f'wrdata code{code}.txt vm(v1p,v1n)')
    deck = spice.deck('nitro-notch resonator AC resonance at every code', corner,
                      converter_body(corner, codes[0]), '\n'.join(control))
    spice.run(deck, folder, 'resonance')
    found = {}
    for code in codes:
        data = read_columns(folder / f'code{code}.txt')
        found[code] = peak(data[:, 0], data[:, 1])
    return found

