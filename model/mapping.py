from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import noise, resonance, spice
from .circuit import BAND, PERIOD
from .oscillator import rising_crossings

# the sampling instant lies 2 us into each pulse run, after the resonator has settled from its
# operating point
SETTLE = 2e-6
PULSE_START = 1.5 * PERIOD + 1e-9
PULSE_EDGE = 0.2e-9
PULSE_WIDTH = PERIOD
PULSE_SPAN = 8 * PERIOD
PULSE_STEP = 1e-9
POLARITIES = (1, -1)
SAMPLES = (2, 3, 4, 5, 6)

AMPLIFIER_SWEEP = 'dec 40 1k 2g'
PROBE = 200e3

CLOCK_EDGE = 0.5e-9
CLOCK_SOURCE = 100.0
# comparator decisions, one a clock period: F2 and both DACs rise at the third falling edge and fall
# at the fourth. Transitions in the first two periods are not counted, because the flops leave the
# operating point in an arbitrary state.
DECISIONS = (0, 1, 0, 0)
DECISION_EDGE = 0.2e-9
DECISION_AT = 0.1 * PERIOD
FIRST_COUNTED = 2 * PERIOD

BAND_CENTRE = 1 / (4 * PERIOD)
BAND_POINTS = 41


@dataclass
class Mapping:
    """Transistor figures of the loop at one corner, range and code, in SI units.

    Responses are complex and taken over the differential source (1 V). Pulse waveforms are rows of
    polarity +1 and -1, timed from the sampling instant, with the PWL's start, edge and width on the
    same time base. Delays are rising then falling bit, from the clock's falling edge."""
    # converting resonator, v1 over the source
    resonance: float
    damping: float
    resonance_frequency: np.ndarray
    resonance_response: np.ndarray

    # amplifiers 1 and 2 in place
    amplifier_gain: np.ndarray
    amplifier_unity: np.ndarray

    # summing node after one DAC pulse
    pulse_time: np.ndarray
    pulse: np.ndarray
    pulse_start: float
    pulse_edge: float
    pulse_width: float
    pulse_first: np.ndarray
    pulse_ratios: np.ndarray

    # feedback and direct DAC
    dac_delay: np.ndarray
    direct_delay: np.ndarray

    # input path and thermal noise over the band
    input_frequency: np.ndarray
    input_response: np.ndarray
    noise_output: np.ndarray
    noise_input: np.ndarray
    noise_rms: float


# figures from arrays

def finite(name, values):
    values = np.asarray(values)
    if values.size == 0:
        raise ValueError(f'{name} is empty')
    if not np.all(np.isfinite(values)):
        raise ValueError(f'{name} holds a value that is not a number')
    return values


def unity_gain(frequency, response):
    """Frequency of the first fall of |response| through 1, interpolated in log frequency (Hz)."""
    frequency = finite('amplifier sweep frequency', np.asarray(frequency, dtype=float))
    response = finite('amplifier response', response)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise ValueError('amplifier sweep needs matching frequency and response columns')
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError('amplifier sweep frequency is not positive and increasing')
    level = 20 * np.log10(np.abs(response))
    if level[0] <= 0:
        raise ValueError(f'amplifier gain is {level[0]:.1f} dB at {frequency[0]:.3g} Hz, no unity-gain crossing')
    below = np.nonzero(level < 0)[0]
    if len(below) == 0:
        raise ValueError(f'amplifier gain stays above 0 dB up to {frequency[-1]:.3g} Hz')
    k = below[0]
    fraction = level[k - 1] / (level[k - 1] - level[k])
    return float(frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** fraction)


def falling_crossings(time, signal):
    """Times at which signal crosses zero going down, linearly interpolated."""
    return rising_crossings(time, -np.asarray(signal, dtype=float))


def delays(edges, events):
    """Time from the latest edge at or before each event (s)."""
    edges = np.sort(finite('edge times', np.asarray(edges, dtype=float)))
    events = finite('event times', np.asarray(events, dtype=float))
    latest = np.searchsorted(edges, events, side='right') - 1
    if np.any(latest < 0):
        raise ValueError(f'an event at {events[latest < 0][0]:.4g} s has no edge before it')
    return events - edges[latest]


