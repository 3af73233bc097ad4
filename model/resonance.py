import numpy as np

from . import spice
from .search import bank_codes

SWEEP = (1.0e6, 3.6e6, 301)
FINE_SPAN = 8e3
FINE_POINTS = 161


def bit_levels(rng, code, vdd):
    """Levels of the range line and the twelve bank bits for a range and code."""
    bank1, bank2 = bank_codes(code)
    levels = {'rng': vdd if rng else 0.0}
    for bank, value in (('b1', bank1), ('b2', bank2)):
        for bit in range(6):
            levels[f'{bank}_{bit}'] = vdd if value >> bit & 1 else 0.0
    return levels


def bit_sources(corner, rng, code):
    return '\n'.join(f'v{net} {net} 0 {level}' for net, level in bit_levels(rng, code, corner.vdd).items())


def converter_body(corner, rng, code, osc_en=0.0, sources=None, dac=None):
    """The resonator as it converts: bias, input through the 1k source, static DAC and summer.

    sources drive the nets sigp and sign; by default a differential AC stimulus about vdd/2. dac
    drives dp and dn, both DACs' inputs; by default a static one."""
    half = corner.vdd / 2
    sources = sources or (f'vsrcp sigp 0 dc {half} ac 0.5', f'vsrcn sign 0 dc {half} ac 0.5 180')
    dac = dac or (f'vdp dp 0 {corner.vdd}', 'vdn dn 0 0')
    return f"""
vdda vdda 0 {corner.vdd}
{sources[0]}
{sources[1]}
rsp sigp inp 1k
rsn sign inn 1k
vosc osc_en 0 {osc_en}
{bit_sources(corner, rng, code)}
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm 0 0 vdda vdda 0 bias
xres inp inn vg1p vg1n v1p v1n vg2p vg2n v2p v2n osc_en rng
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 cm1 cm1 cm2 cm2 ib1 ib2 ib3 vcm vdda 0 resonator
{dac[0]}
{dac[1]}
xdac dp dn vg1p vg1n vdda 0 dac
xsum v1p v1n dp dn sump sumn vdda 0 summer
xload sumn sump clkc cmpp cmpn vdda 0 comparator
vclk clkc 0 0
* mode 2's loads from res2's path: the open link on v1, summer4's open branches on v2 and the sum
xlink v1p v1n in3p in3n 0 vdda 0 link
xsum4 v2p v2n vcm vcm sump sumn 0 0 vdda 0 summer4
"""


def second_body(corner, rng, code, osc_en=0.0, sources=None, dac=None):
    """res2 as it converts in mode 4, res1 quiet, in the core's own port names (its first integrator's
    output is v1 here): a low-impedance source standing for res1's v1 drives its input through the
    link, no DAC reaches its first virtual ground, and Rc loads its first output into the summing
    node through summer4 with Rb off.

    sources drive the nets sigp and sign (res1's v1); by default a differential AC stimulus about
    vdd/2. The link opens while osc_en is high, as it does while res2 is trimmed."""
    if dac is not None:
        raise ValueError('res2 has no DAC')
    half = corner.vdd / 2
    sources = sources or (f'vsrcp sigp 0 dc {half} ac 0.5', f'vsrcn sign 0 dc {half} ac 0.5 180')
    link = 0.0 if osc_en else corner.vdd
    return f"""
vdda vdda 0 {corner.vdd}
{sources[0]}
{sources[1]}
vlink link_on 0 {link}
xlink sigp sign inp inn link_on vdda 0 link
vosc osc_en 0 {osc_en}
{bit_sources(corner, rng, code)}
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm 0 0 vdda vdda 0 bias
xres inp inn vg1p vg1n v1p v1n vg2p vg2n v2p v2n osc_en rng
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 cm1 cm1 cm2 cm2 ib1 ib2 ib3 vcm vdda 0 resonator
vonb onb 0 0
vonc onc 0 {corner.vdd}
xsum4 vcm vcm v1p v1n sump sumn onb onc vdda 0 summer4
vdp dp 0 {corner.vdd}
vdn dn 0 0
xsum vcm vcm dp dn sump sumn vdda 0 summer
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


def damping(frequency, real, imaginary):
    """Resonance and signed damping 1/Q of a second-order peak from its complex response.

    The phase of s/(s^2 + s w0/Q + w0^2) falls through resonance with slope -2Q/f0 per hertz when
    the poles are lossy and rises when they gain, whatever the peak's width, so 1/Q is taken as
    -2/(f0 dphase/df) at the peak."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(real, dtype=float) + 1j * np.asarray(imaginary, dtype=float)
    if not np.all(np.isfinite(response)):
        raise ValueError('resonance sweep holds a value that is not a number')
    centre = peak(frequency, np.abs(response))
    phase = np.unwrap(np.angle(response))
    k = int(np.clip(np.searchsorted(frequency, centre), 1, len(frequency) - 1))
    slope = (phase[k] - phase[k - 1]) / (frequency[k] - frequency[k - 1])
    if slope == 0:
        raise ValueError('resonance phase is flat: no second-order peak')
    return centre, -2 / (centre * slope)


class Law:
    """AC resonance of the resonator in conversion mode at (range, code) (Hz), simulated when first asked."""

    def __init__(self, corner, folder=None, sweep=SWEEP, surroundings=converter_body):
        self.corner = corner
        self.folder = folder or corner.folder / 'resonance'
        self.sweep = sweep
        self.surroundings = surroundings
        self.found = {}

    def __call__(self, rng, code):
        if (rng, code) not in self.found:
            start, stop, points = self.sweep
            name = f'range{rng}_code{code}'
            deck = spice.deck('nitro-notch resonator AC resonance', self.corner,
                              self.surroundings(self.corner, rng, code),
                              f'ac lin {points} {start} {stop}\nwrdata {name}.txt vm(v1p,v1n)')
            spice.run(deck, self.folder, name)
            data = spice.read_columns(self.folder / f'{name}.txt')
            self.found[rng, code] = peak(data[:, 0], data[:, 1])
        return self.found[rng, code]


def fine(corner, rng, code, centre, folder=None, temperature=None, surroundings=converter_body):
    """Resonance and signed damping at one range and code, from a fine sweep about centre.

    temperature (C), when given, replaces the header's .temp for this run."""
    folder = folder or corner.folder / 'damping'
    control = (f'ac lin {FINE_POINTS} {centre - FINE_SPAN} {centre + FINE_SPAN}\n'
               f'wrdata fine.txt v(v1p,v1n)')
    if temperature is not None:
        # set in .control, where it holds from the next analysis on: one res_high_po at tt read
        # 40.206 kohm at 27 C and 41.343 kohm at 77 C this way, as tc1 and tc2 together give
        control = f'option temp={temperature:.6g}\n' + control
    deck = spice.deck('nitro-notch resonator damping at the searched code', corner,
                      surroundings(corner, rng, code), control)
    spice.run(deck, folder, 'fine')
    data = spice.read_columns(folder / 'fine.txt', columns=3)
    return damping(data[:, 0], data[:, 1], data[:, 2])
