# element values as designed (typical, schematic): the model starts from these and takes what
# the corner changes from its own transistor runs
FS = 8e6
PERIOD = 1 / FS
BAND = 62.5e3

# input path, per side: the 1 kohm source and both halves of Rin
R_SOURCE = 1e3
R_INPUT = 2 * 55.10e3

# first virtual ground
R_DAC = 180e3
R_LOOP = 40.21e3
R_Q = 200e3

# integrators
R_Z = 958.0
C_UNIT = 15.87e-15
FIXED_UNITS = 65
RANGE_UNITS = 40

# passive summing node
UNIT = 6.25e3
R_A = 8 * UNIT
R_D = 57 * UNIT
# the exact coefficients (a = 1.111, T3 = 0.5); 57 units keep the SNDR with more modulus margin
R_D_EXACT = 51 * UNIT
# comparator input pair (lvt, 12 um2 a side) and 15 fF of wire: about 3.7 ns with Ra || Rd
C_SUM = 85e-15


def bank_units(rng, bank_code):
    """Capacitor units of one integrator half at range rng and bank code (0 to 63)."""
    if rng not in (0, 1) or not 0 <= bank_code <= 63:
        raise ValueError(f'range {rng} or bank code {bank_code} out of reach')
    return FIXED_UNITS + RANGE_UNITS * rng + bank_code
