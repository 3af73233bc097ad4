import csv
import json
import sys
from pathlib import Path

import numpy as np

from .search import QUARTER, TOP, cal_err, landing_margin, search_windows

# RC of a die over the one whose law was simulated; a fixed list, so that every sweep lands on the same dies
FACTORS = tuple(round(0.80 + 0.0025 * k, 4) for k in range(181))

TEMPERATURES = (-40.0, 27.0, 125.0)
CORNER = 'tt'

LAW_HEADER = ['rng', 'code', 'resonance_hz']
SEARCH_KEYS = ('corner', 'temperature_c', 'rng', 'code', 'pulling', 'error_ac')
HEADER = ['temperature_c', 'rc_factor', 'rng', 'code', 'error_pct', 'landing_margin', 'cal_err']


def read_law(path):
    """Converting resonance (Hz) by (range, code) from one law run's law.csv, both ranges, codes 0 to TOP."""
    path = Path(path)
    try:
        with open(path, newline='') as handle:
            rows = list(csv.reader(handle))
    except OSError as fault:
        raise ValueError(f'{path}: no law ({fault})') from None
    if not rows or rows[0] != LAW_HEADER:
        raise ValueError(f'{path}: header is not {",".join(LAW_HEADER)}')

    law = {}
    for number, row in enumerate(rows[1:], start=2):
        try:
            rng, code, frequency = int(row[0]), int(row[1]), float(row[2])
        except (ValueError, IndexError):
            raise ValueError(f'{path}: line {number} is not a range, a code and a frequency: {row}') from None
        if len(row) != 3 or rng not in (0, 1) or not 0 <= code <= TOP:
            raise ValueError(f'{path}: line {number} is out of the ranges and codes: {row}')
        if not np.isfinite(frequency) or frequency <= 0:
            raise ValueError(f'{path}: line {number} holds no positive resonance: {row}')
        if (rng, code) in law:
            raise ValueError(f'{path}: range {rng} code {code} appears twice')
        law[rng, code] = frequency

    missing = [(rng, code) for rng in (0, 1) for code in range(TOP + 1) if (rng, code) not in law]
    if missing:
        raise ValueError(f'{path}: {len(missing)} codes missing, first range {missing[0][0]} code {missing[0][1]}')
    return law


def read_search(path):
    """The search's corner, temperature (C) and oscillator pulling (fraction) from one law run's search.json."""
    path = Path(path)
    try:
        found = json.loads(path.read_text())
        values = {key: found[key] for key in SEARCH_KEYS}
        temperature, pulling = float(values['temperature_c']), float(values['pulling'])
    except (OSError, ValueError, KeyError, TypeError) as fault:
        raise ValueError(f'{path}: not a search record ({fault})') from None
    if not (np.isfinite(temperature) and np.isfinite(pulling) and abs(pulling) < 1):
        raise ValueError(f'{path}: temperature {temperature} or pulling {pulling} is not usable')
    return dict(values, temperature_c=temperature, pulling=pulling)


def load_runs(folder, corner=CORNER, temperatures=TEMPERATURES):
    """Law and pulling of the runs at this corner, one for each temperature, from the run folders under folder."""
    runs = {}
    for record in sorted(Path(folder).glob('**/search.json')):
        found = read_search(record)
        if found['corner'] != corner or found['temperature_c'] not in temperatures:
            continue
        if found['temperature_c'] in runs:
            raise ValueError(f'{folder}: two law runs at {corner} and {found["temperature_c"]:g} C')
        runs[found['temperature_c']] = (read_law(record.parent / 'law.csv'), found['pulling'])
    missing = [temperature for temperature in temperatures if temperature not in runs]
    if missing:
        raise ValueError(f'{folder}: no law run at {corner} and {", ".join(f"{t:g}" for t in missing)} C')
    return runs


def die(law, pulling, factor):
    """Range, code, converting error (fraction), landing margin and cal_err of a die whose RC is factor
    times that of law, after its own search on an oscillator pulling above its converting resonance."""
    if not np.isfinite(factor) or factor <= 0:
        raise ValueError(f'RC factor {factor} is not a positive number')
    rng, code, windows = search_windows(lambda r, c: law[r, c] * (1 + pulling) / factor)
    error = law[rng, code] / factor / QUARTER - 1
    return rng, code, error, landing_margin(code), cal_err(rng, code, windows)


