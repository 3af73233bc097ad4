from . import oscillator, resonance
from .search import FS, calibrate

REFERENCE = (0, 63)


def search(corner):
    """The range and code that the calibration search picks at this corner, with what it was built from.

    The oscillator law is the AC resonance at each range and code that the search visits, moved by
    the oscillator-mode pulling measured in one transistor run at the reference code.
    """
    resonances = resonance.Law(corner)
    reference = oscillator.transient(corner, *REFERENCE, corner.folder / 'pulling', 'pulling')
    pulling = reference / resonances(*REFERENCE) - 1
    rng, code, counts = calibrate(lambda r, c: resonances(r, c) * (1 + pulling))
    return {'rng': rng, 'code': code, 'counts': counts, 'pulling': pulling, 'resonances': resonances,
            'error_ac': resonances(rng, code) / (FS / 4) - 1}
