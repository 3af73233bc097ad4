import csv
import json
import sys
from multiprocessing import Pool
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import drift, resonance, spice, trim  # noqa: E402
from model.search import FS, TOP  # noqa: E402

WORKERS = 3
HEADER = ['rng', 'code', 'resonance_hz']

# a search code whose sweep moved by more than this is not the law that the search saw
REPEAT = 1e-9

# the search's sweep carried on to 4.64 MHz on the same grid, because range 0 reaches past
# 3.6 MHz at its low codes on a fast die
START, STOP, POINTS = resonance.SWEEP
STEP = (STOP - START) / (POINTS - 1)
WIDE = (START, START + 420 * STEP, 421)


def pairs():
    return [(rng, code) for rng in (0, 1) for code in range(TOP + 1)]


def share(job):
    """AC resonance at a share of the ranges and codes, in one worker's own folder."""
    corner, folder, chosen = job
    law = resonance.Law(corner, folder, WIDE)
    found = []
    for rng, code in chosen:
        try:
            found.append((rng, code, law(rng, code)))
        except (ValueError, spice.SimulationError) as fault:
            raise spice.SimulationError(f'range {rng} code {code}: {fault}') from None
    return found


def steps(law, rng):
    """Fall of the resonance from each code to the next over its own (%), positive when a code adds capacitance."""
    return [(1 - law[rng, code + 1] / law[rng, code]) * 100 for code in range(TOP)]


def main():
    corner = spice.Corner()
    temperature = drift.header_temperature(Path(corner.header).read_text())
    found = trim.search(corner)
    rng, code = found['rng'], found['code']
    (corner.folder / 'search.json').write_text(json.dumps(
        {'corner': corner.name, 'temperature_c': temperature, 'rng': rng, 'code': code,
         'pulling': found['pulling'], 'error_ac': found['error_ac']}, indent=1))

    # every code of both ranges, each worker in its own folder
    chosen = pairs()
    jobs = [(corner, corner.folder / 'law' / f'worker{k}', chosen[k::WORKERS]) for k in range(WORKERS)]
    with Pool(WORKERS) as pool:
        shares = pool.map(share, jobs)
    law = {(r, c): frequency for part in shares for r, c, frequency in part}
    if sorted(law) != chosen:
        raise spice.SimulationError(f'law holds {len(law)} of {len(chosen)} codes')

    # the codes that the search visited, run again in the workers' folders
    for key, frequency in found['resonances'].found.items():
        if abs(law[key] / frequency - 1) > REPEAT:
            raise spice.SimulationError(f'range {key[0]} code {key[1]}: {law[key]:.3f} Hz in the sweep, '
                                        f'{frequency:.3f} Hz in the search')

    with open(corner.folder / 'law.csv', 'w', newline='') as handle:
        out = csv.writer(handle)
        out.writerow(HEADER)
        for (r, c), frequency in sorted(law.items()):
            out.writerow([r, c, f'{frequency:.3f}'])

    print(f'simulated here: search at {corner.name}, {temperature:g} C (header .temp), pulling from one '
          f'oscillator transient, then the converting AC resonance at all {len(law)} codes of both ranges')
    print(f'converting AC at the searched code {(found["error_ac"]) * 100:+.4f} % from fs/4 = {FS / 4 / 1e6:g} MHz')
    print(f'range = {rng}')
    print(f'code = {code}')
    print(f'pulling_pct = {found["pulling"] * 100:.4f}')
    print(f'error_ac_pct = {found["error_ac"] * 100:.4f}')
    for r in (0, 1):
        frequencies = [law[r, c] for c in range(TOP + 1)]
        fall = steps(law, r)
        print(f'range{r}_low_mhz = {min(frequencies) / 1e6:.5f}')
        print(f'range{r}_high_mhz = {max(frequencies) / 1e6:.5f}')
        print(f'range{r}_step_max_pct = {max(fall):.4f}')
        print(f'range{r}_step_min_pct = {min(fall):.4f}')


if __name__ == '__main__':
    main()
