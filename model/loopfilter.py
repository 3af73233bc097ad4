from dataclasses import dataclass, fields, replace

import numpy as np
from scipy.linalg import expm

from . import circuit
from .resonance import damping
from .search import bank_codes

STATES = ('u1', 'v1', 'u2', 'v2', 'sum')
INPUTS = ('source', 'feedback', 'direct')
OUTPUTS = ('v1', 'sum')

# amp_loop at tt on the extracted core (70.9 dB, 113 MHz)
GAIN_TT = 10 ** (70.9 / 20)
UGF_TT = 113e6

# pulse.sp moves both DACs 1 ns after the falling clock edge
DELAY = 1e-9

FIT_STEPS = 20
FIT_TOLERANCE = (1e-9, 1e-8)


@dataclass(frozen=True)
class Parameters:
    """Element values of the differential half-circuit, per side, in SI units.

    c1 and c2 are the integrating capacitances (F), g_loss a conductance across each of them (S,
    negative for a gaining resonator), a0_1, ugf_1, a0_2 and ugf_2 each
    amplifier's DC gain and unity-gain frequency (Hz), r_input the source and Rin in series, r_f the crossed feedback resistor, r_2 the second
    integrator's input, g_b the conductance of the Rb path from amplifier 2 to the summing node
    (S, signed: positive from v2p to sump as Ra runs from v1p, negative for the crossed path, zero
    for none), c_sum the summing node's capacitance to ground, delay_rise and
    delay_fall the DAC's delay after the falling clock edge for each direction of the bit (s), and
    dac_skew the DACs' levels' common shift, in units of vdd: a one drives vdd (1 + dac_skew) and
    a zero -vdd (1 - dac_skew)."""
    c1: float
    c2: float
    vdd: float = 1.8
    g_loss: float = 0.0
    a0_1: float = GAIN_TT
    ugf_1: float = UGF_TT
    a0_2: float = GAIN_TT
    ugf_2: float = UGF_TT
    r_z: float = circuit.R_Z
    r_input: float = circuit.R_SOURCE + circuit.R_INPUT
    r_dac: float = circuit.R_DAC
    r_f: float = circuit.R_LOOP
    r_2: float = circuit.R_LOOP
    r_q: float = circuit.R_Q
    r_a: float = circuit.R_A
    r_d: float = circuit.R_D
    g_b: float = 0.0
    c_sum: float = circuit.C_SUM
    delay_rise: float = DELAY
    delay_fall: float = DELAY
    dac_skew: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float, np.floating, np.integer)) or not np.isfinite(value):
                raise ValueError(f'loop parameter {field.name} is not a number: {value!r}')
        positive = ('c1', 'c2', 'vdd', 'a0_1', 'ugf_1', 'a0_2', 'ugf_2', 'r_input', 'r_dac', 'r_f', 'r_2', 'r_q', 'r_a', 'r_d', 'c_sum')
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f'loop parameter {name} must be positive: {getattr(self, name)}')
        if self.r_z < 0:
            raise ValueError(f'loop parameter r_z is negative: {self.r_z}')


def design(rng, code, **changes):
    """Parameters at a range and 7-bit code with the banks' drawn capacitance (schematic values)."""
    bank1, bank2 = bank_codes(code)
    return Parameters(c1=circuit.bank_units(rng, bank1) * circuit.C_UNIT,
                      c2=circuit.bank_units(rng, bank2) * circuit.C_UNIT, **changes)


