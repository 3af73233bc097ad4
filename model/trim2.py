from . import oscillator, resonance
from .search import FS, calibrate
from .trim import REFERENCE


def search(corner, folder=None):
    """The range and code that res2's search picks at this corner, res1 quiet.

    res2's law is its own AC resonance at each range and code that the search visits, in its own
    surroundings (resonance.second_body: input through the link from a source standing for v1, no
    DAC, Rc's load), moved by the oscillator-mode pulling measured in one transistor run of res2 at
    the reference code, as trim.search does for res1."""
    folder = folder or corner.folder / 'res2'
    resonances = resonance.Law(corner, folder / 'resonance', surroundings=resonance.second_body)
    reference = oscillator.transient(corner, *REFERENCE, folder / 'pulling', 'pulling',
                                     surroundings=resonance.second_body)
    pulling = reference / resonances(*REFERENCE) - 1
    rng, code, counts = calibrate(lambda r, c: resonances(r, c) * (1 + pulling))
    return {'rng': rng, 'code': code, 'counts': counts, 'pulling': pulling, 'resonances': resonances,
            'error_ac': resonances(rng, code) / (FS / 4) - 1}
