"""Writes the datasheet's plots under doc/plots/ from a build folder's sign-off and long runs."""
import argparse
import csv
import json
import re
import sys
import tomllib
from datetime import date
from pathlib import Path

import matplotlib
import numpy as np
from scipy.signal import windows

matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import circuit, coefficients, loop, mapped, margin, noise, spectrum  # noqa: E402

PLOTS = ('spectrum_tt', 'sndr_levels', 'resonance_codes', 'startup')
LONG = ('sndr_levels', 'resonance_codes')
LIMITS = ROOT / 'signoff/nitro_notch.limits.toml'
SIGNOFF = Path('signoff/nitro_notch')
SIZE = (8, 5)
DPI = 100

# spectrum zoom either side of fs/4, and the oscillator's start shown
ZOOM = 250e3
START_SHOWN = 10e-6

# osc_start's measure: 100 mV differential, read back from the waveform to within 20 ns
START_LEVEL = 0.1
START_AGREE = 0.02

SEARCH_KEYS = ('corner', 'temperature_c', 'rng', 'code', 'pulling', 'error_ac')
LEVEL_COLUMNS = ('level_dbfs', 'sndr_db', 'sndr_best_db', 'k_eff', 'modulus_margin')
LAW_COLUMNS = ('rng', 'code', 'resonance_hz')
OSC_WAVES = ('v(v1p,v1n)', 'v(vdda)')
BIAS_WAVES = ('i(vprobe_fast)', 'i(vprobe_slow)')


def need(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f'{path}: missing')
    return path


def run_name(build):
    """'run HASH (clean|modified, DATE)' from build/run.txt: short commit, tree state, UTC date."""
    path = need(Path(build) / 'run.txt')
    lines = path.read_text().splitlines()
    if len(lines) != 3:
        raise ValueError(f'{path}: {len(lines)} lines, not 3 (commit, clean or modified, date)')
    commit, state, day = (line.strip() for line in lines)
    if not re.fullmatch(r'[0-9a-f]{7,40}', commit):
        raise ValueError(f'{path}: {commit!r} is not a short commit hash')
    if state not in ('clean', 'modified'):
        raise ValueError(f'{path}: {state!r} is neither clean nor modified')
    try:
        date.fromisoformat(day)
    except ValueError:
        raise ValueError(f'{path}: {day!r} is not a date YYYY-MM-DD') from None
    return f'run {commit} ({state}, {day})'


def number(text, path, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f'{path}: {where}: {text!r} is not a number') from None
    if not np.isfinite(value):
        raise ValueError(f'{path}: {where}: {text!r} is not finite')
    return value


def read_table(path, columns, failed=False):
    """The named columns of a CSV file with a header, as float arrays; every row must parse. With
    failed, a row that reads 'failed' in every column is a run that failed, kept as NaN."""
    path = need(path)
    with path.open(newline='') as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f'{path}: no column {", ".join(missing)} (header {reader.fieldnames})')
        rows = list(reader)
    if not rows:
        raise ValueError(f'{path}: no rows')
    table = {name: [] for name in columns}
    for k, row in enumerate(rows):
        if failed and all(row[name] == 'failed' for name in columns[1:]):
            table[columns[0]].append(number(row[columns[0]], path, f'line {k + 2}, {columns[0]}'))
            for name in columns[1:]:
                table[name].append(np.nan)
            continue
        for name in columns:
            table[name].append(number(row[name], path, f'line {k + 2}, {name}'))
    return {name: np.array(values) for name, values in table.items()}


def read_values(path):
    """signoff's values.csv as {(row, where): [values]}."""
    path = need(path)
    with path.open(newline='') as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in ('row', 'where', 'value') if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f'{path}: no column {", ".join(missing)} (header {reader.fieldnames})')
        values = {}
        for k, row in enumerate(reader):
            values.setdefault((row['row'], row['where']), []).append(
                number(row['value'], path, f'line {k + 2}, {row["row"]}'))
    return values


