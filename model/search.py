import numpy as np

from .circuit import FS

WINDOW = 2048
CODES = 127
TOP = 126
THRESHOLD = 96

# between the two modes: on the drawn core the oscillator runs 0.12 to 0.18% above the converting
# resonance, so the count that the search aims at lies above 1024 (a half count: no tie)
TARGET = 1024.5


def bank_codes(code):
    """Bits of bank 1 and bank 2 for a 7-bit code: each step moves one bank by one LSB."""
    if not 0 <= code <= 127:
        raise ValueError(f'code {code} out of 0..127')
    return min(63, (code + 1) >> 1), code >> 1


def count(frequency, phase=0.3, fs=FS, clocks=WINDOW):
    """Comparator transitions of an oscillation at frequency over one window of clocks."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(f'no oscillation to count: {frequency}')
    n = np.arange(clocks + 1)
    bits = np.sin(2 * np.pi * frequency * n / fs + phase) >= 0
    return int(np.count_nonzero(bits[1:] != bits[:-1]))


def calibrate(law, target=TARGET, phase=0.3):
    """The calibration search on an oscillator law(rng, code) -> frequency; returns rng, code, counts.

    A first window at the threshold code of range 0 picks the range: a count above the target
    there means the die needs more capacitance than range 0 holds near its top. Then seven
    successive-approximation windows from the MSB (a count above the target keeps the bit, which
    adds capacitance), and an eighth window at the last trial's neighbour; the code whose count
    lies nearer the target wins, the last trial on a tie.
    """
    counts = {}

    def measure(rng, code):
        counts[rng, code] = count(law(rng, min(code, TOP)), phase)
        return counts[rng, code]

    rng = 1 if measure(0, THRESHOLD) > target else 0
    code = 0
    for bit in range(6, -1, -1):
        trial = code | (1 << bit)
        if measure(rng, trial) > target:
            code = trial
    last = code | 1
    neighbour = last + 1 if code == last else last - 1
    best = last
    if 0 <= neighbour <= TOP:
        if abs(measure(rng, neighbour) - target) < abs(counts[rng, last] - target):
            best = neighbour
    return rng, min(best, TOP), counts


def landing_margin(code):
    """Code steps from the chosen code to the nearer end of its range."""
    if not 0 <= code <= TOP:
        raise ValueError(f'code {code} out of 0..{TOP}')
    return min(code, TOP - code)
