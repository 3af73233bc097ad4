from collections import namedtuple

import numpy as np

from .circuit import FS

QUARTER = FS / 4

BUILD = 1024
SETTLE = 256
WINDOW = 2048
CODES = 127
TOP = 126
THRESHOLD = 96

# a window counting under this finds no oscillation
DEAD = 512

# one code step at the low-C end of range 0 is 7.29 counts at the target, the coarsest of the four
# ends (bank_law); a count lies a half-integer from the target, so a distance over 7 is one over 7.29
END_STEP = 7

PULLING = 0.0015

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


Window = namedtuple('Window', 'rng trial code count')


def bank_law(rc_factor, placement=1.062, pulling=PULLING, plate=40):
    """Oscillator of two integrators whose halves hold 65 units, plate more in range 1, and the bank's
    bits, in units of C0/126, with 5 units of the drawn core's wiring and RC scaled by rc_factor
    (placement and wiring fit the extracted core's resonance at both ends of range 1 at tt)."""
    def law(rng, code):
        bank1, bank2 = bank_codes(code)
        c1 = (65 + 5 + plate * rng + bank1) / 126
        c2 = (65 + 5 + plate * rng + bank2) / 126
        return QUARTER * (1 + pulling) / (placement * rc_factor * np.sqrt(c1 * c2))
    return law


def search_windows(law, target=TARGET, phase=0.3):
    """The calibration search on an oscillator law(rng, code) -> frequency; returns rng, code and the
    windows in the order they ran, each with its range, trial code, applied code and count.

    A first window at the threshold code of range 0 picks the range: a count above the target
    there means the die needs more capacitance than range 0 holds near its top. Then seven
    successive-approximation windows from the MSB (a count above the target keeps the bit, which
    adds capacitance), and an eighth window at the last trial's neighbour; the code whose count
    lies nearer the target wins, the last trial on a tie.
    """
    windows = []

    def measure(rng, code):
        applied = min(code, TOP)
        windows.append(Window(rng, code, applied, count(law(rng, applied), phase)))
        return windows[-1].count

    rng = 1 if measure(0, THRESHOLD) > target else 0
    code = 0
    for bit in range(6, -1, -1):
        trial = code | (1 << bit)
        if measure(rng, trial) > target:
            code = trial
    last = code | 1
    last_count = windows[-1].count
    neighbour = last + 1 if code == last else last - 1
    best = last
    if 0 <= neighbour <= TOP:
        if abs(measure(rng, neighbour) - target) < abs(last_count - target):
            best = neighbour
    return rng, min(best, TOP), windows


def calibrate(law, target=TARGET, phase=0.3):
    """The calibration search on an oscillator law(rng, code) -> frequency; returns rng, code and the
    counts by (rng, trial code), a code counted twice keeping its first place."""
    rng, code, windows = search_windows(law, target, phase)
    return rng, code, {(window.rng, window.trial): window.count for window in windows}


def cal_err(rng, code, windows, target=TARGET):
    """The error flag of a finished search: a window under the dead floor, or a final code at an end
    of its range whose own count lies more than one step from the target."""
    if any(window.count < DEAD for window in windows):
        return True
    if code not in (0, TOP):
        return False
    own = [window.count for window in windows if (window.rng, window.code) == (rng, code)]
    if not own:
        raise ValueError(f'no window counted the final range {rng} and code {code}')
    return abs(own[-1] - target) > END_STEP


def landing_margin(code):
    """Code steps from the chosen code to the nearer end of its range."""
    if not 0 <= code <= TOP:
        raise ValueError(f'code {code} out of 0..{TOP}')
    return min(code, TOP - code)
