from dataclasses import dataclass, replace

import numpy as np

from . import circuit, loopfilter
from .search import bank_codes

STATES = ('u1', 'v1', 'u2', 'v2', 'u3', 'v3', 'u4', 'v4', 'sum')
INPUTS = loopfilter.INPUTS
OUTPUTS = ('v1', 'v2', 'v3', 'v4', 'sum')

# res2 has no DAC: its first virtual ground sees no DAC resistor
OPEN = 1e18

FIRST = (0, 1, 2, 3, 8)
SECOND = (4, 5, 6, 7)


@dataclass(frozen=True)
class Parameters4:
    """The mode-4 loop: res1 with the summing node, res2 after it, and the Rc branch.

    first holds res1, the DACs and the summing node as in mode 2, its g_b the Rb branch from v2
    (negative: crossed). second holds res2 in the same terms: its c1, c2 are the third and fourth
    integrators', its r_input the link and its own Rin in series, driven from v1, and its r_dac
    OPEN; its summing-node and DAC fields are not used. g_c is the conductance of the Rc branch
    from v3 to the summing node (S, signed: positive from v3p to sump as Ra runs from v1p)."""
    first: loopfilter.Parameters
    second: loopfilter.Parameters
    g_c: float

    def __post_init__(self):
        for name in ('first', 'second'):
            if not isinstance(getattr(self, name), loopfilter.Parameters):
                raise ValueError(f'{name} core is not a set of loop parameters: {getattr(self, name)!r}')
        if not isinstance(self.g_c, (int, float, np.floating)) or not np.isfinite(self.g_c):
            raise ValueError(f'Rc branch conductance is not a number: {self.g_c!r}')
        if self.second.r_dac < OPEN:
            raise ValueError(f'res2 has no DAC, but its DAC resistor reads {self.second.r_dac:.3g} ohm')

    # the DACs and the supply are res1's
    @property
    def vdd(self):
        return self.first.vdd

    @property
    def dac_skew(self):
        return self.first.dac_skew

    @property
    def delay_rise(self):
        return self.first.delay_rise

    @property
    def delay_fall(self):
        return self.first.delay_fall


def second_core(c3, c4, **changes):
    """res2 in its surroundings: input from v1 through the link and Rin, no DAC."""
    values = dict(c1=c3, c2=c4, r_input=circuit.R_LINK + circuit.R_INPUT2, r_dac=OPEN)
    values.update(changes)
    return loopfilter.Parameters(**values)


def design(rng, code, rng2, code2, r_b=circuit.R_B, r_c=circuit.R_C, **changes):
    """Parameters at both cores' ranges and codes with the banks' drawn capacitance (schematic
    values), Rb crossed and Rc straight as summer4 holds them."""
    bank3, bank4 = bank_codes(code2)
    first = loopfilter.design(rng, code, g_b=-1 / r_b, **changes)
    second = second_core(circuit.bank_units(rng2, bank3) * circuit.C_UNIT,
                         circuit.bank_units(rng2, bank4) * circuit.C_UNIT, vdd=first.vdd)
    return Parameters4(first, second, 1 / r_c)


def state_space(parameters):
    """Matrices (A, B, C, D) of the mode-4 loop filter, all quantities differential.

    res1 and the summing node follow loopfilter.state_space; res2's rows are the same equations
    with its source input taken from v1 (v1p drives res2's inp), and Rc adds v3 at sump as Ra adds
    v1. Outputs: v1 to v4 and sum."""
    p = parameters
    a1, b1, _, _ = loopfilter.state_space(p.first)
    a2, b2, _, _ = loopfilter.state_space(p.second)
    a = np.zeros((len(STATES), len(STATES)))
    b = np.zeros((len(STATES), len(INPUTS)))
    a[np.ix_(FIRST, FIRST)] = a1
    b[list(FIRST)] = b1
    a[np.ix_(SECOND, SECOND)] = a2[:4, :4]
    a[list(SECOND), STATES.index('v1')] = b2[:4, INPUTS.index('source')]

    total = STATES.index('sum')
    a[total, STATES.index('v3')] -= p.g_c / p.first.c_sum
    a[total, total] -= abs(p.g_c) / p.first.c_sum

    c = np.zeros((len(OUTPUTS), len(STATES)))
    for k, name in enumerate(OUTPUTS):
        c[k, STATES.index(name)] = 1
    return a, b, c, np.zeros((len(OUTPUTS), len(INPUTS)))


def with_branches(parameters, r_b, r_c, r_d=None):
    """The same loop with other summing weights: Rb crossed, Rc straight (ohm), Rd when given."""
    first = replace(parameters.first, g_b=-1 / r_b, **({} if r_d is None else {'r_d': r_d}))
    return replace(parameters, first=first, g_c=1 / r_c)
