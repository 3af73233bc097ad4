import numpy as np
from scipy.linalg import expm

from . import circuit, loopfilter, loopfilter4

PERIOD = circuit.PERIOD
IDEAL = np.array([1.0, 0.0, -1.0, 0.0, 1.0])


def loop_filter(parameters):
    """A, B and the sum's row of the loop filter of either mode."""
    if isinstance(parameters, loopfilter4.Parameters4):
        a, b, c, _ = loopfilter4.state_space(parameters)
        return a, b, c[loopfilter4.OUTPUTS.index('sum')]
    a, b, c, _ = loopfilter.state_space(parameters)
    return a, b, c[loopfilter.OUTPUTS.index('sum')]


def integrator_rows(parameters):
    """Each integrator output's row over the loop filter's states, by name."""
    states = loopfilter4.STATES if isinstance(parameters, loopfilter4.Parameters4) else loopfilter.STATES
    names = [name for name in states if name.startswith('v')]
    return names, np.eye(len(states))[[states.index(name) for name in names]]


def hold(a, b, step):
    """phi = exp(a step) and the response to an input held at 1 over step."""
    n = len(a)
    augmented = np.zeros((n + 1, n + 1))
    augmented[:n, :n] = a * step
    augmented[:n, n] = b * step
    exact = expm(augmented)
    return exact[:n, :n], exact[:n, n]


def split_period(a, b, period, edge):
    """One period of dx/dt = a x + b level, with the level stepping from old to new at edge.

    Returns phi, early, late and shift: x[n+1] = phi x[n] + early old + late new, and shift is
    d x[n+1] / d edge per unit of (old - new)."""
    if not 0 < edge < period:
        raise ValueError(f'DAC edge at {edge:.4g} s lies outside the period of {period:.4g} s')
    before, charge = hold(a, b, edge)
    after, late = hold(a, b, period - edge)
    return after @ before, after @ charge, late, after @ b


def edges(parameters, duty):
    """DAC edge after the sampling instant (s) for a rising and a falling bit, per column."""
    duty = np.asarray(duty, dtype=float)
    if not np.all(np.isfinite(duty)) or np.any((duty <= 0) | (duty >= 1)):
        raise ValueError(f'duty must lie between 0 and 1: {duty}')
    return duty * PERIOD + parameters.delay_rise, duty * PERIOD + parameters.delay_fall


def discretise(parameters, duty):
    """Exact per-period matrices of the loop for each column's duty.

    The DAC column drives the feedback and direct DACs together, with vdd per unit bit. Columns
    of early and shift are per column; phi, held (the whole period at one level), noise (the
    source held over a period) and the sum's row are shared."""
    a, b, total = loop_filter(parameters)
    dac = (b[:, 1] + b[:, 2]) * parameters.vdd
    phi, held = hold(a, dac, PERIOD)
    noise = hold(a, b[:, 0], PERIOD)[1]

    rising, falling = edges(parameters, np.atleast_1d(duty))
    early = {}
    shift = {}
    for name, times in (('rise', rising), ('fall', falling)):
        parts = [split_period(a, dac, PERIOD, t) for t in times]
        early[name] = np.column_stack([part[1] for part in parts])
        shift[name] = np.column_stack([part[3] for part in parts])
    return {'a': a, 'b': b, 'phi': phi, 'held': held, 'noise': noise, 'early': early, 'shift': shift,
            'sum': total}


def one_bit_response(parameters, duty):
    """Discrete state-space (Ad, Bd, Cd, Dd) from the bit y[n] (+-1) to the sampled sum[n] (V).

    The state holds the filter's state at the sampling instant and the last two bits. Where the
    rising and falling delays differ the early part is their mean, which is the linear part of
    the loop's update; the rest grows with the number of transitions and is left out."""
    matrices = discretise(parameters, duty)
    if matrices['early']['rise'].shape[1] != 1:
        raise ValueError('one-bit response takes one duty')
    early = 0.5 * (matrices['early']['rise'][:, 0] + matrices['early']['fall'][:, 0])
    late = matrices['held'] - early
    n = len(matrices['phi'])

    ad = np.zeros((n + 2, n + 2))
    ad[:n, :n] = matrices['phi']
    ad[:n, n] = late
    ad[:n, n + 1] = early
    ad[n + 1, n] = 1
    bd = np.zeros((n + 2, 1))
    bd[n, 0] = 1
    cd = np.zeros((1, n + 2))
    cd[0, :n] = matrices['sum']
    return ad, bd, cd, np.zeros((1, 1))


