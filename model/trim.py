from . import oscillator, resonance
from .search import FS, calibrate

REFERENCE = 63


def search(corner):
    """The code that the calibration search picks at this corner, with what it was built from.

    The oscillator law is the AC resonance at every code, moved by the oscillator-mode pulling
    measured in one transistor run at the reference code.
    """
    resonances = resonance.sweep(corner)
    reference = oscillator.transient(corner, REFERENCE, corner.folder / 'pulling', 'pulling')
    pulling = reference / resonances[REFERENCE] - 1
    code, counts = calibrate(lambda c: resonances[c] * (1 + pulling))
    return {'code': code, 'counts': counts, 'pulling': pulling, 'resonances': resonances,
            'error_ac': resonances[code] / (FS / 4) - 1}
