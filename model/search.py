import numpy as np

FS = 8e6
WINDOW = 2048
TARGET = 1024
CODES = 127
TOP = 126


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


def calibrate(law, phase=0.3):
    """The calibration search on an oscillator law(code) -> frequency.

    Seven successive-approximation windows from the MSB (a count above the target keeps the bit,
    which adds capacitance), then an eighth window at the last trial's neighbour; the code whose
    count lies nearer the target wins, the last trial on a tie.
    """
    counts = {}

    def measure(code):
        counts[code] = count(law(min(code, TOP)), phase)
        return counts[code]

    code = 0
    for bit in range(6, -1, -1):
        trial = code | (1 << bit)
        if measure(trial) > TARGET:
            code = trial
    last = code | 1
    neighbour = last + 1 if code == last else last - 1
    best = last
    if 0 <= neighbour <= TOP:
        if abs(measure(neighbour) - TARGET) < abs(counts[last] - TARGET):
            best = neighbour
    return min(best, TOP), counts


def landing_margin(code):
    """Code steps from the chosen code to the nearer end of the range."""
    if not 0 <= code <= TOP:
        raise ValueError(f'code {code} out of 0..{TOP}')
    return min(code, TOP - code)
