"""Writes doc/datasheet.rst from doc/datasheet_source.rst, with the results of the last `make signoff` run.

python3 doc/datasheet.py [BUILD] reads BUILD/run.txt and the values.csv of both configurations'
runs under BUILD/signoff/, with the rows of signoff/*.toml, the list in signoff/pending and the
long runs' record doc/long_runs.rst, and puts them in place of the source's include lines."""
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ('nitro_notch', 'resonator')
CORNERS = ('tt', 'ss_cold', 'ff_hot')

# what each bench simulates, as signoff configures it
SOURCES = {
    'amp_loop': 'extracted', 'amp_cmfb': 'extracted', 'amp_swing': 'extracted', 'cm_kick': 'extracted',
    'comp_resolve': 'schematic', 'comp_offset': 'schematic', 'bias_start': 'schematic',
    'osc_start': 'extracted', 'osc_trim': 'extracted', 'osc_inject': 'extracted', 'pulse': 'extracted',
    'tone': 'extracted', 'tone4': 'extracted', 'osc_trim2': 'extracted', 'power_down': 'extracted', 'model': 'model',
    'model4': 'model', 'drift': 'model on extracted AC',
    'calib_bench': 'RTL against the model', 'calib_reset': 'RTL and synthesised netlist',
    'calib_flow': 'routed',
}
CORE_SOURCE = 'drawn core, extracted by signoff'

# figures that hold only from the simulator's operating point
START_NOTES = {
    'supply_current': "From the simulator's operating point. After a supply ramp the powered-down"
                      ' second core conducts and the current is higher.',
    'pd_current': "From the simulator's operating point. It fails its limit after a supply ramp with"
                  ' pd high and after pd rises while converting.',
}


def run_name(build):
    """Commit, tree state and date of the run from build/run.txt."""
    path = Path(build) / 'run.txt'
    try:
        lines = path.read_text().split()
    except OSError:
        raise ValueError(f'{path}: no run name; run make signoff first') from None
    if len(lines) != 3 or lines[1] not in ('clean', 'modified') or len(lines[2]) != 10:
        raise ValueError(f'{path}: expected a commit, clean or modified, and a date, found {lines}')
    commit, state, date = lines
    tree = 'a clean tree' if state == 'clean' else 'a tree with changes'
    return f'the `make signoff` run of commit {commit} ({tree}, {date})'


def rows(config):
    """The [[spec]] rows of a configuration and its included limits, in order, each marked locked
    when it comes from the included file."""
    path = ROOT / 'signoff' / f'{config}.toml'
    own = tomllib.loads(path.read_text())
    found = []
    if 'include' in own:
        for row in tomllib.loads((ROOT / own['include']).read_text()).get('spec', []):
            found.append({**row, 'locked': True})
    for row in own.get('spec', []):
        found.append({**row, 'locked': False})
    for row in found:
        if 'name' not in row:
            raise ValueError(f'{path}: a row of {row["figure"]} has no name')
    return found


def values(path):
    """Figures by row name and place from a run's values.csv, each a list: a bench may print one
    name more than once (bias_start's two ramps, mismatch samples)."""
    found = {}
    try:
        with open(path, newline='') as handle:
            table = list(csv.DictReader(handle))
    except OSError:
        raise ValueError(f'{path}: no values; the run did not finish') from None
    for line in table:
        try:
            where = line['where']
            sample = re.fullmatch(r'(\S+) sample \d+', where)
            if sample:
                where = f'{sample.group(1)} samples'
            found.setdefault(line['row'], {}).setdefault(where, []).append(float(line['value']))
        except (KeyError, TypeError, ValueError):
            raise ValueError(f'{path}: unparsed line {line}') from None
    return found


def limit(row):
    unit = f' {row["unit"]}' if row.get('unit') else ''
    if 'min' in row and 'max' in row:
        text = f'{row["min"]:g} to {row["max"]:g}{unit}'
    elif 'min' in row:
        text = f'>= {row["min"]:g}{unit}'
    elif 'max' in row:
        text = f'<= {row["max"]:g}{unit}'
    else:
        raise ValueError(f'row {row["name"]} has no limit')
    return text + (' (stretch)' if row.get('stretch') else '')


def worst(row, figures):
    """The figure nearest to its limit, or furthest past it."""
    def margin(value):
        return min(value - row.get('min', -float('inf')), row.get('max', float('inf')) - value)
    if not figures:
        raise ValueError(f'row {row["name"]} has no figure')
    return min(figures, key=margin)


def met(row, value):
    return ('min' not in row or value >= row['min']) and ('max' not in row or value <= row['max'])


def cell(row, value):
    mark = '' if met(row, value) else ' (missed)'
    return f'{value:.4g}{mark}'


def source(config, row):
    if config == 'resonator':
        return CORE_SOURCE
    bench = row['figure'].split('.')[0]
    if bench not in SOURCES:
        raise ValueError(f'row {row["name"]}: bench {bench} has no source')
    return SOURCES[bench]


