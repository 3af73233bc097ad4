import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import osc_inject, tone4  # noqa: E402
from model import oscillator, search, spice, trim2  # noqa: E402

# no blocker here: the 14 us window after start-up is the trim run's own
STOP = 20e-6
START = 6e-6


def body(corner, second, sources=None):
    """res2 oscillating in the modulator at its range and code while res1 is quiet (powered down,
    input gates open), the clock running. The mid code stands for res1's, which it does not use."""
    half = corner.vdd / 2
    sources = sources or (f'vsrcp sigp 0 {half}', f'vsrcn sign 0 {half}')
    text = tone4.body(corner, (0, 63), second)
    text = text.replace('vosc2 osc_en2 0 0', f'vosc2 osc_en2 0 {corner.vddd}')
    lines = [line for line in text.splitlines() if not line.startswith(('vsrcp ', 'vsrcn '))]
    text = '\n'.join(lines + list(sources)) + '\n'
    # devices are silent in transient: res2's outputs start apart and are released after the operating point
    return text + f'.ic v(xmod.v3p)={half + 0.1:.4f} v(xmod.v3n)={half - 0.1:.4f}\n'


def oscillation(corner, second, folder, name, sources=None):
    control = f'save v(xmod.v3p) v(xmod.v3n)\ntran 1n {STOP} 0 2n\nwrdata {name}.txt v(xmod.v3p,xmod.v3n)'
    deck = spice.deck('nitro-notch second resonator oscillating in the modulator', corner,
                      body(corner, second, sources), control, includes=('spice/modulator.spice',))
    spice.run(deck, folder, name, timeout=3600)
    data = spice.read_columns(folder / f'{name}.txt')
    return oscillator.frequency(data[:, 0], data[:, 1], START)


def main():
    corner = spice.Corner()
    second = trim2.search(corner)
    rng, code = second['rng'], second['code']
    half = corner.vdd / 2
    peak = osc_inject.FULL_SCALE * corner.vdd / 2
    # the run without input beside the run with -6 dBFS at 2.01 MHz on the modulator's inputs
    with ThreadPoolExecutor(max_workers=1) as pool:
        running = pool.submit(oscillation, corner, (rng, code), corner.folder / 'quiet', 'quiet')
        driven = oscillation(corner, (rng, code), corner.folder / 'driven', 'driven',
                             sources=(f'vsrcp sigp 0 sin({half} {0.5 * peak:.6g} 2.01meg)',
                                      f'vsrcn sign 0 sin({half} {-0.5 * peak:.6g} 2.01meg)'))
        quiet = running.result()
    print(f'error_pct = {abs(quiet / (search.FS / 4) - 1) * 100:.4f}')
    print(f'osc_offset_pct = {(quiet / (search.FS / 4) - 1) * 100:.4f}')
    print(f'shift_pct = {abs(driven / quiet - 1) * 100:.4f}')
    print(f'range = {rng}')
    print(f'code = {code}')


if __name__ == '__main__':
    main()