def state_space(parameters):
    """Matrices (A, B, C, D) of the loop filter, all quantities differential.

    States: u1 and u2, the voltage across each integrating capacitor (virtual-ground side minus
    the Rz side); v1 and v2, each amplifier's output; sum, the comparator's sense v(sumn) - v(sump).
    Inputs: the source voltage, the feedback DAC level v(dacp) - v(dacn) and the direct DAC level
    v(dirp) - v(dirn). Outputs: v1 and sum.

    Each capacitor runs from its virtual ground through Rz to the opposite output (vg1p to v1n),
    so a current into vg1 raises v1. The DAC inverters pull current out of vg1 for a one, Rf
    comes from v2n into vg1p, and the direct DAC's inverter and Ra from v1p meet at sump."""
    p = parameters
    u1, v1, u2, v2, total, source, feedback, direct = np.eye(len(STATES) + len(INPUTS))
    pole1 = 2 * np.pi * p.ugf_1 / p.a0_1
    pole2 = 2 * np.pi * p.ugf_2 / p.a0_2

    # first virtual ground and capacitor current, solved together
    conductance = 1 / p.r_input + 1 / p.r_dac + 1 / p.r_f + 1 / p.r_q
    injected = source / p.r_input - feedback / p.r_dac - v2 / p.r_f
    branch1 = (injected - conductance * (u1 - v1)) / (1 + conductance * p.r_z)
    ground1 = u1 - v1 + p.r_z * branch1

    # second virtual ground
    branch2 = (v1 - u2 + v2) / (p.r_2 + p.r_z)
    ground2 = u2 - v2 + p.r_z * branch2

    # summing node, sensed as sumn minus sump
    node = ((-v1 - total) / p.r_a + (direct - total) / p.r_d - p.g_b * v2 - abs(p.g_b) * total) / p.c_sum

    rows = np.array([(branch1 - p.g_loss * u1) / p.c1,
                     pole1 * (p.a0_1 * ground1 - v1),
                     (branch2 - p.g_loss * u2) / p.c2,
                     pole2 * (p.a0_2 * ground2 - v2),
                     node])
    states = len(STATES)
    c = np.array([v1[:states], total[:states]])
    return rows[:, :states], rows[:, states:], c, np.zeros((len(OUTPUTS), len(INPUTS)))