def sweep(runs, factors=FACTORS):
    """One row for each temperature and die: temperature, factor, range, code, error (%), margin, cal_err."""
    rows = []
    for temperature, (law, pulling) in sorted(runs.items()):
        for factor in factors:
            rng, code, error, margin, flag = die(law, pulling, factor)
            rows.append((temperature, factor, rng, code, error * 100, margin, flag))
    return rows


def summary(rows):
    """Lowest and highest error (%), least landing margin of the dies without cal_err (None when every
    die raises it) and the factors that raise cal_err, in rising order."""
    if not rows:
        raise ValueError('no dies to sum up')
    errors = [row[4] for row in rows]
    if not np.all(np.isfinite(errors)):
        raise ValueError('a converting error is not a number')
    margins = [row[5] for row in rows if not row[6]]
    flagged = sorted({row[1] for row in rows if row[6]})
    return {'error_low_pct': min(errors), 'error_high_pct': max(errors),
            'least_margin': min(margins) if margins else None, 'cal_err_factors': flagged}


def summaries(rows):
    """summary() at each temperature, then over all of them under the key None."""
    temperatures = sorted({row[0] for row in rows})
    found = {temperature: summary([row for row in rows if row[0] == temperature]) for temperature in temperatures}
    found[None] = summary(rows)
    return found


def spans(factors, step=0.0025):
    """Runs of neighbouring factors as 'a to b', single ones alone."""
    parts = []
    for factor in sorted(factors):
        if parts and factor - parts[-1][1] < 1.5 * step:
            parts[-1][1] = factor
        else:
            parts.append([factor, factor])
    return ', '.join(f'{low:.4f}' if low == high else f'{low:.4f} to {high:.4f}' for low, high in parts) or 'none'


def write(rows, path):
    with open(path, 'w', newline='') as handle:
        out = csv.writer(handle)
        out.writerow(HEADER)
        for temperature, factor, rng, code, error, margin, flag in rows:
            out.writerow([f'{temperature:g}', f'{factor:.4f}', rng, code, f'{error:.5f}', margin, int(flag)])


def read(path):
    """Rows of a sweep written by write(), checked."""
    path = Path(path)
    try:
        with open(path, newline='') as handle:
            lines = list(csv.reader(handle))
    except OSError as fault:
        raise ValueError(f'{path}: no sweep ({fault})') from None
    if not lines or lines[0] != HEADER:
        raise ValueError(f'{path}: header is not {",".join(HEADER)}')
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            if len(line) != len(HEADER) or line[6] not in ('0', '1'):
                raise ValueError
            rows.append((float(line[0]), float(line[1]), int(line[2]), int(line[3]), float(line[4]), int(line[5]),
                         line[6] == '1'))
        except ValueError:
            raise ValueError(f'{path}: line {number} is not a die of the sweep: {line}') from None
    if not rows:
        raise ValueError(f'{path}: no dies')
    return rows


def report(found):
    lines = []
    for temperature, figures in found.items():
        name = 'all' if temperature is None else f'{temperature:g} C'
        least = 'none without cal_err' if figures['least_margin'] is None else figures['least_margin']
        lines.append(f'{name}: error {figures["error_low_pct"]:+.4f} to {figures["error_high_pct"]:+.4f} %, '
                     f'least landing margin {least}, cal_err at RC {spans(figures["cal_err_factors"])}')
    return lines


def main(folder, out):
    runs = load_runs(folder)
    rows = sweep(runs)
    write(rows, out)
    print(f'model search on the converting AC law of the tt runs at '
          f'{", ".join(f"{t:g}" for t in sorted(runs))} C (extracted), {len(FACTORS)} dies with RC '
          f'{FACTORS[0]:.4f} to {FACTORS[-1]:.4f} times each, pulling '
          f'{", ".join(f"{runs[t][1] * 100:.4f}" for t in sorted(runs))} %')
    for line in report(summaries(rows)):
        print(line)
    print(f'written: {out}')


if __name__ == '__main__':
    if len(sys.argv) != 3:
        sys.exit('usage: python3 -m model.calsweep LAW_RUNS_FOLDER OUT.csv')
    try:
        main(Path(sys.argv[1]), Path(sys.argv[2]))
    except ValueError as fault:
        sys.exit(f'calsweep: {fault}')
