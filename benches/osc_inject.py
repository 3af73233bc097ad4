import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import oscillator, spice, trim  # noqa: E402

FULL_SCALE = 0.556
# the blocker beats with the oscillator at 200 kHz and moves each period by up to 0.25%: over
# 40 us (eight beats) that phase modulation moves the mean by under 0.01%, over the 14 us of a
# trim run by up to 0.03%, which the 0.05% row cannot resolve (doc/design_notes.rst)
STOP = 46e-6
# the bench's window before it ran to 46 us, read from the same runs and printed, not held: it
# missed the row on the drawn core (signoff/pending)
SHORT = (6e-6, 20e-6)


def tones(corner, side):
    """-6 dBFS at 2.01 MHz and a 0 dBFS blocker at 2.2 MHz on one input, in series from vdd/2."""
    half = corner.vdd / 2
    peak = FULL_SCALE * corner.vdd / 2 * side
    name = 'p' if side > 0 else 'n'
    return (f'vtone{name} sig{name} mid{name} sin(0 {0.5 * peak:.6g} 2.01meg)\n'
            f'vblock{name} mid{name} 0 sin({half:.6g} {peak:.6g} 2.2meg)')


def short_window(folder, name):
    """Frequency over the short window alone, from the waveform that the run wrote."""
    data = spice.read_columns(folder / f'{name}.txt')
    kept = data[:, 0] <= SHORT[1]
    return oscillator.frequency(data[kept, 0], data[kept, 1], SHORT[0])


def main():
    corner = spice.Corner()
    found = trim.search(corner)
    rng, code = found['rng'], found['code']
    quiet = oscillator.transient(corner, rng, code, corner.folder / 'quiet', 'quiet', stop=STOP)
    driven = oscillator.transient(corner, rng, code, corner.folder / 'driven', 'driven', stop=STOP,
                                  sources=(tones(corner, 1), tones(corner, -1)))
    print(f'shift_pct = {abs(driven / quiet - 1) * 100:.4f}')
    quiet_short = short_window(corner.folder / 'quiet', 'quiet')
    driven_short = short_window(corner.folder / 'driven', 'driven')
    print(f'shift_14us_pct = {abs(driven_short / quiet_short - 1) * 100:.4f}')
    print(f'range = {rng}')
    print(f'code = {code}')


if __name__ == '__main__':
    main()