def table(config, found, figures):
    """One list-table: the rows held at the three corners, then those held at one place."""
    lines = ['.. list-table::', '   :header-rows: 1', '', '   * - Row', '     - Limit', '     - Bench',
             '     - Source', *[f'     - {corner}' for corner in CORNERS], '     - Elsewhere']
    for row in found:
        places = figures.get(row['name'])
        if not places:
            raise ValueError(f'{config}: row {row["name"]} has no figure in the run')
        corners = []
        for corner in CORNERS:
            if corner in places:
                corners.append(cell(row, worst(row, places[corner])))
            elif f'{corner} samples' in places:
                samples = places[f'{corner} samples']
                corners.append(f'{cell(row, worst(row, samples))}, worst of {len(samples)} mismatch samples')
            else:
                corners.append('')
        elsewhere = [f'{cell(row, worst(row, found))} at {where}' for where, found in places.items()
                     if where not in CORNERS and where not in [f'{corner} samples' for corner in CORNERS]]
        about = f'{row.get("about", row["name"])} (``{row["name"]}``)'
        if row['name'] in START_NOTES:
            about += f'. {START_NOTES[row["name"]]}'
        lines += [f'   * - {about}', f'     - {limit(row)}',
                  f'     - {row["figure"].split(".")[0]}', f'     - {source(config, row)}',
                  *[f'     - {text}' for text in corners], f'     - {"; ".join(elsewhere)}']
    return lines


# the model, osc_trim and drift runs at the corners and the two extreme crossings
PLACES = (('tt', 'tt'), ('ss_cold', 'ss_cold'), ('ff_hot', 'ff_hot'), ('slow hot', 'ss_cold_temp_125'),
          ('fast cold', 'ff_hot_temp_-40'))

CALIBRATION = (
    ('range and code that the search picks', 'osc_trim', ('range', 'code'), '{:.0f}, {:.0f}'),
    ('code steps to the nearer end of the range', 'osc_trim', ('code_margin',), '{:.0f}'),
    ('oscillator error from fs/4 (%)', 'osc_trim', ('error_pct',), '{:+.3f}'),
    ('converting resonance error from fs/4, AC (%)', 'osc_trim', ('ac_error_pct',), '{:+.3f}'),
    ('damping 1/Q of the converting resonator', 'osc_trim', ('damping',), '{:+.4f}'),
    ('oscillator pulling over the converting resonance (%)', 'osc_trim', ('pulling_pct',), '{:+.3f}'),
    ('effective quantizer gain (1/V)', 'model', ('k_eff',), '{:.3f}'),
    ('input-referred noise over the band, estimated from .noise (nV/rtHz)', 'model', ('noise_nv_rthz',),
     '{:.1f}'),
    ('SNDR spread over the 144 runs (dB)', 'model', ('sndr_spread_db',), '{:.2f}'),
    ('SNDR of a tone locked to the clock at fs/4, lowest (dB)', 'model', ('sndr_coherent_db',), '{:.2f}'),
    ('worst converting error over dies 1.5% either side, low / high (%)', 'drift',
     ('start_low_pct', 'start_high_pct'), '{:+.3f} / {:+.3f}'),
    ('resonance drift near the calibration temperature (%/C)', 'drift', ('drift_pct_per_c',), '{:+.4f}'),
    ('first 2 C step under 44 dB from the worst landing, warm / cool (C)', 'drift', ('fail_warm_c', 'fail_cool_c'),
     '{:+.0f} / {:+.0f}'),
    ("supply current while converting the tone, from the simulator's operating point and higher after a"
     ' supply ramp (mA)', 'tone', ('idd_ma',), '{:.3f}'),
)


def printed(build, bench, place):
    """The figures that a command bench printed at one place, from its command.log."""
    path = Path(build) / 'signoff' / 'nitro_notch' / 'spec' / bench / place / 'command.log'
    try:
        text = path.read_text()
    except OSError:
        raise ValueError(f'{path}: the bench left no log') from None
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(' = ')
        if equals and name.isidentifier():
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f'{path}: unparsed figure {line!r}') from None
    return found


def calibration(build):
    """The calibration's landing and the loop at each corner, as the command benches printed them."""
    lines = ['.. list-table::', '   :header-rows: 1', '', '   * - Figure', '     - Bench',
             *[f'     - {label}' for label, _ in PLACES]]
    logs = {}
    for label, bench, names, form in CALIBRATION:
        texts = []
        for _, place in PLACES:
            folder = Path(build) / 'signoff' / 'nitro_notch' / 'spec' / bench / place
            if not folder.is_dir():
                texts.append('')
                continue
            if (bench, place) not in logs:
                logs[bench, place] = printed(build, bench, place)
            figures = logs[bench, place]
            missing = [name for name in names if name not in figures]
            if missing:
                raise ValueError(f'{bench} at {place} printed no {", ".join(missing)}')
            texts.append(form.format(*(figures[name] for name in names)))
        lines += [f'   * - {label}', f'     - {bench}', *[f'     - {text}' for text in texts]]
    return lines