def sample(time, signal, instants):
    """signal at each instant, linearly interpolated; instants outside the waveform raise."""
    time = finite('waveform time', np.asarray(time, dtype=float))
    signal = finite('waveform', np.asarray(signal, dtype=float))
    instants = finite('sampling instants', np.asarray(instants, dtype=float))
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise ValueError('waveform needs matching time and value columns')
    if np.any(np.diff(time) <= 0):
        raise ValueError('waveform time does not increase')
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(f'an instant lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)')
    return np.interp(instants, time, signal)


def pulse_figures(time, signal, period=PERIOD):
    """First sample p2 (V) and r3..r6, each sample from 3 to 6 Ts over p2, of a pulse response taken
    from the sampling instant at time 0."""
    levels = sample(time, signal, np.array((0,) + SAMPLES) * period)
    steps = levels[1:] - levels[0]
    if abs(steps[0]) <= 1e-3 * np.max(np.abs(steps)):
        raise ValueError(f'pulse response is nil at 2 Ts ({steps[0]:.3g} V against {np.max(np.abs(steps)):.3g} V)')
    return steps[0], steps[1:] / steps[0]


def complex_columns(data, count):
    """Complex vectors from wrdata's AC columns: frequency, real, imaginary for each vector."""
    if data.shape[1] < 3 * count:
        raise ValueError(f'{data.shape[1]} columns, {3 * count} expected')
    frequency = data[:, 0]
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    return finite('frequency', frequency), [finite('response', vector) for vector in vectors]


# simulations

def source_lines(corner):
    half = corner.vdd / 2
    return f'vsrcp sigp 0 dc {half}', f'vsrcn sign 0 dc {half}'


def resonator(corner, rng, code, folder, surroundings=resonance.converter_body):
    centre = resonance.Law(corner, folder / 'resonance', surroundings=surroundings)(rng, code)
    centre, inverse_q = resonance.fine(corner, rng, code, centre, folder / 'damping',
                                         surroundings=surroundings)
    data = spice.read_columns(folder / 'damping' / 'fine.txt', columns=3)
    frequency, (response,) = complex_columns(data, 1)
    return float(centre), float(inverse_q), frequency, response


def amplifiers(corner, rng, code, folder, surroundings=resonance.converter_body):
    """DC gain (V/V) and unity-gain frequency (Hz) of both amplifiers in place, each driven at its
    own virtual ground through 200 kohm."""
    half = corner.vdd / 2
    body = surroundings(corner, rng, code, sources=source_lines(corner)) + f"""
vmid mid 0 {half}
vkp kp mid dc 0 ac 0.5
vkn kn mid dc 0 ac 0.5 180
rkp kp vg1p {PROBE}
rkn kn vg1n {PROBE}
vjp jp mid dc 0 ac 0
vjn jn mid dc 0 ac 0
rjp jp vg2p {PROBE}
rjn jn vg2n {PROBE}
"""
    control = f"""
save v(v1p) v(v1n) v(vg1p) v(vg1n) v(v2p) v(v2n) v(vg2p) v(vg2n)
ac {AMPLIFIER_SWEEP}
wrdata amplifier1.txt v(v1p,v1n) v(vg1p,vg1n)
alter vkp acmag = 0
alter vkn acmag = 0
alter vjp acmag = 0.5
alter vjn acmag = 0.5
alter @vjn[acphase] = 180
ac {AMPLIFIER_SWEEP}
wrdata amplifier2.txt v(v2p,v2n) v(vg2p,vg2n)
"""
    spice.run(spice.deck('nitro-notch amplifiers in place', corner, body, control), folder, 'amplifiers')
    gains, unities = [], []
    for amplifier in (1, 2):
        data = spice.read_columns(folder / f'amplifier{amplifier}.txt', columns=6)
        frequency, (output, ground) = complex_columns(data, 2)
        response = output / ground
        gains.append(abs(response[0]))
        unities.append(unity_gain(frequency, response))
    return np.array(gains), np.array(unities)


def pulse_source(name, net, corner, on):
    if not on:
        return f'{name} {net} 0 0'
    start = SETTLE + PULSE_START
    points = (0, 0, start, 0, start + PULSE_EDGE, corner.vdd, start + PULSE_WIDTH, corner.vdd,
              start + PULSE_WIDTH + PULSE_EDGE, 0)
    return f'{name} {net} 0 pwl(' + ' '.join(f'{value:.6g}' for value in points) + ')'