def grid(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 3:
        raise ValueError('frequency grid needs three points or more in one column')
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError('frequency grid must be positive, finite and increasing')
    return frequency


def frequency_response(parameters, frequency, output):
    """Response from the differential source voltage to v1 or to the sum (V/V, complex)."""
    if output not in OUTPUTS:
        raise ValueError(f'unknown output {output!r}: choose from {OUTPUTS}')
    frequency = grid(frequency)
    a, b, c, d = state_space(parameters)
    k = OUTPUTS.index(output)
    s = 2j * np.pi * frequency[:, None, None]
    source = np.tile(b[:, :1], (len(frequency), 1, 1))
    return np.linalg.solve(s * np.eye(len(a)) - a, source)[:, :, 0] @ c[k] + d[k, 0]


def pole(parameters, near):
    """Resonance (Hz) and signed damping 1/Q of the pole pair nearest to near (Hz)."""
    roots = np.linalg.eigvals(state_space(parameters)[0])
    roots = roots[roots.imag > 0]
    if len(roots) == 0:
        raise ValueError('loop filter has no complex pole pair')
    root = roots[np.argmin(np.abs(np.abs(roots) - 2 * np.pi * near))]
    return np.abs(root) / (2 * np.pi), -2 * root.real / np.abs(root)


def _scaled(parameters, variables, unit):
    scale, conductance = variables
    return replace(parameters, c1=parameters.c1 * np.exp(scale), c2=parameters.c2 * np.exp(scale),
                   g_loss=conductance * unit)


def _newton(measure, variables, target):
    variables = np.array(variables, dtype=float)
    step = 1e-6
    for _ in range(FIT_STEPS):
        found = measure(variables)
        error = np.array([found[0] / target[0] - 1, found[1] - target[1]])
        if np.all(np.abs(error) < FIT_TOLERANCE):
            return variables
        slope = np.empty((2, 2))
        for j in range(2):
            trial = variables.copy()
            trial[j] += step
            moved = measure(trial)
            slope[:, j] = [(moved[0] - found[0]) / target[0] / step, (moved[1] - found[1]) / step]
        variables = variables - np.linalg.solve(slope, error)
    raise ValueError(f'fit did not converge in {FIT_STEPS} steps: resonance error {error[0]:.2e}, '
                     f'damping error {error[1]:.2e}')


def fit(parameters, frequency, resonance_hz, inverse_q):
    """Parameters with c1 and c2 scaled by one factor and g_loss set so that damping() on the
    model's response (source to v1) over the grid reads resonance_hz and inverse_q.

    The pole pair is placed first from the eigenvalues, so that the peak lies inside the grid,
    then Newton steps with finite differences close on the measured figures."""
    frequency = grid(frequency)
    if not (np.isfinite(resonance_hz) and resonance_hz > 0 and np.isfinite(inverse_q)):
        raise ValueError(f'no resonance to fit: {resonance_hz} Hz, 1/Q {inverse_q}')
    target = (resonance_hz, inverse_q)
    unit = 2 * np.pi * resonance_hz * np.sqrt(parameters.c1 * parameters.c2)
    start = (0.0, parameters.g_loss / unit)

    placed = _newton(lambda x: pole(_scaled(parameters, x, unit), resonance_hz), start, target)

    def measured(x):
        response = frequency_response(_scaled(parameters, x, unit), frequency, 'v1')
        return damping(frequency, response.real, response.imag)

    return _scaled(parameters, _newton(measured, placed, target), unit)


def measured_response(frequency, measured):
    frequency = grid(frequency)
    measured = np.asarray(measured, dtype=complex)
    if measured.shape != frequency.shape:
        raise ValueError(f'measured response has {measured.shape} points against a grid of {frequency.shape}')
    if not np.all(np.isfinite(measured)):
        raise ValueError('measured response holds a value that is not a number')
    if np.max(np.abs(measured)) == 0:
        raise ValueError('measured response is zero everywhere')
    return frequency, measured


def input_scale(parameters, frequency, measured):
    """Complex factor (least squares) from the model's response, source to v1, to the measured one.

    The model's input path has no capacitance, while the drawn input resistors and gates add a few
    degrees of lag at 2 MHz, so the fit's residue is taken after this factor and the factor is printed."""
    frequency, measured = measured_response(frequency, measured)
    model = frequency_response(parameters, frequency, 'v1')
    return complex(np.vdot(model, measured) / np.vdot(model, model))


def residue(parameters, frequency, measured):
    """max |g H_model - H_measured| over max |H_measured| on the grid, source to v1, with g the
    input_scale factor: what remains is the shape of the resonance."""
    frequency, measured = measured_response(frequency, measured)
    model = frequency_response(parameters, frequency, 'v1') * input_scale(parameters, frequency, measured)
    return float(np.max(np.abs(model - measured)) / np.max(np.abs(measured)))


def _first_order_hold(a, b, step):
    """phi, and the responses to a held and to a ramped input over one step (ramp ends at 1)."""
    n = len(a)
    augmented = np.zeros((n + 2, n + 2))
    augmented[:n, :n] = a * step
    augmented[:n, n] = b * step
    augmented[n, n + 1] = 1
    exact = expm(augmented)
    return exact[:n, :n], exact[:n, n], exact[:n, n + 1]


def pulse_response(parameters, time, start, rise, width, polarity):
    """Sum (V) at each time for one pulse on both DACs, as pulse.sp drives it.

    Both DAC levels ramp from 0 to polarity * vdd (1 + polarity * dac_skew) over rise from start, and ramp back over rise
    from start + width. The input is piecewise linear, so each interval between the requested
    times and the ramps' corners is integrated exactly (first-order hold). Time is taken from the
    sampling instant, and the filter rests at zero before the earlier of time[0] and start."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) == 0 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ValueError('pulse times must be finite and increasing in one column')
    if polarity not in (1, -1):
        raise ValueError(f'pulse polarity must be +1 or -1, not {polarity!r}')
    if not (np.isfinite(start) and np.isfinite(rise) and np.isfinite(width) and 0 < rise < width):
        raise ValueError(f'pulse edges out of order: rise {rise} s, width {width} s')
    a, b, c, _ = state_space(parameters)
    dac = b[:, 1] + b[:, 2]

    corners = np.array([start, start + rise, start + width, start + width + rise])
    levels = np.array([0, 1, 1, 0]) * polarity * parameters.vdd * (1 + polarity * parameters.dac_skew)
    knots = np.union1d(time, corners)
    inputs = np.interp(knots, corners, levels)

    states = np.zeros((len(knots), len(a)))
    for k in range(1, len(knots)):
        phi, held, ramp = _first_order_hold(a, dac, knots[k] - knots[k - 1])
        states[k] = phi @ states[k - 1] + held * inputs[k - 1] + ramp * (inputs[k] - inputs[k - 1])
    return states[np.searchsorted(knots, time)] @ c[OUTPUTS.index('sum')]
