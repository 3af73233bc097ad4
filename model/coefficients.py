"""Re-optimisation of the summing node's weights for the modulus margin, after "Design of high-order
sigma-delta modulators for parallel analog-to-digital converters" (thesis), section 5.3.

The bits do not change when a, b and T3 are scaled together, so two ratios are free: alpha, the
a path's weight over T3's against the exact coefficients' (Rd is alpha times its exact value, Ra
kept), and beta, an Rb path from amplifier 2 in units of Ra's conductance (signed as loopfilter's
g_b). The criterion is that of its eq. 5.14 with its resolution term made a bound: the smallest
modulus margin over the corners, kept only where each corner's lowest SNDR stays within
ALLOWANCE of the exact coefficients'. The circuit then takes a whole number of Rd units.
"""
import json
import sys
from dataclasses import replace
from multiprocessing import Pool
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from . import circuit, loopfilter, mapped

EXACT = (1.0, 0.0)
ALLOWANCE = 1.0
SEARCH_SAMPLES = 2 ** 14
ALPHAS = np.linspace(0.8, 1.8, 11)
BETAS = np.linspace(-0.3, 0.3, 7)
PENALTY = 0.05
REFINE_STEPS = 40

# whole Rd units tried at full length; the lowest of the runs moves by up to about 1 dB with a
# change of 1e-5 in the capacitance (design notes), so a count is taken only where it and both
# its neighbours keep half the allowance over the SNDR row, and one count's lucky figure is not
UNITS = range(51, 65)
SNDR_ROW = 44.0
GUARD = 0.5


def load(path):
    """Run name, mapped loop and input-referred noise density from one model run's loop.json."""
    try:
        data = json.loads(Path(path).read_text())
        return Path(path).parent.name, loopfilter.Parameters(**data['parameters']), float(data['noise_rms'])
    except (OSError, ValueError, KeyError, TypeError) as fault:
        raise ValueError(f'{path}: not a mapped loop ({fault})') from None


def weighted(parameters, alpha, beta):
    """The loop with Rd at alpha times the exact coefficients' (against its own Ra) and an Rb path
    of beta times Ra's conductance."""
    if not (np.isfinite(alpha) and alpha > 0 and np.isfinite(beta)):
        raise ValueError(f'weights out of reach: alpha {alpha}, beta {beta}')
    exact = parameters.r_a * circuit.R_D_EXACT / circuit.R_A
    return replace(parameters, r_d=exact * alpha, g_b=beta / parameters.r_a)


def figures(parameters, density, alpha, beta, samples=SEARCH_SAMPLES):
    """Lowest SNDR (dB) and modulus margin of the weighted loop, as the model bench takes them."""
    found = mapped.figures(weighted(parameters, alpha, beta), density, samples=samples)
    return found['sndr_db'], found['modulus_margin']


def _one(job):
    return figures(*job)


class Search:
    """Every corner's figures at a point (alpha, beta), the corners run side by side."""

    def __init__(self, loops, pool, samples=SEARCH_SAMPLES):
        if not loops:
            raise ValueError('no mapped loop to search on')
        self.loops = loops
        self.pool = pool
        self.samples = samples
        self.tried = {}
        self.reference = self(*EXACT)[0]

    def __call__(self, alpha, beta):
        key = (round(float(alpha), 6), round(float(beta), 6))
        if key not in self.tried:
            jobs = [(parameters, density, key[0], key[1], self.samples) for _, parameters, density in self.loops]
            found = np.array(self.pool.map(_one, jobs))
            self.tried[key] = (found[:, 0], found[:, 1])
        return self.tried[key]

    def holds(self, alpha, beta):
        sndr, _ = self(alpha, beta)
        return bool(np.all(sndr >= self.reference - ALLOWANCE))

    def criterion(self, alpha, beta):
        """1 - the smallest margin, plus a penalty on each corner's SNDR shortfall past the allowance."""
        sndr, margin = self(alpha, beta)
        shortfall = np.maximum(self.reference - ALLOWANCE - sndr, 0)
        return 1 - margin.min() + PENALTY * np.sum(shortfall ** 2)


