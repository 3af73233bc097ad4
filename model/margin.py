import numpy as np
from scipy.optimize import minimize_scalar

from .spectrum import check_bits

GRID = 4096


def effective_gain(bits, sums, per_column=True):
    """Least-squares quantizer gain k = sum(y v) / sum(v^2) of the bits y on the summing node v.

    A 2-D record gives one gain per column, or one over all columns when per_column is False."""
    bits = check_bits(bits)
    sums = np.asarray(sums, dtype=float)
    if sums.shape != bits.shape:
        raise ValueError(f'bits {bits.shape} and summing node {sums.shape} do not match')
    if not np.all(np.isfinite(sums)):
        raise ValueError('summing node holds a NaN or an infinite sample')

    axis = 0 if per_column and bits.ndim == 2 else None
    energy = np.sum(sums**2, axis=axis)
    if np.any(energy == 0):
        raise ValueError('summing node is zero throughout, so the gain is undefined')
    return np.sum(bits * sums, axis=axis) / energy


def from_transfer(numerator, denominator):
    """Discrete state space (Ad, Bd, Cd, Dd) of a transfer function in powers of z^-1 (controller form)."""
    numerator = np.atleast_1d(np.asarray(numerator, dtype=float))
    denominator = np.atleast_1d(np.asarray(denominator, dtype=float))
    if numerator.ndim != 1 or denominator.ndim != 1 or denominator[0] == 0:
        raise ValueError('transfer needs 1-D coefficients and a non-zero leading denominator term')
    if not np.all(np.isfinite(numerator)) or not np.all(np.isfinite(denominator)):
        raise ValueError('transfer holds a NaN or an infinite coefficient')

    size = max(len(numerator), len(denominator), 2)
    numerator = np.pad(numerator, (0, size - len(numerator))) / denominator[0]
    denominator = np.pad(denominator, (0, size - len(denominator))) / denominator[0]
    states = size - 1
    a = np.eye(states, k=-1)
    a[0] = -denominator[1:]
    b = np.eye(states, 1)
    c = (numerator[1:] - numerator[0] * denominator[1:])[None, :]
    return a, b, c, numerator[:1, None]


def check_loop(loop):
    """Ad, Bd, Cd, Dd of a one-input, one-output loop as float arrays."""
    if len(loop) != 4:
        raise ValueError('loop must be (Ad, Bd, Cd, Dd)')
    a, b, c, d = (np.atleast_2d(np.asarray(part, dtype=float)) for part in loop)
    states = a.shape[0]
    if a.shape != (states, states) or b.shape != (states, 1) or c.shape != (1, states) or d.shape != (1, 1):
        raise ValueError(f'loop shapes {a.shape}, {b.shape}, {c.shape}, {d.shape} are not one input, one output')
    if not all(np.all(np.isfinite(part)) for part in (a, b, c, d)):
        raise ValueError('loop holds a NaN or an infinite value')
    return a, b, c, d


def noise_transfer(loop, gain):
    """State space of NTF = 1 / (1 - k G) for the quantizer y = k v + e and the loop v = G y."""
    a, b, c, d = check_loop(loop)
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError(f'quantizer gain {gain} must be positive and finite')
    through = 1 - gain * d[0, 0]
    if through == 0:
        raise ValueError('loop has no delay: 1 - k D is zero')
    return a + gain * b @ c / through, b / through, gain * c / through, np.array([[1 / through]])


def magnitude(ntf, angles):
    """|NTF| at the unit circle points exp(j angles)."""
    a, b, c, d = ntf
    z = np.exp(1j * np.asarray(angles, dtype=float))
    resolvent = z[:, None, None] * np.eye(len(a)) - a
    response = c @ np.linalg.solve(resolvent, np.broadcast_to(b, (len(z),) + b.shape)) + d
    return np.abs(response[:, 0, 0])


def modulus_margin(loop, gain):
    """1 / max|NTF| on the unit circle at quantizer gain k, or 0 when the NTF has a pole on or outside it.

    The peak is taken over 4097 angles from 0 to pi plus the angle of every pole, then refined
    with a bounded search one grid step either side (real matrices give a response symmetric in
    angle)."""
    ntf = noise_transfer(loop, gain)
    poles = np.linalg.eigvals(ntf[0])
    if np.any(np.abs(poles) >= 1 - 1e-9):
        return 0.0

    step = np.pi / GRID
    angles = np.union1d(np.linspace(0, np.pi, GRID + 1), np.abs(np.angle(poles)))
    peaks = magnitude(ntf, angles)
    centre = angles[np.argmax(peaks)]
    refined = minimize_scalar(lambda angle: -magnitude(ntf, [angle])[0],
                              bounds=(max(centre - step, 0), min(centre + step, np.pi)),
                              method='bounded', options={'xatol': 1e-10})
    peak = max(peaks.max(), -refined.fun)
    if not np.isfinite(peak) or peak <= 0:
        raise ValueError(f'noise transfer peak {peak} is not a positive number')
    return float(1 / peak)