def pulse(corner, rng, code, folder, polarity):
    """v(sumn) - v(sump) after one DAC pulse of polarity, less its value at the sampling instant,
    on a 1 ns grid from that instant (V)."""
    lines = (pulse_source('vdp', 'dp', corner, polarity > 0), pulse_source('vdn', 'dn', corner, polarity < 0))
    body = resonance.converter_body(corner, rng, code, sources=source_lines(corner), dac=lines)
    name = 'pulse_plus' if polarity > 0 else 'pulse_minus'
    control = (f'save v(sump) v(sumn)\n'
               f'tran 1n {SETTLE + PULSE_SPAN + 10e-9} 0 2n\n'
               f'wrdata {name}.txt v(sumn,sump)')
    spice.run(spice.deck('nitro-notch loop pulse response', corner, body, control), folder, name)
    data = spice.read_columns(folder / f'{name}.txt')
    grid = np.arange(round(PULSE_SPAN / PULSE_STEP) + 1) * PULSE_STEP
    waveform = sample(data[:, 0], data[:, 1], SETTLE + grid)
    return grid, waveform - waveform[0]


def decision_source(name, net, level, invert):
    values = [level * (bit ^ invert) for bit in DECISIONS]
    points = [0, values[0]]
    for k in range(1, len(values)):
        at = k * PERIOD + DECISION_AT
        points += [at, values[k - 1], at + DECISION_EDGE, values[k]]
    return f'{name} {net} 0 pwl(' + ' '.join(f'{value:.6g}' for value in points) + ')'


def timing_body(corner):
    codes = '\n'.join(f'vcode{bit} code{bit} 0 0' for bit in range(7))
    return f"""
vdda vdda 0 {corner.vdd}
vddd vddd 0 {corner.vddd}
vvcm vcm 0 {corner.vdd / 2}
vclock clocksource 0 pulse(0 {corner.vddd} 0 {CLOCK_EDGE} {CLOCK_EDGE} {PERIOD / 2 - CLOCK_EDGE} {PERIOD})
rclock clocksource clk {CLOCK_SOURCE}
{decision_source('vcmpp', 'cmpp', corner.vddd, 0)}
{decision_source('vcmpn', 'cmpn', corner.vddd, 1)}
vosc osc_en 0 0
{codes}
xtim clk cmpp cmpn osc_en code0 code1 code2 code3 code4 code5 code6 0 0 0 0 0 0 0 0 0 0
+ clkc dout dacp dacn dirp dirn
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 osc1 osc2 off1 off2 link_on onb onc
+ b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 vddd 0 timing
xdac dacp dacn vcm vcm vdda 0 dac
xsum vcm vcm dirp dirn sump sumn vdda 0 summer
cw1 sump 0 15f
cw2 sumn 0 15f
cw3 dacp 0 10f
cw4 dacn 0 10f
cw5 dirp 0 10f
cw6 dirn 0 10f
cw7 clkc 0 10f
"""


def transition_delays(time, clock, level, differential, after=FIRST_COUNTED):
    """Delay (s) from the clock's falling mid-level crossing to the rising and to the falling zero
    crossing of a differential output; exactly one of each must lie after the given instant."""
    edges = falling_crossings(time, np.asarray(clock, dtype=float) - level / 2)
    found = []
    for crossings in (rising_crossings, falling_crossings):
        events = crossings(time, differential)
        events = events[events >= after]
        if len(events) != 1:
            raise ValueError(f'{len(events)} {crossings.__name__.split("_")[0]} DAC transitions, one expected')
        found.append(delays(edges, events)[0])
    return np.array(found)


def dac_timing(corner, folder):
    """Delay (s) of both DACs from the falling clock edge, rising and falling bit."""
    stop = len(DECISIONS) * PERIOD
    # with steps up to 0.2 ns a second-stage flip-flop missed its data at ff_hot (both DAC sides
    # then sat low); 0.05 ns steps capture it at every corner and time the edges to about 10 ps
    control = (f'save v(clk) v(dacp) v(dacn) v(dirp) v(dirn)\n'
               f'tran 0.01n {stop} 0 0.05n\n'
               f'wrdata timing.txt v(clk) v(dacp,dacn) v(dirp,dirn)')
    spice.run(spice.deck('nitro-notch DAC delay from the clock', corner, timing_body(corner), control),
              folder, 'timing')
    data = spice.read_columns(folder / 'timing.txt', columns=6)
    time, clock = data[:, 0], data[:, 1]
    return (transition_delays(time, clock, corner.vddd, data[:, 3]),
            transition_delays(time, clock, corner.vddd, data[:, 5]))