def single(values, row, where, path):
    found = values.get((row, where), [])
    if len(found) != 1:
        raise ValueError(f'{path}: {len(found)} values of row {row} at {where}, not one')
    return found[0]


def read_json(path, keys):
    path = need(path)
    try:
        data = json.loads(path.read_text())
    except ValueError as fault:
        raise ValueError(f'{path}: not JSON ({fault})') from None
    missing = [key for key in keys if not isinstance(data, dict) or key not in data]
    if missing:
        raise ValueError(f'{path}: no {", ".join(missing)}')
    return data


def read_waves(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames): time and the named vectors."""
    path = need(path)
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if not header or header[0] != 'time' or any(name not in header for name in names):
        raise ValueError(f'{path}: header {header} lacks time or one of {list(names)}')
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as fault:
        raise ValueError(f'{path}: garbled ({fault})') from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f'{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(header)} names')
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f'{path}: a value is not finite or time does not increase')
    return {name: data[:, header.index(name)] for name in ('time',) + tuple(names)}


def netlist_source(folder, top):
    """'extracted' or 'schematic', from the cells.spice of a run folder or of one above it under top."""
    folder, top = Path(folder).absolute(), Path(top).absolute()
    for place in (folder, *folder.parents):
        cells = place / 'cells.spice'
        if cells.is_file():
            return 'extracted' if 'resonator_extracted' in cells.read_text() else 'schematic'
        if place == top:
            break
    raise FileNotFoundError(f'{folder / "cells.spice"}: missing, and none above it under {top}')


def find(folder, name):
    found = sorted(Path(folder).rglob(name))
    if not found:
        raise FileNotFoundError(f'{Path(folder) / "**" / name}: missing')
    return found


def limit(row, key='min', path=LIMITS):
    path = need(path)
    rows = [spec for spec in tomllib.loads(path.read_text()).get('spec', []) if spec.get('name') == row]
    if len(rows) != 1 or key not in rows[0]:
        raise ValueError(f'{path}: no single row {row} with a {key}')
    return float(rows[0][key])


def corner_temperatures(path=LIMITS):
    """Each corner's own temperature (C) from the configuration's corners."""
    path = need(path)
    corners = tomllib.loads(path.read_text()).get('corner', [])
    if not corners or any('name' not in corner or 'temp' not in corner for corner in corners):
        raise ValueError(f'{path}: no corners with a name and a temperature')
    return {corner['name']: float(corner['temp']) for corner in corners}


def spec_folder(build):
    return Path(build) / SIGNOFF / 'spec'


def load_spectrum(build):
    """One -6 dBFS tone at the centre placement through the model bench's loop at tt, with the
    bench's jitter, noise, seed and settling, 50% duty and no offset."""
    spec = spec_folder(build)
    path = need(spec / 'model/tt/loop.json')
    _, parameters, density = coefficients.load(path)
    values_path = spec / 'values.csv'
    lowest = single(read_values(values_path), 'sndr', 'tt', values_path)

    frequency = spectrum.placements()[len(spectrum.placements()) // 2]
    amplitude = mapped.LEVEL * mapped.FULL_SCALE * parameters.vdd
    bits, sums = loop.simulate(parameters, mapped.SAMPLES, [frequency], amplitude, [0.0], [0.5], [0.0],
                               mapped.JITTER, noise.zoh_sigma(density), mapped.SEED, mapped.SETTLE)
    bits, sums = bits[:, 0].astype(float), sums[:, 0]

    # the quantizer's error in the linear model y = k v + e, shaped by the NTF at that k
    gain = float(margin.effective_gain(bits, sums))
    error = np.var(bits - gain * sums)
    ntf = margin.noise_transfer(loop.one_bit_response(parameters, 0.5), gain)

    window = windows.blackmanharris(len(bits), sym=False)
    full_scale = np.sum(window) / 2
    power = np.abs(np.fft.rfft(bits * window)) / full_scale
    hz = np.arange(len(power)) * circuit.FS / len(bits)
    shaped = margin.magnitude(ntf, 2 * np.pi * hz / circuit.FS) ** 2 * error * np.sum(window ** 2) / full_scale ** 2
    return {'hz': hz, 'psd_dbfs': 20 * np.log10(np.maximum(power, 1e-12)),
            'ntf_dbfs': 10 * np.log10(np.maximum(shaped, 1e-24)), 'gain': gain, 'tone_hz': frequency,
            'sndr_tone': spectrum.sndr_db(bits, frequency), 'sndr_lowest': lowest,
            'source': path.parent}


def load_levels(build):
    runs = []
    for path in find(Path(build) / 'long/levels', 'levels.csv'):
        table = read_table(path, LEVEL_COLUMNS, failed=True)
        corner = read_json(path.parent / 'loop.json', ('corner',))['corner']
        order = np.argsort(table['level_dbfs'])
        runs.append({'corner': corner, 'folder': path.parent,
                     **{name: column[order] for name, column in table.items()}})
    return {'runs': runs, 'limit': limit('sndr')}


def load_laws(build):
    """The laws of the corners at their own temperatures; those of a corner at another are left out."""
    top = Path(build) / 'long'
    own = corner_temperatures()
    laws = []
    for path in find(top / 'laws', 'law.csv'):
        table = read_table(path, LAW_COLUMNS)
        search_path = path.parent / 'search.json'
        search = read_json(search_path, SEARCH_KEYS)
        rng, code, temperature = (number(search[key], search_path, key) for key in ('rng', 'code', 'temperature_c'))
        if rng not in (0, 1):
            raise ValueError(f'{search_path}: range {search["rng"]} is neither 0 nor 1')
        if own.get(search['corner']) != temperature:
            continue
        if not np.all(np.isin(table['rng'], (0, 1))) or np.any(table['code'] % 1):
            raise ValueError(f'{path}: a range is neither 0 nor 1, or a code is not whole')
        ranges = {}
        for value in (0, 1):
            chosen = table['rng'] == value
            if not np.any(chosen):
                raise ValueError(f'{path}: no codes of range {value}')
            order = np.argsort(table['code'][chosen])
            ranges[value] = (table['code'][chosen][order], table['resonance_hz'][chosen][order])
        codes, resonance = ranges[rng]
        if not codes[0] <= code <= codes[-1]:
            raise ValueError(f'{path}: searched code {code:g} lies outside the law\'s codes of range {rng:g}')
        laws.append({'corner': str(search['corner']), 'temperature': temperature, 'rng': int(rng), 'code': int(code),
                     'searched_hz': float(np.interp(code, codes, resonance)), 'ranges': ranges,
                     'source': netlist_source(path.parent, top), 'folder': path.parent})
    names = [law['corner'] for law in laws]
    if not laws:
        raise FileNotFoundError(f'{top / "laws"}: no law of a corner at its own temperature ({own})')
    if len(set(names)) != len(names):
        raise ValueError(f'two laws for one corner at its own temperature under {top / "laws"}: {names}')
    return {'laws': laws}


def load_startup(build):
    spec = spec_folder(build)
    osc = spec / 'osc_start/tt'
    bias = spec / 'bias_start/tt'
    values_path = spec / 'values.csv'
    waves = read_waves(osc / 'osc_start_waves.txt', OSC_WAVES)
    start_us = single(read_values(values_path), 'osc_start', 'tt', values_path)

    # the marked start must be the one in the saved waveform: a failed measure keeps an old value
    above = np.flatnonzero(np.abs(waves['v(v1p,v1n)']) >= START_LEVEL)
    if not len(above) or abs(waves['time'][above[0]] * 1e6 - start_us) > START_AGREE:
        seen = f'{waves["time"][above[0]] * 1e6:.3f} us' if len(above) else 'never'
        raise ValueError(f'{values_path}: osc_start at tt reads {start_us} us, the waveform in {osc} '
                         f'reaches {START_LEVEL * 1e3:g} mV at {seen}')
    return {'osc': waves, 'bias': read_waves(bias / 'bias_start_waves.txt', BIAS_WAVES), 'start_us': start_us,
            'osc_source': netlist_source(osc, spec), 'bias_source': netlist_source(bias, spec),
            'folders': (osc, bias)}


def footer(figure, folders, build):
    build = Path(build).absolute()
    shown = sorted({str(Path(folder).absolute().relative_to(build)) if Path(folder).absolute().is_relative_to(build)
                    else str(folder) for folder in folders})
    figure.text(0.01, 0.01, 'generated by doc/plots.py from ' + ', '.join(shown), fontsize=7, color='0.4')


def draw_spectrum(data, run, build, path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, gridspec_kw={'width_ratios': (3, 2)})
    centre = circuit.FS / 4
    for axis, scale in zip(axes, (1e6, 1e3)):
        offset = 0 if scale == 1e6 else centre
        x = (data['hz'] - offset) / scale
        axis.plot(x, data['psd_dbfs'], color='0.55', linewidth=0.4, label='output, Blackman-Harris')
        axis.plot(x, data['ntf_dbfs'], color='tab:red', linewidth=1.0,
                  label=f'|NTF| at k = {data["gain"]:.3f} /V')
        axis.axvspan((centre - circuit.BAND / 2 - offset) / scale, (centre + circuit.BAND / 2 - offset) / scale,
                     color='tab:blue', alpha=0.15, label=f'{circuit.BAND / 1e3:g} kHz band')
        axis.grid(alpha=0.3)
    axes[0].set_xlim(0, circuit.FS / 2 / 1e6)
    axes[0].set_xlabel('frequency (MHz)')
    axes[0].set_ylabel('dBFS per bin')
    axes[1].set_xlim(-ZOOM / 1e3, ZOOM / 1e3)
    axes[1].set_xlabel('offset from fs/4 (kHz)')
    axes[0].legend(loc='lower left', fontsize=7)
    axes[0].set_ylim(np.percentile(data['psd_dbfs'], 0.5) - 10, 5)
    axes[1].set_ylim(axes[0].get_ylim())
    figure.suptitle(f'Model at tt, {run}: -6 dBFS tone at fs/4 {(data["tone_hz"] - centre) / 1e3:+.1f} kHz, '
                    f'{mapped.SAMPLES} samples\nSNDR of this tone {data["sndr_tone"]:.2f} dB; '
                    f'lowest of the model bench\'s runs {data["sndr_lowest"]:.2f} dB', fontsize=9)
    footer(figure, [data['source']], build)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def draw_levels(data, run, build, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for k, found in enumerate(data['runs']):
        color = f'C{k}'
        axis.plot(found['level_dbfs'], found['sndr_db'], 'o-', color=color, label=f'{found["corner"]}: lowest')
        axis.plot(found['level_dbfs'], found['sndr_best_db'], 's--', color=color, label=f'{found["corner"]}: best')
        lost = np.isnan(found['sndr_db'])
        if np.any(lost):
            axis.plot(found['level_dbfs'][lost], np.zeros(np.count_nonzero(lost)), 'x', color=color, markersize=9,
                      label=f'{found["corner"]}: failed, no SNDR')
    axis.axhline(data['limit'], color='black', linewidth=0.8, label=f'sndr row, {data["limit"]:g} dB')
    axis.set_xlabel('input level (dBFS)')
    axis.set_ylabel('SNDR (dB)')
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    corners = ', '.join(found['corner'] for found in data['runs'])
    axis.set_title(f'SNDR against input level, model at {corners}, {run}', fontsize=9)
    footer(figure, [found['folder'] for found in data['runs']], build)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def draw_laws(data, run, build, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for k, law in enumerate(data['laws']):
        color = f'C{k}'
        name = f'{law["corner"]} {law["temperature"]:g} C'
        for rng, style in ((0, '-'), (1, '--')):
            codes, resonance = law['ranges'][rng]
            axis.plot(codes, resonance / 1e6, style, color=color, label=f'{name}, range {rng}')
        axis.plot(law['code'], law['searched_hz'] / 1e6, 'o', color=color, markersize=7,
                  label=f'{name}: searched range {law["rng"]}, code {law["code"]}')
    axis.axhline(circuit.FS / 4 / 1e6, color='black', linewidth=0.8, label='fs/4')
    axis.set_xlabel('code')
    axis.set_ylabel('converting resonance (MHz)')
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    sources = ', '.join(sorted({law['source'] for law in data['laws']}))
    axis.set_title(f'Converting resonance against code ({sources}), {run}', fontsize=9)
    footer(figure, [law['folder'] for law in data['laws']], build)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def draw_startup(data, run, build, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    osc = data['osc']
    shown = osc['time'] <= START_SHOWN
    left.plot(osc['time'][shown] * 1e6, osc['v(v1p,v1n)'][shown], linewidth=0.6, label='v1, differential')
    left.plot(osc['time'][shown] * 1e6, osc['v(vdda)'][shown], color='black', linewidth=1.0, label='vdda')
    left.axvline(data['start_us'], color='tab:red', linewidth=0.8,
                 label=f'{START_LEVEL * 1e3:g} mV reached, {data["start_us"]:.2f} us')
    left.set_xlabel('time (us)')
    left.set_ylabel('V')
    left.set_title(f'oscillator start, tt ({data["osc_source"]})', fontsize=9)
    left.legend(fontsize=7, loc='center right')

    bias = data['bias']
    time = bias['time'][1:]
    right.semilogx(time * 1e6, bias['i(vprobe_fast)'][1:] * 1e6, label='1 us ramp')
    right.semilogx(time * 1e6, bias['i(vprobe_slow)'][1:] * 1e6, label='1 ms ramp')
    right.set_xlabel('time (us)')
    right.set_ylabel('ib1 (uA)')
    right.set_title(f'bias start-up, tt ({data["bias_source"]})', fontsize=9)
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.suptitle(f'Start-up from a supply ramp, {run}', fontsize=9)
    footer(figure, data['folders'], build)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


STEPS = {'spectrum_tt': (load_spectrum, draw_spectrum), 'sndr_levels': (load_levels, draw_levels),
         'resonance_codes': (load_laws, draw_laws), 'startup': (load_startup, draw_startup)}


def main(argv=None):
    parser = argparse.ArgumentParser(description='the datasheet\'s plots from a build folder')
    parser.add_argument('--build', type=Path, default=ROOT / 'build')
    parser.add_argument('--out', type=Path, default=ROOT / 'doc/plots')
    parser.add_argument('plots', nargs='*', metavar='PLOT', help=f'any of {", ".join(PLOTS)}; all when none')
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f'no plot {", ".join(unknown)}; the plots are {", ".join(PLOTS)}')
    chosen = args.plots or list(PLOTS)

    # every input is read before any plot is drawn; the long runs name their own run
    try:
        runs = {name: run_name(args.build / 'long' if name in LONG else args.build) for name in chosen}
        loaded = {name: STEPS[name][0](args.build) for name in chosen}
    except (OSError, ValueError) as fault:
        sys.exit(f'plots: {fault}')

    args.out.mkdir(parents=True, exist_ok=True)
    for name in chosen:
        path = args.out / f'{name}.png'
        STEPS[name][1](loaded[name], runs[name], args.build, path)
        print(f'{path}: {runs[name]}')


if __name__ == '__main__':
    main()