def impulse(system, samples):
    """First samples of the impulse response of a discrete state-space (Ad, Bd, Cd, Dd)."""
    ad, bd, cd, dd = system
    response = np.empty(samples)
    state = bd[:, 0].copy()
    response[0] = dd[0, 0]
    for k in range(1, samples):
        response[k] = cd[0] @ state
        state = ad @ state
    return response


def one_bit_error(response):
    """Largest departure of the one-bit response at 2 to 6 Ts, over its value at 2 Ts, from
    +1, 0, -1, 0, +1; a response that starts negative departs by 2 or more."""
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or len(response) < 7:
        raise ValueError('one-bit response needs the samples 0 to 6 Ts')
    if not np.all(np.isfinite(response[2:7])) or response[2] == 0:
        raise ValueError('one-bit response at 2 Ts is zero or not a number')
    return float(np.max(np.abs(response[2:7] / abs(response[2]) - IDEAL)))


def _columns(**arrays):
    shaped = {name: np.asarray(value, dtype=float) for name, value in arrays.items()}
    count = len(shaped['frequency']) if shaped['frequency'].ndim == 1 else 0
    for name, value in shaped.items():
        if value.ndim != 1 or len(value) != count or count == 0:
            raise ValueError(f'{name} must hold one value per column, as frequency does: shape {value.shape}')
        if not np.all(np.isfinite(value)):
            raise ValueError(f'{name} holds a value that is not a number')
    if np.any(shaped['frequency'] <= 0):
        raise ValueError('input frequency must be positive')
    return shaped


def _scalar(name, value, low=0.0):
    if not np.isscalar(value) or not np.isfinite(value) or value < low:
        raise ValueError(f'{name} must be one finite number of at least {low}: {value!r}')
    return float(value)


def simulate(parameters, samples, frequency, amplitude, phase, duty, offset, jitter_rms, noise_sigma,
             seed, settle, watch=None):
    """Bits (+-1, int8) and the sampled sum (V) of the 1-bit loop, samples x columns after settle.

    Each column is one run: a sine of its own frequency (Hz) and phase (rad) at amplitude (V,
    differential peak at the source), its own duty and comparator offset (V). The filter starts
    at rest with both DAC levels at zero. Noise is a seeded level held over each period at the
    source, noise_sigma volts rms; jitter moves each falling clock edge that times the DAC by a
    seeded normal step of jitter_rms seconds, taken to first order in the step. watch, when given,
    is called at each kept sample n with the carried state, and the DAC levels before and after
    the period's edge."""
    if not isinstance(samples, (int, np.integer)) or samples <= 0:
        raise ValueError(f'samples must be a positive count: {samples!r}')
    if not isinstance(settle, (int, np.integer)) or settle < 0:
        raise ValueError(f'settle must be a count of zero or more: {settle!r}')
    if not isinstance(seed, (int, np.integer)):
        raise ValueError(f'seed must be a whole number: {seed!r}')
    given = _columns(frequency=frequency, phase=phase, duty=duty, offset=offset)
    amplitude = _scalar('amplitude', amplitude)
    jitter_rms = _scalar('jitter_rms', jitter_rms)
    noise_sigma = _scalar('noise_sigma', noise_sigma)
    columns = len(given['frequency'])

    matrices = discretise(parameters, given['duty'])
    a, b = matrices['a'], matrices['b']
    phi, held, noise, output = matrices['phi'], matrices['held'][:, None], matrices['noise'][:, None], matrices['sum']
    early_rise, early_fall = matrices['early']['rise'], matrices['early']['fall']
    shift_rise, shift_fall = matrices['shift']['rise'], matrices['shift']['fall']

    # the sine's own steady state x_p(t) = Re{(jw - A)^-1 B U exp(j(wt + phase))}; the loop carries x - x_p
    omega = 2 * np.pi * given['frequency']
    steady = np.stack([np.linalg.solve(1j * w * np.eye(len(a)) - a, b[:, 0]) for w in omega], axis=1)
    steady = steady * amplitude * np.exp(1j * given['phase'])
    gain = output @ steady
    turn = omega * PERIOD

    rng = np.random.default_rng(seed)
    skew = parameters.dac_skew
    state = -steady.real
    old = np.zeros(columns)
    new = np.zeros(columns)
    total = settle + samples
    bits = np.empty((samples, columns), dtype=np.int8)
    sums = np.empty((samples, columns))

    for n in range(total):
        # sample and decide
        sampled = output @ state + (gain * np.exp(1j * turn * n)).real
        bit = np.where(sampled + given['offset'] >= 0, 1, -1)
        if n >= settle:
            bits[n - settle] = bit
            sums[n - settle] = sampled
            if watch is not None:
                watch(n, state, old, new)

        # one period, the DAC split at its edge
        change = old - new
        falling = np.maximum(change, 0)
        rising = np.minimum(change, 0)
        state = phi @ state + held * (new + skew) + early_fall * falling + early_rise * rising
        if jitter_rms:
            step = rng.normal(0, jitter_rms, columns)
            state += (shift_fall * falling + shift_rise * rising) * step
        if noise_sigma:
            state += noise * rng.normal(0, noise_sigma, columns)
        old, new = new, bit
    return bits, sums