def input_path(corner, rng, code, folder):
    """Input to summing node v(sumn) - v(sump) over the differential source, and its noise (V/rtHz),
    on one linear grid over the band."""
    sweep = f'lin {BAND_POINTS} {BAND_CENTRE - BAND / 2} {BAND_CENTRE + BAND / 2}'
    # KLU gives no .noise, so the sparse solver is named in case the build defaults to KLU
    body = resonance.converter_body(corner, rng, code) + '.options sparse\n'
    control = f"""
ac {sweep}
wrdata input.txt v(sumn,sump)
noise v(sumn,sump) vsrcp {sweep}
setplot noise1
wrdata noise.txt onoise_spectrum
"""
    spice.run(spice.deck('nitro-notch input path and noise', corner, body, control), folder, 'input')
    frequency, (response,) = complex_columns(spice.read_columns(folder / 'input.txt', columns=3), 1)
    noise = spice.read_columns(folder / 'noise.txt')
    if noise.shape[0] != len(frequency) or not np.allclose(noise[:, 0], frequency, rtol=1e-9):
        raise ValueError('noise and input path were not taken on one grid')
    output = finite('output noise', noise[:, 1])
    if np.any(output <= 0) or np.any(np.abs(response) == 0):
        raise ValueError('output noise or input path is zero')
    return frequency, response, output


def measure(corner, rng, code, folder):
    """The loop's transistor figures at range rng and code, from runs in folder; any failure raises."""
    if rng not in (0, 1):
        raise ValueError(f'range {rng} is neither 0 nor 1')
    folder = Path(folder)
    centre, inverse_q, resonance_frequency, resonance_response = resonator(corner, rng, code, folder)
    gain, unity = amplifiers(corner, rng, code, folder / 'amplifiers')

    waves, firsts, ratios = [], [], []
    for polarity in POLARITIES:
        time, wave = pulse(corner, rng, code, folder / 'pulse', polarity)
        first, rest = pulse_figures(time, wave)
        if np.sign(first) != polarity:
            raise ValueError(f'pulse of polarity {polarity:+d} reads {first * 1e3:.1f} mV at 2 Ts')
        waves.append(wave)
        firsts.append(first)
        ratios.append(rest)

    dac_delay, direct_delay = dac_timing(corner, folder / 'timing')
    frequency, response, output = input_path(corner, rng, code, folder / 'input')
    referred = output / np.abs(response)
    return Mapping(resonance=centre, damping=inverse_q, resonance_frequency=resonance_frequency,
                   resonance_response=resonance_response, amplifier_gain=gain, amplifier_unity=unity,
                   pulse_time=time, pulse=np.array(waves), pulse_start=PULSE_START, pulse_edge=PULSE_EDGE,
                   pulse_width=PULSE_WIDTH, pulse_first=np.array(firsts), pulse_ratios=np.array(ratios),
                   dac_delay=dac_delay, direct_delay=direct_delay, input_frequency=frequency,
                   input_response=response, noise_output=output, noise_input=referred,
                   noise_rms=noise.in_band_density(frequency, output, response))


@dataclass
class Second:
    """Transistor figures of res2 at its range and code in its own surroundings, res1 quiet: the
    converting resonance (its first output over the source standing for v1) and both amplifiers
    in place, in SI units."""
    resonance: float
    damping: float
    resonance_frequency: np.ndarray
    resonance_response: np.ndarray
    amplifier_gain: np.ndarray
    amplifier_unity: np.ndarray


def measure_second(corner, rng, code, folder):
    """res2's transistor figures at range rng and code, from runs in folder; any failure raises."""
    if rng not in (0, 1):
        raise ValueError(f'range {rng} is neither 0 nor 1')
    folder = Path(folder)
    centre, inverse_q, frequency, response = resonator(corner, rng, code, folder, resonance.second_body)
    gain, unity = amplifiers(corner, rng, code, folder / 'amplifiers', resonance.second_body)
    return Second(resonance=centre, damping=inverse_q, resonance_frequency=frequency, resonance_response=response,
                  amplifier_gain=gain, amplifier_unity=unity)