def area(build):
    """Standard cells and core area of calib, as calib_flow printed them, and the drawn core's width
    and height (um) from build/layout/size.txt, which doc/plot_layout.py writes."""
    figures = printed(build, 'calib_flow', 'tt')
    for name in ('cells', 'area_um2'):
        if name not in figures:
            raise ValueError(f'calib_flow printed no {name}')
    path = Path(build) / 'layout' / 'size.txt'
    try:
        width, height = (float(value) for value in path.read_text().split())
    except (OSError, ValueError):
        raise ValueError(f'{path}: no width and height of the drawn core; run doc/plot_layout.py') from None
    return figures['cells'], figures['area_um2'], width, height


def results(build):
    name = run_name(build)
    lines = [f'Every figure below is from {name}: signoff run of signoff/nitro_notch.toml (the drawn',
             'core extracted by ``make extract`` among the other blocks as schematics) and of',
             'signoff/resonator.toml (the drawn core alone). A figure marked missed is listed under open',
             'items. Rows marked stretch gate nothing.', '']
    for config in CONFIGS:
        found = rows(config)
        figures = values(Path(build) / 'signoff' / config / 'spec' / 'values.csv')
        locked = [row for row in found if row['locked']]
        own = [row for row in found if not row['locked']]
        title = 'The modulator' if config == 'nitro_notch' else 'The drawn core alone'
        lines += [title, '~' * len(title), '']
        if locked:
            lines += ["The specification's rows:", '', *table(config, locked, figures), '']
        if own:
            lines += ["The project's own checks (design review):", '', *table(config, own, figures), '']
    cells, microns, width, height = area(build)
    lines += ['Calibration and loop at each corner', '~' * 35, '',
              'The slow hot and fast cold columns are the ss_cold and ff_hot runs at 125 C and -40 C. The',
              'model bench maps the loop from transistor runs on the extracted core; the drift bench takes',
              'the extracted core\'s AC resonance at each temperature step.', '', *calibration(build), '',
              f'The drawn resonator core measures {width:.0f} x {height:.0f} um ({width * height / 1e6:.3f} mm2,',
              f'build/layout/resonator.gds). calib places as {cells:.0f} standard cells of sky130_fd_sc_hd in a',
              f'core of {microns:,.0f} um2 (calib_flow). The other blocks are schematics, not drawn.', '']
    return '\n'.join(lines)


def open_items(build):
    name = run_name(build)
    lines = [f'Each item stays open in ``signoff/pending``; the figures named there are from the runs they',
             f'name, which may be older than {name}.', '',
             '.. list-table::', '   :header-rows: 1', '', '   * - Item', '     - Reason and best figure']
    pending = (ROOT / 'signoff' / 'pending').read_text().splitlines()
    for entry in pending:
        if not entry.strip():
            continue
        key, _, reason = entry.partition(' ')
        if not reason.strip():
            raise ValueError(f'signoff/pending: {key} has no reason')
        lines += [f'   * - ``{key}``', f'     - {reason.strip()}']
    return '\n'.join(lines) + '\n'


def section(page):
    """A page's body under the datasheet's own heading: its comment and title dropped, and its
    sections one level down."""
    lines = page.splitlines()
    titles = [k for k in range(1, len(lines)) if lines[k] and set(lines[k]) == {'='}]
    if not titles:
        raise ValueError('the long runs page has no title')
    body = lines[titles[0] + 1:]
    return '\n'.join('~' * len(line) if line and set(line) == {'-'} else line for line in body).strip('\n')


def expand(source, build):
    """The source with each include line replaced by what it names."""
    parts = {'results.rst': lambda: results(build), 'open_items.rst': lambda: open_items(build),
             'long_runs.rst': lambda: section((ROOT / 'doc' / 'long_runs.rst').read_text())}
    lines = []
    for line in source.splitlines():
        if line.startswith('.. include:: '):
            name = line.split()[-1]
            if name not in parts:
                raise ValueError(f'datasheet source includes {name}, which the generator does not make')
            lines.append(parts[name]().rstrip('\n'))
        else:
            lines.append(line)
    return '\n'.join(lines) + '\n'


def main(build=ROOT / 'build'):
    source = (ROOT / 'doc' / 'datasheet_source.rst').read_text()
    text = expand(source, build)
    header = (f'.. generated by doc/datasheet.py from doc/datasheet_source.rst and {run_name(build)};'
              ' edit the source')
    (ROOT / 'doc' / 'datasheet.rst').write_text(header + '\n\n' + text)
    print(f'doc/datasheet.rst from {run_name(build)}')


if __name__ == '__main__':
    main(*sys.argv[1:])