def best(search):
    """The point tried with the least criterion among those that hold the SNDR."""
    holding = [key for key in search.tried if search.holds(*key)]
    if not holding:
        raise ValueError('no point tried keeps the SNDR, not even the exact coefficients')
    return min(holding, key=lambda key: search.criterion(*key))


def optimise(search, alphas=ALPHAS, betas=BETAS):
    """A grid, then a simplex from the grid's best point, as section 5.3 grids, then refines."""
    for alpha in alphas:
        for beta in betas:
            search(alpha, beta)
    start = np.array(best(search))
    minimize(lambda x: search.criterion(*x), start, method='Nelder-Mead',
             options={'maxfev': REFINE_STEPS, 'initial_simplex': start + [[0, 0], [0.1, 0], [0, 0.05]]})
    return best(search)


def realise(loops, pool, units=UNITS):
    """Each whole Rd unit count with no Rb path at full length: a table of (units, lowest SNDR per
    run, margin per run), and the count with the largest margin among those whose lowest SNDR,
    and that of the counts one unit either side, keeps GUARD over the row and lies within
    ALLOWANCE of the exact coefficients' (None when none does)."""
    units = list(units)
    jobs = [(parameters, density, count / (circuit.R_D_EXACT / circuit.UNIT), 0.0, mapped.SAMPLES)
            for count in units for _, parameters, density in loops]
    found = np.array(pool.map(_one, jobs)).reshape(len(units), len(loops), 2)
    table = [(count, found[k, :, 0], found[k, :, 1]) for k, count in enumerate(units)]
    lowest = {count: sndr.min() for count, sndr, _ in table}
    exact = lowest.get(round(circuit.R_D_EXACT / circuit.UNIT))
    if exact is None:
        raise ValueError('the exact coefficients are not among the unit counts tried')

    def keeps(count):
        return count in lowest and lowest[count] >= SNDR_ROW + GUARD and lowest[count] >= exact - ALLOWANCE

    holding = [row for row in table if all(keeps(row[0] + step) for step in (-1, 0, 1))]
    return table, (max(holding, key=lambda row: row[2].min())[0] if holding else None)


def main(paths):
    loops = [load(path) for path in paths]
    names = [name for name, _, _ in loops]
    with Pool(len(loops)) as pool:
        search = Search(loops, pool)
        chosen = optimise(search)
        sndr, margin = search(*EXACT)
        print(f'search at {search.samples} samples, {len(search.tried)} points; exact coefficients: margin '
              f'{margin.min():.4f}, SNDR ' + ', '.join(f'{n} {s:.2f}' for n, s in zip(names, sndr)))
        for key in sorted(search.tried, key=lambda key: search.criterion(*key))[:8]:
            sndr, margin = search(*key)
            print(f'  alpha {key[0]:.4f} beta {key[1]:+.4f}: margin {margin.min():.4f}, lowest SNDR '
                  f'{sndr.min():.2f} dB, {"holds" if search.holds(*key) else "misses"} the SNDR')
        sndr, margin = search(*chosen)
        print(f'best that holds: alpha {chosen[0]:.4f} beta {chosen[1]:+.4f}, margin '
              + ', '.join(f'{n} {m:.4f}' for n, m in zip(names, margin)))

        table, units = realise(loops, pool)
        print(f'whole Rd units at {mapped.SAMPLES} samples, no Rb path (lowest SNDR dB / margin):')
        for count, sndr, margin in table:
            print(f'  {count} units: ' + ', '.join(f'{n} {s:.2f}/{m:.4f}' for n, s, m in zip(names, sndr, margin))
                  + f' | {sndr.min():.2f} / {margin.min():.4f}')
        if units is None:
            raise SystemExit(f'no unit count keeps {GUARD} dB over the {SNDR_ROW} dB row with its neighbours')
        print(f'taken: Rd of {units} units')


if __name__ == '__main__':
    main(sys.argv[1:])
