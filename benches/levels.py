import csv
import os
import sys
from multiprocessing import Pool
from pathlib import Path

# each level's loop runs in its own process on one core
os.environ.setdefault('OMP_NUM_THREADS', '1')
os.environ.setdefault('OPENBLAS_NUM_THREADS', '1')

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import mapped, spice  # noqa: E402

LEVELS_DBFS = tuple(range(-60, 1, 5))
WORKERS = 3
SNDR_ROW = 44.0
HEADER = ['level_dbfs', 'sndr_db', 'sndr_best_db', 'k_eff', 'modulus_margin']
FIGURES = HEADER[1:]
FAILED = 'failed'


def fraction(level_dbfs):
    """Input amplitude over full scale for a level in dBFS."""
    return 10 ** (level_dbfs / 20)


def tag(level_dbfs):
    return f'm{-level_dbfs}dbfs' if level_dbfs < 0 else f'{level_dbfs}dbfs'


def at_level(job):
    """Figures of the mapped loop at one level, or the reason it gave none."""
    fitted, density, level_dbfs = job
    try:
        found = mapped.figures(fitted, density, level=fraction(level_dbfs))
    except (ValueError, FloatingPointError, np.linalg.LinAlgError) as fault:
        return level_dbfs, None, str(fault)
    figures = {name: float(found[name]) for name in FIGURES}
    if not all(np.isfinite(value) for value in figures.values()):
        return level_dbfs, None, f'a figure is not a number: {figures}'
    return level_dbfs, figures, ''


def write(rows, path):
    """levels.csv: one line a level, every figure of a failed level written as failed."""
    with open(path, 'w', newline='') as handle:
        out = csv.writer(handle)
        out.writerow(HEADER)
        for level_dbfs, figures, _ in rows:
            out.writerow([level_dbfs] + ([f'{figures[name]:.4f}' for name in FIGURES] if figures
                                         else [FAILED] * len(FIGURES)))


def read(path):
    """Rows of levels.csv as (level, figures or None when the level failed), checked."""
    path = Path(path)
    try:
        with open(path, newline='') as handle:
            lines = list(csv.reader(handle))
    except OSError as fault:
        raise ValueError(f'{path}: no levels ({fault})') from None
    if not lines or lines[0] != HEADER:
        raise ValueError(f'{path}: header is not {",".join(HEADER)}')
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            if len(line) != len(HEADER):
                raise ValueError
            level = float(line[0])
            if line[1:] == [FAILED] * len(FIGURES):
                rows.append((level, None))
                continue
            values = [float(value) for value in line[1:]]
            if not all(np.isfinite(values)):
                raise ValueError
        except ValueError:
            raise ValueError(f'{path}: line {number} is not a level with its figures: {line}') from None
        rows.append((level, dict(zip(FIGURES, values))))
    if not rows:
        raise ValueError(f'{path}: no levels')
    return rows


def verdict(figures, row=SNDR_ROW):
    if figures is None:
        return FAILED
    return 'met' if figures['sndr_db'] >= row else 'missed'


def main():
    corner = spice.Corner()
    found, measured, fitted = mapped.at_corner(corner)
    rng, code = found['rng'], found['code']

    with Pool(WORKERS) as pool:
        rows = pool.map(at_level, [(fitted, measured.noise_rms, level) for level in LEVELS_DBFS])
    write(rows, corner.folder / 'levels.csv')

    print(f'simulated here: search range {rng} code {code}, pulling {found["pulling"] * 100:.3f} %, loop mapped '
          f'and fitted as the model bench does (converting resonance {measured.resonance / 1e6:.5f} MHz, '
          f'damping {measured.damping:.5f})')
    print(f'model: lowest SNDR over {len(mapped.columns()[4])} runs at each of {len(LEVELS_DBFS)} levels, '
          f'full scale {mapped.FULL_SCALE} vdd differential peak')
    for level, figures, reason in rows:
        if figures is None:
            print(f'level {level} dBFS failed: {reason}')
            continue
        print(f'level {level} dBFS: SNDR {figures["sndr_db"]:.2f} dB (best {figures["sndr_best_db"]:.2f}), '
              f'k_eff {figures["k_eff"]:.4f}, modulus margin {figures["modulus_margin"]:.4f}, '
              f'{SNDR_ROW:g} dB row {verdict(figures)} (model)')
    for level, figures, _ in rows:
        if figures is not None:
            for name in FIGURES:
                print(f'{name}_{tag(level)} = {figures[name]:.4f}')
    print(f'range = {rng}')
    print(f'code = {code}')

    failed = [level for level, figures, _ in rows if figures is None]
    if failed:
        sys.exit(f'levels: no figures at {", ".join(f"{level} dBFS" for level in failed)}')


if __name__ == '__main__':
    main()
