import re

import numpy as np

from .circuit import FS
from .search import calibrate

LIMIT_DB = 44.0

# RC of the neighbouring dies over the corner's, 0.02% apart over a few code steps each way
FACTORS = 1 + np.linspace(-0.015, 0.015, 151)

STEP = 2.0
STEPS = 30

# a step whose resonance moves less than this has not changed the temperature at all
STILL = 1e-7


def header_temperature(text):
    """The temperature (C) that a corner's header sets with its one .temp line."""
    found = re.findall(r'^\s*\.temp\s+(\S+)\s*$', text, flags=re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f'header holds {len(found)} .temp lines, one expected')
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f'header .temp is not a number: {found[0]!r}') from None
    if not np.isfinite(value):
        raise ValueError(f'header .temp is not a number: {found[0]!r}')
    return value


def run_temperature(log):
    """The one temperature (C) at which an ngspice log says its analyses ran."""
    found = re.findall(r'Doing analysis at TEMP = (\S+)', log)
    if not found:
        raise ValueError('log names no analysis temperature')
    values = {float(value) for value in found}
    if len(values) != 1:
        raise ValueError(f'log holds analyses at {sorted(values)} C, one temperature expected')
    return values.pop()


def landing_errors(law, pulling, factors=FACTORS):
    """Converting error from fs/4 (fraction) and landing (range, code) of a die whose RC is each
    factor times the corner's, after its own calibration search.

    law(rng, code) is the corner's converting resonance (Hz); the die's oscillator runs pulling
    above its own converting resonance."""
    factors = np.asarray(factors, dtype=float)
    if factors.ndim != 1 or len(factors) == 0:
        raise ValueError('RC factors must be one column of one value or more')
    if not np.all(np.isfinite(factors)) or np.any(factors <= 0):
        raise ValueError('RC factors must be positive numbers')
    if not np.isfinite(pulling) or abs(pulling) >= 1:
        raise ValueError(f'oscillator pulling is not a usable fraction: {pulling}')

    errors, landings = [], []
    for factor in factors:
        rng, code, _ = calibrate(lambda r, c: law(r, c) * (1 + pulling) / factor)
        errors.append(law(rng, code) / factor / (FS / 4) - 1)
        landings.append((rng, code))
    return np.array(errors), landings


def worst_starts(errors):
    """Most negative and most positive converting error (fraction)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise ValueError('converting errors must be one column of numbers')
    return float(errors.min()), float(errors.max())


def adverse_start(ratio, starts):
    """The start error that drift of the resonance by ratio carries further from fs/4."""
    low, high = starts
    if not (np.isfinite(low) and np.isfinite(high) and low <= high):
        raise ValueError(f'start errors out of order or not numbers: {starts}')
    if not np.isfinite(ratio) or ratio <= 0:
        raise ValueError(f'resonance ratio is not a positive number: {ratio}')
    if abs(ratio - 1) < STILL:
        raise ValueError(f'resonance did not move with the temperature step (ratio {ratio!r})')
    return low if ratio < 1 else high


def placed_resonance(start, ratio):
    """Resonance (Hz) of a die that started at start from fs/4 and drifted by ratio."""
    return FS / 4 * (1 + start) * ratio


def walk(sign, resonance_at, sndr_at, starts, step=STEP, steps=STEPS, limit=LIMIT_DB):
    """First step (C, signed) at which the SNDR falls under limit in one direction, and the rows
    taken up to it: (step C, start error, resonance ratio, damping, SNDR dB).

    resonance_at(delta) gives the resonance over its own at the calibration temperature and the
    damping, delta C away from it; sndr_at(start, ratio, damping) gives the lowest SNDR (dB). The
    zero step takes the start that the first step's drift makes adverse."""
    if sign not in (1, -1):
        raise ValueError(f'direction must be +1 or -1, not {sign!r}')
    if not (np.isfinite(step) and step > 0) or steps < 1:
        raise ValueError(f'temperature grid of {steps} steps of {step} C is empty')

    def row(delta, ratio, damping, start):
        sndr = sndr_at(start, ratio, damping)
        if not np.isfinite(sndr):
            raise ValueError(f'SNDR at {delta:+g} C is not a number')
        return delta, start, ratio, damping, sndr

    first = resonance_at(sign * step)
    rows = [row(0.0, *resonance_at(0.0), adverse_start(first[0], starts))]
    if rows[0][4] < limit:
        return 0.0, rows

    for k in range(1, steps + 1):
        delta = sign * k * step
        ratio, damping = first if k == 1 else resonance_at(delta)
        rows.append(row(delta, ratio, damping, adverse_start(ratio, starts)))
        if rows[-1][4] < limit:
            return delta, rows
    raise ValueError(f'no step up to {sign * steps * step:+g} C falls under {limit} dB: the grid is too short')


def recal_step(warm, cool):
    """Smaller magnitude (C) of the first failing steps of both directions."""
    if not (np.isfinite(warm) and np.isfinite(cool)) or warm < 0 or cool > 0:
        raise ValueError(f'failing steps must be warm >= 0 and cool <= 0 C: {warm}, {cool}')
    return min(abs(warm), abs(cool))


def drift_rate(warm_ratio, cool_ratio, step=STEP):
    """Drift of the resonance (%/C) from the ratios one step either side of the calibration temperature."""
    if not (np.isfinite(warm_ratio) and np.isfinite(cool_ratio)) or warm_ratio <= 0 or cool_ratio <= 0:
        raise ValueError(f'resonance ratios are not positive numbers: {warm_ratio}, {cool_ratio}')
    return (warm_ratio - cool_ratio) / (2 * step) * 100