SWING_STEPS = 16


def swing(parameters, samples, frequency, amplitude, phase, duty, offset, jitter_rms, noise_sigma, seed,
          settle, steps=SWING_STEPS):
    """Bits and sums, as simulate gives them, and each integrator output's peak |v| (V,
    differential) over the kept periods, outputs x columns, with the outputs' names.

    Between samples the outputs are taken at steps instants a period, from the state at the
    sample with the DAC's mean edge (rising and falling delays averaged) and neither jitter nor
    noise inside the period: they move the peak far less than a millivolt."""
    names, rows = integrator_rows(parameters)
    a, b, _ = loop_filter(parameters)
    dac = (b[:, 1] + b[:, 2]) * parameters.vdd
    duty = np.asarray(duty, dtype=float)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    if duty.ndim != 1 or omega.shape != duty.shape:
        raise ValueError('swing needs one duty and one frequency a column')
    steady = np.stack([np.linalg.solve(1j * w * np.eye(len(a)) - a, b[:, 0]) for w in omega], axis=1)
    steady = steady * amplitude * np.exp(1j * np.asarray(phase, dtype=float))

    instants = np.arange(steps) * PERIOD / steps
    edge = 0.5 * sum(edges(parameters, duty))
    free = np.vstack([rows @ hold(a, dac, t)[0] for t in instants])
    before = np.zeros((steps * len(rows), len(duty)))
    after = np.zeros_like(before)
    for column, at in enumerate(edge):
        for k, t in enumerate(instants):
            part = slice(k * len(rows), (k + 1) * len(rows))
            if t <= at:
                before[part, column] = rows @ hold(a, dac, t)[1]
            else:
                _, charge = hold(a, dac, at)
                later, late = hold(a, dac, t - at)
                before[part, column] = rows @ later @ charge
                after[part, column] = rows @ late
    sine = np.vstack([rows @ (steady * np.exp(1j * omega * t)) for t in instants])
    peak = np.zeros((len(rows), len(duty)))
    skew = parameters.dac_skew

    def watch(n, state, old, new):
        outputs = free @ state + before * (old + skew) + after * (new + skew) + \
            (sine * np.exp(1j * omega * PERIOD * n)).real
        np.maximum(peak, np.abs(outputs).reshape(steps, len(rows), -1).max(axis=0), out=peak)

    bits, sums = simulate(parameters, samples, frequency, amplitude, phase, duty, offset, jitter_rms, noise_sigma,
                          seed, settle, watch)
    return bits, sums, peak, names
